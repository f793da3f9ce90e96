Algem loop: phase margin of the beta-helper bias loop
* What: pm_deg, 180 deg plus the phase of the loop's return ratio T where |T| last falls
* through 1. (Unity-gain frequency and T at 10 MHz are echoed as text, not as figures.)
* How: the whole macro, enabled (EN at {vdd} through 1 kohm), VCC and VDDIO through railfeed,
* IREF from irefsrc on its own supply, RFIN and RFOUT in 50 ohm; every stage's base feed
* loads VB as in the amplifier. The loop runs X (the IREF pin) -> follower -> VB -> R_ref ->
* Qref -> cascode -> X; its only pin is X. Blackman's relation at X: an AC current into the
* IREF pin gives Z_closed; the same with VB held at AC ground by a large C (1 F, the loop
* broken, DC unchanged) gives Z_open; T = Z_open / Z_closed - 1 (X shorted kills the loop, so
* its short-circuit return ratio is 0). The large C sits on the macro's VB net (xdut.vb),
* the net between the mirror and the three stages' base feeds. Checked once outside the
* project against a classic break on a copy of pa_out (a 1 kH L from X to the follower's
* gate, the test signal through 1 F into the gate): unity gain within 1%, and this bench's
* margin lower by 0.4-1.4 deg, at tt, fast_cold and slow_hot.
* AC from 100 kHz to 10 GHz, 40 points a decade; |T| crossing interpolated in log f.
* A loop with no gain (|T| under 1 everywhere), positive feedback (T with no positive
* real part at 100 kHz) or a crossing past the sweep's end prints no figure and so fails.
* CPU at tt, one thread: 0.7 s for the two AC sweeps (ngspice on the sign-off's run.sp).
.include benches/lib/sources.spice
.include circuit/algem.spice

vvcc vccs 0 {vdd}
xfvcc vccs vcc railfeed
vvio vios 0 {vddio}
xfvio vios vddio railfeed
* the reference current from its own supply, and the AC test current into the IREF pin
vref refs 0 {vddio}
xiref iref refs 0 irefsrc
iinj 0 iref dc 0 ac 1
* EN high through 1 kohm
ven ens 0 {vdd}
ren ens en 1k
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout vcc vddio iref en 0 algem
* the loop's break: VB to AC ground, absent (1e-18 F) in the first run, 1 F in the second
cbrk xdut.vb 0 1e-18

.control
save v(iref)
ac dec 40 1e5 1e10
set pclosed = $curplot
alter cbrk c=1
ac dec 40 1e5 1e10
let tl = v(iref) / {$pclosed}.v(iref) - 1
let tm = mag(tl)
let tp = 180 / pi * cph(tl)
let fr = real(frequency)
let n = length(tm)
let idx = vector(n)
* the last point with |T| >= 1, short of the last frequency
let above = (tm ge 1) * (idx lt n - 1)
let ic = vecmax(above * idx)
* a margin is read only for negative feedback (T with a positive real part at 100 kHz, within
* 90 deg of Blackman's positive T of a loop that subtracts) that falls through 1 inside the sweep; otherwise no figure is printed
* and the row fails: positive feedback has no phase margin, and a crossing past 10 GHz is
* not extrapolated
let t0re = real(tl[0])
let t0im = imag(tl[0])
let tend = tm[n - 1]
if t0re le 0
  echo "loop: T at 100 kHz has no positive real part (re $&t0re, im $&t0im): not a negative-feedback loop"
else
if tend ge 1
  echo "loop: |T| is $&tend at 10 GHz, the sweep's end: the unity crossing is beyond it"
else
if tm[0] ge 1
  let m1 = tm[ic]
  let m2 = tm[ic + 1]
  let x = ln(m1) / (ln(m1) - ln(m2))
  let ph = tp[ic] + x * (tp[ic + 1] - tp[ic])
  let fu = exp(ln(fr[ic]) + x * (ln(fr[ic + 1]) - ln(fr[ic]))) / 1e6
  let pm = 180 + ph
  let t10 = 0
  let i10 = vecmax((fr le 10e6) * idx)
  let t10 = tm[i10]
  echo "loop: unity gain at $&fu MHz; |T| at 10 MHz $&t10"
  echo "pm_deg = $&pm"
else
  echo "loop: |T| under 1 at 100 kHz: no loop gain"
end
end
end
.endc
.end
