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

* ==== BEGIN stage-3 core (RF chain owner edits only inside this block) ====
* ==== END stage-3 core ====

* ==== BEGIN bias mirror and decoupling (bias owner edits only inside this block) ====
* ==== END bias mirror and decoupling ====

.ends pa_out
