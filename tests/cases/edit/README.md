# Liberty edit cases

small.lib is tests/cases/liberty/small.lib in the writer's own layout, so an edited library can be compared with an expected file byte for byte. make_cases.py writes every other file of this folder from small.lib with plain text edits (lines deleted, names replaced) and uses no suture code. Run it with `python3 tests/cases/edit/make_cases.py`.

| file | what it holds | used by |
|---|---|---|
| small.lib | five cells and two templates | every edit |
| subset.lib | small.lib with small_inv_1 and small_dfrtp_1 only | `subset_library -cells {small_dfrtp_1 small_inv_1}` |
| merge_a.lib | the header with the delay template only, and small_inv_1 | merge |
| merge_b.lib | the header with the constraint template only and `nom_voltage : 1.80`, and small_dfxtp_1 and small_dlxtp_1 | merge |
| merged.lib | the merge of merge_a.lib and merge_b.lib: small.lib without small_dlclkp_1 and small_dfrtp_1 | `merge_library merge_a merge_b` |
| merge_b_slew.lib | merge_b.lib with `slew_derate_from_library : 0.75` | a header that differs in one attribute |
| merge_b_twice.lib | merge_b.lib with small_inv_1 as well | a cell in two inputs |
| renamed_cell.lib | small.lib with small_inv_1 named small_inv_2 | `rename_cell small small_inv_1 small_inv_2` |
| renamed_prefix.lib | small.lib with every `small_` cell and the library renamed to `nokit_` | `rename_cell -prefix small_ nokit_`, `rename_library` |

The header of merge_b.lib writes `nom_voltage` as 1.80 where merge_a.lib writes 1.8000000000, so the merge must compare numbers by value. The merged file keeps the first input's text.
