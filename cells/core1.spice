* Core 1: first Gmax stage
.subckt core1 in b c out vb vccd enb_lv gnd
* Place the device
xq cq bq eq gnd npn13G2 Nx=4   ; 4 units at 1.5 mA: 6 mA, 4 IREF by mirror ratio to Qref's one
* Return the emitter
le e gnd {core1_le}   ; via stack and strap to the ground plane (design/gmax.py)
* Strap X2 across the embedding
* X1 and X3 are lines outside the cell (circuit/stage1.spice).
lx2a in x2a {core1_lx2/2}   ; half the two straps' inductance
xc2 x2a x2b cap_cmim w={core1_c2_side} l={core1_c2_side}   ; feedback, blocks DC; sized by design/gmax.py
lx2b x2b out {core1_lx2/2}   ; the other half
* Feed the base from VB
* R_B 4.9 kohm drops 49 mV at 10 uA of base current: under 3 VT, so voltage driven.
xrb1a vb m gnd rppd w=0.5u l=12.5u b=0   ; R1, 6.5 kohm: with R2 the unit's 19.6 kohm, as Qref's
xrb2a vb m gnd rppd w=0.5u l=12.5u b=0
xrb3a vb m gnd rppd w=0.5u l=12.5u b=0
xrb4a vb m gnd rppd w=0.5u l=12.5u b=0
xrb1b m b gnd rppd w=0.5u l=25.5u b=0   ; R2, 13.1 kohm: any split keeps the mirror's drops equal
xrb2b m b gnd rppd w=0.5u l=25.5u b=0
xrb3b m b gnd rppd w=0.5u l=25.5u b=0
xrb4b m b gnd rppd w=0.5u l=25.5u b=0
* Inject the rail's ripple cold
* Each base gets cu = 37.5 fF to the rail a unit (cells/pa_out.spice): a common change.
xci vccd m cap_cmim w=16.8u l=16.8u   ; 426 fF: (4 cu - 8.8 fF of X2) times (R1 + R2) / R1 = 3.02; from vccd, no lag
* Shunt the base while off
* as/ad/ps/pd: the kit wrapper's own (computed when as=0).
xmsh b enb_lv gnd gnd sg13_lv_nmos w=1u l=0.13u   ; minimum: sinks under 0.3 mA of feed, adds 1 fF
* wire: routes at 0.1 fF/um until drawn
* wire: via stacks at stage 3's per-unit figures as drawn at 7c2b400, over 4
* wire: the embedding was sized on them; redrawn: base 1.91, emitter 1.79 ohm
* wire: design/gmax.py's device runs read the lines below; keep each under its wire comment
* wire: base stack, device base to b, 2.39 ohm / 4
rwb b bq 0.598
* wire: collector stack, device collector to c, 2.07 ohm / 4
rwc c cq 0.517
* wire: emitter stack, device emitter to the return's e, 1.76 ohm / 4
rwe eq e 0.440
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
.ends core1
