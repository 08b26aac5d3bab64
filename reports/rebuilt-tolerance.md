# Rebuild of dfxtp_1 with reltol changed by 1%

signoff's rebuilt check lets a committed Liberty figure differ from the rebuilt one by 1% or 0.5 ps. The final bracket of a constraint search is up to 1 ps wide, so a written value that jumped between the bracket's ends would fail the check on a single flipped verdict. We write the interpolated crossing instead, and this run shows that a small change of the simulator's accuracy moves no figure past the bound.

## Run

On 2026-12-20 at 16:25 UTC we copied the project as it stood after the refined `make lib` of 2026-12-20 15:45 UTC, with the seeded search, into build/dr10, changed `reltol=1e-4` to `reltol=1.01e-4` in the deck options of lib/suture/spice/deck.tcl, and ran `make sample` and then `signoff run signoff/suture.toml --only rebuilt` in the copy. The committed file it was judged against is the sample view liberty/tt/sample/sky130_fd_sc_hd__dfxtp_1.lib of the same change.

## Result

| figure | value |
|---|---|
| signoff rebuilt | PASS, no entry outside the bound against liberty/tt/sample/sky130_fd_sc_hd__dfxtp_1.lib |
| largest difference of any table entry | 0.30 ps, rise_transition at 650.7 ps of clock slew and 23.6 fF |
| largest difference of a constraint entry | 0.12 ps |
| largest difference of a pin capacitance | 0.09 aF, rise_capacitance |

The same check fails under the master transmission-gate fault (reports/master-gate-fault.md and the faults check of signoff).
