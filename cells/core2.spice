* core2: Algem's second Gmax core. One common-emitter npn13G2 (Nx=6, 9 mA at
* design/bias.py's 1.5 mA per unit) with the inner parts of its dual-peak
* embedding: X2 (cap_cmim from the outer input node to the outer output node, with
* the inductance of its two straps) and the emitter return. X1 (in -> b) and X3
* (c -> out) are tlines outside the cell (circuit/stage2.spice). Sizes of X2, le and
* lx2 come from design/gmax_values.spice.
*
* Ports
*   in, out : outer nodes of the embedding (X2 hangs between them)
*   b, c    : the device's base and collector
*   vb      : bias mirror output; each base is voltage driven through R_B
*   enb_lv  : high while off: the shunt pulls the base to ground
*   gnd     : emitter return and substrate
.subckt core2 in b c out vb enb_lv gnd
* the device: Nx=6 at 1.5 mA per unit, Ic = 6 IREF by mirror ratio (Qref is one unit),
* behind its via stacks' series resistance (the wire lines rwb, rwc, rwe below)
xq cq bq eq gnd npn13G2 Nx=6
* emitter return: via stack and strap to the ground plane
le e gnd {core2_le}
* X2: square MIM, the feedback capacitor that also blocks DC from base to collector;
* lx2 is its two straps in total, split half to each side
lx2a in x2a {core2_lx2/2}
xc2 x2a x2b cap_cmim w={core2_c2_side} l={core2_c2_side}
lx2b x2b out {core2_lx2/2}
* R_B: Nx = 6 unit feeds in parallel, 3.3 kohm: the same drop as every core's (IB R_B is the
* same at equal density), under 3 VT. Each unit is the same 0.5 x 38 um of rppd as every
* stage's and Qref's (19.6 kohm at tt with its four heads), split into a VB-side part R1
* (6 um, 3.2 kohm) and a base-side part R2 (32 um, 16.4 kohm) at the middle node m.
xrb1a vb m gnd rppd w=0.5u l=6u b=0
xrb2a vb m gnd rppd w=0.5u l=6u b=0
xrb3a vb m gnd rppd w=0.5u l=6u b=0
xrb4a vb m gnd rppd w=0.5u l=6u b=0
xrb5a vb m gnd rppd w=0.5u l=6u b=0
xrb6a vb m gnd rppd w=0.5u l=6u b=0
xrb1b m b gnd rppd w=0.5u l=32u b=0
xrb2b m b gnd rppd w=0.5u l=32u b=0
xrb3b m b gnd rppd w=0.5u l=32u b=0
xrb4b m b gnd rppd w=0.5u l=32u b=0
xrb5b m b gnd rppd w=0.5u l=32u b=0
xrb6b m b gnd rppd w=0.5u l=32u b=0
* Stage 2 sets the ripple level per unit, cu (pa_out): its base takes the rail's ripple
* through match_12's 12 um DC block (218 fF) and its X2 (7.2 fF), 37.5 fF per unit, the
* largest block share per unit (if another stage's block share per unit becomes larger,
* that stage sets cu and this one takes Nx2 cu - C_block - C(X2), times (R1 + R2) / R1, at
* m, from `out` through rppd as core1).
* Its block injects a pure capacitive current, while the other stages' injections lag by
* 2.6 ns (core1, pa_out); xcx across R1 gives VB's answer a lead into this base instead
* (R1 xcx about 1.4 ns), the same part in phase with VCC. 42 um square MIM (2.65 pF). m is
* an RF ground through it. At 1 mA per unit, ripple bench, fast_cold, stage 2: 23.3 dB
* without, 25.6 dB with 30 um on a 12.5 + 25.5 um split; 24.6 dB with 42 um on this split,
* which cost 0.03 dB less S21 at fast_cold. Bias loop at fast_cold: 58.9 deg (it loads VB
* through R2). At 1.5 mA per unit stage 2 fell to 22.4 dB at fast_cold (pa_out extracted),
* the worst stage, under-injected: xcx at 30 / 50 / 70 um gave 22.2 / 22.6 / 23.1 dB, Qref's
* share xcrep at 4.5 / 5 / 5.5 um 20.7 / 23.4 / 17.8 dB (pa_out schematic), so the base takes
* a small cold injection of its own, about 2.5 fF per unit more at its base (xci2, xri2).
xcx vb m cap_cmim w=42u l=42u
* stage 2's own cold injection: from `out` (VCC below RF) through xri2, 8 um of rppd (about
* 4.2 kohm), into m through a 10 um square MIM (152 fF, 24 fF at the base through the feed's
* divider). Ripple bench, fast_cold, pa_out extracted (/tmp runs while sizing): stage 2
* 22.45 dB without; 23.32 / 23.72 / 23.76 / 23.09 dB with 6 / 8 / 10 / 12 um on 5 um of rppd,
* 23.83 dB with 10 um on 8 um
xri2 out p gnd rppd w=0.5u l=8u b=0
xci2 p m cap_cmim w=10u l=10u
* off switch: base to ground while enb_lv is high; minimum size, it only sinks the
* base feed current (vb / R_B, under 0.3 mA) and adds about 1 fF to the base.
* as/ad/ps/pd: the kit wrapper's own (computed when as=0)
xmsh b enb_lv gnd gnd sg13_lv_nmos w=1u l=0.13u
* wire: estimated routes until drawn (0.1 fF/um); each line says its route
* wire: via stacks until drawn, stage 3's budget per unit (0.3 / 0.3 / 0.1 ohm over its 10
* units: 3 ohm a unit at the base and at the collector, 1 ohm a unit in the emitter), over
* Nx = 6 units in parallel; design/gmax.py's device runs read these lines
* wire: base stack, device base to b, 3 ohm / 6
rwb b bq 0.5
* wire: collector stack, device collector to c, 3 ohm / 6
rwc c cq 0.5
* wire: emitter stack, device emitter to the return's e, 1 ohm / 6
rwe eq e 0.167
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
