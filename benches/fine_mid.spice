fine_mid: carrier at every fine code for coarse 8
.include $ROOT/benches/harness.spice
.include $ROOT/benches/resonator.spice
xres res_p res_n bvd
iprobe res_n res_p dc 0 ac 1

.control
save res_p res_n v.xres.vterm#branch
let hi = @vsup[dc]

* LOOP VECTORS
* Made before the first analysis so that they live in the const plot. A vector made
* after an ac belongs to that ac's plot and is gone once the next ac runs.
let f = 0
let j = 0
let n = 0
let fcenter = 0
let c = 8

* FINE 0
let i = 0
while i < 128
  alter vfine$&i dc = 0
  let i = i + 1
end
ac lin 201 1.9e9 2.1e9
let yim = imag(1/v(res_p,res_n))
meas ac fest when yim=0 rise=1
let fcenter = fest

let f = 0
while f <= 128
  if f > 0
    let j = f - 1
    alter vfine$&j dc = $&hi
  end
  let fa = fcenter - 0.4e6
  let fb = fcenter + 0.4e6
  ac lin 41 $&fa $&fb
  let n = c * 1000 + f
  wrdata fine_$&n v(res_p,res_n) i(v.xres.vterm)
  let yim = imag(1/v(res_p,res_n))
  meas ac fest when yim=0 rise=1
  let fcenter = fest
  let f = f + 1
end
echo "fine_mid_done = 1"
.endc
.end
