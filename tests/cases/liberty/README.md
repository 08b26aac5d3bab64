# Liberty reader cases

| file | what it holds | read as |
|---|---|---|
| small.lib | one group of each kind the reader must carry: `define`, `library_features`, `voltage_map`, `operating_conditions`, `lu_table_template`, `leakage_power` with `when`, `pg_pin`, `ff` with `clear` and `preset`, `latch`, a clock-gating cell with `statetable` and an internal pin, timing groups with `timing_sense`, `timing_type` and `when`, a continued `values` table | the tree its own lines describe |
| irregular.lib | the statements of small.lib in layouts only the line reader takes (attributes without semicolons, a group brace on its own line, several statements on one line, a `;` after the library group), and comments holding quotes | the same tree as small.lib |
| unterminated_group.lib | a library group that never closes | error at line 1 |
| unterminated_string.lib | a string that runs to the end of its line | error at line 4 |
| stray_brace.lib | a `}` after the library group has closed | error at line 7 |
| truncated.lib | a file that ends inside `direction :` | error at line 6 |
| empty.lib | nothing | error at line 1 |
| binary.lib | 43 bytes of an ELF header with braces, a quote and NUL bytes, written by the printf line below | error at line 1 |
| bad_operator.lib | `function : "A % B"` | error at line 5 naming the cell |
| bad_when.lib | `when : "A&!"` | error at line 5 naming the cell |
| input_statetable.lib | a statetable `table` continued over three lines and an `index_1` string continued over two, each line ending in a backslash, in our writer's layout | the same text, written back byte for byte |
| input_unterminated_table.lib | a continued `table` string whose last line has no closing quote | error at line 5, where the string starts |
| input_bus.lib | a `type` group, a `bus` with `pin (D[7:0])` and `pin (D[3])`, a plain pin and a `bundle` with `members`, in our writer's layout | the same text, written back byte for byte |
| input_bus_bracket.lib | `pin (D[7:0)` | error at line 6 |
| input_expression.lib | `input_voltage` and `output_voltage` groups whose values are expressions such as `0.3 * VDD` and `0.1 * (VDD - VSS)`, in our writer's layout | the same text, written back byte for byte |
| output_small.lib | a library with a comment in UTF-8 (`café µA`), an `inv_1` with one timing arc and a `buf_1`, for tests/liberty_output.test | read, renamed, subset and split as those tests say |
| output_duplicate.lib | `nand2_1` defined at lines 7 and 13, once bare and once quoted, with a `nor2_1` between | error naming the cell and both lines, from every Liberty command |
| output_split_name.lib | an `inv_1` and a cell `"NAME"`, whose name the split tests replace with `../x`, `a/b`, `.`, `..` or a non-ASCII name in a copy | split_library refuses the bad names before it writes a file |
| input_licence.lib | an Apache licence header with quotes before the library group, a `/*` inside a string and a comment with quotes after a statement | read by the whole-file reader into the line reader's tree |

binary.lib was written by

```
printf '\x7fELF\x02\x01\x01\x00\x00\x00\x00\x00\x00\x00\x00\x00\x03\x00>\x00\x01\x00\x00\x00\x10\x10\x00\x00{}"\x00\x00;\n\xff\xfe\x01(\x02)\x00\n' > binary.lib
```
