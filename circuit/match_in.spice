* match_in: RFIN (50 ohm) to stage 1's input. Stage 1's input is a high-Q one (with a
* conjugate load: about 230 + j36, 90 - j127 and 27 - j78 ohm at 125, 135 and 145 GHz, tt):
* a shunt stub at the pin side (its far end an RF ground: a MIM bypass, so stage 1's base
* bias keeps no path to ground; a damping rppd to a large MIM loads it below the band), a
* series tline, the cap_cmim DC block (stage 1's input sits at Vbe through X1) and a second
* series tline that resonates the input. Sizes (mi_*) from design/match_values.spice,
* written by design/match.py, which starts from X = Z0 sin(beta l) and fits the whole chain.
*
* Ports: rfin out gnd
.subckt match_in rfin out gnd
* wire: macro pin to the first element, 20 um
lw1 rfin n1 16p
cw1 n1 gnd 2f
* shunt stub to an RF ground: inductive below 90 deg, the L section's shunt element
xst n1 s1 tline z0={mi_s_z0} deg={mi_s_deg} q=20
* RF bypass: 10 um square MIM (150 fF, 7.9 ohm at 135 GHz), resonant near the band with
* its strap
xcs s1 s1w cap_cmim w=10u l=10u
* wire: bypass strap to ground, 10 um
lws s1w gnd 8p
* damping: rppd w=8u l=0.5u (25 ohm, about the stub-bypass resonance's sqrt(L/C)) to a
* 30 um square MIM (1.35 pF): loads the stub's low-frequency resonance
xrd s1 sd gnd rppd w=8u l=0.5u b=0
xcd sd gnd cap_cmim w=30u l=30u
* series line A, in two halves (each within the ladder's 70 deg of accuracy)
xla1 n1 n2a tline z0={mi_a_z0} deg={mi_a_deg/2} q=20
xla2 n2a n2 tline z0={mi_a_z0} deg={mi_a_deg/2} q=20
* DC block, also the L section's series capacitor
xcb n2 n3 cap_cmim w={mi_cb} l={mi_cb}
* series line B to stage 1's input, in two halves
xlb1 n3 n3b tline z0={mi_b_z0} deg={mi_b_deg/2} q=20
xlb2 n3b out tline z0={mi_b_z0} deg={mi_b_deg/2} q=20
* wire: block and line joints, 10 um
cw3 n3 gnd 1f
.ends match_in
