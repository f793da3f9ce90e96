* Stage 1: Gmax embedding around core1
* X1 and X3 sit inside the X2 feedback that core1 carries; design/gmax_values.spice sizes them.
* The base is fed from vb inside the core; the collector through X3 from the next match's stub.
.subckt stage1 in out vb enb_lv gnd
* Lead the input to the base through X1
xx1 in b tline z0={core1_x1_z0} deg={core1_x1_deg} q=20   ; q = 20, as the line model states
* Place the core: device, X2, emitter return, base feed and off switch
xcore in b c out vb enb_lv gnd core1
* Lead the collector to the output through X3
xx3 c out tline z0={core1_x3_z0} deg={core1_x3_deg} q=20
.ends stage1
