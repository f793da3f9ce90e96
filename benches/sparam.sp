Algem sparam: small-signal S-parameters of the macro, 1 to 300 GHz
* What: S21 (least, 125-145 GHz), its 3 dB bandwidth, S11 (greatest, 125-145 GHz), and Rollett
* K (least) and |Delta| (greatest) from 1 to 300 GHz.
* How: the macro enabled (EN held at {vdd} through 1 kohm; the edge plays no part in .sp),
* VB from its own mirror, IREF from irefsrc on its own supply at {vddio}, VCC and VDDIO through
* railfeed. 50 ohm port sources at RFIN (port 1) and RFOUT (port 2), .sp linear 1 to 300 GHz
* in 1 GHz steps. S21, S11 and the bandwidth come from the nominal rail feed (0.2 ohm,
* 0.2 nH); k_min and delta_max are the worst over the nominal feed and the four ends of the
* stated VCC source-impedance range (0.1 to 1 ohm with 0.05 to 0.5 nH), by alterparam.
* bw3db_ghz: the contiguous span around S21's peak (1-300 GHz) within 3 dB of the peak, edges
* interpolated linearly in dB.
* CPU at tt, one thread: 1.0 s (five .sp runs), measured with this deck on the current design.
.include benches/lib/sources.spice
.include circuit/algem.spice

.param rfv=0.2 lfv=0.2n
* the rails, through their feed
vvcc vccs 0 {vdd}
xfvcc vccs vcc railfeed rf={rfv} lf={lfv}
vvio vios 0 {vddio}
xfvio vios vddio railfeed
* the reference current, from its own supply at {vddio}
vref refs 0 {vddio}
xiref iref refs 0 irefsrc
* EN high through 1 kohm
ven ens 0 {vdd}
ren ens en 1k
* 50 ohm ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
xdut rfin rfout vcc vddio iref en 0 algem

.control
* nominal rail feed: every figure
sp lin 300 1g 300g
let s21db = db(S_2_1)
let s11db = db(S_1_1)
* 125 GHz is index 124, 145 GHz index 144
let s21b = s21db[124,144]
let s11b = s11db[124,144]
let s21_min_db = vecmin(s21b)
let s11_max_db = vecmax(s11b)
* 3 dB bandwidth around the peak
let pk = vecmax(s21db)
let thr = pk - 3
let n = length(s21db)
let ipk = 0
let i = 0
while i < n
  if s21db[i] >= pk
    let ipk = i
  end
  let i = i + 1
end
let fr = real(frequency)
let ih = ipk
while ih < n - 1
  if s21db[ih + 1] < thr
    break
  end
  let ih = ih + 1
end
let il = ipk
while il > 0
  if s21db[il - 1] < thr
    break
  end
  let il = il - 1
end
let fhi = fr[ih]
if ih < n - 1
  let fhi = fr[ih] + (fr[ih + 1] - fr[ih]) * (s21db[ih] - thr) / (s21db[ih] - s21db[ih + 1])
end
let flo = fr[il]
if il > 0
  let flo = fr[il] - (fr[il] - fr[il - 1]) * (s21db[il] - thr) / (s21db[il] - s21db[il - 1])
end
let bw3db_ghz = (fhi - flo) / 1e9
* stability at the nominal feed
let dl = S_1_1 * S_2_2 - S_1_2 * S_2_1
let kk = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(dl)^2) / (2 * mag(S_1_2 * S_2_1))
let k_min = vecmin(kk)
let delta_max = vecmax(mag(dl))
set kw = "$&k_min"
set dw = "$&delta_max"
* the four ends of the VCC feed range: worst K and |Delta|
foreach rv 0.1 1
  foreach lv 0.05n 0.5n
    alterparam rfv = $rv
    alterparam lfv = $lv
    reset
    sp lin 300 1g 300g
    let dl = S_1_1 * S_2_2 - S_1_2 * S_2_1
    let kk = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(dl)^2) / (2 * mag(S_1_2 * S_2_1))
    let km = vecmin(kk)
    let dm = vecmax(mag(dl))
    if km < $kw
      set kw = "$&km"
    end
    if dm > $dw
      set dw = "$&dm"
    end
  end
end
setplot sp1
echo "s21_min_db = $&s21_min_db"
echo "bw3db_ghz = $&bw3db_ghz"
echo "s11_max_db = $&s11_max_db"
echo "k_min = $kw"
echo "delta_max = $dw"
.endc
.end
