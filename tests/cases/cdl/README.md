# CDL cases

Small CDL netlists written for tests/netlist.test in the kit's CDL layout: `.SUBCKT` and `.ENDS` in capitals, `*.PININFO`, `+` continuations, and MOS lines with `m`, `w`, `l`, `mult`, `sa`, `sb`, `sd`, `topography`, `area` and `perim`. None is copied from the kit. Each file's first line says what it holds.

| file | case |
|---|---|
| one_set.cdl | three devices with one set of stress values, written three ways (continued, on one line, with upper-case keys and `0.2650`), and a text parameter `corner=$odd` |
| two_sets.cdl | the second device has another `sa` |
| no_sd.cdl | a device without `sd` |
| no_cell.cdl | no subcircuit of the cell |
| bad_sa.cdl | an `sa` that is not a number, on a continuation line |
| instance.cdl | a subcircuit instance inside the cell |
| no_ends.cdl | a subcircuit without `.ENDS` |
| suffix.cdl | one set of values, with `sa` written as `0.265u` |
