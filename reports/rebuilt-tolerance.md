# Rebuild of dfxtp_1 with reltol changed by 1%

signoff's rebuilt check lets a committed Liberty figure differ from the rebuilt one by 1% or 0.5 ps. The final bracket of a constraint search is up to 1 ps wide, so a written value that jumped between the bracket's ends would fail the check on a single flipped verdict. We write the interpolated crossing instead, and this run shows that a small change of the simulator's accuracy moves no figure past the bound.

## Run

On 2026-12-20 we copied the project with the stress values of the kit's CDL on the extracted netlist (its tracked files and the new ones of that change) into build/dr10, changed `reltol=1e-4` to `reltol=1.01e-4` in the deck options of lib/suture/spice/deck.tcl, and ran `make sample` and then `signoff run signoff/suture.toml --only rebuilt` in the copy. The committed file it was judged against is liberty/tt/sky130_fd_sc_hd__dfxtp_1.lib of the same change.

## Result

| figure | value |
|---|---|
| signoff rebuilt | PASS, no entry outside the bound against liberty/tt/sky130_fd_sc_hd__dfxtp_1.lib |
| largest difference of any table entry | 0.30 ps, rise_transition at 230.7 ps |
| largest difference of a pin capacitance | 0.09 aF, D rise_capacitance at 1.829 fF |

The same check fails under the master transmission-gate fault, whose setup moves by 1.2 to 37.3 ps (reports/master-gate-fault.md and the faults check of signoff).
