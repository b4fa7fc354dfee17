fine_ac: carrier at every fine code for coarse 0, 8 and 16, span at every coarse code
* Each coarse code takes the macro's 2x2 tank impedance at fine 0, and the post adds the change of
* the fine bank alone at every code (model.alone, benches/fine_alone_run.spice) at the op printed
* into fine_op. At coarse 0, 8 and 16 the macro also runs at fine 128 itself, which checks the
* sum against the whole bank switched in the macro.
.include $ROOT/benches/harness.spice
.include $ROOT/benches/resonator.spice
xres res_p res_n bvd
iprobe res_n res_p dc 0 ac 1
iside 0 res_p dc 0 ac 0

.control
save res_p res_n vdd xdut.vbank
set wr_singlescale
set wr_vecnames
let hi = @vsup[dc]

* LOOP VECTORS
* Made before the first analysis so that they live in the const plot. A vector made
* after an analysis belongs to its plot and is gone once the next one runs.
let c = 0
let i = 0
let j = 0
let full = 0
let fcenter = 0
let fa = 0
let fb = 0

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

* OPERATING POINT FOR THE BANK ALONE
op
print v(xdut.vbank) v(vdd) v(res_p) v(res_n) > fine_op

let c = 0
while c <= 16
  if c > 0
    let j = c - 1
    alter vcoarse$&j dc = $&hi
  end

  alter iprobe acmag = 1
  alter iside acmag = 0
  ac lin 201 1.9e9 2.1e9
  let yim = imag(1/v(res_p,res_n))
  meas ac fest when yim=0 rise=1
  let fcenter = fest

  * WINDOW OVER EVERY FINE CODE
  * The bank pulls the carrier down by about 300 ppm at most, so the window reaches 450 ppm below.
  let fa = fcenter - 0.9e6
  let fb = fcenter + 0.1e6
  ac lin 101 $&fa $&fb
  wrdata fine_diff_$&c all
  alter iprobe acmag = 0
  alter iside acmag = 1
  ac lin 101 $&fa $&fb
  wrdata fine_side_$&c all

  * WHOLE BANK IN THE MACRO
  let full = (c = 0) + (c = 8) + (c = 16)
  if full > 0
    let i = 0
    while i < 128
      alter vfine$&i dc = $&hi
      let i = i + 1
    end
    alter iprobe acmag = 1
    alter iside acmag = 0
    ac lin 101 $&fa $&fb
    wrdata fine_full_$&c all
    let i = 0
    while i < 128
      alter vfine$&i dc = 0
      let i = i + 1
    end
  end
  let c = c + 1
end
echo "fine_ac_done = 1"
.endc
.end
