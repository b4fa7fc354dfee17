fine_ac: carrier at every fine code for coarse 0, 8 and 16, span at every coarse code
* Each fine end starts from a full 1.9 to 2.1 GHz sweep; codes between them use a
* narrow sweep around the previous root, because a fine step moves it by about 4 kHz.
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
let c = 0
let f = 0
let j = 0
let n = 0
let full = 0
let ends = 0
let fcenter = 0

* CLEAR CODES
let i = 0
while i < 16
  alter vcoarse$&i dc = 0
  let i = i + 1
end
let i = 0
while i < 128
  alter vfine$&i dc = 0
  let i = i + 1
end

let c = 0
while c <= 16
  if c > 0
    let j = c - 1
    alter vcoarse$&j dc = $&hi
  end
  let full = (c = 0) + (c = 8) + (c = 16)

  let f = 0
  while f <= 128
    if f > 0
      let j = f - 1
      alter vfine$&j dc = $&hi
    end
    let ends = (f = 0) + (f = 128)
    if ends > 0
      ac lin 201 1.9e9 2.1e9
      let yim = imag(1/v(res_p,res_n))
      meas ac fest when yim=0 rise=1
      let fcenter = fest
    end
    if full + ends > 0
      let fa = fcenter - 0.4e6
      let fb = fcenter + 0.4e6
      ac lin 41 $&fa $&fb
      let n = c * 1000 + f
      wrdata fine_$&n v(res_p,res_n) i(v.xres.vterm)
      let yim = imag(1/v(res_p,res_n))
      meas ac fest when yim=0 rise=1
      let fcenter = fest
    end
    let f = f + 1
  end

  * BACK TO FINE 0
  let i = 0
  while i < 128
    alter vfine$&i dc = 0
    let i = i + 1
  end
  let c = c + 1
end
echo "fine_ac_done = 1"
.endc
.end
