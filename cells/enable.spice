* Enable network
* EN high = on; enb_lv (VCC) and enb_hv (VDDIO) are high while off. No static current while
* off: the pull-up carries nothing once enb_hv sits at VDDIO. While on it draws about 33 uA.
* as/ad/ps/pd: the kit wrapper's own for every MOS (computed when as=0).
.subckt enable en enb_lv enb_hv vcc vddio gnd
* Invert EN onto VCC for the base shunts
* enb_lv is under 0.1 V 0.35 ns after EN's edge, the 1 kohm EN feed included.
xmpi enb_lv en vcc vcc sg13_lv_pmos w=2u l=0.13u   ; drives three shunt gates (3 fF) and 40 fF of route
xmni enb_lv en gnd gnd sg13_lv_nmos w=1u l=0.13u   ; minimum
* Pull enb_hv down for the mirror's switch and clamp
xmnh enb_hv en gnd gnd sg13_hv_nmos w=4u l=0.45u   ; gate at 1.1 V (slow): holds 40 mV, under 0.3 V in 1.1-2.2 ns
* Pull enb_hv up to VDDIO
xrpu vddio enb_hv gnd rppd w=0.5u l=190u b=0   ; about 97 kohm (86-107): 2 V in 6-10 ns on going to sleep
* wire: EN pin to the inverter and the hv gate, 50 um
cwen en gnd 5f
* wire: enb_hv route to the mirror's switch and clamp gates, 40 um
cwhv enb_hv gnd 4f
.ends enable
