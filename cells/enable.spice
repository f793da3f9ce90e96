* Enable network
.subckt enable en enb_lv enb_hv vcc vddio gnd
* as/ad/ps/pd: the kit wrapper's own for every MOS (computed when as=0).
* Invert EN for the shunts
* enb_lv is under 0.1 V 0.35 ns after EN's edge, the 1 kohm EN feed included.
xmpi enb_lv en vcc vcc sg13_lv_pmos w=2u l=0.13u   ; drives three shunt gates (3 fF) and 40 fF of route
xmni enb_lv en gnd gnd sg13_lv_nmos w=1u l=0.13u   ; minimum
* Pull enb_hv down
xmnh enb_hv en gnd gnd sg13_hv_nmos w=4u l=0.45u   ; gate at 1.1 V (slow): holds 40 mV, under 0.3 V in 1.1-2.2 ns
* Pull enb_hv up
* No static current while off: the pull-up carries nothing at VDDIO; on, about 33 uA.
xrpu vddio enb_hv gnd rppd w=0.5u l=190u b=0   ; about 97 kohm (86-107): 2 V in 6-10 ns on going to sleep
* wire: EN pin to the inverter and the hv gate, 50 um
cwen en gnd 5f
* wire: enb_hv route to the mirror's switch and clamp gates, 40 um
cwhv enb_hv gnd 4f
.ends enable
