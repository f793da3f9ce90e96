Algem record sp_curves: S-parameter curves of the macro, 1 to 300 GHz, for the datasheet
* What: the curves that doc/plots.py draws, written with wrdata into the run folder as
* sp_curves.txt (one header line, then one row a frequency): frequency [Hz], |S21|, |S11|,
* |S22| and |S12| [dB], S21's phase [deg], Rollett K and |Delta|, and S11 and S22 as real and
* imaginary parts (s11_re, s11_im, s22_re, s22_im; review/s22_zin.py makes the input impedance
* from them). Printed: s21_peak_db and
* f_peak_ghz (S21's greatest value on the 1 GHz grid and where), k_min_nominal and
* delta_max_nominal (over 1-300 GHz at the nominal rail feed only; the sign-off row's k_min
* and delta_max are the worst over the feed's range, benches/sparam.sp).
* How: as benches/sparam.sp at its nominal rail feed (0.2 ohm, 0.2 nH): the macro enabled (EN
* held at {vdd} through 1 kohm), IREF from irefsrc on its own supply at {vddio}, 50 ohm port
* sources at RFIN (port 1) and RFOUT (port 2), .sp linear 1 to 300 GHz in 1 GHz steps.
.include benches/lib/sources.spice
.include circuit/algem.spice

* the rails, through their feed
vvcc vccs 0 {vdd}
xfvcc vccs vcc railfeed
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
wrdata sp_curves.txt s21_db s11_db s22_db s12_db s21_deg k delta s11_re s11_im s22_re s22_im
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
