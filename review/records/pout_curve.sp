Algem record pout_curve: output power against input
.include benches/lib/sources.spice
.include circuit/algem.spice

* Schedule the drive: level k (0..19) in dBm available, EMF am(P) = sqrt(8 * 50 * P)
.param t0=100n tl=800p
.param l0=-40 l1=-30 l2=-28 l3=-26 l4=-24 l5=-22 l6=-20 l7=-18 l8=-16 l9=-14
.param l10=-12 l11=-10 l12=-8 l13=-6 l14=-4 l15=-2 l16=0 l17=2 l18=4 l19=6
.func am(p) {sqrt(0.4 * pow(10, p / 10))}
* Step the amplitude
vamp amp 0 pwl(0 0 {t0-600p} 0 {t0-599p} {am(l0)}
+ {t0+1*tl} {am(l0)} {t0+1*tl+1p} {am(l1)} {t0+2*tl} {am(l1)} {t0+2*tl+1p} {am(l2)}
+ {t0+3*tl} {am(l2)} {t0+3*tl+1p} {am(l3)} {t0+4*tl} {am(l3)} {t0+4*tl+1p} {am(l4)}
+ {t0+5*tl} {am(l4)} {t0+5*tl+1p} {am(l5)} {t0+6*tl} {am(l5)} {t0+6*tl+1p} {am(l6)}
+ {t0+7*tl} {am(l6)} {t0+7*tl+1p} {am(l7)} {t0+8*tl} {am(l7)} {t0+8*tl+1p} {am(l8)}
+ {t0+9*tl} {am(l8)} {t0+9*tl+1p} {am(l9)} {t0+10*tl} {am(l9)} {t0+10*tl+1p} {am(l10)}
+ {t0+11*tl} {am(l10)} {t0+11*tl+1p} {am(l11)} {t0+12*tl} {am(l11)} {t0+12*tl+1p} {am(l12)}
+ {t0+13*tl} {am(l12)} {t0+13*tl+1p} {am(l13)} {t0+14*tl} {am(l13)} {t0+14*tl+1p} {am(l14)}
+ {t0+15*tl} {am(l14)} {t0+15*tl+1p} {am(l15)} {t0+16*tl} {am(l15)} {t0+16*tl+1p} {am(l16)}
+ {t0+17*tl} {am(l16)} {t0+17*tl+1p} {am(l17)} {t0+18*tl} {am(l17)} {t0+18*tl+1p} {am(l18)}
+ {t0+19*tl} {am(l18)} {t0+19*tl+1p} {am(l19)})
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
xiref irefs refs 0 irefsrc
viref irefs iref dc 0   ; senses the pin's current
* Raise EN at 3 ns
ven ens 0 pulse(0 {vdd} 3n 100p 100p 1 2)
ren ens en 1k
xdut rfin rfout vcc vddio iref en 0 algem

.options method=trap trtol=1 reltol=1e-4
.control
save rfout xdut.xs3.c xdut.xs3.e3 vccs vios refs vvcc#branch vvio#branch viref#branch
* List the levels
let nl = 20
let lev = 2 * vector(nl) - 32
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
let pdcv = viref#branch * v(refs) - (vvcc#branch * v(vccs) + vvio#branch * v(vios))
let pdcm = 0.5 * (pdcv[0, n - 2] + pdcv[1, n - 1]) * dt
let pout = vector(nl)
let vpk = vector(nl)
let pdc = vector(nl)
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
  let pdc[j] = mean(pdcm * win) * (n - 1) / tw
  let j = j + 1
end
let gain = pout - lev
let pae = 100 * (10^(pout / 10) - 10^(lev / 10)) * 1e-3 / pdc
let g0_db = gain[0]
let psat_dbm = vecmax(pout)
let pae_max_pct = vecmax(pae)
* Interpolate 1 dB of compression
* The row's OP1dB is benches/p1db.sp's finer search.
let comp = g0_db - gain
let ic = -1
let j = 1
while j < nl
  if comp[j] ge 1
    let ic = j
    break
  end
  let j = j + 1
end
let ok = 0
if ic > 1
  let ok = 1
  let x = (1 - comp[ic - 1]) / (comp[ic] - comp[ic - 1])
  let op1db_dbm = lev[ic - 1] + x * (lev[ic] - lev[ic - 1]) + g0_db - 1
end
if ic < 0
  echo "pout_curve: no level reaches 1 dB of compression: no op1db_dbm"
end
if ic = 1
  echo "pout_curve: 1 dB of compression at the first level already: no op1db_dbm"
end
* Print the figures
echo "g0_db = $&g0_db"
if ok = 1
  echo "op1db_dbm = $&op1db_dbm"
end
echo "psat_dbm = $&psat_dbm"
echo "pae_max_pct = $&pae_max_pct"
* Write the curves
set run = $curplot
setplot new
let pin_dbm = const.lev
setscale pin_dbm
let pout_dbm = {$run}.pout
let gain_db = {$run}.gain
let pdc_w = {$run}.pdc
let pae_pct = {$run}.pae
let vce_peak_v = {$run}.vpk
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pout_curve.txt pout_dbm gain_db pdc_w pae_pct vce_peak_v
.endc
.end
