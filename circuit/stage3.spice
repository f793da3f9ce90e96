* stage3: Algem's output Gmax stage. The dual-peak embedding around the stage-3 core, which
* sits in pa_out beside the bias mirror: X1, a tline from the stage input to the base, and X3,
* a tline from the collector to the stage output, inside pa_out's X2 feedback. Line sizes from
* design/gmax_values.spice (core3_x1_*, core3_x3_*), q = 20 as the line model states.
* pa_out also makes VB for every stage and the decoupled collector-feed node vccd.
* pa_out is drawn and holds kit devices only: the wire inductances around it (emitter return,
* X2 straps, the VCC route) sit here, between its pins.
*
* Ports: in out vb iref vcc vccd vddio enb_hv enb_lv gnd
.subckt stage3 in out vb iref vcc vccd vddio enb_hv enb_lv gnd
* X1: base-side line of the embedding
xx1 in b tline z0={core3_x1_z0} deg={core3_x1_deg} q=20
* the output stage core with the bias mirror and the VCC / VB decoupling
xpa x2a b c x2b e3 vb iref vccd vddio enb_hv enb_lv gnd pa_out
* X3: collector-side line of the embedding
xx3 c out tline z0={core3_x3_z0} deg={core3_x3_deg} q=20
* emitter return: via stack and strap to the ground plane
le3 e3 gnd {core3_le}
* X2's two straps in total, split half to each side
lx2a3 in x2a {core3_lx2/2}
lx2b3 x2b out {core3_lx2/2}
* VCC route: VCC pad to vccd, 50 um of wide TopMetal2 (0.8 pH/um; 0.05 ohm)
lwvcc vcc vccdw 40p
rwvcc vccdw vccd 0.05
* wire: the VCC route's own capacitance, 50 um
cwvcc vcc gnd 5f
.ends stage3
