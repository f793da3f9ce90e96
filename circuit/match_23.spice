* Interstage match, stage 2 to stage 3
.subckt match_23 in out vccd gnd
* Feed the collector
* The stub is the match's shunt element; design/match.py writes the sizes (m23_*).
xst in f tline z0={m23_f_z0} deg={m23_f_deg} q=20   ; carries 9 mA; drops z0 theta / q, a few ohm
* Bypass the stub twice, each MIM on its own strap
* Two halve the bypass's reactance, so the MIM's corner moves the stub's end half as far.
xcf f fw cap_cmim w=10u l=10u   ; 150 fF with its strap: a short near 135 GHz
* wire: bypass strap to ground, 10 um
lwf fw gnd 8p
xcf2 f fw2 cap_cmim w=10u l=10u   ; the second bypass, on its own strap
* wire: its strap to ground, 10 um
lwf2 fw2 gnd 8p
* Damp the rail (R6)
xrd f fd gnd rppd w=8u l=0.5u b=0   ; 25 ohm, about sqrt(L/C) of the route and the bypass
xcd fd gnd cap_cmim w=30u l=30u   ; 1.35 pF
* wire: route from the stub's end to vccd in pa_out, 250 um of 10 um TopMetal2
lwv f fv 200p
cwv f gnd 25f
rwv fv vccd 0.25
* Run series line A
xla1 in n2a tline z0={m23_a_z0} deg={m23_a_deg/2} q=20   ; each half within the ladder's 70 deg
xla2 n2a n2 tline z0={m23_a_z0} deg={m23_a_deg/2} q=20
* Block DC
* At most 12 um: with the stub a high-pass, so gain below the band does not add up.
xcb n2 n3 cap_cmim w={m23_cb} l={m23_cb}   ; also the L section's series C; stage 3's input sits at Vbe
* Run series line B
xlb1 n3 n3b tline z0={m23_b_z0} deg={m23_b_deg/2} q=20
xlb2 n3b out tline z0={m23_b_z0} deg={m23_b_deg/2} q=20
* wire: block and line joints, 10 um
cw3 n3 gnd 1f
.ends match_23
