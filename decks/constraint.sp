* suture constraint search @CELL@ @JOB@ @CORNER@
@MODELS@
.include "@NETLIST@"
.temp @TEMPERATURE@
.option @OPTIONS@

.param vdd=@VDD@
.param ramp_related=1e-11 ramp_constrained=1e-11 half=5e-9 offset=0 load=@LOAD@
.param t1='ramp_related/2 + ramp_constrained + 10e-12'
.param period='2*half'
.param quarter='half/2'

* CLOCK
* Four active edges with their 50% points at t1 + k*period; each high phase lasts a half period.
Vrelated related 0 pwl(0 @RELATED_LOW@
+ 't1-ramp_related/2' @RELATED_LOW@ 't1+ramp_related/2' @RELATED_HIGH@
+ 't1+half-ramp_related/2' @RELATED_HIGH@ 't1+half+ramp_related/2' @RELATED_LOW@
+ 't1+period-ramp_related/2' @RELATED_LOW@ 't1+period+ramp_related/2' @RELATED_HIGH@
+ 't1+period+half-ramp_related/2' @RELATED_HIGH@ 't1+period+half+ramp_related/2' @RELATED_LOW@
+ 't1+2*period-ramp_related/2' @RELATED_LOW@ 't1+2*period+ramp_related/2' @RELATED_HIGH@
+ 't1+2*period+half-ramp_related/2' @RELATED_HIGH@ 't1+2*period+half+ramp_related/2' @RELATED_LOW@
+ 't1+3*period-ramp_related/2' @RELATED_LOW@ 't1+3*period+ramp_related/2' @RELATED_HIGH@
+ 't1+3*period+half-ramp_related/2' @RELATED_HIGH@ 't1+3*period+half+ramp_related/2' @RELATED_LOW@)

* DATA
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
let limit = @PUSHOUT@
* held = 1 judges edge 4 by the held criterion: the output stays within held_limit of the swing
* from its rail, from the test edge to the next active edge.
let held = @HELD@
let held_limit = @HELD_LIMIT@
* latch = 1 for a latch whose active edges close it: its data moves a quarter period before each
* closing edge, while it is transparent, and its output follows at once.
let latch = @LATCH@
* gate = 1 for a clock gate, whose output pulses with the clock: it settles low after each
* falling clock edge, and a pulse must last to the falling clock edge that ends it.
let gate = @GATE@
echo "suture criterion @CRITERION@"
let resolution = @RESOLUTION@
let max_iterations = @MAX_ITERATIONS@
let max_widenings = @MAX_WIDENINGS@
let seed_width = @SEED_WIDTH@
let max_doublings = @MAX_DOUBLINGS@
* Given seeds, row by row, with no_seed where a point has none; mids keeps the midpoint of
* every point's final bracket for the neighbour seeds of the points after it.
let no_seed = @NO_SEED@
@SEED_VECTOR@
let mids = seeds*0
let settle_band = @SETTLE_BAND@
let settle_margin = @SETTLE_MARGIN@
let settle_guess = @SETTLE_GUESS@
let tstep = @TSTEP@
let max_step = @MAX_STEP@
let v_out = vdd*@OUTPUT_THRESHOLD@
let direction = @OUTPUT_DIRECTION@
let test_sign = @TEST_SIGN@
let frame_previous = @FRAME_PREVIOUS@
let frame_clock = @FRAME_CLOCK@
let ramp_factor = @RAMP_FACTOR@
* A sweep simulates the given offsets at every point with the same capture and verdict, and
* leaves out the bisection.
let sweep = @SWEEP@
@OFFSET_VECTORS@
* Loop state lives in the const plot; each transient's measures live in its own plot and go
* with destroy all, so ngspice holds one plot at a time.
let verdict = 0
let settle = 0
let half_point = 0
let trial = 0
let low = 0
let high = 0
let seed = 0
let has_seed = 0
let seeded = 0
let doublings = 0
let fallback = 0
let i = 0
while i < index_1_count
  let slew_related = index_1[i]
  let ramp_r = slew_related*ramp_factor
  let slew_first = index_2[0]
  let ramp_c = slew_first*ramp_factor

  * SETTLING RUN
  * One run per clock slew with a generous half period sizes the half periods of the row
  * from how long the output takes to come within the settle band of its rail.
  let half_probe = ramp_r + 2*ramp_c + settle_guess
  alterparam ramp_related = $&ramp_r
  alterparam ramp_constrained = $&ramp_c
  alterparam half = $&half_probe
  alterparam offset = $&half_probe
  reset
  let t1 = ramp_r/2 + ramp_c + 10e-12
  let tstop_probe = t1 + 5*half_probe
  let tstep_probe = tstep*4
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
  if latch = 1
    let probe_2 = t1 + 1.5*half_probe - ramp_c/2
    let probe_3 = t1 + 3.5*half_probe - ramp_c/2
  end
  if gate = 1
    let probe_3 = t1 + 3*half_probe - ramp_r/2
  end
  let band_low = vdd*settle_band
  let band_high = vdd*(1 - settle_band)
  let settled_2 = -1
  let settled_3 = -1
  if direction > 0
    meas tran settled_2 when v(output)=$&band_high rise=1 from=$&probe_2
    meas tran settled_3 when v(output)=$&band_low fall=1 from=$&probe_3
  else
    meas tran settled_2 when v(output)=$&band_low fall=1 from=$&probe_2
    meas tran settled_3 when v(output)=$&band_high rise=1 from=$&probe_3
  end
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

  let j = 0
  while j < index_2_count
    let slew_constrained = index_2[j]
    let ramp_c = slew_constrained*ramp_factor
    let half_point = ramp_r + 2*ramp_c + settle*settle_margin
    if latch = 1
      * The latch output must settle within the quarter period between a data edge and the
      * start of the closing edge's ramp.
      let half_latch = ramp_r + 2*ramp_c + 2*settle*settle_margin
      if half_latch > half_point
        let half_point = half_latch
      end
    end
    let half_point = ceil(half_point/10e-12)*10e-12
    @HALF_OVERRIDE@
    let t1 = ramp_r/2 + ramp_c + 10e-12
    let t2 = t1 + 2*half_point
    let t4 = t1 + 6*half_point
    let t5 = t1 + 8*half_point
    let before_2 = t2 - ramp_r/2
    let before_4 = t4 - ramp_r/2
    let origin_2 = t2
    let hold_end = t5 - ramp_r/2 - tstep
    let held_end = hold_end
    let tstop = t5 - ramp_r/2
    if gate = 1
      let hold_end = t4 + half_point - ramp_r/2
    end
    let full_low = -half_point
    let full_high = half_point
    let frame_low = t1 + 2*half_point*frame_previous + half_point/2 + ramp_c
    let frame_clock_low = t1 + 4*half_point + ramp_r/2 + ramp_c/2
    let frame_high = t5 - ramp_r/2 - ramp_c/2
    if latch = 1
      * Checks and the reference start before the data edge of their edge, the output must
      * hold until the latch opens again, and the test edge stays between the data edge before
      * it and that opening.
      let quarter_point = half_point/2
      let before_2 = t2 - quarter_point - ramp_c/2
      let before_4 = t4 - quarter_point - ramp_c/2
      let origin_2 = t2 - quarter_point
      let hold_end = t4 + half_point - ramp_r/2
      let full_low = -quarter_point
      let full_high = quarter_point
      if test_sign < 0
        * on a whole ps, so that the printed bracket is exact
        let full_low = (ceil((ramp_c - quarter_point)/1e-12) + 1)*1e-12
      end
      let frame_low = frame_low + half_point
      let frame_clock_low = t1 + 5*half_point + ramp_r/2 + ramp_c/2
      let frame_high = t4 + half_point - ramp_r/2 - ramp_c/2
    end
    if frame_clock = 1
      if frame_clock_low > frame_low
        let frame_low = frame_clock_low
      end
    end
    let slew_related_ps = slew_related*1e12
    let slew_constrained_ps = slew_constrained*1e12
    let half_ps = half_point*1e12
    let settle_ps = settle*1e12
    let full_low_ps = full_low*1e12
    let full_high_ps = full_high*1e12

    * SEED
    * A given seed comes first. Otherwise the row neighbour's midpoint, shifted by the slope
    * over index_2 where two row neighbours are known; the first point of a row takes the
    * column neighbours over index_1 the same way, and point 0 0 has no seed.
    let k = i*index_2_count + j
    let seed = seeds[k]
    let has_seed = 0
    if abs(seed) < no_seed/2
      let has_seed = 1
    else
      if j >= 1
        let k_1 = k - 1
        let seed = mids[k_1]
        let has_seed = 1
        if j >= 2
          let k_2 = k - 2
          let j_1 = j - 1
          let j_2 = j - 2
          let seed = mids[k_1] + (mids[k_1] - mids[k_2])*(index_2[j] - index_2[j_1])/(index_2[j_1] - index_2[j_2])
        end
      else
        if i >= 1
          let k_1 = k - index_2_count
          let seed = mids[k_1]
          let has_seed = 1
          if i >= 2
            let k_2 = k - 2*index_2_count
            let i_1 = i - 1
            let i_2 = i - 2
            let seed = mids[k_1] + (mids[k_1] - mids[k_2])*(index_1[i] - index_1[i_1])/(index_1[i_1] - index_1[i_2])
          end
        end
      end
    end
    if sweep = 1
      let has_seed = 0
    end
    let seed_ps = no_seed
    if has_seed = 1
      let seed_ps = seed*1e12
    end
    echo "suture point $&i $&j slew_related_ps $&slew_related_ps slew_constrained_ps $&slew_constrained_ps half_ps $&half_ps settle_ps $&settle_ps seed_ps $&seed_ps full_low_ps $&full_low_ps full_high_ps $&full_high_ps"
    alterparam ramp_related = $&ramp_r
    alterparam ramp_constrained = $&ramp_c
    alterparam half = $&half_point

    * SEARCH
    * A seeded point starts seed_width on each side of its seed; a point without a seed, or
    * with a seeded bracket that would leave the full bracket, starts from the full bracket,
    * full_low to full_high.
    let seeded = has_seed
    let doublings = 0
    let fallback = 0
    if has_seed = 1
      if seed - seed_width < full_low
        let seeded = 0
        let fallback = 1
      end
      if seed + seed_width > full_high
        let seeded = 0
        let fallback = 1
      end
    end
    if seeded = 1
      let low = seed - seed_width
      let high = seed + seed_width
    else
      let low = full_low
      let high = full_high
    end
    let n = 0
    let widenings = 0
    let low_done = 0
    let high_done = 0
    let low_pass = 0
    let high_pass = 0
    let finished = 0
    while finished = 0
      let at_end = 1
      if sweep = 1
        let trial = offsets[n]
      else
        if low_done = 0
          let trial = low
        else
          if high_done = 0
            let trial = high
          else
            let trial = (low + high)/2
            let at_end = 0
          end
        end
        if n >= max_iterations
          echo "suture error point $&i $&j iteration cap of $&max_iterations reached"
          quit 1
        end
      end

      * FRAME CHECK
      * The test data edge must stay clear of its neighbours; a widening that leaves the
      * four-edge frame fails the job rather than simulate another sequence.
      let t_test = t4 - trial*test_sign
      if t_test < frame_low
        echo "suture error point $&i $&j offset outside the four-edge frame"
        quit 1
      end
      if t_test > frame_high
        echo "suture error point $&i $&j offset outside the four-edge frame"
        quit 1
      end

      alterparam offset = $&trial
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
      let q_before_4 = -1
      meas tran q_before_2 find v(output) at=$&before_2
      meas tran q_before_4 find v(output) at=$&before_4
      let away_2 = q_before_2/vdd
      let away_4 = q_before_4/vdd
      if direction < 0
        let away_2 = 1 - away_2
        let away_4 = 1 - away_4
      end
      if abs(away_2) > settle_band
        echo "suture error point $&i $&j output not settled before edge 2"
        quit 1
      end
      if abs(away_4) > settle_band
        echo "suture error point $&i $&j output not settled before edge 4"
        quit 1
      end

      * REFERENCE
      let t_reference = -1
      if direction > 0
        meas tran t_reference when v(output)=$&v_out rise=1 from=$&before_2
      else
        meas tran t_reference when v(output)=$&v_out fall=1 from=$&before_2
      end
      if t_reference < 0
        echo "suture error point $&i $&j reference measure failed"
        quit 1
      end
      let reference = t_reference - origin_2

      * CAPTURE
      * Capture figures start as sentinels, so a measure that fails leaves a failed capture.
      let t_capture = -1
      let t_rail = -1
      let q_worst = vdd*(1 - direction)/2
      let rail_high = vdd*0.9
      let rail_low = vdd*0.1
      if direction > 0
        meas tran t_capture when v(output)=$&v_out rise=1 from=$&before_4
        meas tran t_rail when v(output)=$&rail_high rise=1 from=$&before_4
      else
        meas tran t_capture when v(output)=$&v_out fall=1 from=$&before_4
        meas tran t_rail when v(output)=$&rail_low fall=1 from=$&before_4
      end
      if t_rail > 0
        if direction > 0
          meas tran q_worst min v(output) from=$&t_rail to=$&hold_end
        else
          meas tran q_worst max v(output) from=$&t_rail to=$&hold_end
        end
      end
      let excursion = q_worst/vdd
      if direction > 0
        let excursion = 1 - excursion
      end
      let capture = -1
      if t_capture > 0
        let capture = t_capture - t4
        if latch = 1
          * a latch output that moves only once the latch opens again has not captured
          let capture = -1
          if t_capture < hold_end
            let capture = t_capture - t_test
          end
        end
      end

      * HELD
      * The output's farthest point from its rail toward the other, as a fraction of the swing; a
      * measure that fails leaves the sentinel -1, which fails.
      let held_figure = -1
      if held = 1
        if latch = 1
          * A latch keeps its captured value from the closing edge, or from the test data edge
          * where that comes first, to the opening edge.
          let held_from = t4 - ramp_r/2
          if t_test - ramp_c/2 < held_from
            let held_from = t_test - ramp_c/2
          end
          let q_far = -100
          if direction > 0
            meas tran q_far min v(output) from=$&held_from to=$&hold_end
          else
            meas tran q_far max v(output) from=$&held_from to=$&hold_end
          end
          if q_far > -50
            let held_figure = q_far/vdd
            if direction > 0
              let held_figure = 1 - held_figure
            end
          end
        else
          let q_far = -100
          if direction > 0
            meas tran q_far max v(output) from=$&before_4 to=$&held_end
          else
            meas tran q_far min v(output) from=$&before_4 to=$&held_end
          end
          if q_far > -50
            let held_figure = q_far/vdd
            if direction < 0
              let held_figure = 1 - held_figure
            end
          end
        end
        if held_figure < 0
          if held_figure > -0.5
            let held_figure = 0
          end
        end
      end

      * VERDICT
      let verdict = 1
      if held = 1
        if held_figure < 0
          let verdict = 0
        end
        if held_figure > held_limit
          let verdict = 0
        end
      else
        if capture < 0
          let verdict = 0
        end
        if capture > reference*limit
          let verdict = 0
        end
        if excursion >= 0.5
          let verdict = 0
        end
      end
      let trial_ps = trial*1e12
      let reference_ps = reference*1e12
      let capture_ps = -1
      if capture >= 0
        let capture_ps = capture*1e12
      end
      if held = 1
        echo "suture iteration $&i $&j $&n offset_ps $&trial_ps reference_ps $&reference_ps capture_ps $&capture_ps excursion $&excursion held $&held_figure verdict $&verdict"
      else
        echo "suture iteration $&i $&j $&n offset_ps $&trial_ps reference_ps $&reference_ps capture_ps $&capture_ps excursion $&excursion verdict $&verdict"
      end
      destroy all
      setplot const
      let n = n + 1

      * BRACKET
      if sweep = 1
        if n >= offsets_count
          let finished = 1
        end
      else
        if at_end = 1
          if low_done = 0
            let low_done = 1
            let low_pass = verdict
          else
            let high_done = 1
            let high_pass = verdict
          end
          if low_done = 1
            if high_done = 1
              if low_pass > high_pass
                echo "suture error point $&i $&j the low end passes and the high end fails"
                quit 1
              end
              if low_pass = high_pass
                if seeded = 1
                  * A seeded bracket doubles toward its failing side at most max_doublings
                  * times, and falls back to the full bracket after that, or when the doubled
                  * end would lie beyond the full bracket.
                  let width = high - low
                  let go_full = 0
                  if doublings >= max_doublings
                    let go_full = 1
                  else
                    if high_pass = 1
                      let doubled = high - 2*width
                      if doubled < full_low
                        let go_full = 1
                      else
                        let low = doubled
                        let low_done = 0
                      end
                    else
                      let doubled = low + 2*width
                      if doubled > full_high
                        let go_full = 1
                      else
                        let high = doubled
                        let high_done = 0
                      end
                    end
                  end
                  if go_full = 1
                    let seeded = 0
                    let fallback = 1
                    let low = full_low
                    let high = full_high
                    let low_done = 0
                    let high_done = 0
                  else
                    let doublings = doublings + 1
                  end
                else
                  if widenings >= max_widenings
                    echo "suture error point $&i $&j no boundary after $&widenings widenings"
                    quit 1
                  end
                  let width = high - low
                  let widenings = widenings + 1
                  if high_pass = 1
                    let low = low - width
                    let low_done = 0
                  else
                    let high = high + width
                    let high_done = 0
                  end
                end
              end
            end
          end
        else
          if verdict = 1
            let high = trial
          else
            let low = trial
          end
        end
        if low_done = 1
          if high_done = 1
            if low_pass < high_pass
              * A seeded bracket of 64 ps halves to exactly 1 ps, give or take the float error
              * of its ends, so the width is compared with a relative slack of 1e-9, as the
              * replay compares it.
              if high - low <= resolution*(1 + 1e-9)
                let finished = 1
              end
            end
          end
        end
      end
    end
    if sweep = 1
      echo "suture sweep $&i $&j offsets $&n"
    else
      let low_ps = low*1e12
      let high_ps = high*1e12
      echo "suture bracket $&i $&j low_ps $&low_ps high_ps $&high_ps iterations $&n widenings $&widenings doublings $&doublings fallback $&fallback"
      let mids[k] = (low + high)/2
    end
    let j = j + 1
  end
  let i = i + 1
end
echo "suture end"
quit 0
.endc
.end
