Algem review: one Gmax stage (X1 + its core + X3) alone between 50 ohm ports
* What: the stage's S-parameters from 1 to 300 GHz, for Rollett K and MAG at 125, 135 and
* 145 GHz and the least K over the sweep (R2, R3, R4, R6): the core as design/gmax.py
* embedded it, checked in ngspice with the cell and line netlists themselves.
* The stage is a parameter: review/cores.py puts the stage's instance in place of the marker
* line below and its collector current (Nx times design/bias.py's density, 1.5 mA) in the
* search's target.
* How: 50 ohm port sources at the stage's input and output, each behind an ideal 1 nF DC
* block; the collector fed from {vdd} through an ideal 1 uH choke at the output port (the
* next match's stub in the macro); VB from an ideal source whose value a secant search sets
* for the collector current, as the mirror would; the base shunt off (enb_lv low). Stage 3
* holds pa_out, whose own mirror is switched off here (enb_hv at {vddio}, so its follower is
* off and its clamp takes IREF), with VCC and VDDIO through railfeed and IREF from irefsrc;
* stages 1 and 2 leave those pins to the fixture unused. The fixture (blocks, choke, VB
* source) is ideal on purpose: the review looks at the stage alone.
* Run by review/cores.py, which prepends the corner as the sign-off does and reads s.txt.
.include benches/lib/sources.spice
.include circuit/stage1.spice
.include circuit/stage2.spice
.include circuit/stage3.spice

vvb vb 0 dc 0.9
vcc vccs 0 dc {vdd}
vic vccs vfeed dc 0
lch vfeed out 1u
xfvcc vccs vcc railfeed
vvio vios 0 dc {vddio}
xfvio vios vddio railfeed
vref refs 0 dc {vddio}
xiref iref refs 0 irefsrc
cb2 out p2 1n
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
cb1 p1 in 1n
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
venb enb 0 dc 0
vehv enbhv 0 dc {vddio}
@STAGE@

* The .sp analysis starts its own operating point; at slow_cold, with the mirror's off-state
* clamps in pa_out, stage 3's run needs more than ngspice's 100 DC iterations (it failed with the
* default after the cascode-gate diode went to 24 um, and converges with 500).
.options itl1=500
.control
set wr_singlescale
set wr_vecnames
* secant search of VB for the collector current (the choke's source current)
let it = @ITARGET@
let v = 0.9
let vp = 0
let ep = 0
let s = 0.03
let n = 0
while n < 40
  alter vvb dc = v
  op
  let e = ln(i(vic) / it)
  if n > 0 & abs(e - ep) > 1e-9
    let s = (v - vp) / (e - ep)
  end
  if s < 0.005
    let s = 0.005
  end
  if s > 0.2
    let s = 0.2
  end
  let vp = v
  let ep = e
  if abs(e) < 1e-5
    break
  end
  let dv = -s * e
  if dv > 0.05
    let dv = 0.05
  end
  if dv < -0.05
    let dv = -0.05
  end
  let v = v + dv
  let n = n + 1
end
alter vvb dc = vp
op
let ic = i(vic)
echo "CORESOP $&vp $&ic $&ep"
sp lin 300 1e9 300e9
wrdata s.txt S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
