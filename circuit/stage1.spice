* stage1: Algem's Gmax stage 1. The dual-peak embedding around core1: X1, a tline from the
* stage input to the base, and X3, a tline from the collector to the stage output, inside the
* X2 feedback that core1 carries from its outer input to its outer output. Line sizes from
* design/gmax_values.spice (core1_x1_*, core1_x3_*), q = 20 as the line model states.
* DC: the base is fed from vb inside the core (and sits at Vbe on in, through X1); the
* collector is fed through X3 from the next match's stub (out sits at VCC).
*
* Ports: in out vb enb_lv gnd
.subckt stage1 in out vb enb_lv gnd
* X1: base-side line of the embedding
xx1 in b tline z0={core1_x1_z0} deg={core1_x1_deg} q=20
* the core: device, X2, emitter return, base feed and off switch
xcore in b c out vb enb_lv gnd core1
* X3: collector-side line of the embedding
xx3 c out tline z0={core1_x3_z0} deg={core1_x3_deg} q=20
.ends stage1
