Algem p1db: output 1 dB compression at 135 GHz, stage 3's peak Vce there, PAE at saturation
* What: op1db_dbm, the output power into 50 ohm where the gain is 1 dB below its small-signal
* value; vce_peak_v, stage 3's peak collector-emitter voltage (device terminals) at that
* drive; pae_sat_pct, the power-added efficiency (Pout - Pavail) / Pdc at saturation, taken
* as its peak over the drive sweep (class A: reached in saturation). Pdc is all DC power: VCC,
* VDDIO and the IREF pin's current times the reference's supply (as in benches/power.sp).
* How: VCC and VDDIO ramp from 0 over 2 ns through railfeed, IREF from irefsrc, EN rises at
* 3 ns through 1 kohm (100 ps edges); from 99.4 ns a 135 GHz tone from a 50 ohm source, its
* available power stepped in levels of tl each from t0 = 100 ns (level 0, -40 dBm, the
* small-signal reference, also has the 600 ps before t0); RFOUT loaded by 50 ohm. In each
* level the fundamental is found by correlation with cos and sin over the last 20 whole
* periods (148.1 ps). Run 1 (coarse, tl = 300 ps): -40 dBm, then -25 to +5 dBm in 3 dB steps;
* it finds the first level past 1 dB of compression and gives the PAE. Run 2 (fine, tl =
* 800 ps): -40 dBm, then 1 dB steps from 2 dB under the coarse bracket's lower level to its
* upper level. OP1dB and the peak Vce are interpolated linearly (in dB of input) between the
* two fine levels around 1 dB of compression. If no coarse level reaches 1 dB, op1db_dbm is
* the output at the top level (a lower bound) and the log says so. If 1 dB is reached at
* -25 dBm already, or the fine levels do not bracket it, neither figure is printed.
* Level length: drive shifts each stage's bias through its base feed (R_B against the base
* node's capacitance, tau about 0.5 ns). A jump from -40 to -10 dBm at slow_hot read 0.45 dB
* high after 300 ps, 0.14 dB after 0.9 ns and settled (within 0.01 dB) after 1.8 ns. Each fine
* step moves the bias by a fraction of that jump, so 800 ps levels should lag settled by a
* few hundredths of a dB (estimated from the jump, not run); the coarse run's short levels
* only bracket the compression, and they read PAE a little high in saturation. With 300 ps
* fine levels OP1dB at slow_hot read -1.43 dBm, with 800 ps levels -1.66 dBm (an earlier fit).
* icK_over_nx_iref (K = 1, 2, 3): each stage's idle collector current over its unit count
* times the reference current, Ic_K / (Nx_K IREF), the mirror's accuracy per stage (1 when
* every unit carries IREF): Ic_K is read in the first series inductor of the stage's X3 line
* (as benches/wake.sp reads it), IREF in viref (the pin's current), both as means over
* 95-99 ns of the coarse run (enabled, settled, before the tone starts at 99.4 ns). The unit
* counts Nx_K (4, 6 and 2 x 5) are those of cells/core1.spice, cells/core2.spice and
* pa_out's stage-3 core; the bench states them (nx1..nx3) and must follow them.
* Integration: trapezoidal, trtol=1, no step cap (see benches/function.sp for the check).
* CPU at tt, one thread: 111 s (both runs), measured with this deck on the current design.
.include benches/lib/sources.spice
.include circuit/algem.spice

* the drive schedule: level k (0..12) in dBm available, amplitude sqrt(8 * 50 * P)
.param t0=100n tl=300p
.param l0=-40 l1=-25 l2=-22 l3=-19 l4=-16 l5=-13 l6=-10 l7=-7 l8=-4 l9=-1 l10=2 l11=5 l12=5
.param a0={sqrt(0.4*pow(10,l0/10))} a1={sqrt(0.4*pow(10,l1/10))} a2={sqrt(0.4*pow(10,l2/10))}
.param a3={sqrt(0.4*pow(10,l3/10))} a4={sqrt(0.4*pow(10,l4/10))} a5={sqrt(0.4*pow(10,l5/10))}
.param a6={sqrt(0.4*pow(10,l6/10))} a7={sqrt(0.4*pow(10,l7/10))} a8={sqrt(0.4*pow(10,l8/10))}
.param a9={sqrt(0.4*pow(10,l9/10))} a10={sqrt(0.4*pow(10,l10/10))}
.param a11={sqrt(0.4*pow(10,l11/10))} a12={sqrt(0.4*pow(10,l12/10))}
* the amplitude, stepped with 1 ps ramps; level 0 starts 600 ps early (the chain's start-up)
vamp amp 0 pwl(0 0 {t0-600p} 0 {t0-599p} {a0}
+ {t0+1*tl} {a0} {t0+1*tl+1p} {a1} {t0+2*tl} {a1} {t0+2*tl+1p} {a2}
+ {t0+3*tl} {a2} {t0+3*tl+1p} {a3} {t0+4*tl} {a3} {t0+4*tl+1p} {a4}
+ {t0+5*tl} {a4} {t0+5*tl+1p} {a5} {t0+6*tl} {a5} {t0+6*tl+1p} {a6}
+ {t0+7*tl} {a6} {t0+7*tl+1p} {a7} {t0+8*tl} {a7} {t0+8*tl+1p} {a8}
+ {t0+9*tl} {a8} {t0+9*tl+1p} {a9} {t0+10*tl} {a9} {t0+10*tl+1p} {a10}
+ {t0+11*tl} {a10} {t0+11*tl+1p} {a11} {t0+12*tl} {a11} {t0+12*tl+1p} {a12})
* the tone's EMF, and its 50 ohm source resistance
bsig s 0 v = v(amp) * sin(2 * 3.14159265358979 * 135e9 * (time - 100e-9))
rs s rfin 50
rl rfout 0 50
* rails, ramped, through their feed
vvcc vccs 0 pwl(0 0 2n {vdd})
xfvcc vccs vcc railfeed
vvio vios 0 pwl(0 0 2n {vddio})
xfvio vios vddio railfeed
* the reference current, its own supply at {vddio}; viref senses the pin's current, so that
* the DC power counts IREF times its supply and not the source's own reference branch
vref refs 0 pwl(0 0 2n {vddio})
xiref irefs refs 0 irefsrc
viref irefs iref dc 0
* EN: high at 3 ns, 100 ps edges, through 1 kohm
ven ens 0 pulse(0 {vdd} 3n 100p 100p 1 2)
ren ens en 1k
xdut rfin rfout vcc vddio iref en 0 algem

.options method=trap trtol=1 reltol=1e-4
.control
save rfout xdut.xs3.c xdut.xs3.e3 vccs vios refs vvcc#branch vvio#branch viref#branch
save l.xdut.xs1.xx3.l1#branch l.xdut.xs2.xx3.l1#branch l.xdut.xs3.xx3.l1#branch
* unit counts of the three stages (cells/core1.spice, cells/core2.spice, pa_out)
let nx1 = 4
let nx2 = 6
let nx3 = 10
let pi2f = 2 * 3.14159265358979 * 135e9
let t0 = 100e-9
let tl = 300e-12
alterparam tl = 300p
let tw = 20 / 135e9
let nrun = 0
* coarse levels: -40, then -25 to +5 dBm in 3 dB steps
let coarse = 3 * vector(12) - 28
let coarse[0] = -40
let lev = coarse
* results, made here (in the constant plot) so that both runs' plots see them
let op1db_dbm = 0
let vce_peak_v = 0
let pae_sat_pct = 0
let ic1_over_nx_iref = 0
let ic2_over_nx_iref = 0
let ic3_over_nx_iref = 0
let go = 1
* ok: the 1 dB point was bracketed by two measured levels; otherwise op1db_dbm and
* vce_peak_v are not printed (the row fails), never extrapolated
let ok = 1
while nrun < 2
  let nl = length(lev)
  * set the schedule (unused slots repeat the last level) and run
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
  reset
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
    let gj = pout[j] - lev[j]
    let pj = lev[j]
    let po = pout[j]
    let vj = vpk[j]
    let dj = pdc[j] * 1e3
    echo "p1db run $&nrun level $&j: pin $&pj dBm, pout $&po dBm, gain $&gj dB, vce peak $&vj V, pdc $&dj mW"
    let j = j + 1
  end
  let g0 = pout[0] - lev[0]
  let comp = g0 - (pout - lev)
  if nrun = 0
    * idle bias: each stage's Ic over Nx IREF, means over 95-99 ns (the line carries the
    * collector current from out to c: -l1#branch)
    let wid = (ta ge 95e-9) * (tb le 99e-9)
    let wdt = mean(dt * wid) * (n - 1)
    let irv = viref#branch
    let i1v = -l.xdut.xs1.xx3.l1#branch
    let i2v = -l.xdut.xs2.xx3.l1#branch
    let i3v = -l.xdut.xs3.xx3.l1#branch
    let irm = mean(0.5 * (irv[0, n - 2] + irv[1, n - 1]) * dt * wid) * (n - 1) / wdt
    let i1m = mean(0.5 * (i1v[0, n - 2] + i1v[1, n - 1]) * dt * wid) * (n - 1) / wdt
    let i2m = mean(0.5 * (i2v[0, n - 2] + i2v[1, n - 1]) * dt * wid) * (n - 1) / wdt
    let i3m = mean(0.5 * (i3v[0, n - 2] + i3v[1, n - 1]) * dt * wid) * (n - 1) / wdt
    let ic1_over_nx_iref = i1m / (nx1 * irm)
    let ic2_over_nx_iref = i2m / (nx2 * irm)
    let ic3_over_nx_iref = i3m / (nx3 * irm)
    echo "p1db idle: IREF $&irm A, Ic $&i1m $&i2m $&i3m A"
    * coarse: PAE at each level, and the first level past 1 dB of compression
    let pae = 100 * (10^(pout / 10) - 10^(lev / 10)) * 1e-3 / pdc
    let pae_sat_pct = vecmax(pae)
    let ic = -1
    let j = 1
    while j < nl
      if comp[j] ge 1
        let ic = j
        break
      end
      let j = j + 1
    end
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
    * fine: interpolate at 1 dB of compression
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
    let x = (1 - comp[ic - 1]) / (comp[ic] - comp[ic - 1])
    let pin1 = lev[ic - 1] + x * (lev[ic] - lev[ic - 1])
    let op1db_dbm = pin1 + g0 - 1
    let vce_peak_v = vpk[ic - 1] + x * (vpk[ic] - vpk[ic - 1])
  end
  let nrun = nrun + 1
end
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
