Algem record sp_curves: S-parameter curves
.include benches/lib/sources.spice
.include circuit/algem.spice

* Feed the rails
vvcc vccs 0 {vdd}
xfvcc vccs vcc railfeed
vvio vios 0 {vddio}
xfvio vios vddio railfeed
* Source the reference
vref refs 0 {vddio}
xiref iref refs 0 irefsrc
* Hold EN high
ven ens 0 {vdd}
ren ens en 1k
* Place the 50 ohm ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
xdut rfin rfout vcc vddio iref en 0 algem

.control
sp lin 300 1g 300g

let s21_db = db(S_2_1)
let s11_db = db(S_1_1)
let s22_db = db(S_2_2)
let s12_db = db(S_1_2)
let s21_deg = 180 / 3.14159265358979 * ph(S_2_1)
let dl = S_1_1 * S_2_2 - S_1_2 * S_2_1
let delta = mag(dl)
let k = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + delta^2) / (2 * mag(S_1_2 * S_2_1))
let s11_re = real(S_1_1)
let s11_im = imag(S_1_1)
let s22_re = real(S_2_2)
let s22_im = imag(S_2_2)
set wr_singlescale
set wr_vecnames
option numdgt=7
* Write the curves
wrdata sp_curves.txt s21_db s11_db s22_db s12_db s21_deg k delta s11_re s11_im s22_re s22_im
* Find S21's peak
let s21_peak_db = vecmax(s21_db)
let n = length(s21_db)
let ipk = 0
let i = 0
while i < n
  if s21_db[i] >= s21_peak_db
    let ipk = i
  end
  let i = i + 1
end
let f_peak_ghz = real(frequency[ipk]) / 1e9
let k_min_nominal = vecmin(k)
let delta_max_nominal = vecmax(delta)
echo "s21_peak_db = $&s21_peak_db"
echo "f_peak_ghz = $&f_peak_ghz"
echo "k_min_nominal = $&k_min_nominal"
echo "delta_max_nominal = $&delta_max_nominal"
.endc
.end
