* Input match
.subckt match_in rfin out gnd
* wire: macro pin to the first element, 20 um
lw1 rfin n1 16p
cw1 n1 gnd 2f
* Shunt the pin side
* design/match.py starts from X = Z0 sin(beta l), fits the chain and writes the sizes (mi_*).
xst n1 s1 tline z0={mi_s_z0} deg={mi_s_deg} q=20   ; under 90 deg: inductive, the L section's shunt
* Bypass it twice, each MIM on its own strap
* Two halve the bypass's reactance, so the MIM's corner moves the stub's end half as far.
xcs s1 s1w cap_cmim w=10u l=10u   ; 150 fF, 7.9 ohm at 135 GHz: resonant near the band with its strap
* wire: bypass strap to ground, 10 um
lws s1w gnd 8p
xcs2 s1 s1w2 cap_cmim w=10u l=10u   ; the second bypass, on its own strap
* wire: its strap to ground, 10 um
lws2 s1w2 gnd 8p
* Damp the stub
* The bypass, not a short, keeps stage 1's base bias off ground.
xrd s1 sd gnd rppd w=8u l=0.5u b=0   ; 25 ohm, about the stub-bypass resonance's sqrt(L/C)
xcd sd gnd cap_cmim w=30u l=30u   ; 1.35 pF
* Run series line A
xla1 n1 n2a tline z0={mi_a_z0} deg={mi_a_deg/2} q=20   ; each half within the ladder's 70 deg
xla2 n2a n2 tline z0={mi_a_z0} deg={mi_a_deg/2} q=20
* Block DC
xcb n2 n3 cap_cmim w={mi_cb} l={mi_cb}   ; also the L section's series C; stage 1's input sits at Vbe
* Resonate the input
* Stage 1's conjugate load is of high Q: 230 + j36, 90 - j127, 27 - j78 ohm at 125-145 GHz, tt.
xlb1 n3 n3b tline z0={mi_b_z0} deg={mi_b_deg/2} q=20
xlb2 n3b out tline z0={mi_b_z0} deg={mi_b_deg/2} q=20
* wire: block and line joints, 10 um
cw3 n3 gnd 1f
.ends match_in
