Algem ripple: VCC ripple in the bias currents
.include benches/lib/sources.spice
.include circuit/algem.spice

* Ripple the VCC source: 10 mV at 10 MHz
vvcc vccs 0 dc {vdd} sin({vdd} 10m 10meg)
xfvcc vccs vcc railfeed
* Feed VDDIO
vvio vios 0 {vddio}
xfvio vios vddio railfeed
* Source the reference
vref refs 0 {vddio}
xiref iref refs 0 irefsrc
* Hold EN high
ven ens 0 {vdd}
ren ens en 1k   ; EN driven through 1 kohm in every bench
* Terminate the RF pins
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout vcc vddio iref en 0 algem

* Tighten the step's error: the ripple is 1% of the pin's voltage
.option reltol=1e-5

.control
* Save the pin and each stage's Ic
* X3's first inductor carries Ic within 1e-4 at 10 MHz.
save v(vcc) l.xdut.xs1.xx3.l1#branch l.xdut.xs2.xx3.l1#branch l.xdut.xs3.xx3.l1#branch
* Run by transient: the transistors' self-heating follows only in the time domain
echo "ripple: transient to 500 ns"
tran 0.5n 500n 0 0.5n
* Resample on the 0.5 ns grid
linearize v(vcc) l.xdut.xs1.xx3.l1#branch l.xdut.xs2.xx3.l1#branch l.xdut.xs3.xx3.l1#branch
let t = time
let vp = v(vcc)
let i1 = l.xdut.xs1.xx3.l1#branch
let i2 = l.xdut.xs2.xx3.l1#branch
let i3 = l.xdut.xs3.xx3.l1#branch
* Keep four whole periods after the first: samples 200 to 999, 100 to 500 ns
let ph = 2 * pi * 10e6 * t[200,999]
let c = cos(ph)
let s = sin(ph)
* Mark every figure unread: a stage missing or without DC current keeps its mark
foreach k vp i1 i2 i3
  let rel_{$k} = -1
end
* Take each signal's 10 MHz part over its mean by correlation
foreach k vp i1 i2 i3
  let y_{$k} = {$k}[200,999]
  let dc = 0
  let dc = abs(mean(y_{$k}))
  if dc gt 0
    let rel_{$k} = 2 * sqrt(mean(y_{$k} * c) ^ 2 + mean(y_{$k} * s) ^ 2) / dc
  end
end
* Print nothing unless every signal was read
if rel_vp le 0 | rel_i1 lt 0 | rel_i2 lt 0 | rel_i3 lt 0
  echo "ripple: a stage's current or the pin's ripple could not be read: no figure"
else
  * Divide the pin's relative ripple by each stage's
  let r1 = 20 * log10(rel_vp / rel_i1)
  let r2 = 20 * log10(rel_vp / rel_i2)
  let r3 = 20 * log10(rel_vp / rel_i3)
  echo "ripple: stage 1 $&r1 dB, stage 2 $&r2 dB, stage 3 $&r3 dB"
  * Take the least of the three
  let rej = r1
  if r2 lt rej
    let rej = r2
  end
  if r3 lt rej
    let rej = r3
  end
  echo "rejection_db = $&rej"
end
.endc
.end
