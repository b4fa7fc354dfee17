tank_ac: loaded tank admittance over the coarse codes at isel 5, band 2, fine 64
* 1 A AC is injected into res_p. Files per code: log sweep for the Nyquist count, and a narrow
* sweep around the carrier placed from the previous code's carrier.
.include $ROOT/benches/harness.spice
.include $ROOT/benches/resonator.spice
xres res_p res_n bvd
iprobe res_n res_p dc 0 ac 1

.control
save res_p res_n v.xres.vterm#branch
let hi = @vsup[dc]

* LOOP VECTORS
* Made before the first analysis so that they live in the const plot.
let i = 0
let j = 0
let k = 0
let root = 0
let fa = 0
let fb = 0

* CLEAR COARSE CODE
let i = 0
while i < 16
  alter vcoarse$&i dc = 0
  let i = i + 1
end

* FIRST CARRIER ESTIMATE
ac lin 201 1.9e9 2.1e9
let yim = imag(1/v(res_p,res_n))
meas ac fest when yim=0 rise=1
let root = fest

* COARSE CODES 0 TO 16
* A step lowers the carrier by about 135 ppm (270 kHz), so a window from 1.5 MHz below to 0.5 MHz
* above the last carrier holds the next one. Each analysis repeats the macro's whole set-up, so
* the carrier takes one sweep at 10 kHz steps rather than a wide and a narrow one.
let k = 0
while k <= 16
  if k > 0
    let j = k - 1
    alter vcoarse$&j dc = $&hi
  end
  ac dec 200 1e3 1e10
  wrdata tank_log_$&k v(res_p,res_n) i(v.xres.vterm)
  let fa = root - 1.5e6
  let fb = root + 0.5e6
  ac lin 201 $&fa $&fb
  wrdata tank_narrow_$&k v(res_p,res_n) i(v.xres.vterm)
  let yim = imag(1/v(res_p,res_n))
  meas ac fest when yim=0 rise=1
  let root = fest
  let k = k + 1
end
echo "tank_ac_done = 1"
.endc
.end
