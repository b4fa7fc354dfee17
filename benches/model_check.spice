model_check: model block runs, then the macro's AC carrier at every coarse code (band 2, fine 64)
* The model is built by the post from the block files alone (benches/model_blocks_run.spice).
* The full AC writes model_check_full_<c> with frequency, re and im of v(res_p,res_n) and
* i(v.xres.vterm), a narrow sweep per code as tank_ac takes. 22 block analyses and 17 here.
.include $ROOT/benches/harness.spice
.include $ROOT/benches/resonator.spice
xres res_p res_n bvd
.include $ROOT/benches/model_blocks.spice

.control
* LOOP VECTORS
setplot const
let hi = @vsup[dc]
let c = 0
let k = 0
let i = 0
let root = block_carrier
let step = 0
let fa = 0
let fb = 0

* COARSE 8 DOWN TO 0, THEN 9 TO 16
* A coarse step moves the carrier by about 135 ppm (270 kHz). The window leans 1.5 MHz toward the
* next carrier and 0.5 MHz the other way; coarse 8 is centred on the block runs' carrier.
let k = 0
while k < 17
  let c = 8 - k + (k gt 8) * (2 * k - 8)
  let i = 0
  while i < 16
    if i < c
      alter vcoarse$&i dc = $&hi
    else
      alter vcoarse$&i dc = 0
    end
    let i = i + 1
  end
  let step = (k gt 0) * (k lt 9) - (k gt 8)
  let fa = root - 0.5e6 - 1e6 * (step lt 0)
  let fb = root + 0.5e6 + 1e6 * (step gt 0)
  ac lin 201 $&fa $&fb
  wrdata model_check_full_$&c v(res_p,res_n) i(v.xres.vterm)
  let yim = imag(1/v(res_p,res_n))
  meas ac fest when yim=0 rise=1
  if k = 8
    let root = block_carrier
  else
    let root = fest
  end
  let k = k + 1
end
echo "model_check_done = 1"
.endc
.end
