* suture clear delay @CELL@ @JOB@ @CORNER@
@MODELS@
.include "@NETLIST@"
.temp @TEMPERATURE@
.option @OPTIONS@

.param vdd=@VDD@
.param ramp_related=1e-11 ramp_clock=1e-11 half=5e-9 load=1e-15
.param t1='ramp_clock/2 + 10e-12'
.param t2='t1 + 2*half'

* INPUTS
* The clock edge at t1 loads Q high and the clock is low again from t1 + half. For a clear with
* the clock high, it rises again at t1 + 1.5*half. The related pin falls at t2 and asserts the
* clear, and stays low to the end.
Vclock clock 0 pwl(0 0
+ 't1-ramp_clock/2' 0 't1+ramp_clock/2' @VDD@
+ 't1+half-ramp_clock/2' @VDD@ 't1+half+ramp_clock/2' 0@CLOCK_AT_CLEAR@)
Vrelated related 0 pwl(0 @VDD@
+ 't2-ramp_related/2' @VDD@ 't2+ramp_related/2' 0)

* SIDE INPUTS AND SUPPLIES
@SUPPLIES@
@SIDE_SOURCES@

* CELL AND LOAD
@INSTANCE@
Cload output 0 'load'

.control
set num_threads=1
@INDEX_VECTORS@
let vdd = @VDD@
let settle_band = @SETTLE_BAND@
let settle_margin = @SETTLE_MARGIN@
let settle_guess = @SETTLE_GUESS@
let tstep = @TSTEP@
let max_step = @MAX_STEP@
let ramp_factor = @RAMP_FACTOR@
let ramp_c = @CLOCK_SLEW@*ramp_factor
let derate = @SLEW_DERATE@
let v_fall = vdd*@OUTPUT_FALL@
let v_fall_low = vdd*@SLEW_LOWER_FALL@
let v_fall_high = vdd*@SLEW_UPPER_FALL@
let band_low = vdd*settle_band
let band_high = vdd*(1 - settle_band)
let settle = 0
let half_point = 0
let load_last = index_2[index_2_count - 1]
alterparam ramp_clock = $&ramp_c
let t1 = ramp_c/2 + 10e-12
let i = 0
while i < index_1_count
  let slew = index_1[i]
  let ramp_r = slew*ramp_factor

  * SETTLING RUN
  * The largest load of the row, with a generous half period, sizes the half period of the
  * whole row from how long Q takes to reach its rail after the clock edge and after the clear.
  let half_probe = ramp_r + 2*ramp_c + settle_guess
  alterparam ramp_related = $&ramp_r
  alterparam half = $&half_probe
  alterparam load = $&load_last
  reset
  let tstop_probe = t1 + 3*half_probe
  let tstep_probe = tstep*8
  let stop_ps = tstop_probe*1e12
  echo "suture transient stop_ps $&stop_ps"
  tran $&tstep_probe $&tstop_probe
  let t_last = time[length(time) - 1]
  if t_last < tstop_probe - tstep_probe
    echo "suture error row $&i settling run stopped before its end"
    quit 1
  end
  let probe_1 = t1 - ramp_c/2
  let probe_2 = t1 + 2*half_probe - ramp_r/2
  let settled_1 = -1
  let settled_2 = -1
  meas tran settled_1 when v(output)=$&band_high rise=1 from=$&probe_1
  meas tran settled_2 when v(output)=$&band_low fall=1 from=$&probe_2
  if settled_1 < 0
    echo "suture error row $&i output never reached its rail after the clock edge of the settling run"
    quit 1
  end
  if settled_2 < 0
    echo "suture error row $&i output never reached its rail after the clear of the settling run"
    quit 1
  end
  let settle = settled_1 - probe_1
  if settled_2 - probe_2 > settle
    let settle = settled_2 - probe_2
  end
  destroy all
  setplot const
  let half_point = ramp_r + 2*ramp_c + settle*settle_margin
  let half_point = ceil(half_point/10e-12)*10e-12
  @HALF_OVERRIDE@
  let slew_ps = slew*1e12
  let half_ps = half_point*1e12
  let settle_ps = settle*1e12
  echo "suture row $&i slew_ps $&slew_ps half_ps $&half_ps settle_ps $&settle_ps"
  let t2 = t1 + 2*half_point
  let before_2 = t2 - ramp_r/2
  let at_end = t2 + half_point - tstep
  let tstop = t2 + half_point
  alterparam half = $&half_point

  let j = 0
  while j < index_2_count
    let load = index_2[j]
    alterparam load = $&load
    reset
    let stop_ps = tstop*1e12
    echo "suture transient stop_ps $&stop_ps"
    tran $&tstep $&tstop 0 $&max_step
    let t_last = time[length(time) - 1]
    if t_last < tstop - tstep
      echo "suture error point $&i $&j transient stopped before its end"
      quit 1
    end

    * SETTLE CHECKS
    let q_before_2 = -1
    let q_end = -1
    meas tran q_before_2 find v(output) at=$&before_2
    meas tran q_end find v(output) at=$&at_end
    if abs(vdd - q_before_2) > band_low
      echo "suture error point $&i $&j output not settled high before the clear"
      quit 1
    end
    if abs(q_end) > band_low
      echo "suture error point $&i $&j output not settled low at the end"
      quit 1
    end

    * FALL AT THE CLEAR
    let t_fall = -1
    let t_fall_high = -1
    let t_fall_low = -1
    let t_leave_high = -1
    meas tran t_fall when v(output)=$&v_fall fall=1 from=$&before_2
    meas tran t_fall_high when v(output)=$&v_fall_high fall=1 from=$&before_2
    meas tran t_fall_low when v(output)=$&v_fall_low fall=1 from=$&before_2
    let away_high = abs(v(output) - vdd)
    meas tran t_leave_high when away_high=$&band_low rise=1 from=$&before_2

    if t_fall < 0
      echo "suture error point $&i $&j no falling output at the clear"
      quit 1
    end
    let cell_fall_ps = (t_fall - t2)*1e12
    let fall_transition_ps = (t_fall_low - t_fall_high)/derate*1e12
    let contamination_fall_ps = (t_leave_high - t2)*1e12
    let load_ff = load*1e15
    echo "suture delay $&i $&j slew_ps $&slew_ps load_ff $&load_ff cell_fall_ps $&cell_fall_ps fall_transition_ps $&fall_transition_ps contamination_fall_ps $&contamination_fall_ps"
    destroy all
    setplot const
    let j = j + 1
  end
  let i = i + 1
end
echo "suture end"
quit 0
.endc
.end
