Algem loop: bias-loop phase margin
.include benches/lib/sources.spice
.include circuit/algem.spice

.param rfv=0.2 lfv=0.2n
* Feed the rails
vvcc vccs 0 {vdd}
xfvcc vccs vcc railfeed rf={rfv} lf={lfv}   ; nominal 0.2 ohm, 0.2 nH; the control block steps the range
vvio vios 0 {vddio}
xfvio vios vddio railfeed rf={rfv} lf={lfv}   ; both rails alike
* Source the reference
vref refs 0 {vddio}
xiref iref refs 0 irefsrc
iinj 0 iref dc 0 ac 1   ; the AC test current into X, the IREF pin
* Hold EN high
ven ens 0 {vdd}
ren ens en 1k   ; EN driven through 1 kohm in every bench
* Terminate the RF pins
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout vcc vddio iref en 0 algem
* Break the loop at VB
cbrk xdut.vb 0 1e-18   ; absent in the first run, 1 F (AC ground, DC unchanged) in the second

.control
* List the feeds: the nominal, then the stated range's four ends
set rl = ( 0.2 0.1 0.1 1 1 )
set ll = ( 0.2n 0.05n 0.5n 0.05n 0.5n )
* Start the least margin above any, so the first feed's replaces it
set pmw = 1e9
set bad = 0
save v(iref)
let k = 0
while k < 5
  let kk = k + 1
  set rv = $rl[$&kk]
  set lv = $ll[$&kk]
  alterparam rfv = $rv
  alterparam lfv = $lv
  reset
  * Sweep the closed loop
  echo "loop: feed $rv ohm, $lv H: closed loop"
  ac dec 40 1e5 1e10
  set pclosed = $curplot
  * Sweep again with VB held
  echo "loop: feed $rv ohm, $lv H: VB held"
  alter cbrk c=1
  ac dec 40 1e5 1e10
  * Apply Blackman's relation
  * T = Z_open / Z_closed - 1; a classic break agreed within 1% in unity gain, 0.4-1.4 deg in margin.
  let tl = v(iref) / {$pclosed}.v(iref) - 1
  let tm = mag(tl)
  let tp = 180 / pi * cph(tl)
  let fr = real(frequency)
  let n = length(tm)
  let idx = vector(n)
  * Find the unity crossing
  let above = (tm ge 1) * (idx lt n - 1)
  let ic = vecmax(above * idx)
  * Refuse a margin that cannot be read
  * Positive feedback has none, and a crossing past 10 GHz is not extrapolated.
  let t0re = real(tl[0])
  let t0im = imag(tl[0])
  let tend = tm[n - 1]
  if t0re le 0
    echo "loop: T at 100 kHz has no positive real part (re $&t0re, im $&t0im): not a negative-feedback loop"
    set bad = 1
  else
  if tend ge 1
    echo "loop: |T| is $&tend at 10 GHz, the sweep's end: the unity crossing is beyond it"
    set bad = 1
  else
  if tm[0] ge 1
    * Interpolate in log f
    let m1 = tm[ic]
    let m2 = tm[ic + 1]
    let x = ln(m1) / (ln(m1) - ln(m2))
    let ph = tp[ic] + x * (tp[ic + 1] - tp[ic])
    let fu = exp(ln(fr[ic]) + x * (ln(fr[ic + 1]) - ln(fr[ic]))) / 1e6
    let pm = 180 + ph
    let i10 = vecmax((fr le 10e6) * idx)
    let t10 = tm[i10]
    echo "loop: feed $rv ohm, $lv H: unity gain at $&fu MHz; |T| at 10 MHz $&t10; margin $&pm deg"
    * Keep the least margin
    if pm < $pmw
      set pmw = "$&pm"
    end
  else
    echo "loop: |T| under 1 at 100 kHz: no loop gain"
    set bad = 1
  end
  end
  end
  let k = k + 1
end
* Print the least margin, only when every feed gave one
if $bad eq 0
  echo "pm_deg = $pmw"
else
  echo "loop: a feed gave no margin: no pm_deg"
end
.endc
.end
