# Unit rescale cases

small.lib is a one-cell library in the writer's own layout, so a scaled copy can be compared with an expected file byte for byte. It holds at least one value of each kind that `scale_units` knows. The two expected files were written from small.lib by moving the decimal point of each value by the factor of its kind, labelled by reading each record, and not from the output of the code.

| file | what it holds | made with |
|---|---|---|
| small.lib | the input, in ns, pf, V, mA, kohm and nW | |
| small_ps_ff.lib | small.lib in ps and ff | `-time 1ps -capacitance 1ff` |
| small_mv.lib | small.lib in mV | `-voltage 1mV` |

The values of small.lib by kind, and the factor each file applies:

| kind | values in small.lib | small_ps_ff.lib | small_mv.lib |
|---|---|---|---|
| time | `default_max_transition`, `max_transition`, the `cell_rise` values, every index whose variable is `input_net_transition`, `input_transition_time` or `time`, the `normalized_driver_waveform` values | 1000 | 1 |
| capacitance | pin capacitances, `max_capacitance`, `default_input_pin_cap`, `miller_cap_rise`, wire_load `capacitance` (an exponent number), every index whose variable is `total_output_net_capacitance` | 1000 | 1 |
| voltage | `nom_voltage`, operating_conditions `voltage`, `voltage_map`, `vil` `vih` `vimin` `vimax` (one negative), the `dc_current` indices (`input_voltage`, `output_voltage`), the `output_voltage_rise` vector values | 1 | 1000 |
| energy | the `rise_power` table, negative values included | 1000 | 1000000 |
| power | `cell_leakage_power`, leakage_power `value`, `default_cell_leakage_power`, `default_leakage_power_density` | 1 | 1 |
| current | the `dc_current` values | 1 | 1 |
| resistance | wire_load `resistance` | 1 | 1 |
| none | `area`, `revision`, `nom_process`, `nom_temperature`, thresholds, `slew_derate_from_library`, wire_load `area` (an integer) and `slope`, `fanout_length`, the `normalized_voltage` index | 1 | 1 |

A few values test the edges of the decimal shift:

- The template indices `"1, 2"` are integers, so they become `"1000, 2000"` and come back from ps as `"1.000, 2.000"`.
- The first `cell_rise` value, 0.00000000001, has 11 decimal places, more than any printed precision.
- wire_load `capacitance : 1.42e-05` changes only in its exponent (1.42e-02).
- `0.0000000000` keeps its zeros, so it is `0.0000000` in ps and again `0.0000000000` in ns.
