* Algem: D-band transmit driver macro
* Include the levels; the configuration gives the leaf cells
.include design/match_values.spice
.include circuit/stage1.spice
.include circuit/stage2.spice
.include circuit/stage3.spice
.include circuit/match_in.spice
.include circuit/match_12.spice
.include circuit/match_23.spice
.include circuit/match_out.spice

.subckt algem rfin rfout vcc vddio iref en gnd
* Derive the enables
xen en enb_lv enb_hv vcc vddio gnd enable
* Chain the RF blocks
xmin rfin s1i gnd match_in
xs1 s1i s1o vb vccd enb_lv gnd stage1
xm12 s1o s2i vccd gnd match_12
xs2 s2i s2o vb enb_lv gnd stage2
xm23 s2o s3i vccd gnd match_23
* Place stage 3 with pa_out
* pa_out holds the core, the bias mirror (vb) and the decoupled VCC node (vccd).
xs3 s3i s3o vb iref vcc vccd vddio enb_hv enb_lv gnd stage3
xmout s3o rfout vccd gnd match_out
* wire: VB route from pa_out to the stage-1 and stage-2 base feeds, 300 um
cwvb vb gnd 30f
* wire: enb_lv route to the three shunts, 300 um
cwen enb_lv gnd 30f
.ends algem
