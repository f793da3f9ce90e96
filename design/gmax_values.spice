* FIRST-GUESS PLACEHOLDER, hand-typed so that the netlists can be built before
* design/gmax.py runs; design/gmax.py overwrites this file with its generated values
* (same parameter names) and says so in its header.
* Per core k (1, 2; 3 = the stage-3 core inside pa_out):
*   corek_x1_z0, corek_x1_deg : X1 line (base side) z0 [ohm] and length [deg at 135 GHz]
*   corek_x3_z0, corek_x3_deg : X3 line (collector side)
*   corek_c2_side             : side of the square cap_cmim X2 [m]
*   corek_le                  : emitter-return wire inductance [H]
*   corek_lx2                 : wire inductance of the two straps to X2, in total [H]
.param core1_x1_z0=50 core1_x1_deg=15 core1_x3_z0=50 core1_x3_deg=20 core1_c2_side=3.0u core1_le=3p core1_lx2=10p
.param core2_x1_z0=50 core2_x1_deg=15 core2_x3_z0=50 core2_x3_deg=20 core2_c2_side=3.6u core2_le=3p core2_lx2=10p
.param core3_x1_z0=50 core3_x1_deg=15 core3_x3_z0=50 core3_x3_deg=20 core3_c2_side=4.5u core3_le=2p core3_lx2=10p
