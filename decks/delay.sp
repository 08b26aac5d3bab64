* suture clock-to-output delay @CELL@ @JOB@ @CORNER@
@MODELS@
.include "@NETLIST@"
.temp @TEMPERATURE@
.option @OPTIONS@

.param vdd=@VDD@
.param ramp_related=1e-11 ramp_data=1e-11 half=5e-9 load=1e-15
.param t1='ramp_related/2 + ramp_data + 10e-12'
.param period='2*half'
.param quarter='half/2'

* INPUTS
* Edge 1 initialises the output, edge 2 moves it to 1 and edge 3 back to 0. A flop's data moves
* a quarter period after each active edge and a latch's while its enable is low, so it is stable
* long before the next edge. A combinational input rises at edge 2 and falls at edge 3.
@RELATED_SOURCE@

@DATA_SOURCE@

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
let ramp_d = @DATA_SLEW@*ramp_factor
let derate = @SLEW_DERATE@
let v_rise = vdd*@OUTPUT_RISE@
let v_fall = vdd*@OUTPUT_FALL@
let v_rise_low = vdd*@SLEW_LOWER_RISE@
let v_rise_high = vdd*@SLEW_UPPER_RISE@
let v_fall_low = vdd*@SLEW_LOWER_FALL@
let v_fall_high = vdd*@SLEW_UPPER_FALL@
let band_low = vdd*settle_band
let band_high = vdd*(1 - settle_band)
let settle = 0
let half_point = 0
let load_last = index_2[index_2_count - 1]
alterparam ramp_data = $&ramp_d
let i = 0
while i < index_1_count
  let slew = index_1[i]
  let ramp_r = slew*ramp_factor

  * SETTLING RUN
  * The largest load of the row, with a generous half period, sizes the half period of the
  * whole row from how long the output takes to come within the settle band of its rail.
  let half_probe = ramp_r + 2*ramp_d + settle_guess
  alterparam ramp_related = $&ramp_r
  alterparam half = $&half_probe
  alterparam load = $&load_last
  reset
  let t1 = ramp_r/2 + ramp_d + 10e-12
  let tstop_probe = t1 + 5*half_probe
  let tstep_probe = tstep*8
  let stop_ps = tstop_probe*1e12
  echo "suture transient stop_ps $&stop_ps"
  tran $&tstep_probe $&tstop_probe
  let t_last = time[length(time) - 1]
  if t_last < tstop_probe - tstep_probe
    echo "suture error row $&i settling run stopped before its end"
    quit 1
  end
  let probe_2 = t1 + 2*half_probe - ramp_r/2
  let probe_3 = t1 + 4*half_probe - ramp_r/2
  let settled_2 = -1
  let settled_3 = -1
  meas tran settled_2 when v(output)=$&band_high rise=1 from=$&probe_2
  meas tran settled_3 when v(output)=$&band_low fall=1 from=$&probe_3
  if settled_2 < 0
    echo "suture error row $&i output never reached its rail after edge 2 of the settling run"
    quit 1
  end
  if settled_3 < 0
    echo "suture error row $&i output never reached its rail after edge 3 of the settling run"
    quit 1
  end
  let settle = settled_2 - probe_2
  if settled_3 - probe_3 > settle
    let settle = settled_3 - probe_3
  end
  destroy all
  setplot const
  let half_point = ramp_r + 2*ramp_d + settle*settle_margin
  let half_point = ceil(half_point/10e-12)*10e-12
  @HALF_OVERRIDE@
  let slew_ps = slew*1e12
  let half_ps = half_point*1e12
  let settle_ps = settle*1e12
  echo "suture row $&i slew_ps $&slew_ps half_ps $&half_ps settle_ps $&settle_ps"
  let t2 = t1 + 2*half_point
  let t3 = t1 + 4*half_point
  let before_2 = t2 - ramp_r/2
  let before_3 = t3 - ramp_r/2
  let at_end = t3 + half_point - tstep
  let tstop = t3 + half_point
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
    let q_before_3 = -1
    let q_end = -1
    meas tran q_before_2 find v(output) at=$&before_2
    meas tran q_before_3 find v(output) at=$&before_3
    meas tran q_end find v(output) at=$&at_end
    if abs(q_before_2) > band_low
      echo "suture error point $&i $&j output not settled low before edge 2"
      quit 1
    end
    if abs(vdd - q_before_3) > band_low
      echo "suture error point $&i $&j output not settled high before edge 3"
      quit 1
    end
    if abs(q_end) > band_low
      echo "suture error point $&i $&j output not settled low at the end"
      quit 1
    end

    * RISE AT EDGE 2
    let t_rise = -1
    let t_rise_low = -1
    let t_rise_high = -1
    let t_leave_low = -1
    meas tran t_rise when v(output)=$&v_rise rise=1 from=$&before_2
    meas tran t_rise_low when v(output)=$&v_rise_low rise=1 from=$&before_2
    meas tran t_rise_high when v(output)=$&v_rise_high rise=1 from=$&before_2
    * Clock feedthrough can move Q against its transition first, so contamination is its first
    * departure from the old rail in either direction, as the paper takes it.
    let away_low = abs(v(output))
    meas tran t_leave_low when away_low=$&band_low rise=1 from=$&before_2

    * FALL AT EDGE 3
    let t_fall = -1
    let t_fall_high = -1
    let t_fall_low = -1
    let t_leave_high = -1
    meas tran t_fall when v(output)=$&v_fall fall=1 from=$&before_3
    meas tran t_fall_high when v(output)=$&v_fall_high fall=1 from=$&before_3
    meas tran t_fall_low when v(output)=$&v_fall_low fall=1 from=$&before_3
    let away_high = abs(v(output) - vdd)
    meas tran t_leave_high when away_high=$&band_low rise=1 from=$&before_3

    if t_rise < 0
      echo "suture error point $&i $&j no rising output at edge 2"
      quit 1
    end
    if t_fall < 0
      echo "suture error point $&i $&j no falling output at edge 3"
      quit 1
    end
    let cell_rise_ps = (t_rise - t2)*1e12
    let cell_fall_ps = (t_fall - t3)*1e12
    let rise_transition_ps = (t_rise_high - t_rise_low)/derate*1e12
    let fall_transition_ps = (t_fall_low - t_fall_high)/derate*1e12
    let contamination_rise_ps = (t_leave_low - t2)*1e12
    let contamination_fall_ps = (t_leave_high - t3)*1e12
    let load_ff = load*1e15
    echo "suture delay $&i $&j slew_ps $&slew_ps load_ff $&load_ff cell_rise_ps $&cell_rise_ps cell_fall_ps $&cell_fall_ps rise_transition_ps $&rise_transition_ps fall_transition_ps $&fall_transition_ps contamination_rise_ps $&contamination_rise_ps contamination_fall_ps $&contamination_fall_ps"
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
