* stage3: Algem's output Gmax stage. The dual-peak embedding around the stage-3 core, which
* sits in pa_out beside the bias mirror: X1, a tline from the stage input to the base, and X3,
* a tline from the collector to the stage output, inside pa_out's X2 feedback. Line sizes from
* design/gmax_values.spice (core3_x1_*, core3_x3_*), q = 20 as the line model states.
* pa_out also makes VB for every stage and the decoupled collector-feed node vccd.
* pa_out is drawn and holds kit devices only: the wire inductances around it sit here, between
* its pins. Those of the routes drawn inside it (base, collector, emitter, X2 plates) come
* from layout/pa_out_routes.spice, which layout/pa_out.py writes from the drawn lengths (the
* configurations' [spice] include gives it, as it gives the line model and gmax_values).
*
* Ports: in out vb iref vcc vccd vddio enb_hv enb_lv gnd
.subckt stage3 in out vb iref vcc vccd vddio enb_hv enb_lv gnd
* X1: base-side line of the embedding, shortened by the drawn base route's inductance
* (360 f L / z0 degrees at 135 GHz), which lb3 puts back at pa_out's b pin
xx1 in b1 tline z0={core3_x1_z0} deg={core3_x1_deg - 360 * 135e9 * pa3_lb / core3_x1_z0} q=20
lb3 b1 b2 {pa3_lb}
* series resistance of the drawn base path (via stacks and routes; layout/pa_out_routes.spice),
* the target figures at 27 C with the kit's parasitic-resistor coefficient (pa_tc1)
rb3 b2 b {pa3_rb} tc1={pa_tc1}
* the output stage core with the bias mirror and the VCC / VB decoupling
xpa x2a b c x2b e3 vb iref vccd vddio enb_hv enb_lv gnd vcdc irz vbc pa_out
* the supply and bias branches' drawn paths (cut arrays, straps, tracks and their ground; the
* generated include): the damped decoupling beside vccd, a 38 um loop; Ccomp from iref; the
* VB decoupling from vb. Each join to its main net is this level's, over the gap where the
* cell stops the branch (a TopMetal1 gap of 1.64 um, a Via2 array, a via stack)
ldc vccd vcdl {pa_ldc}
rdc vcdl vcdc {pa_rdc} tc1={pa_tc1}
lcc iref ircl {pa_lcc}
rcc ircl irz {pa_rcc} tc1={pa_tc1}
lvbd vb vbdl {pa_lvbd}
rvbd vbdl vbc {pa_rvbd} tc1={pa_tc1}
* X3: collector-side line, shortened alike by the drawn collector route (lc3)
* series resistance of the drawn collector path, then its route inductance
rc3 c c2 {pa3_rc} tc1={pa_tc1}
lc3 c2 c1 {pa3_lc}
xx3 c1 out tline z0={core3_x3_z0} deg={core3_x3_deg - 360 * 135e9 * pa3_lc / core3_x3_z0} q=20
* emitter return: each half's drawn emitter strips to the landings at its ends, down the
* landings to the seams over pa_out's ground bar (Qref's emitter is on e3 too); it replaces
* the estimate core3_le of design/gmax.py
re3 e3 e3r {pa3_re} tc1={pa_tc1}
le3 e3r e3j {pa3_le}
* the join of e3 to gnd, this level's: the seam under each of the four landings, 0.21 um of
* Metal2-5 across each landing's 3.15 um (the cell keeps e3 a separate net for LVS); four in
* parallel, 0.21 um at 0.8 pH/um over four, and 0.088 ohm/sq over 4 x 4 strips of 0.21 / 3.15 sq
lj3 e3j e3k 0.042p
rj3 e3k gnd 0.37m tc1={pa_tc1}
* X2's straps: from its plates (pa_out's in and out pins) to the ends of X1 and X3, half of
* design/gmax.py's estimate each, plus the plate's own run inside the cell
lx2a3 in x2a {core3_lx2/2 + pa3_lx2a}
lx2b3 x2b out {core3_lx2/2 + pa3_lx2b}
* VCC route: VCC pad to vccd, 50 um of wide TopMetal2 (0.8 pH/um; 0.05 ohm)
lwvcc vcc vccdw 40p
rwvcc vccdw vccd 0.05
* wire: the VCC route's own capacitance, 50 um
cwvcc vcc gnd 5f
.ends stage3
