* stage3: Algem's output Gmax stage. The dual-peak embedding around the stage-3 core, which
* sits in pa_out beside the bias mirror: X1, a tline from the stage input to the base, and X3,
* a tline from the collector to the stage output, inside pa_out's X2 feedback. Line sizes from
* design/gmax_values.spice (core3_x1_*, core3_x3_*), q = 20 as the line model states.
* pa_out also makes VB for every stage and the decoupled collector-feed node vccd.
*
* Ports: in out vb iref vcc vccd vddio enb_hv enb_lv gnd
.subckt stage3 in out vb iref vcc vccd vddio enb_hv enb_lv gnd
* X1: base-side line of the embedding
xx1 in b tline z0={core3_x1_z0} deg={core3_x1_deg} q=20
* the output stage core with the bias mirror and the VCC / VB decoupling
xpa in b c out vb iref vcc vccd vddio enb_hv enb_lv gnd pa_out
* X3: collector-side line of the embedding
xx3 c out tline z0={core3_x3_z0} deg={core3_x3_deg} q=20
.ends stage3
