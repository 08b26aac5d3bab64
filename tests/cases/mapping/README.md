# Mapping cases

The stat and dfflibmap files are the output of one run of synth/map_ours.tcl on synth/sequential.v with our delivered tt library. tests/mapping.test reads them as they are and in edited copies, so that each check of synth/check_stat.tcl can be tried without Yosys.

| file | what it holds |
|---|---|
| synth_stat.json | `stat -json` after synth: 8 `$_DFFE_PN0P_`, 4 `$_DFFE_PP_`, 4 `$_DFF_P_` and 4 `$_DLATCH_P_` among the gates |
| offers.txt | `dfflibmap -info` on our library: dfxtp_1, dfrtp_4, edfxtp_1 and dlxtp_1 with their internal kinds |
| mapped_stat.json | `stat -json` after dfflibmap and abc, with the 20 flops and latches on our four cells |
| negative_clock.v | one register on the falling edge of clk, which no cell of ours takes |
| garbled.sdc | a `get_ports` bracket left open, so read_sdc must fail |

Yosys maps the negative-edge register onto dfxtp_1 with a clkinv_1 on its clock when it is left alone, and the check after mapping alone would pass it. With dfrtp_4 taken out of our library, dfflegalize stops with an error on the counter's `$_DFFE_PN0P_`. map_ours.tcl therefore compares the kinds after synth with what dfflibmap offers before it maps, and both cases fail there.
