* match_12: stage 1's output (its collector through X3, at VCC) to stage 2's input (at Vbe).
* The collector feed stub from the decoupled VCC node is the match's shunt element at stage
* 1's side; a series tline, the cap_cmim DC block (the series element of the L section) and
* a second series tline carry the signal to stage 2. The stub's far end is an RF ground: a
* small MIM bypass with its strap, plus a larger MIM through a tens-of-ohm rppd that damps the
* rail's resonances out of band (R6); it joins vccd through its route. Sizes (m12_*) from
* design/match_values.spice, written by design/match.py. The DC block is kept small (at most
* 12 um): with the feed stub it makes the match a high-pass, so the stages' gain below the
* band does not add up along the chain.
*
* Ports: in out vccd gnd
.subckt match_12 in out vccd gnd
* collector feed stub: carries stage 1's 6 mA (its DC drop: z0 theta / q, a few ohm)
xst in f tline z0={m12_f_z0} deg={m12_f_deg} q=20
* RF bypass: 10 um square MIM (150 fF) with its strap: a short near 135 GHz
xcf f fw cap_cmim w=10u l=10u
* wire: bypass strap to ground, 10 um
lwf fw gnd 8p
* damping: rppd w=8u l=0.5u (25 ohm, about sqrt(L/C) of the route and the bypass) to a
* 30 um square MIM (1.35 pF)
xrd f fd gnd rppd w=8u l=0.5u b=0
xcd fd gnd cap_cmim w=30u l=30u
* wire: route from the stub's end to vccd in pa_out, 400 um of 10 um TopMetal2
lwv f fv 320p
cwv f gnd 40f
rwv fv vccd 0.4
* series line A, in two halves (each within the ladder's 70 deg of accuracy)
xla1 in n2a tline z0={m12_a_z0} deg={m12_a_deg/2} q=20
xla2 n2a n2 tline z0={m12_a_z0} deg={m12_a_deg/2} q=20
* DC block, also the L section's series capacitor
xcb n2 n3 cap_cmim w={m12_cb} l={m12_cb}
* series line B to stage 2's input, in two halves
xlb1 n3 n3b tline z0={m12_b_z0} deg={m12_b_deg/2} q=20
xlb2 n3b out tline z0={m12_b_z0} deg={m12_b_deg/2} q=20
* wire: block and line joints, 10 um
cw3 n3 gnd 1f
.ends match_12
