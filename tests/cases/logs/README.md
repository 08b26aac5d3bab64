# Canned logs

Logs that the log readers and the search replay read in tests/logread.test, tests/search.test and
tests/job.test.
The constraint logs that come from ngspice runs of the deck before the seeded search were edited
to carry the seeded search's fields: `seed_ps 1E+30` (no seed) on each point line and
`doublings 0 fallback 0` on each bracket line, with nothing else changed.

The seeded-search logs below were written for their tests, not run in ngspice. They hold only the
deck's own lines, printed as ngspice prints them (six significant digits), and their figures
follow one law around a boundary b: an offset x >= b passes with a capture of
271.216 ps × (1 + 0.1 exp(-(x - b) / 20 ps)), an offset within 40 ps below b fails with
271.216 ps × (1 + 0.1 exp((b - x) / 20 ps)), and one further below fails with no capture. Each
search follows the rule of decks/constraint.sp, section SEARCH and BRACKET.

| log | contents |
|---|---|
| seed_straddle.log | point (0, 0) with a given seed of 80 ps and b = 73.4137 ps: the bracket 48 to 112 ps straddles and closes in 8 transients |
| seed_fallback.log | half period 9780 ps, given seed 1000 ps, b = 150.2137 ps: both ends pass, two doublings down to 776 ps still pass, the full bracket follows and closes at 21 transients |
| seed_third_doubling.log | half period 9780 ps, given seed 400 ps: the log doubles a third time, to -80 ps, where the rule falls back to the full bracket; refused |
| seed_table.log | a 3 by 3 setup table over slews of 10, 500 and 1500 ps, b from the committed dfxtp_1 setup rise table plus 0.0137 ps, every point but (0, 0) seeded by the neighbour rule, slopes rising along rows and falling down columns |
| seed_table_wrong.log | seed_table.log with point (2, 0) seeded by (1, 0) alone, without the slope of (0, 0) to (1, 0); its own search is consistent with the printed seed; refused by constraint_result |

The logs below come from ngspice runs of the current constraint deck, each a job of the first grid
with index_1 and index_2 of 10 ps (`::suture::char::char_job` with `index_1 {1e-11} index_2 {1e-11}`
and a run folder under build/test-scratch), run on 2026-12-20 at 17:22 UTC. They are copied
unchanged from the deck folders. An arc of edfxtp_1 with two cases ran one deck per case.

| log | job | side levels | value |
|---|---|---|---|
| edfxtp_1_DE_setup_fall_case1.log | edfxtp_1 setup_rising_DE_fall, held criterion | D 1 | 200.104 ps |
| edfxtp_1_DE_setup_fall_case2.log | edfxtp_1 setup_rising_DE_fall, held criterion | D 0 | 171.924 ps |
| edfxtp_1_DE_hold_rise_case1.log | edfxtp_1 hold_rising_DE_rise, held criterion | D 1 | -120.033 ps |
| edfxtp_1_DE_hold_rise_case2.log | edfxtp_1 hold_rising_DE_rise, held criterion | D 0 | -247.218 ps |
| sdfxtp_1_D_hold_fall_10ps.log | sdfxtp_1 hold_rising_D_fall, pushout criterion | SCE 0, SCD 0 | -76.931 ps |

The sdfxtp_1 log is the point of DR1 in doc/design_review.rst. Its full bracket of 490 ps on each
side straddles at once.

Three edited copies of edfxtp_1_DE_setup_fall_case1.log change the held figure of iteration 12
(line 662), the one at 200.176 ps that closes the bracket. The run printed `held 0.000974156
verdict 1` there.

| log | edit |
|---|---|
| edfxtp_1_DE_setup_fall_inside.log | line 662 ends `held 0.0999 verdict 1` |
| edfxtp_1_DE_setup_fall_outside.log | line 662 ends `held 0.1001 verdict 0`, and the bracket line 663 reads `low_ps 200.176 high_ps 200.898`, where the search closes after that fail |
| edfxtp_1_DE_setup_fall_disagree.log | line 662 ends `held 0.1001 verdict 1`, a verdict that its figure contradicts; refused |

The dlxtp_1 logs come from jobs of the same first grid, run on 2026-12-20 at 20:26 UTC with the
latch deck as committed, and are copied unchanged. Their search spans a quarter period on each
side.

| log | job | value |
|---|---|---|
| dlxtp_1_D_setup_rise.log | dlxtp_1 setup_falling_D_rise, latch criterion | 188.372 ps |
| dlxtp_1_D_setup_fall.log | dlxtp_1 setup_falling_D_fall, latch criterion | 37.6293 ps |
| dlxtp_1_D_hold_rise.log | dlxtp_1 hold_falling_D_rise, latch criterion | -179.859 ps |
| dlxtp_1_D_hold_fall.log | dlxtp_1 hold_falling_D_fall, latch criterion | -23.9475 ps |

The five edited copies below were made from earlier runs of the setup rise and hold rise decks,
at 19:48 UTC, before the latch deck's half period was raised to cover the settling of Q before
the closing ramp. They test the replay's rule on its figures, which is the same for both decks.
Each changes iteration 11, the last pass, which closes the bracket. In the setup rise run it is
line 540, where the run printed `capture_ps 320.851` against a
reference of 292.385 ps, and in the hold rise run it is line 557, where the run printed
`held 0.0940173 verdict 1`.

| log | edit |
|---|---|
| dlxtp_1_D_setup_rise_inside.log | line 540 reads `capture_ps 321.594` (1.099899 times the reference) |
| dlxtp_1_D_setup_rise_outside.log | line 540 reads `capture_ps 321.653` (1.100101 times the reference) and ends `verdict 0`, and the bracket line 541 reads `low_ps 188.506 high_ps 189.453`, where the search closes after that fail |
| dlxtp_1_D_setup_rise_disagree.log | line 540 reads `capture_ps 321.653` and still ends `verdict 1`, a verdict that its figures contradict; refused |
| dlxtp_1_D_hold_rise_inside.log | line 557 ends `held 0.0999 verdict 1` |
| dlxtp_1_D_hold_rise_outside.log | line 557 ends `held 0.1001 verdict 0`, and the bracket line 558 reads `low_ps -179.584 high_ps -178.664`, where the search closes after that fail |

The dlclkp_1 logs are read in tests/clock_gate_char.test. They come from jobs of the same first
grid, run on 2026-12-20 at 19:50 UTC with the clock-gate deck, and are copied unchanged. Only
the held logs print a held figure.

| log | job | value |
|---|---|---|
| dlclkp_1_GATE_setup_rise.log | dlclkp_1 setup_rising_GATE_rise, gated_clock criterion | 26.5461 ps |
| dlclkp_1_GATE_setup_fall.log | dlclkp_1 setup_rising_GATE_fall, held criterion | 155.718 ps |
| dlclkp_1_GATE_hold_rise.log | dlclkp_1 hold_rising_GATE_rise, held criterion | -1.22696 ps |
| dlclkp_1_GATE_hold_fall.log | dlclkp_1 hold_rising_GATE_fall, gated_clock criterion | -130.078 ps |

Four edited copies change iteration 11, the last of the search, which failed in the run and
closes the bracket. In dlclkp_1_GATE_setup_rise.log it is line 550, where the run printed
`capture_ps 100.21` against a reference of 90.9851 ps, and in dlclkp_1_GATE_setup_fall.log it is
line 602, where the run printed `held 0.11134 verdict 0`.

| log | edit |
|---|---|
| dlclkp_1_GATE_setup_rise_inside.log | line 550 reads `capture_ps 100.074` (1.099894 times the reference) and ends `verdict 1`, and the bracket line 551 reads `low_ps 25.7812 high_ps 26.3672`, where the search closes after that pass |
| dlclkp_1_GATE_setup_rise_outside.log | line 550 reads `capture_ps 100.093` (1.100103 times the reference) and still ends `verdict 0` |
| dlclkp_1_GATE_setup_fall_inside.log | line 602 ends `held 0.0999 verdict 1`, and the bracket line 603 reads `low_ps 154.688 high_ps 155.273`, where the search closes after that pass |
| dlclkp_1_GATE_setup_fall_outside.log | line 602 ends `held 0.1001 verdict 0` |

The dfrtp_4 clear log is the deck log of tests/reset_flop.test reset_flop-7, the clear deck at a RESET_B slew of 1.5 ns and a load of 551.157 fF, run on 2026-12-20 at 22:18 UTC and copied unchanged. Its edited copy tests a missing figure.

| log | contents |
|---|---|
| dfrtp_4_clear_largest.log | one point: cell_fall 1439.96 ps, fall_transition 633.27 ps, half period 8750 ps |
| dfrtp_4_clear_no_transition.log | the same log with `fall_transition_ps 633.27` taken out of its point line (line 92); refused |
