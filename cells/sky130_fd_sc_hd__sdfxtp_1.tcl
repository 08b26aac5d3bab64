define_cell sky130_fd_sc_hd__sdfxtp_1 -footprint sky130_fd_sc_hd__sdfxtp \
    -ports {CLK D SCD SCE VGND VNB VPB VPWR Q}

define_pg_pin VGND primary_ground
define_pg_pin VNB pwell
define_pg_pin VPB nwell
define_pg_pin VPWR primary_power

# The last load of the delay grid is the kit's max_capacitance for this drive.
define_pin CLK -direction input -clock true
define_pin D -direction input
define_pin SCD -direction input
define_pin SCE -direction input
define_pin Q -direction output -function IQ -max_load 162.974f

# SCE high selects the scan input SCD.
define_ff IQ IQ_N -clocked_on CLK -next_state "(D&!SCE) | (SCD&SCE)"

# ARCS
define_arc clk_q -kind delay -type rising_edge -related CLK -pin Q -data D -sense non_unate \
    -side {SCE 0 SCD 0}
define_arc setup_rising_D -kind constraint -type setup_rising -related CLK -pin D -output Q \
    -criterion pushout -side {SCE 0 SCD 0}
define_arc hold_rising_D -kind constraint -type hold_rising -related CLK -pin D -output Q \
    -criterion pushout -side {SCE 0 SCD 0}
define_arc setup_rising_SCD -kind constraint -type setup_rising -related CLK -pin SCD -output Q \
    -criterion pushout -side {SCE 1 D 0}
define_arc hold_rising_SCD -kind constraint -type hold_rising -related CLK -pin SCD -output Q \
    -criterion pushout -side {SCE 1 D 0}
# SCE moves Q only where D and SCD differ; the written table is the worse of the two cases.
define_arc setup_rising_SCE -kind constraint -type setup_rising -related CLK -pin SCE -output Q \
    -criterion pushout -cases {{D 1 SCD 0} {D 0 SCD 1}}
define_arc hold_rising_SCE -kind constraint -type hold_rising -related CLK -pin SCE -output Q \
    -criterion pushout -cases {{D 1 SCD 0} {D 0 SCD 1}}
define_arc pin_capacitance -kind capacitance -pins {CLK D SCD SCE} -side {CLK 0 D 0 SCD 0 SCE 0}
