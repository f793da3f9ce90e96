Algem sparam: S-parameters, 1 to 300 GHz
.include benches/lib/sources.spice
.include circuit/algem.spice

.param rfv=0.2 lfv=0.2n
* Feed the rails
vvcc vccs 0 {vdd}
xfvcc vccs vcc railfeed rf={rfv} lf={lfv}   ; nominal 0.2 ohm, 0.2 nH; .control steps the range
vvio vios 0 {vddio}
xfvio vios vddio railfeed
* Source the reference
vref refs 0 {vddio}
xiref iref refs 0 irefsrc
* Hold EN high
ven ens 0 {vdd}
ren ens en 1k   ; EN driven through 1 kohm in every bench
* Place the 50 ohm ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
xdut rfin rfout vcc vddio iref en 0 algem

.control
* Sweep at the nominal feed
echo "sparam: nominal feed"
sp lin 300 1g 300g
let s21db = db(S_2_1)
let s11db = db(S_1_1)
* Cut the band: 125 GHz is index 124, 145 GHz index 144
let s21b = s21db[124,144]
let s11b = s11db[124,144]
let s21_min_db = vecmin(s21b)
let s11_max_db = vecmax(s11b)
* Find S21's peak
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
* Walk up to the edge
let fr = real(frequency)
let ih = ipk
while ih < n - 1
  if s21db[ih + 1] < thr
    break
  end
  let ih = ih + 1
end
* Walk down from the peak
let il = ipk
while il > 0
  if s21db[il - 1] < thr
    break
  end
  let il = il - 1
end
* Interpolate both edges in dB
let fhi = fr[ih]
if ih < n - 1
  let fhi = fr[ih] + (fr[ih + 1] - fr[ih]) * (s21db[ih] - thr) / (s21db[ih] - s21db[ih + 1])
end
let flo = fr[il]
if il > 0
  let flo = fr[il] - (fr[il] - fr[il - 1]) * (s21db[il] - thr) / (s21db[il] - s21db[il - 1])
end
let bw3db_ghz = (fhi - flo) / 1e9
* Compute K and |Delta|
let dl = S_1_1 * S_2_2 - S_1_2 * S_2_1
let kk = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(dl)^2) / (2 * mag(S_1_2 * S_2_1))
let k_min = vecmin(kk)
let delta_max = vecmax(mag(dl))
set kw = "$&k_min"
set dw = "$&delta_max"
* Sweep the feed's four ends
foreach rv 0.1 1
  foreach lv 0.05n 0.5n
    echo "sparam: feed $rv ohm, $lv H"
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
* Print the figures
setplot sp1
echo "s21_min_db = $&s21_min_db"
echo "bw3db_ghz = $&bw3db_ghz"
echo "s11_max_db = $&s11_max_db"
echo "k_min = $kw"
echo "delta_max = $dw"
.endc
.end
