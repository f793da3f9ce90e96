* algem: the D-band transmit driver macro. Three dual-peak Gmax stages of npn13G2 between a
* 50 ohm input and output match and two interstage matches; the beta-helper bias mirror (in
* pa_out, with stage 3's core) feeds every base from VB; enable sleeps the macro.
* Leaf cells core1, core2, pa_out and enable are given by the configuration; this file
* .includes the levels between them.
*
* Pins: rfin rfout (50 ohm, DC-blocked), vcc (1.1-1.3 V RF rail), vddio (3.0-3.6 V bias
* rail), iref (reference current sunk into the macro), en (1.2 V CMOS, high = on), gnd
.include design/match_values.spice
.include circuit/stage1.spice
.include circuit/stage2.spice
.include circuit/stage3.spice
.include circuit/match_in.spice
.include circuit/match_12.spice
.include circuit/match_23.spice
.include circuit/match_out.spice

.subckt algem rfin rfout vcc vddio iref en gnd
* enable: EN -> enb_lv (VCC domain) and enb_hv (VDDIO domain), both high while off
xen en enb_lv enb_hv vcc vddio gnd enable
* the RF chain
xmin rfin s1i gnd match_in
xs1 s1i s1o vb enb_lv gnd stage1
xm12 s1o s2i vccd gnd match_12
xs2 s2i s2o vb enb_lv gnd stage2
xm23 s2o s3i vccd gnd match_23
* stage 3 holds pa_out: its core, the bias mirror (vb) and the decoupled VCC node (vccd)
xs3 s3i s3o vb iref vcc vccd vddio enb_hv enb_lv gnd stage3
xmout s3o rfout vccd gnd match_out
* wire: VB route from pa_out to the stage-1 and stage-2 base feeds, 300 um
cwvb vb gnd 30f
* wire: enb_lv route to the three shunts, 300 um
cwen enb_lv gnd 30f
.ends algem
