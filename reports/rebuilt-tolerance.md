# Rebuild of dfxtp_1 with reltol changed by 1%

signoff's rebuilt check lets a committed Liberty figure differ from the rebuilt one by 1% or 0.5 ps. The final bracket of a constraint search is up to 1 ps wide, so a written value that jumped between the bracket's ends would fail the check on a single flipped verdict. We write the interpolated crossing instead, and this run shows that a small change of the simulator's accuracy moves no figure past the bound.

## Run

On 2026-12-19 we copied the project at commit "Share the safe-interpreter loader, the log reader's line handling and the timing deck fields" into build/dr10, changed `reltol=1e-4` to `reltol=1.01e-4` in the deck options of lib/suture/spice/deck.tcl, and ran `make sample` and then `signoff run signoff/suture.toml --only rebuilt` in the copy.

## Result

| figure | value |
|---|---|
| signoff rebuilt | PASS, 0 entries differ from liberty/tt/sky130_fd_sc_hd__dfxtp_1.lib |
| largest difference of any table entry | 0.160 ps, rise_transition at 263.9 ps |

The same check fails under the master transmission-gate fault, whose setup moves by 3.0 to 39.2 ps (reports/master-gate-fault.md and the faults check of signoff).
