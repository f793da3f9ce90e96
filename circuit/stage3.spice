* stage3: output Gmax stage
.subckt stage3 in out vb iref vcc vccd vddio enb_hv enb_lv gnd
* Line the base side
* X1 is shortened by the drawn base route's inductance, 360 f L / z0 degrees at 135 GHz.
xx1 in b1 tline z0={core3_x1_z0} deg={core3_x1_deg - 360 * 135e9 * pa3_lb / core3_x1_z0} q=20   ; X1, sized by design/gmax.py
lb3 b1 b2 {pa3_lb}   ; the drawn base route, back at pa_out's b pin (layout/pa_out_routes.spice)
* Add the base path's resistance
rb3 b2 b {pa3_rb} tc1={pa_tc1}   ; via stacks and routes at the target figures, the kit's parasitic TC1
* Place the drawn cell
* pa_out holds kit devices only: the wire R and L around it sit here, between its pins.
xpa x2a b c x2b e3 vb iref vccd vddio enb_hv enb_lv gnd vcdc irz vbc pa_out
* Join the drawn branches
ldc vccd vcdl {pa_ldc}   ; the damped decoupling's 20 um loop
rdc vcdl vcdc {pa_rdc} tc1={pa_tc1}   ; its straps and cut arrays
lcc iref ircl {pa_lcc}   ; Ccomp's branch from iref
rcc ircl irz {pa_rcc} tc1={pa_tc1}   ; its drops, track and riser
lvbd vb vbdl {pa_lvbd}   ; the VB decoupling's riser
rvbd vbdl vbc {pa_rvbd} tc1={pa_tc1}   ; its riser and cut arrays
* Line the collector side
rc3 c c2 {pa3_rc} tc1={pa_tc1}   ; the drawn collector path's stacks and bus
lc3 c2 c1 {pa3_lc}   ; the drawn collector route
xx3 c1 out tline z0={core3_x3_z0} deg={core3_x3_deg - 360 * 135e9 * pa3_lc / core3_x3_z0} q=20   ; X3, shortened alike by lc3
* Return the emitter
re3 e3 e3r {pa3_re} tc1={pa_tc1}   ; the drawn return, Qref's emitter on it too
le3 e3r e3j {pa3_le}   ; the drawn return, in place of design/gmax.py's core3_le
* Join e3 to gnd
* The cell keeps e3 a net of its own for LVS; four seams of 0.24 um under 3.15 um landings.
lj3 e3j e3k 0.048p   ; 0.24 um at 0.8 pH/um, four in parallel
rj3 e3k gnd 0.42m tc1={pa_tc1}   ; 0.088 ohm/sq over 4 x 4 strips of 0.24 / 3.15 sq
* Strap X2 to the lines
lx2a3 in x2a {core3_lx2/2 + pa3_lx2a}   ; half design/gmax.py's strap, and the top plate's run
lx2b3 x2b out {core3_lx2/2 + pa3_lx2b}   ; the other half, and the bottom plate's run
* Route VCC to vccd
lwvcc vcc vccdw 40p   ; 50 um of wide TopMetal2 at 0.8 pH/um
rwvcc vccdw vccd 0.05   ; its resistance
* wire: the VCC route's own capacitance, 50 um
cwvcc vcc gnd 5f
.ends stage3
