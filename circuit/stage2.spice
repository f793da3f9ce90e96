* Stage 2: Gmax embedding around core2
.subckt stage2 in out vb enb_lv gnd
* Lead in through X1
* X1 and X3 sit inside core2's X2 feedback; design/gmax_values.spice sizes them.
xx1 in b tline z0={core2_x1_z0} deg={core2_x1_deg} q=20   ; q = 20, as the line model states
* Place the core
xcore in b c out vb enb_lv gnd core2
* Lead out through X3
* The next match's stub feeds the collector through X3.
xx3 c out tline z0={core2_x3_z0} deg={core2_x3_deg} q=20
.ends stage2
