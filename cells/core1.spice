* core1: Algem's first Gmax core. One common-emitter npn13G2 (Nx=4, 6 mA at
* design/bias.py's 1.5 mA per unit) with the inner parts of its dual-peak
* embedding: X2 (cap_cmim from the outer input node to the outer output node, with
* the inductance of its two straps) and the emitter return. X1 (in -> b) and X3
* (c -> out) are tlines outside the cell (circuit/stage1.spice). Sizes of X2, le and
* lx2 come from design/gmax_values.spice.
*
* Ports
*   in, out : outer nodes of the embedding (X2 hangs between them)
*   b, c    : the device's base and collector
*   vb      : bias mirror output; each base is voltage driven through R_B
*   enb_lv  : high while off: the shunt pulls the base to ground
*   gnd     : emitter return and substrate
.subckt core1 in b c out vb enb_lv gnd
* the device: Nx=4 at 1.5 mA per unit, Ic = 4 IREF by mirror ratio (Qref is one unit),
* behind its via stacks' series resistance (the wire lines rwb, rwc, rwe below)
xq cq bq eq gnd npn13G2 Nx=4
* emitter return: via stack and strap to the ground plane
le e gnd {core1_le}
* X2: square MIM, the feedback capacitor that also blocks DC from base to collector;
* lx2 is its two straps in total, split half to each side
lx2a in x2a {core1_lx2/2}
xc2 x2a x2b cap_cmim w={core1_c2_side} l={core1_c2_side}
lx2b x2b out {core1_lx2/2}
* R_B: Nx = 4 unit feeds in parallel, 4.9 kohm: at IB = 6 mA / beta (about 10 uA at beta
* about 600) it drops about 49 mV, under 3 VT (the base stays voltage driven). Each unit is
* the same 0.5 x 38 um of rppd as every stage's and Qref's (19.6 kohm at tt with its four
* heads), split into a VB-side part R1 (12.5 um, 6.5 kohm) and a base-side part R2 (25.5 um,
* 13.1 kohm) at the middle node m, where the cold injection enters. Any split of the 38 um
* keeps the unit's value, so the mirror's drops stay equal.
xrb1a vb m gnd rppd w=0.5u l=12.5u b=0
xrb2a vb m gnd rppd w=0.5u l=12.5u b=0
xrb3a vb m gnd rppd w=0.5u l=12.5u b=0
xrb4a vb m gnd rppd w=0.5u l=12.5u b=0
xrb1b m b gnd rppd w=0.5u l=25.5u b=0
xrb2b m b gnd rppd w=0.5u l=25.5u b=0
xrb3b m b gnd rppd w=0.5u l=25.5u b=0
xrb4b m b gnd rppd w=0.5u l=25.5u b=0
* Cold injection of VCC's ripple (ripple rejection, route (a) of V2). Stages 2 and 3 take
* the rail's ripple into their bases through the interstage DC blocks (the upstream
* collector follows VCC below RF); the loop removes only what Qref's base shares per unit.
* So every base gets the same capacitance to the rail per transistor unit, cu (pa_out says
* how cu is set: today stage 2's block and X2 over its 6 units, (218 + 7.2) / 6 = 37.5 fF;
* C = 1.5 fF/um2 x side^2 + 0.16 fF/um x side for a square cap_cmim). Stage 1 has no block:
* it needs Nx1 cu - C(X2) = 4 x 37.5 - 8.8 = 141 fF at its base, which at the feed's middle
* is (R1 + R2) / R1 = 3.02 times as much: 427 fF, a 16.8 um square MIM (426 fF). It scales
* with Nx1 (more units, more R_B units, proportionally more injection) and with cu, not with
* the density: the relative change of Ic that a base's ripple makes is 1/VT at any current.
* The ripple comes from `out`, which follows VCC below RF (the next match's feed stub),
* through xri, 11.5 um of rppd (6.0 kohm): it holds the injection off the RF nodes (m is an
* RF ground through xci, and out sees 6 kohm) and lags it by R C = 2.6 ns, the same lag
* as stage 3's injection; the lag puts the part in phase with VCC that the stages' bases
* need beyond Qref's (pa_out). At 1 mA per unit (17 um, 11.3 um): ripple bench, fast_cold,
* worst stage 24.6 dB (stage 1 31.9); sparam, fast_cold: 3 kohm here cost 0.09 dB of S21,
* 6 kohm 0.15 dB in all, 12 kohm more (its own capacitance) and stage 1 fell to 20.7 dB; a
* 19 + 19 um split with 13.8 um and 9 kohm cost 0.26 dB in all. At 1.5 mA per unit, pa_out
* extracted, fast_cold: stage 1 26.5 dB with these sizes, 28.4 dB with the 1 mA ones (ripple
* bench, /tmp runs while sizing).
xri out p gnd rppd w=0.5u l=11.5u b=0
xci p m cap_cmim w=16.8u l=16.8u
* off switch: base to ground while enb_lv is high; minimum size, it only sinks the
* base feed current (vb / R_B, under 0.3 mA) and adds about 1 fF to the base.
* as/ad/ps/pd: the kit wrapper's own (computed when as=0)
xmsh b enb_lv gnd gnd sg13_lv_nmos w=1u l=0.13u
* wire: estimated routes until drawn (0.1 fF/um); each line says its route
* wire: via stacks until drawn, stage 3's budget per unit (0.3 / 0.3 / 0.1 ohm over its 10
* units: 3 ohm a unit at the base and at the collector, 1 ohm a unit in the emitter), over
* Nx = 4 units in parallel; design/gmax.py's device runs read these lines
* wire: base stack, device base to b, 3 ohm / 4
rwb b bq 0.75
* wire: collector stack, device collector to c, 3 ohm / 4
rwc c cq 0.75
* wire: emitter stack, device emitter to the return's e, 1 ohm / 4
rwe eq e 0.25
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
