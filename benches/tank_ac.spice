tank_ac: loaded tank admittance over the coarse and band codes, and at the lightest and heaviest tanks
* 1 A AC is injected into res_p. Files per code: log sweep for the Nyquist count,
* linear sweep 1.9 to 2.1 GHz, and a narrow sweep around the root.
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

* CLEAR COARSE CODE
let i = 0
while i < 16
  alter vcoarse$&i dc = 0
  let i = i + 1
end

* ISEL 5
let k = 0
while k <= 16
  if k > 0
    let j = k - 1
    alter vcoarse$&j dc = $&hi
  end
  ac dec 200 1e3 1e10
  wrdata tank_log_$&k v(res_p,res_n) i(v.xres.vterm)
  ac lin 201 1.9e9 2.1e9
  wrdata tank_lin_$&k v(res_p,res_n) i(v.xres.vterm)
  let yim = imag(1/v(res_p,res_n))
  meas ac fest when yim=0 rise=1
  let fa = fest - 0.5e6
  let fb = fest + 0.5e6
  ac lin 51 $&fa $&fb
  wrdata tank_narrow_$&k v(res_p,res_n) i(v.xres.vterm)
  let k = k + 1
end

* ISEL 7, Nyquist count only
alter visel1 dc = $&hi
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

* HEAVIEST TANK, band 4, coarse 16, fine 128
let i = 0
while i < 4
  alter vband$&i dc = $&hi
  let i = i + 1
end
let i = 0
while i < 16
  alter vcoarse$&i dc = $&hi
  let i = i + 1
end
let i = 0
while i < 128
  alter vfine$&i dc = $&hi
  let i = i + 1
end
ac dec 200 1e3 1e10
wrdata tank_heavy5_log v(res_p,res_n) i(v.xres.vterm)
ac lin 201 1.85e9 2.15e9
let yim = imag(1/v(res_p,res_n))
meas ac fest when yim=0 rise=1
let fa = fest - 0.5e6
let fb = fest + 0.5e6
ac lin 51 $&fa $&fb
wrdata tank_heavy5_narrow v(res_p,res_n) i(v.xres.vterm)
alter visel1 dc = $&hi
ac dec 200 1e3 1e10
wrdata tank_heavy7_log v(res_p,res_n) i(v.xres.vterm)

* BAND CODES 0 TO 4 at coarse 8, fine 64, isel 5
alter visel1 dc = 0
let i = 8
while i < 16
  alter vcoarse$&i dc = 0
  let i = i + 1
end
let i = 64
while i < 128
  alter vfine$&i dc = 0
  let i = i + 1
end
let i = 0
while i < 4
  alter vband$&i dc = 0
  let i = i + 1
end
let b = 0
while b <= 4
  if b > 0
    let j = b - 1
    alter vband$&j dc = $&hi
  end
  ac lin 301 1.85e9 2.15e9
  let yim = imag(1/v(res_p,res_n))
  meas ac fest when yim=0 rise=1
  let fa = fest - 0.5e6
  let fb = fest + 0.5e6
  ac lin 51 $&fa $&fb
  wrdata tank_band_$&b v(res_p,res_n) i(v.xres.vterm)
  let b = b + 1
end
echo "tank_ac_done = 1"
.endc
.end
