Algem p1db: output 1 dB compression at 135 GHz
.include benches/lib/sources.spice
.include circuit/algem.spice

* Schedule the drive
.param t0=100n tl=300p
.param l0=-40 l1=-25 l2=-22 l3=-19 l4=-16 l5=-13 l6=-10 l7=-7 l8=-4 l9=-1 l10=2 l11=5 l12=5
.param a0={sqrt(0.4*pow(10,l0/10))} a1={sqrt(0.4*pow(10,l1/10))} a2={sqrt(0.4*pow(10,l2/10))}
.param a3={sqrt(0.4*pow(10,l3/10))} a4={sqrt(0.4*pow(10,l4/10))} a5={sqrt(0.4*pow(10,l5/10))}
.param a6={sqrt(0.4*pow(10,l6/10))} a7={sqrt(0.4*pow(10,l7/10))} a8={sqrt(0.4*pow(10,l8/10))}
.param a9={sqrt(0.4*pow(10,l9/10))} a10={sqrt(0.4*pow(10,l10/10))}
.param a11={sqrt(0.4*pow(10,l11/10))} a12={sqrt(0.4*pow(10,l12/10))}
* Step the amplitude
vamp amp 0 pwl(0 0 {t0-600p} 0 {t0-599p} {a0}   ; level 0 600 ps early, for the start-up
+ {t0+1*tl} {a0} {t0+1*tl+1p} {a1} {t0+2*tl} {a1} {t0+2*tl+1p} {a2}
+ {t0+3*tl} {a2} {t0+3*tl+1p} {a3} {t0+4*tl} {a3} {t0+4*tl+1p} {a4}
+ {t0+5*tl} {a4} {t0+5*tl+1p} {a5} {t0+6*tl} {a5} {t0+6*tl+1p} {a6}
+ {t0+7*tl} {a6} {t0+7*tl+1p} {a7} {t0+8*tl} {a7} {t0+8*tl+1p} {a8}
+ {t0+9*tl} {a8} {t0+9*tl+1p} {a9} {t0+10*tl} {a9} {t0+10*tl+1p} {a10}
+ {t0+11*tl} {a10} {t0+11*tl+1p} {a11} {t0+12*tl} {a11} {t0+12*tl+1p} {a12})
* Make the tone's EMF
bsig s 0 v = v(amp) * sin(2 * 3.14159265358979 * 135e9 * (time - 100e-9))
rs s rfin 50    ; 50 ohm source
rl rfout 0 50   ; 50 ohm load
* Ramp the rails
vvcc vccs 0 pwl(0 0 2n {vdd})
xfvcc vccs vcc railfeed
vvio vios 0 pwl(0 0 2n {vddio})
xfvio vios vddio railfeed
* Source the reference
vref refs 0 pwl(0 0 2n {vddio})
xiref irefs refs 0 irefsrc
viref irefs iref dc 0   ; senses the pin's current: Pdc counts IREF, not irefsrc's own branch
* Raise EN at 3 ns
ven ens 0 pulse(0 {vdd} 3n 100p 100p 1 2)
ren ens en 1k   ; EN driven through 1 kohm in every bench
xdut rfin rfout vcc vddio iref en 0 algem

* Integrate by trapezoids
.options method=trap trtol=1 reltol=1e-4
.control
* Save the probes
save rfout xdut.xs3.c xdut.xs3.e3 vccs vios refs vvcc#branch vvio#branch viref#branch
save l.xdut.xs1.xx3.l1#branch l.xdut.xs2.xx3.l1#branch l.xdut.xs3.xx3.l1#branch
* State the unit counts
* They must follow cells/core1.spice, cells/core2.spice and pa_out.
let nx1 = 4
let nx2 = 6
let nx3 = 10
* Time the coarse run
let pi2f = 2 * 3.14159265358979 * 135e9
let t0 = 100e-9
let tl = 300e-12
alterparam tl = 300p
let tw = 20 / 135e9
let nrun = 0
* List the coarse levels
let coarse = 3 * vector(12) - 28
let coarse[0] = -40
let lev = coarse
* Make the results
let op1db_dbm = 0
let vce_peak_v = 0
let pae_sat_pct = 0
let ic1_over_nx_iref = 0
let ic2_over_nx_iref = 0
let ic3_over_nx_iref = 0
let go = 1
* Flag a bracketed OP1dB
* OP1dB is printed only between two measured levels, never extrapolated.
let ok = 1
while nrun < 2
  let nl = length(lev)
  * Set the schedule
  let k = 0
  while k < 13
    let kk = k
    if kk > nl - 1
      let kk = nl - 1
    end
    let lv = lev[kk]
    alterparam l$&k = $&lv
    let k = k + 1
  end
  * Run the levels
  echo "p1db: run $&nrun, $&nl levels"
  reset
  let tstop = t0 + nl * tl + 1e-12
  tran 10p $&tstop
  * Prepare the trapezoidal sums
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
  * Read each level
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
    let gj = pout[j] - lev[j]
    let pj = lev[j]
    let po = pout[j]
    let vj = vpk[j]
    let dj = pdc[j] * 1e3
    echo "p1db run $&nrun level $&j: pin $&pj dBm, pout $&po dBm, gain $&gj dB, vce peak $&vj V, pdc $&dj mW"
    let j = j + 1
  end
  * Compare with level 0
  let g0 = pout[0] - lev[0]
  let comp = g0 - (pout - lev)
  if nrun = 0
    * Average the idle currents
    let wid = (ta ge 95e-9) * (tb le 99e-9)
    let wdt = mean(dt * wid) * (n - 1)
    let irv = viref#branch
    * Read each Ic in X3
    let i1v = -l.xdut.xs1.xx3.l1#branch
    let i2v = -l.xdut.xs2.xx3.l1#branch
    let i3v = -l.xdut.xs3.xx3.l1#branch
    let irm = mean(0.5 * (irv[0, n - 2] + irv[1, n - 1]) * dt * wid) * (n - 1) / wdt
    let i1m = mean(0.5 * (i1v[0, n - 2] + i1v[1, n - 1]) * dt * wid) * (n - 1) / wdt
    let i2m = mean(0.5 * (i2v[0, n - 2] + i2v[1, n - 1]) * dt * wid) * (n - 1) / wdt
    let i3m = mean(0.5 * (i3v[0, n - 2] + i3v[1, n - 1]) * dt * wid) * (n - 1) / wdt
    * Divide by Nx IREF
    let ic1_over_nx_iref = i1m / (nx1 * irm)
    let ic2_over_nx_iref = i2m / (nx2 * irm)
    let ic3_over_nx_iref = i3m / (nx3 * irm)
    echo "p1db idle: IREF $&irm A, Ic $&i1m $&i2m $&i3m A"
    * Take PAE's peak
    let pae = 100 * (10^(pout / 10) - 10^(lev / 10)) * 1e-3 / pdc
    let pae_sat_pct = vecmax(pae)
    * Find the coarse bracket
    let ic = -1
    let j = 1
    while j < nl
      if comp[j] ge 1
        let ic = j
        break
      end
      let j = j + 1
    end
    * Bound from below
    if ic < 0
      echo "p1db: no coarse level reaches 1 dB of compression: op1db is a lower bound"
      let op1db_dbm = pout[nl - 1]
      let vce_peak_v = vpk[nl - 1]
      break
    end
    if ic = 1
      echo "p1db: 1 dB of compression at -25 dBm in already: under the bench's range, no figure"
      let ok = 0
      break
    end
    * Set the fine run
    * The fine run's 800 ps levels let the bias follow the drive (doc/failures.rst).
    let plo = lev[ic - 1]
    let fine = vector(7)
    let fine[0] = -40
    let j = 1
    while j < 7
      let fine[j] = plo - 3 + j
      let j = j + 1
    end
    let lev = fine
    let tl = 800e-12
    alterparam tl = 800p
  else
    * Find the fine bracket
    let ic = -1
    let j = 1
    while j < nl
      if comp[j] ge 1
        let ic = j
        break
      end
      let j = j + 1
    end
    if ic < 2
      echo "p1db: the fine levels do not bracket 1 dB of compression: no figure"
      let ok = 0
      break
    end
    * Interpolate in dB of input
    let x = (1 - comp[ic - 1]) / (comp[ic] - comp[ic - 1])
    let pin1 = lev[ic - 1] + x * (lev[ic] - lev[ic - 1])
    let op1db_dbm = pin1 + g0 - 1
    let vce_peak_v = vpk[ic - 1] + x * (vpk[ic] - vpk[ic - 1])
  end
  let nrun = nrun + 1
end
* Print the figures
if ok = 1
  echo "op1db_dbm = $&op1db_dbm"
  echo "vce_peak_v = $&vce_peak_v"
end
echo "pae_sat_pct = $&pae_sat_pct"
echo "ic1_over_nx_iref = $&ic1_over_nx_iref"
echo "ic2_over_nx_iref = $&ic2_over_nx_iref"
echo "ic3_over_nx_iref = $&ic3_over_nx_iref"
.endc
.end
