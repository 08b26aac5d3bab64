# Liberty reader cases

| file | what it holds | read as |
|---|---|---|
| small.lib | one group of each kind the reader must carry: `define`, `library_features`, `voltage_map`, `operating_conditions`, `lu_table_template`, `leakage_power` with `when`, `pg_pin`, `ff` with `clear` and `preset`, `latch`, a clock-gating cell with `statetable` and an internal pin, timing groups with `timing_sense`, `timing_type` and `when`, a continued `values` table | the tree its own lines describe |
| irregular.lib | the statements of small.lib in layouts only the line reader takes: comments holding quotes, attributes without semicolons, a group brace on its own line, several statements on one line, a `;` after the library group | the same tree as small.lib |
| unterminated_group.lib | a library group that never closes | error at line 1 |
| unterminated_string.lib | a string that runs to the end of its line | error at line 4 |
| stray_brace.lib | a `}` after the library group has closed | error at line 7 |
| truncated.lib | a file that ends inside `direction :` | error at line 6 |
| empty.lib | nothing | error at line 1 |
| binary.lib | 43 bytes of an ELF header with braces, a quote and NUL bytes, written by the printf line below | error at line 1 |
| bad_operator.lib | `function : "A % B"` | error at line 5 naming the cell |
| bad_when.lib | `when : "A&!"` | error at line 5 naming the cell |

binary.lib was written by

```
printf '\x7fELF\x02\x01\x01\x00\x00\x00\x00\x00\x00\x00\x00\x00\x03\x00>\x00\x01\x00\x00\x00\x10\x10\x00\x00{}"\x00\x00;\n\xff\xfe\x01(\x02)\x00\n' > binary.lib
```
