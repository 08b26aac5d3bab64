# Canned logs

Logs that the log readers and the search replay read in tests/logread.test and tests/search.test.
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
