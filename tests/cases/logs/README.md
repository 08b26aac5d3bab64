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
