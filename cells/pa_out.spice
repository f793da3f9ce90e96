* pa_out: output stage and bias mirror
.subckt pa_out in b c out e3 vb iref vccd vddio enb_hv enb_lv gnd vcdc irz vbc

* Place the stage-3 device
* Two halves in parallel, Qref drawn between them in the same orientation (layout/pa_out.py).
xq3a c b e3 gnd npn13G2 Nx=5   ; half A: 10 units in all at 1.5 mA, 10 IREF by mirror ratio
xq3b c b e3 gnd npn13G2 Nx=5   ; half B, equal to half A
* Add the X2 feedback
xc23 in out cap_cmim w={core3_c2_side} l={core3_c2_side}   ; feedback, blocks DC; sized by design/gmax.py
* Feed the base from VB
* Ten unit feeds in parallel, 2 kohm: every core's R_B drop at equal density, under 3 VT.
xrb3a1 vb m3 gnd rppd w=0.5u l=19u b=0   ; R1, 9.8 kohm: half a unit feed's 19.6 kohm
xrb3a2 vb m3 gnd rppd w=0.5u l=19u b=0
xrb3a3 vb m3 gnd rppd w=0.5u l=19u b=0
xrb3a4 vb m3 gnd rppd w=0.5u l=19u b=0
xrb3a5 vb m3 gnd rppd w=0.5u l=19u b=0
xrb3a6 vb m3 gnd rppd w=0.5u l=19u b=0
xrb3a7 vb m3 gnd rppd w=0.5u l=19u b=0
xrb3a8 vb m3 gnd rppd w=0.5u l=19u b=0
xrb3a9 vb m3 gnd rppd w=0.5u l=19u b=0
xrb3a10 vb m3 gnd rppd w=0.5u l=19u b=0
xrb3b1 m3 b gnd rppd w=0.5u l=19u b=0   ; R2, the other half: the injection enters at m3
xrb3b2 m3 b gnd rppd w=0.5u l=19u b=0
xrb3b3 m3 b gnd rppd w=0.5u l=19u b=0
xrb3b4 m3 b gnd rppd w=0.5u l=19u b=0
xrb3b5 m3 b gnd rppd w=0.5u l=19u b=0
xrb3b6 m3 b gnd rppd w=0.5u l=19u b=0
xrb3b7 m3 b gnd rppd w=0.5u l=19u b=0
xrb3b8 m3 b gnd rppd w=0.5u l=19u b=0
xrb3b9 m3 b gnd rppd w=0.5u l=19u b=0
xrb3b10 m3 b gnd rppd w=0.5u l=19u b=0
* Inject the rail's ripple cold
* The base needs 10 cu less match_23's block and X2, 158 fF: at m3, (R1 + R2) / R1 times that.
xri3 vccd p3 gnd rppd w=0.5u l=1u b=0   ; shortest piece, 0.65 kohm: lags 0.2 ns, keeps vccd's RF off m3
xci3 p3 m3 cap_cmim w=14.45u l=14.45u   ; 315 fF: 6% over the rule's 296 fF at an 11.99 um block
* Shunt the base while off
* as/ad/ps/pd of every MOS: the kit wrapper's own (computed when as=0).
xmsh3 b enb_lv gnd gnd sg13_lv_nmos w=1u l=0.13u   ; minimum: sinks only VB over R_B

* Switch the follower's supply
xmsw vsw enb_hv vddio vddio sg13_hv_pmos w=20u l=0.45u ng=2   ; on while enb_hv is low; 0.1 V drop at 0.6 mA
* Drive VB from X
xmf vsw iref vb gnd sg13_hv_nmos w=40u l=0.45u ng=4   ; 2.5-3 mS at 0.29-0.47 mA: X at 1.76-2.16 V, inside its headroom
* Sink the follower
xrs vb gnd gnd rppd w=1u l=14u b=0   ; 3.6 kohm: 0.25 mA at VB 0.9 V, none while off
* Place the replica unit
xqref qc qb e3 gnd npn13G2 Nx=1   ; one unit at IREF, 1.5 mA; on e3, so the return's drop is in its Vbe
* Feed Qref's base
xrrefa vb mq gnd rppd w=0.5u l=12.5u b=0   ; R_ref: one unit feed, 19.6 kohm with xrrefb, as each R_B unit
xrrefb mq qb gnd rppd w=0.5u l=25.5u b=0   ; its base-side part
* Share the rail's ripple
* Each base takes cu a unit from VCC: stage 2's (218 + 7.2) / 6, 37.5 fF, the largest.
* The feed's inductive answer to the stages' current reaches qb here, inside the bias loop.
xrrep vccd pq gnd rppd w=0.5u l=12.5u b=0   ; 6.5 kohm (R_ref's piece), 0.25 ns with xcrep: lags the share 0.9 deg at 10 MHz, 29 deg at the loop's 350 MHz unity gain
xcrep pq qb cap_cmim w=5u l=5u   ; 38.3 fF: one unit's cu at Qref's base
* Cascode Qref's collector
xmc iref vg qc gnd sg13_hv_nmos w=40u l=0.45u ng=4   ; Vdsat 0.3 V at 1.5 mA; Qref's Vce 0.73-1.05 V, under the card's 1.6 V
* Bias the cascode's gate
xmd vg vg vccd gnd sg13_hv_nmos w=24u l=0.45u   ; a sixth of xmc's density: vg follows VCC; Qref's wake Vce under 1.6 V
xrd vsw vg gnd rppd w=0.5u l=17.5u b=0   ; 9 kohm from the switched supply: no VDDIO, no cascode
* Clamp X while off
xmcl iref enb_hv gnd gnd sg13_hv_nmos w=10u l=0.45u   ; sinks IREF under 0.2 V: the loop wakes from below
* Clamp X until VDDIO
* With VDDIO missing and IREF on, X sits one PMOS Vgs over vg, so VB cannot overshoot.
xmcv gnd vg iref iref sg13_hv_pmos w=40u l=0.45u ng=4   ; holds stage 3 near 11 mA when VDDIO comes 1 us late
* Compensate the loop
xrz irz xz gnd rppd w=4u l=4u b=0   ; 270 ohm: a zero near 160 MHz, 55.6 deg at fast_cold
xcc xz gnd cap_cmim w=50u l=50u   ; 3.75 pF: the loop's dominant pole at X
* Decouple VB
xcvb vbc gnd cap_cmim w=10u l=10u   ; 150 fF: 8 ohm at 135 GHz, the VB pole far above unity gain
* Damp the VCC decoupling
* The rail's 0.2-0.25 nH feed resonates with vccd's 14 pF near 3 GHz.
xrdmp vcdc vcd gnd rppd w=40u l=0.5u b=0   ; 5 ohm: the feed's characteristic impedance
* Decouple VCC
xcd1 vcd gnd cap_cmim w=40u l=40u   ; 2.4 pF each, 9.6 pF in all
xcd2 vcd gnd cap_cmim w=40u l=40u
xcd3 vcd gnd cap_cmim w=40u l=40u
xcd4 vcd gnd cap_cmim w=40u l=40u
.ends pa_out
