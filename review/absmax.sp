Algem review absmax: input power at the Vce limit
.include benches/lib/sources.spice
.include circuit/algem.spice

* Run p1db's fixture and method: 38 levels of 800 ps, -40, then -30 to +6 dBm
.param t0=100n tl=800p vce_lim=1.7   ; the limit: the datasheet's absolute maximum ratings
.func am(p) {sqrt(0.4 * pow(10, p / 10))}
* Step the EMF amplitude
* Level j (1..37) at -31 + j dBm, with 1 ps ramps.
vamp amp 0 pwl(0 0 {t0-600p} 0 {t0-599p} {am(-40)}
+ {t0+1*tl} {am(-40)} {t0+1*tl+1p} {am(-30)}
+ {t0+2*tl} {am(-30)} {t0+2*tl+1p} {am(-29)}
+ {t0+3*tl} {am(-29)} {t0+3*tl+1p} {am(-28)}
+ {t0+4*tl} {am(-28)} {t0+4*tl+1p} {am(-27)}
+ {t0+5*tl} {am(-27)} {t0+5*tl+1p} {am(-26)}
+ {t0+6*tl} {am(-26)} {t0+6*tl+1p} {am(-25)}
+ {t0+7*tl} {am(-25)} {t0+7*tl+1p} {am(-24)}
+ {t0+8*tl} {am(-24)} {t0+8*tl+1p} {am(-23)}
+ {t0+9*tl} {am(-23)} {t0+9*tl+1p} {am(-22)}
+ {t0+10*tl} {am(-22)} {t0+10*tl+1p} {am(-21)}
+ {t0+11*tl} {am(-21)} {t0+11*tl+1p} {am(-20)}
+ {t0+12*tl} {am(-20)} {t0+12*tl+1p} {am(-19)}
+ {t0+13*tl} {am(-19)} {t0+13*tl+1p} {am(-18)}
+ {t0+14*tl} {am(-18)} {t0+14*tl+1p} {am(-17)}
+ {t0+15*tl} {am(-17)} {t0+15*tl+1p} {am(-16)}
+ {t0+16*tl} {am(-16)} {t0+16*tl+1p} {am(-15)}
+ {t0+17*tl} {am(-15)} {t0+17*tl+1p} {am(-14)}
+ {t0+18*tl} {am(-14)} {t0+18*tl+1p} {am(-13)}
+ {t0+19*tl} {am(-13)} {t0+19*tl+1p} {am(-12)}
+ {t0+20*tl} {am(-12)} {t0+20*tl+1p} {am(-11)}
+ {t0+21*tl} {am(-11)} {t0+21*tl+1p} {am(-10)}
+ {t0+22*tl} {am(-10)} {t0+22*tl+1p} {am(-9)}
+ {t0+23*tl} {am(-9)} {t0+23*tl+1p} {am(-8)}
+ {t0+24*tl} {am(-8)} {t0+24*tl+1p} {am(-7)}
+ {t0+25*tl} {am(-7)} {t0+25*tl+1p} {am(-6)}
+ {t0+26*tl} {am(-6)} {t0+26*tl+1p} {am(-5)}
+ {t0+27*tl} {am(-5)} {t0+27*tl+1p} {am(-4)}
+ {t0+28*tl} {am(-4)} {t0+28*tl+1p} {am(-3)}
+ {t0+29*tl} {am(-3)} {t0+29*tl+1p} {am(-2)}
+ {t0+30*tl} {am(-2)} {t0+30*tl+1p} {am(-1)}
+ {t0+31*tl} {am(-1)} {t0+31*tl+1p} {am(0)}
+ {t0+32*tl} {am(0)} {t0+32*tl+1p} {am(1)}
+ {t0+33*tl} {am(1)} {t0+33*tl+1p} {am(2)}
+ {t0+34*tl} {am(2)} {t0+34*tl+1p} {am(3)}
+ {t0+35*tl} {am(3)} {t0+35*tl+1p} {am(4)}
+ {t0+36*tl} {am(4)} {t0+36*tl+1p} {am(5)}
+ {t0+37*tl} {am(5)} {t0+37*tl+1p} {am(6)})
* Make the tone's EMF
bsig s 0 v = v(amp) * sin(2 * 3.14159265358979 * 135e9 * (time - 100e-9))
rs s rfin 50
rl rfout 0 50
* Ramp the rails from zero
vvcc vccs 0 pwl(0 0 2n {vdd})
xfvcc vccs vcc railfeed
vvio vios 0 pwl(0 0 2n {vddio})
xfvio vios vddio railfeed
* Source the reference
vref refs 0 pwl(0 0 2n {vddio})
xiref iref refs 0 irefsrc
* Raise EN at 3 ns
ven ens 0 pulse(0 {vdd} 3n 100p 100p 1 2)
ren ens en 1k
* Carry the limit
vlim lim 0 dc {vce_lim}   ; a source, so that .control reads the parameter
xdut rfin rfout vcc vddio iref en 0 algem

.options method=trap trtol=1 reltol=1e-4
.control
save rfout xdut.xs3.c xdut.xs3.e3 lim
let nl = 38
let lev = vector(nl) - 31
let lev[0] = -40
let pi2f = 2 * 3.14159265358979 * 135e9
let t0 = 100e-9
let tl = 800e-12
let tw = 20 / 135e9
let tstop = t0 + nl * tl + 1e-12
tran 10p $&tstop
let n = length(time)
let ta = time[0, n - 2]
let tb = time[1, n - 1]
let dt = tb - ta
let vo = v(rfout)
let yc = vo * cos(pi2f * time)
let ys = vo * sin(pi2f * time)
let ycm = 0.5 * (yc[0, n - 2] + yc[1, n - 1]) * dt
let ysm = 0.5 * (ys[0, n - 2] + ys[1, n - 1]) * dt
let vce = v(xdut.xs3.c) - v(xdut.xs3.e3)
let limv = v(lim)
let vlim = limv[n - 1]
let pout = vector(nl)
let vpk = vector(nl)
let j = 0
while j < nl
  let we = t0 + (j + 1) * tl
  let ws = we - tw
  let win = (ta ge ws) * (tb le we + 1e-16)
  let ca = mean(ycm * win) * (n - 1)
  let sa = mean(ysm * win) * (n - 1)
  let amp = 2 * sqrt(ca^2 + sa^2) / tw
  let pout[j] = 10 * log10(amp^2 / 100 / 1e-3)
  let winp = (time ge ws) * (time le we)
  let vpk[j] = vecmax(vce * winp - 10 * (1 - winp))
  let pj = lev[j]
  let po = pout[j]
  let gj = po - pj
  let vj = vpk[j]
  echo "absmax level $&j: pin $&pj dBm, pout $&po dBm, gain $&gj dB, vce peak $&vj V"
  let j = j + 1
end
let gain = pout - lev
let comp = gain[0] - gain
let vce_peak_sat_v = vecmax(vpk)
* Interpolate the limit's level
let ic = -1
let j = 1
while j < nl
  if vpk[j] ge vlim
    let ic = j
    break
  end
  let j = j + 1
end
let ok = 0
if ic > 1
  let ok = 1
  let x = (vlim - vpk[ic - 1]) / (vpk[ic] - vpk[ic - 1])
  let pin_abs_max_dbm = lev[ic - 1] + x * (lev[ic] - lev[ic - 1])
end
if ic = 1
  echo "absmax: the first driven level (-30 dBm) reaches the limit already: no pin_abs_max_dbm"
end
if ic < 0
  echo "absmax: no level reaches the limit: pin_abs_max_dbm is the top level's (a lower bound)"
  let ok = 1
  let pin_abs_max_dbm = lev[nl - 1]
end
* Find the input 1 dB point
let ip = -1
let j = 1
while j < nl
  if comp[j] ge 1
    let ip = j
    break
  end
  let j = j + 1
end
echo "vce_lim_v = $&vlim"
if ok = 1
  echo "pin_abs_max_dbm = $&pin_abs_max_dbm"
end
echo "vce_peak_sat_v = $&vce_peak_sat_v"
if ip > 1
  let x = (1 - comp[ip - 1]) / (comp[ip] - comp[ip - 1])
  let op1db_in_dbm = lev[ip - 1] + x * (lev[ip] - lev[ip - 1])
  echo "op1db_in_dbm = $&op1db_in_dbm"
end
.endc
.end
