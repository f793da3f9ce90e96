* Output match
.subckt match_out in rfout vccd gnd
* Feed the collector
* The stub is the match's shunt element; design/match.py writes the sizes (mo_*).
xst in f tline z0={mo_f_z0} deg={mo_f_deg} q=20   ; carries 15 mA; drops z0 theta / q, a few ohm
* Bypass the stub twice, each MIM on its own strap
* Two halve the bypass's reactance, so the MIM's corner moves the stub's end half as far.
xcf f fw cap_cmim w=10u l=10u   ; 150 fF with its strap: a short near 135 GHz
* wire: bypass strap to ground, 10 um
lwf fw gnd 8p
xcf2 f fw2 cap_cmim w=10u l=10u   ; the second bypass, on its own strap
* wire: its strap to ground, 10 um
lwf2 fw2 gnd 8p
* Damp the rail (R6)
xrd f fd gnd rppd w=8u l=0.5u b=0   ; 25 ohm
xcd fd gnd cap_cmim w=30u l=30u   ; 1.35 pF
* wire: route from the stub's end to vccd in pa_out, 50 um of 10 um TopMetal2
lwv f fv 40p
cwv f gnd 5f
rwv fv vccd 0.05
* Run series line A
xla1 in n2a tline z0={mo_a_z0} deg={mo_a_deg/2} q=20   ; each half within the ladder's 70 deg
xla2 n2a n2 tline z0={mo_a_z0} deg={mo_a_deg/2} q=20
* Block DC
xcb n2 n3 cap_cmim w={mo_cb} l={mo_cb}
* Run series line B
* It turns 50 ohm into stage 3's load, where conjugate and load-line matches lie closest.
xlb1 n3 n3b tline z0={mo_b_z0} deg={mo_b_deg/2} q=20
xlb2 n3b n4 tline z0={mo_b_z0} deg={mo_b_deg/2} q=20
* wire: joints and the route to the macro pin, 20 um
cw3 n3 gnd 1f
lw4 n4 rfout 16p
cw4 rfout gnd 2f
.ends match_out
