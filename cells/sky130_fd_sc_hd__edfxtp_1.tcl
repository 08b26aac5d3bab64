define_cell sky130_fd_sc_hd__edfxtp_1 -footprint sky130_fd_sc_hd__edfxtp \
    -ports {CLK D DE VGND VNB VPB VPWR Q}

define_pg_pin VGND primary_ground
define_pg_pin VNB pwell
define_pg_pin VPB nwell
define_pg_pin VPWR primary_power

# The last load of the delay grid is the kit's max_capacitance for this drive.
define_pin CLK -direction input -clock true
define_pin D -direction input
define_pin DE -direction input
define_pin Q -direction output -function IQ -max_load 171.214f

# DE low keeps the state.
define_ff IQ IQ_N -clocked_on CLK -next_state "(D&DE) | (IQ&!DE)"

# ARCS
define_arc clk_q -kind delay -type rising_edge -related CLK -pin Q -data D -sense non_unate \
    -side {DE 1}
define_arc setup_rising_D -kind constraint -type setup_rising -related CLK -pin D -output Q \
    -criterion pushout -side {DE 1}
define_arc hold_rising_D -kind constraint -type hold_rising -related CLK -pin D -output Q \
    -criterion pushout -side {DE 1}
# DE moves Q only where D differs from Q, one case for each level of D; the written table is the
# worse of the two. DE falling before the edge and rising after it must leave Q where it is
# (architecture, the held criterion).
define_arc setup_rising_DE -kind constraint -type setup_rising -related CLK -pin DE -output Q \
    -criterion {rise pushout fall held} -cases {{D 1} {D 0}}
define_arc hold_rising_DE -kind constraint -type hold_rising -related CLK -pin DE -output Q \
    -criterion {rise held fall pushout} -cases {{D 1} {D 0}}
define_arc pin_capacitance -kind capacitance -pins {CLK D DE} -side {CLK 0 D 0 DE 0}
