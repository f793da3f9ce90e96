* Core 2: second Gmax stage
.subckt core2 in b c out vb enb_lv gnd
* Place the device
xq cq bq eq gnd npn13G2 Nx=6   ; 6 units at 1.5 mA: 9 mA, 6 IREF by mirror ratio to Qref's one
* Return the emitter
le e gnd {core2_le}   ; via stack and strap to the ground plane (design/gmax.py)
* Strap X2 across the embedding
* X1 and X3 are lines outside the cell (circuit/stage2.spice).
lx2a in x2a {core2_lx2/2}   ; half the two straps' inductance
xc2 x2a x2b cap_cmim w={core2_c2_side} l={core2_c2_side}   ; feedback, blocks DC; sized by design/gmax.py
lx2b x2b out {core2_lx2/2}   ; the other half
* Feed the base from VB
* R_B 3.3 kohm: every core's drop at equal density, under 3 VT.
xrb1a vb m gnd rppd w=0.5u l=6u b=0   ; R1, 3.2 kohm: with R2 the unit's 19.6 kohm, as Qref's
xrb2a vb m gnd rppd w=0.5u l=6u b=0
xrb3a vb m gnd rppd w=0.5u l=6u b=0
xrb4a vb m gnd rppd w=0.5u l=6u b=0
xrb5a vb m gnd rppd w=0.5u l=6u b=0
xrb6a vb m gnd rppd w=0.5u l=6u b=0
xrb1b m b gnd rppd w=0.5u l=32u b=0   ; R2, 16.4 kohm
xrb2b m b gnd rppd w=0.5u l=32u b=0
xrb3b m b gnd rppd w=0.5u l=32u b=0
xrb4b m b gnd rppd w=0.5u l=32u b=0
xrb5b m b gnd rppd w=0.5u l=32u b=0
xrb6b m b gnd rppd w=0.5u l=32u b=0
* Lead VB's answer in
* Stage 2 sets cu: match_12's block (218 fF) and X2 (7.2 fF) over 6 units, 37.5 fF.
* If another stage's share grows, it sets cu and this base takes Nx2 cu - C_block - C(X2),
* times (R1 + R2) / R1, at m.
xcx vb m cap_cmim w=42u l=42u   ; 2.65 pF: R1 xcx about 1.4 ns, the same part in phase with VCC
* Inject the rail's ripple cold
xri2 out p gnd rppd w=0.5u l=8u b=0   ; about 4.2 kohm from out (VCC below RF)
xci2 p m cap_cmim w=7u l=7u   ; 74 fF: the rest of the base's share, found by transient at fast_cold
* Shunt the base while off
* as/ad/ps/pd: the kit wrapper's own (computed when as=0).
xmsh b enb_lv gnd gnd sg13_lv_nmos w=1u l=0.13u   ; minimum: sinks under 0.3 mA of feed, adds 1 fF
* wire: routes at 0.1 fF/um until drawn
* wire: via stacks at stage 3's per-unit figures as drawn at 7c2b400, over 6
* wire: the embedding was sized on them; redrawn: base 1.91, emitter 1.79 ohm
* wire: design/gmax.py's device runs read the lines below; keep each under its wire comment
* wire: base stack, device base to b, 2.39 ohm / 6
rwb b bq 0.398
* wire: collector stack, device collector to c, 2.07 ohm / 6
rwc c cq 0.345
* wire: emitter stack, device emitter to the return's e, 1.76 ohm / 6
rwe eq e 0.293
* wire: base tap of X1, R_B and the shunt, 10 um
cwb b gnd 1f
* wire: collector to X3, 15 um
cwc c gnd 1.5f
* wire: X2 strap, input side, 5 um
cwi in gnd 0.5f
* wire: X2 strap, output side, 5 um
cwo out gnd 0.5f
* wire: VB route to the resistor heads, 30 um
cwvb vb gnd 3f
* wire: enable route to the shunt gate, 30 um
cwen enb_lv gnd 3f
.ends core2
