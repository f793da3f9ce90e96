* pa_out: Algem's output stage core (stage 3) and the beta-helper bias mirror, with the
* enable switches of the mirror and the VCC / VB decoupling. One leaf cell: it is the block
* that gets drawn.
*
* Ports
*   in, b, c, out : stage-3 core (in/out are the outer nodes of the X2 feedback,
*                   b/c the device's base and collector; X1 and X3 lines sit outside)
*   vb            : bias mirror output, feeding every core's base-feed rppd
*   iref          : reference current sunk into the macro
*   vcc           : 1.2 V RF rail pin side; vccd: decoupled collector-feed node
*   vddio         : 3.3 V bias rail
*   enb_hv        : high while off (VDDIO domain); enb_lv: high while off (VCC domain)
*   gnd           : emitters and substrate
.subckt pa_out in b c out vb iref vcc vccd vddio enb_hv enb_lv gnd

* ---- stage-3 core ----
* The stage-3 Gmax core: two common-emitter npn13G2 halves (Nx=5 each, 10 mA in all at the
* 1 mA-per-unit density of peak fmax) with X2 and the emitter return; X1 and X3 are tlines
* outside the cell (circuit/stage3.spice). Sizes from design/gmax_values.spice (core3_*).
* the device: two halves of Nx=5 in parallel (Nx=10 in all, Ic = 10 IREF by mirror ratio),
* drawn with Qref (Nx=1) between them in the same orientation, so that Qref sits in the middle
* of the row and tracks both halves (layout matching)
xq3a c b e3 gnd npn13G2 Nx=5
xq3b c b e3 gnd npn13G2 Nx=5
* emitter return: via stack and one 5 um strap per half, two in parallel (2 pH)
le3 e3 gnd {core3_le}
* X2: square MIM feedback capacitor (also the DC block from base to collector); lx2 is its
* two straps in total, split half to each side
lx2a3 in x2a3 {core3_lx2/2}
xc23 x2a3 x2b3 cap_cmim w={core3_c2_side} l={core3_c2_side}
lx2b3 x2b3 out {core3_lx2/2}
* R_B: Nx = 10 unit rppd (about 20 kohm each) in parallel, 2 kohm: the same IB R_B drop
* as every core's at equal density, under 3 VT (voltage-driven base)
xrb31 vb b gnd rppd w=0.5u l=38u b=0
xrb32 vb b gnd rppd w=0.5u l=38u b=0
xrb33 vb b gnd rppd w=0.5u l=38u b=0
xrb34 vb b gnd rppd w=0.5u l=38u b=0
xrb35 vb b gnd rppd w=0.5u l=38u b=0
xrb36 vb b gnd rppd w=0.5u l=38u b=0
xrb37 vb b gnd rppd w=0.5u l=38u b=0
xrb38 vb b gnd rppd w=0.5u l=38u b=0
xrb39 vb b gnd rppd w=0.5u l=38u b=0
xrb310 vb b gnd rppd w=0.5u l=38u b=0
* off switch: base to ground while enb_lv is high; minimum size (sinks only vb / R_B).
* as/ad/ps/pd: the kit wrapper's own (computed when as=0)
xmsh3 b enb_lv gnd gnd sg13_lv_nmos w=1u l=0.13u
* wire: estimated routes until drawn (0.1 fF/um); each line says its route
* wire: base tap of X1, R_B and the shunt, along both halves, 12 um
cwb3 b gnd 1.2f
* wire: collector to X3, 20 um (ten emitter fingers and Qref between the halves)
cwc3 c gnd 2f
* wire: X2 strap, input side, 5 um
cwi3 in gnd 0.5f
* wire: X2 strap, output side, 5 um
cwo3 out gnd 0.5f
* ---- end of the stage-3 core ----

* ---- bias mirror and decoupling ----
* The beta-helper mirror (R1, R5, R7, R9). IREF enters X, the iref port. The cascode xmc
* carries Qref's collector current to X, where it is compared with IREF; X drives VB through
* the follower xmf; VB feeds Qref's base through R_ref and every stage's base through its
* R_B (Nx_k unit rppd in parallel), so every base sees the same IB R drop, every unit the
* same Vbe, and Ic_k = Nx_k IREF. Qref shares the stages' density, their collector-to-base
* coupling per unit and, through the cascode, their Vce (it heats with them): when the VCC
* ripple heats the stages, it heats Qref, and the loop moves VB to cancel it (R5).
* as/ad/ps/pd: the kit wrapper's own for every MOS (it computes them when as=0).
*
* switched follower supply vsw: hv PMOS series switch, on while enb_hv is low; 20 um carries
* the follower's 0.3-0.35 mA and the cascode-gate feed (0.1 mA) with about 0.1 V of drop
xmsw vsw enb_hv vddio vddio sg13_hv_pmos w=20u l=0.45u ng=2
* follower: hv NMOS, gate X, source VB; 40 um at 0.3 mA (gm about 2.5 mS): Vgs 0.86-1.07 V
* with its body effect puts X at 1.70-2.04 V over the corners: 0.66 V under VDDIO - 0.3 V at
* slow_cold, and 0.51 V over the cascode's source (Qref's collector) at fast_hot
xmf vsw iref vb gnd sg13_hv_nmos w=40u l=0.45u ng=4
* fixed sink: rppd 1 x 14 um (about 3.6 kohm), 0.25 mA at VB = 0.9 V; the stages' base
* currents (20-90 uA over the corners) come on top. No current while off (VB at ground).
xrs vb gnd gnd rppd w=1u l=14u b=0
* Qref: the replica unit, npn13G2 Nx=1 at IREF = 1 mA (the stages' 1 mA per unit)
xqref qc qb gnd gnd npn13G2 Nx=1
* R_ref: one unit rppd (about 20 kohm), the drop that every stage's R_B repeats
xrref vb qb gnd rppd w=0.5u l=38u b=0
* replica X2: every stage's base is coupled to its collector (at vccd below RF) by its X2
* and Cbc; one unit's share of stage 3's X2 (area / 10, about 3 fF) couples Qref's base to
* vccd alike, so the loop sees the ripple that this coupling puts on every base and removes
* it from VB. Worth 3.4 dB of the worst stage's rejection at tt (24.9 to 28.3 dB) and 2 dB at
* fast_cold (21.2 to 23.2 dB), measured with the interstage DC blocks' injection taken out
xcrep vccd qb cap_cmim w={core3_c2_side/sqrt(10)} l={core3_c2_side/sqrt(10)}
* cascode: hv NMOS from X to Qref's collector, 40 um at 1 mA (Vdsat about 0.25 V); its gate
* sits one Vgs above vccd, so Qref's Vce = VCC + Vgs(xmd) - Vgs(xmc), 0.83-1.12 V over the
* corners (VCC less 0.18-0.28 V; under the card's 1.6 V, R1; review/op.sp with xmd at
* 24 um), and follows VCC's ripple
xmc iref vg qc gnd sg13_hv_nmos w=40u l=0.45u ng=4
* cascode gate: diode-connected hv NMOS on vccd, with xmc's source-to-body voltage. 24 um at
* 70-130 uA, a sixth of xmc's density: its higher gm against the feed rppd lets vg follow VCC
* more closely (at 8 um Qref's Vce ripple rose from 0.78 to 0.83 of VCC's at tt against
* 4 um) and Qref runs a little cooler than the stages. Its lower Vgs sets the cascode source's
* float at wake, while Qref carries no current (vg less the cascode's threshold): sequencing
* deck, VDDIO first, fast_cold, Qref's peak Vce 1.623 V at 8 um, 1.594 V at 16 um, 1.476 V at
* 24 um (under the card's 1.6 V). Ripple bench at fast_cold with the interstage DC blocks'
* injection equalised per unit (a trial), worst stage 22.4 / 23.6 / 24.0 dB at 8 / 16 / 24 um
xmd vg vg vccd gnd sg13_hv_nmos w=24u l=0.45u
* its feed: rppd 0.5 x 17.5 um (about 9 kohm) from the switched supply. Without VDDIO, or
* while off, the cascode's gate has no bias and the cascode is off: X then rises only on hv
* terminals and Qref never carries IREF at an open base (R9)
xrd vsw vg gnd rppd w=0.5u l=17.5u b=0
* clamp: hv NMOS from X to ground while enb_hv is high; 10 um sinks IREF under 0.2 V, so
* IREF keeps a path while off and the loop wakes from below its operating point
xmcl iref enb_hv gnd gnd sg13_hv_nmos w=10u l=0.45u
* supply-order clamp: hv PMOS from X to ground, gate on the cascode's gate vg, n-well on X.
* While VDDIO is missing with EN high and IREF on, vg sits at ground and enb_hv low, so
* nothing else sinks IREF: this holds X at one PMOS Vgs (1.4-1.5 V), and as VDDIO comes up
* X stays within a Vgs of vg, so the follower cannot lift VB far above its operating point
* before the cascode conducts. In every other state X sits 0.2-1.3 V under vg and it is off.
* 40 um: without it, VDDIO arriving 1 us after VCC sent stage 3's Ic to 53 mA (tt) and
* 81 mA (fast_cold) for a few ns (X at the reference's supply, VB at 1.46 V); with it,
* 10.8 and 11.5 mA (review/sequence.sp)
xmcv gnd vg iref iref sg13_hv_pmos w=40u l=0.45u ng=4
* Ccomp, the loop's dominant pole at X: 50 um square MIM (3.75 pF) through rppd 4 x 1.5 um
* (about 110 ohm). Sized at fast_cold (R7), where the loop's gm is highest: unity gain about
* 500 MHz with 74 deg there, 300 MHz at tt, 136 MHz at slow_hot; X slews to its operating
* point in about 7 ns
xrz iref xz gnd rppd w=4u l=1.5u b=0
xcc xz gnd cap_cmim w=50u l=50u
* VB decoupling: 10 um square MIM (150 fF), 8 ohm at 135 GHz at the base feeds' heads; small,
* so that the VB pole (follower gm and base feeds against it) stays far above unity gain
xcvb vb gnd cap_cmim w=10u l=10u
* wire: estimated routes until drawn (0.1 fF/um); each line says its route
* wire: IREF pad to X, the follower, cascode and clamp drains and Ccomp, 150 um
cwx iref gnd 15f
* wire: VB from the follower to R_ref, the sink and the stage-3 feeds, 60 um
cwvbm vb gnd 6f
* wire: switched supply, switch to follower and cascode-gate feed, 30 um
cwsw vsw gnd 3f
* wire: cascode gate, 20 um
cwvg vg gnd 2f
* wire: Qref's base and collector, 10 um each
cwqb qb gnd 1f
cwqc qc gnd 1f
* wire: enb_hv to the switch and clamp gates inside the cell, 40 um
cwehv enb_hv gnd 4f
*
* VCC route and decoupling (R6). The VCC pin feeds vccd, the collector-feed node of every
* match stub, through a wide route; vccd is held by 9.6 pF of MIM through a damping rppd of
* about 5 ohm, the characteristic impedance of the rail's 0.2-0.25 nH feed against the
* 14 pF that vccd carries in all (3 GHz), so the feed's resonance is damped, not sharpened.
* wire: VCC pad to vccd, 50 um of wide TopMetal2 (0.8 pH/um; 0.05 ohm)
lwvcc vcc vccdw 40p
rwvcc vccdw vccd 0.05
* wire: the VCC route's own capacitance, 50 um
cwvcc vcc gnd 5f
* damping: rppd 40 x 0.5 um, about 5 ohm
xrdmp vccd vcd gnd rppd w=40u l=0.5u b=0
* decoupling: four 40 um square MIMs, 2.4 pF each (9.6 pF)
xcd1 vcd gnd cap_cmim w=40u l=40u
xcd2 vcd gnd cap_cmim w=40u l=40u
xcd3 vcd gnd cap_cmim w=40u l=40u
xcd4 vcd gnd cap_cmim w=40u l=40u
* ---- end of the bias mirror and decoupling ----

.ends pa_out
