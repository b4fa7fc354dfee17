tank_extra: tank admittance at the band codes, the lightest and heaviest tanks, and isel 7
* 1 A AC is injected into res_p. Narrow sweeps for the band and heaviest carriers, each placed
* from the carrier before it, and log sweeps for the Nyquist counts.
.include $ROOT/benches/harness.spice
.include $ROOT/benches/resonator.spice
xres res_p res_n bvd
iprobe res_n res_p dc 0 ac 1

.control
save res_p res_n v.xres.vterm#branch
let hi = @vsup[dc]

* LOOP VECTORS
* Made before the first analysis so that they live in the const plot.
let b = 0
let i = 0
let j = 0
let k = 0
let root = 0
let fa = 0
let fb = 0

* BAND 0 at coarse 8, fine 64, isel 5
alter vband0 dc = 0
alter vband1 dc = 0
ac lin 301 1.85e9 2.15e9
let yim = imag(1/v(res_p,res_n))
meas ac fest when yim=0 rise=1
let fa = fest - 1e6
let fb = fest + 1e6
ac lin 201 $&fa $&fb
wrdata tank_band_0 v(res_p,res_n) i(v.xres.vterm)
let yim = imag(1/v(res_p,res_n))
meas ac fest when yim=0 rise=1
let root = fest

* BANDS 1 TO 4
* A band step is about 1100 ppm (2.2 MHz), so the window runs from 4 to 0.5 MHz below the
* carrier of the band before.
let b = 1
while b <= 4
  let j = b - 1
  alter vband$&j dc = $&hi
  let fa = root - 4e6
  let fb = root - 0.5e6
  ac lin 351 $&fa $&fb
  wrdata tank_band_$&b v(res_p,res_n) i(v.xres.vterm)
  let yim = imag(1/v(res_p,res_n))
  meas ac fest when yim=0 rise=1
  let root = fest
  let b = b + 1
end

* HEAVIEST TANK, band 4, coarse 16, fine 128
* Eight more coarse units and 64 more fine units lower the carrier by about 1200 ppm.
let i = 8
while i < 16
  alter vcoarse$&i dc = $&hi
  let i = i + 1
end
let i = 64
while i < 128
  alter vfine$&i dc = $&hi
  let i = i + 1
end
let fa = root - 5e6
let fb = root - 0.5e6
ac lin 451 $&fa $&fb
wrdata tank_heavy5_narrow v(res_p,res_n) i(v.xres.vterm)
ac dec 200 1e3 1e10
wrdata tank_heavy5_log v(res_p,res_n) i(v.xres.vterm)
alter visel1 dc = $&hi
ac dec 200 1e3 1e10
wrdata tank_heavy7_log v(res_p,res_n) i(v.xres.vterm)

* ISEL 7 at band 2, fine 64, coarse 16 down to 0
alter vband2 dc = 0
alter vband3 dc = 0
let i = 64
while i < 128
  alter vfine$&i dc = 0
  let i = i + 1
end
let k = 16
while k >= 0
  ac dec 200 1e3 1e10
  wrdata tank7_log_$&k v(res_p,res_n) i(v.xres.vterm)
  if k > 0
    let j = k - 1
    alter vcoarse$&j dc = 0
  end
  let k = k - 1
end

* LIGHTEST TANK, band 0, coarse 0, fine 0
let i = 0
while i < 64
  alter vfine$&i dc = 0
  let i = i + 1
end
alter vband0 dc = 0
alter vband1 dc = 0
ac dec 200 1e3 1e10
wrdata tank_light7_log v(res_p,res_n) i(v.xres.vterm)
alter visel1 dc = 0
ac dec 200 1e3 1e10
wrdata tank_light5_log v(res_p,res_n) i(v.xres.vterm)
echo "tank_extra_done = 1"
.endc
.end
