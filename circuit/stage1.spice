* Stage 1: Gmax embedding around core1
.subckt stage1 in out vb vccd enb_lv gnd
* Lead in through X1
* X1 and X3 sit inside core1's X2 feedback; design/gmax_values.spice sizes them.
xx1 in b tline z0={core1_x1_z0} deg={core1_x1_deg} q=20   ; q = 20, as the line model states
* Place the core
xcore in b c out vb vccd enb_lv gnd core1
* Lead out through X3
* The next match's stub feeds the collector through X3.
xx3 c out tline z0={core1_x3_z0} deg={core1_x3_deg} q=20
.ends stage1
