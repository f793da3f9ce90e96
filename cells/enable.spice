* enable: Algem's enable network. EN (1.2 V CMOS, VCC domain, high = on) becomes
*   enb_lv: high while off, on VCC, for the sg13_lv shunts that pull every base to ground;
*   enb_hv: high while off, on VDDIO, for the mirror's sg13_hv PMOS series switch (off when
*           high) and the hv NMOS clamp that holds X low (on when high).
* No static current while off: the inverter's NMOS and the hv pull-down are both off, and
* the pull-up rppd then carries nothing (enb_hv sits at VDDIO). While on, the pull-up draws
* VDDIO / 100 kohm (about 33 uA, 0.11 mW).
* as/ad/ps/pd: the kit wrapper's own for every MOS (it computes them when as=0).
*
* Ports: en enb_lv enb_hv vcc vddio gnd
.subckt enable en enb_lv enb_hv vcc vddio gnd
* lv inverter on VCC; its load is three shunt gates (w=1u l=0.13u, about 3 fF) and about
* 40 fF of route: enb_lv is under 0.1 V 0.35 ns after EN's edge, the 1 kohm EN feed included
xmpi enb_lv en vcc vcc sg13_lv_pmos w=2u l=0.13u
xmni enb_lv en gnd gnd sg13_lv_nmos w=1u l=0.13u
* hv pull-down, gate on EN (1.1 V at the slow corner): 4 um holds
* enb_hv at about 40 mV against the pull-up and brings it under 0.3 V 1.1-2.2 ns after EN's
* edge (fast_hot to slow_cold), the switch's and clamp's gates included
xmnh enb_hv en gnd gnd sg13_hv_nmos w=4u l=0.45u
* pull-up: rppd 0.5 x 190 um, about 97 kohm (86-107 kohm over the corners); when the macro
* goes to sleep it lifts enb_hv to 2 V in 6-10 ns
xrpu vddio enb_hv gnd rppd w=0.5u l=190u b=0
* wire: EN pin to the inverter and the hv gate, 50 um
cwen en gnd 5f
* wire: enb_hv route to the mirror's switch and clamp gates, 40 um
cwhv enb_hv gnd 4f
.ends enable
