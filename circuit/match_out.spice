* match_out: stage 3's output (its collector through X3, at VCC) to RFOUT (50 ohm). The
* collector feed stub (15 mA) from the decoupled VCC node is the shunt element at stage 3's
* side; a series tline, the cap_cmim DC block and a second series tline turn 50 ohm into
* stage 3's load (the embedding was chosen where its conjugate load and its load-line power
* match lie closest). The stub's far end is an RF ground: a small MIM bypass with its strap
* plus a larger MIM through a tens-of-ohm rppd (R6), joined to vccd through its route. Sizes
* (mo_*) from design/match_values.spice, written by design/match.py.
*
* Ports: in rfout vccd gnd
.subckt match_out in rfout vccd gnd
* collector feed stub: carries stage 3's 15 mA (its DC drop: z0 theta / q, a few ohm)
xst in f tline z0={mo_f_z0} deg={mo_f_deg} q=20
* RF bypass: 10 um square MIM (150 fF) with its strap: a short near 135 GHz
xcf f fw cap_cmim w=10u l=10u
* wire: bypass strap to ground, 10 um
lwf fw gnd 8p
* damping: rppd w=8u l=0.5u (25 ohm) to a 30 um square MIM (1.35 pF)
xrd f fd gnd rppd w=8u l=0.5u b=0
xcd fd gnd cap_cmim w=30u l=30u
* wire: route from the stub's end to vccd in pa_out, 50 um of 10 um TopMetal2
lwv f fv 40p
cwv f gnd 5f
rwv fv vccd 0.05
* series line A, in two halves (each within the ladder's 70 deg of accuracy)
xla1 in n2a tline z0={mo_a_z0} deg={mo_a_deg/2} q=20
xla2 n2a n2 tline z0={mo_a_z0} deg={mo_a_deg/2} q=20
* DC block
xcb n2 n3 cap_cmim w={mo_cb} l={mo_cb}
* series line B to the pin, in two halves
xlb1 n3 n3b tline z0={mo_b_z0} deg={mo_b_deg/2} q=20
xlb2 n3b n4 tline z0={mo_b_z0} deg={mo_b_deg/2} q=20
* wire: joints and the route to the macro pin, 20 um
cw3 n3 gnd 1f
lw4 n4 rfout 16p
cw4 rfout gnd 2f
.ends match_out
