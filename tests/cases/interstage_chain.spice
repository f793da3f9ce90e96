* A small chain in the form of circuit/algem.spice, written here for tests/test_interstage.py.
.include circuit/stage1.spice
.subckt algem rfin rfout vcc vddio iref en gnd
xen en enb_lv enb_hv vcc vddio gnd enable
xmin rfin s1i gnd match_in
xs1 s1i s1o vb vccd enb_lv gnd stage1
xm12 s1o s2i vccd gnd match_12
xs2 s2i s2o vb enb_lv gnd stage2
xm23 s2o s3i vccd gnd match_23
xs3 s3i s3o vb iref vcc vccd vddio enb_hv enb_lv gnd
+ stage3
xmout s3o rfout vccd gnd match_out
.ends algem
