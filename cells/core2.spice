* core2: Algem's second Gmax core. One common-emitter npn13G2 (Nx=6, 6 mA at the
* 1 mA-per-unit density of peak fmax) with the inner parts of its dual-peak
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
* the device: Nx=6 at 1 mA per unit, Ic = 6 IREF by mirror ratio
xq c b e gnd npn13G2 Nx=6
* emitter return: via stack and strap to the ground plane
le e gnd {core2_le}
* X2: square MIM, the feedback capacitor that also blocks DC from base to collector;
* lx2 is its two straps in total, split half to each side
lx2a in x2a {core2_lx2/2}
xc2 x2a x2b cap_cmim w={core2_c2_side} l={core2_c2_side}
lx2b x2b out {core2_lx2/2}
* R_B: Nx = 6 unit rppd (about 20 kohm each) in parallel, 3.3 kohm: the same drop as
* every core's (IB R_B is the same at equal density), under 3 VT
xrb1 vb b gnd rppd w=0.5u l=38u b=0
xrb2 vb b gnd rppd w=0.5u l=38u b=0
xrb3 vb b gnd rppd w=0.5u l=38u b=0
xrb4 vb b gnd rppd w=0.5u l=38u b=0
xrb5 vb b gnd rppd w=0.5u l=38u b=0
xrb6 vb b gnd rppd w=0.5u l=38u b=0
* off switch: base to ground while enb_lv is high; minimum size, it only sinks the
* base feed current (vb / R_B, under 0.3 mA) and adds about 1 fF to the base.
* as/ad/ps/pd: the kit wrapper's own (computed when as=0)
xmsh b enb_lv gnd gnd sg13_lv_nmos w=1u l=0.13u
* wire: estimated routes until drawn (0.1 fF/um); each line says its route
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
