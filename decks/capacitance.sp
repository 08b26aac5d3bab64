* suture pin capacitance @CELL@ @JOB@ @CORNER@
@MODELS@
.include "@NETLIST@"
.temp @TEMPERATURE@
.option @OPTIONS@

.param vdd=@VDD@ ramp=@RAMP@ t_rise=@T_RISE@ t_fall=@T_FALL@
@ACTIVE_PARAMS@

* INPUTS
* Each input holds its side state; the pin under test gets a full rising and falling edge.
@INPUT_SOURCES@

* SUPPLIES
@SUPPLIES@

* CELL
@INSTANCE@

.control
set num_threads=1
let vdd = @VDD@
let t_rise = @T_RISE@
let t_fall = @T_FALL@
let window = @WINDOW@
let tstep = @TSTEP@
let max_step = @MAX_STEP@
let tstop = t_fall + window
@PIN_RUNS@
echo "suture end"
quit 0
.endc
.end
