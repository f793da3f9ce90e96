Algem review cores: one Gmax stage between 50 ohm ports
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
* Place the stage
* review/cores.py fills the marker; the ideal fixture looks at the stage alone.
@STAGE@

* Allow 500 DC iterations: stage 3 at slow_cold needs more than 100 (doc/failures.rst)
.options itl1=500
.control
set wr_singlescale
set wr_vecnames
* Search VB by secant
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
