* pa_out: Algem's output stage core (stage 3) and the beta-helper bias mirror, with the
* enable switches of the mirror and the VCC / VB decoupling. One leaf cell: it is the block
* that gets drawn.
*
* Ports
*   in, b, c, out : stage-3 core (in/out are X2's plates, b/c the device's base and
*                   collector; X1, X3 and the X2 straps sit outside, circuit/stage3.spice)
*   e3            : stage 3's and Qref's emitters, brought out apart from gnd: the emitter
*                   return is drawn down to a seam over the ground bar, and its inductance
*                   and resistance are in circuit/stage3.spice
*   vb            : bias mirror output, feeding every core's base-feed rppd
*   iref          : reference current sunk into the macro
*   vccd          : decoupled collector-feed node; the VCC route to it is in stage3.spice
*   vddio         : 3.3 V bias rail
*   enb_hv        : high while off (VDDIO domain); enb_lv: high while off (VCC domain)
*   gnd           : substrate, the mirror's and the MIMs' ground
*   vcdc, irz, vbc: the damped decoupling's, Ccomp's and the VB decoupling's branch ends,
*                   drawn apart from vccd, iref and vb; circuit/stage3.spice joins them
*                   through each branch's drawn R and L (layout/pa_out_routes.spice)
.subckt pa_out in b c out e3 vb iref vccd vddio enb_hv enb_lv gnd vcdc irz vbc

* ---- stage-3 core ----
* The stage-3 Gmax core: one common-emitter npn13G2 (Nx=10, 15 mA at design/bias.py's
* 1.5 mA per unit) with X2; X1 and X3, the emitter return and the X2 straps are outside
* the cell (circuit/stage3.spice). Sizes from design/gmax_values.spice (core3_*).
* the device: Nx=10 drawn as two Nx=5 halves in parallel, Ic = 10 IREF by mirror ratio;
* Qref (Nx=1) is drawn between the halves, in the same orientation (layout/pa_out.py)
xq3a c b e3 gnd npn13G2 Nx=5
xq3b c b e3 gnd npn13G2 Nx=5
* X2: square MIM feedback capacitor (also the DC block from base to collector)
xc23 in out cap_cmim w={core3_c2_side} l={core3_c2_side}
* R_B: Nx = 10 unit feeds in parallel, 2 kohm: the same IB R_B drop as every core's at
* equal density, under 3 VT (voltage-driven base). Each unit is the same 0.5 x 38 um of rppd
* as every stage's and Qref's (19.6 kohm at tt with its four heads), split into a VB-side
* part R1 (19 um, 9.8 kohm) and a base-side part R2 (19 um) at the middle node m3, where
* the cold injection enters (a 12.5 + 25.5 um split cost 0.03 dB more S21 at fast_cold)
xrb3a1 vb m3 gnd rppd w=0.5u l=19u b=0
xrb3a2 vb m3 gnd rppd w=0.5u l=19u b=0
xrb3a3 vb m3 gnd rppd w=0.5u l=19u b=0
xrb3a4 vb m3 gnd rppd w=0.5u l=19u b=0
xrb3a5 vb m3 gnd rppd w=0.5u l=19u b=0
xrb3a6 vb m3 gnd rppd w=0.5u l=19u b=0
xrb3a7 vb m3 gnd rppd w=0.5u l=19u b=0
xrb3a8 vb m3 gnd rppd w=0.5u l=19u b=0
xrb3a9 vb m3 gnd rppd w=0.5u l=19u b=0
xrb3a10 vb m3 gnd rppd w=0.5u l=19u b=0
xrb3b1 m3 b gnd rppd w=0.5u l=19u b=0
xrb3b2 m3 b gnd rppd w=0.5u l=19u b=0
xrb3b3 m3 b gnd rppd w=0.5u l=19u b=0
xrb3b4 m3 b gnd rppd w=0.5u l=19u b=0
xrb3b5 m3 b gnd rppd w=0.5u l=19u b=0
xrb3b6 m3 b gnd rppd w=0.5u l=19u b=0
xrb3b7 m3 b gnd rppd w=0.5u l=19u b=0
xrb3b8 m3 b gnd rppd w=0.5u l=19u b=0
xrb3b9 m3 b gnd rppd w=0.5u l=19u b=0
xrb3b10 m3 b gnd rppd w=0.5u l=19u b=0
* Cold injection of VCC's ripple (route (a) of V2; the level cu is set in the bias mirror
* section below). Stage 3's base takes the rail's ripple through match_23's DC block and its
* X2 (9.7 fF). With the block at 11.72 um (208 fF) it needs Nx3 cu - C_block23 - C(X2) =
* 10 x 37.5 - 218 = 158 fF more at its base, which at the feed's middle is (R1 + R2) / R1 =
* 2.0 times as much: 315 fF, a 14.45 um square MIM. The last refit of the matches moved the
* block to 11.99 um (218 fF), for which the rule gives 296 fF (14.0 um); the 14.45 um MIM is
* kept, 6% over it (ripple row at fast_cold 24.1 dB, .ci/run at 96f099e). It scales with Nx3 and cu and falls as the block grows (at
* 10 cu - C(X2), about a 15.7 um block, it is none); the density does not enter it. From vccd
* (cold) through xri3, 16 um of rppd (8.2 kohm): a lag of R C = 2.6 ns, as core1's. m3 is an
* RF ground through it. At 1 mA per unit (14.2 um, 16.5 um), ripple bench, fast_cold, stage
* 3: 21.9 dB with the MIM straight from vccd (no lag), 23.8 dB with 2.9 kohm, 26.1 dB with
* 5.9 kohm on a 17.4 um MIM, 26.3 dB as here. At 1.5 mA per unit, pa_out extracted, fast_cold
* (/tmp runs while sizing): stage 3 24.3 dB with the 1 mA sizes, 25.0 dB with these.
xri3 vccd p3 gnd rppd w=0.5u l=16u b=0
xci3 p3 m3 cap_cmim w=14.45u l=14.45u
* off switch: base to ground while enb_lv is high; minimum size (sinks only vb / R_B).
* as/ad/ps/pd: the kit wrapper's own (computed when as=0)
xmsh3 b enb_lv gnd gnd sg13_lv_nmos w=1u l=0.13u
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
* the follower's 0.29-0.47 mA and the cascode-gate feed (0.1 mA) with about 0.1 V of drop
xmsw vsw enb_hv vddio vddio sg13_hv_pmos w=20u l=0.45u ng=2
* follower: hv NMOS, gate X, source VB; 40 um at 0.29-0.47 mA (gm about 2.5-3 mS): with its
* body effect it puts X at 1.76-2.16 V over the corners at 1.5 mA per unit: 0.58 V under
* VDDIO - 0.3 V at slow_cold (0.54 V at slow_hot), and 0.77 V over the cascode's source
* (Qref's collector) at fast_hot (review/op.sp, schematic, /tmp run while sizing)
xmf vsw iref vb gnd sg13_hv_nmos w=40u l=0.45u ng=4
* fixed sink: rppd 1 x 14 um (about 3.6 kohm), 0.25 mA at VB = 0.9 V; the stages' base
* currents (31 units at 1.2-6.9 uA, 37-214 uA over the corners at 1.5 mA) come on top. No current while off (VB at ground).
xrs vb gnd gnd rppd w=1u l=14u b=0
* Qref: the replica unit, npn13G2 Nx=1 at IREF = 1.5 mA (the stages' 1.5 mA per unit,
* design/bias.py); its emitter on stage 3's return e3, so that the return's DC drop sits in
* its Vbe as in every stage-3 unit's (layout/pa_out.py)
xqref qc qb e3 gnd npn13G2 Nx=1
* R_ref: one unit feed, the same 0.5 x 38 um of rppd as every R_B unit (19.6 kohm at tt),
* in two parts as theirs, so that its drop IB R_ref is every stage's IB R_B
xrrefa vb mq gnd rppd w=0.5u l=12.5u b=0
xrrefb mq qb gnd rppd w=0.5u l=25.5u b=0
* Qref's share of the rail's ripple (ripple rejection, V2). Every stage's base takes VCC's
* ripple through capacitance to the rail (interstage DC block, X2, the cold injections in
* core1 and above); the loop removes from VB only what Qref's base also takes, so each base
* gets the same capacitance per transistor unit, cu, and Qref (one unit) gets cu at its base:
*   cu = the largest of (C_block_k + C(X2_k)) / Nx_k over the stages; today stage 2's,
*        (218 + 7.2) / 6 = 37.5 fF (match_12's 12 um block; C = 1.5 fF/um2 x side^2 +
*        0.16 fF/um x side for a square cap_cmim). Stages 1 and 3 are raised to Nx_k cu by
*        their injections (core1, the stage-3 core above), scaled by their feeds' divider;
*        stage 2 takes a little more of its own (core2, xci2).
* A 5 um square MIM, 38.3 fF, from vccd. This replaces the earlier replica of stage 3's X2
* share (about 1 fF). Review run review/bases.sp (VB held): Qref's base takes 357 uV per 1%
* of VCC ripple at tt against 374-383 uV at the stages' (413 against 419-428 at fast_cold).
* Its base pole (about 38 fF more on R_ref || r_pi), with stage 3's injection loading VB,
* took the loop from 81 to 46 deg at fast_cold; a series rppd to it would restore the margin
* but lags its share (10 kohm: 62 deg, and stages 2 and 3 lost 1.5 dB at fast_cold), so the
* margin is restored by Ccomp's zero (below). At 1.5 mA per unit cu is 37.5 fF and 5 um stays:
* ripple bench, fast_cold, pa_out schematic, worst stage 20.7 / 23.4 / 17.8 dB at 4.5 / 5 /
* 5.5 um (/tmp runs while sizing).
xcrep vccd qb cap_cmim w=5u l=5u
* cascode: hv NMOS from X to Qref's collector, 40 um at 1.5 mA (Vdsat about 0.3 V); its gate
* sits one Vgs above vccd, so Qref's Vce = VCC + Vgs(xmd) - Vgs(xmc), 0.73-1.05 V over the
* corners at 1.5 mA (VCC less 0.25-0.37 V; under the card's 1.6 V, R1; review/op.sp, schematic,
* /tmp run while sizing), and follows VCC's ripple; its Vds 0.77-1.42 V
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
* Ccomp, the loop's dominant pole at X: 50 um square MIM (3.75 pF) through rppd 4 x 4 um
* (about 270 ohm, a zero near 160 MHz). Sized at fast_cold (R7), where the loop's gm is
* highest. With Qref's ripple share on its base (above) the zero moved down from about
* 110 ohm (390 MHz), where the loop had 46 deg at fast_cold: loop bench, fast_cold, 58.9 deg
* at 450 MHz (4 x 5 um gave a flatter gain that crossed near 520 MHz, 54 deg); tt 74.9 deg
* at 314 MHz, slow_hot 98.7 deg at 172 MHz; |T| at 10 MHz 49 (fast_cold) to 13 (slow_hot).
* At 1.5 mA per unit (loop bench, pa_out extracted, /tmp runs while sizing) the same sizes give
* 55.6 deg at fast_cold, 73.7 at tt, 78.5 at slow_cold, 100.0 at slow_hot, 67.3 at fast_hot
xrz irz xz gnd rppd w=4u l=4u b=0
xcc xz gnd cap_cmim w=50u l=50u
* VB decoupling: 10 um square MIM (150 fF), 8 ohm at 135 GHz at the base feeds' heads; small,
* so that the VB pole (follower gm and base feeds against it) stays far above unity gain
xcvb vbc gnd cap_cmim w=10u l=10u
*
* VCC decoupling (R6). The VCC route (in circuit/stage3.spice) feeds vccd, the collector-feed
* node of every match stub; vccd is held by 9.6 pF of MIM through a damping rppd of
* about 5 ohm, the characteristic impedance of the rail's 0.2-0.25 nH feed against the
* 14 pF that vccd carries in all (3 GHz), so the feed's resonance is damped, not sharpened.
* damping: rppd 40 x 0.5 um, about 5 ohm
xrdmp vcdc vcd gnd rppd w=40u l=0.5u b=0
* decoupling: four 40 um square MIMs, 2.4 pF each (9.6 pF)
xcd1 vcd gnd cap_cmim w=40u l=40u
xcd2 vcd gnd cap_cmim w=40u l=40u
xcd3 vcd gnd cap_cmim w=40u l=40u
xcd4 vcd gnd cap_cmim w=40u l=40u
* ---- end of the bias mirror and decoupling ----

.ends pa_out
