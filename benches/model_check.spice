model_check: the macro's AC carrier at every coarse code (band 2, fine 64), and the model's block runs
* The post runs the banks alone (model.alone) and builds the model from the block files only,
* then compares its offsets against coarse code with those of the macro's own AC here.
* 1 op and 18 ACs of the macro.
.include $ROOT/benches/harness.spice
.include $ROOT/benches/resonator.spice
xres res_p res_n bvd
.include $ROOT/benches/model_macro.spice

.control
setplot const
let hi = @vsup[dc]
let code = 0
let i = 0

* COARSE CODES 0 TO 16
* The sweep holds the carrier of every coarse code at every corner, and its 200 kHz steps place
* the root to far better than 0.01 ppm.
while code < 17
  let i = 0
  while i < 16
    if i < code
      alter vcoarse$&i dc = $&hi
    else
      alter vcoarse$&i dc = 0
    end
    let i = i + 1
  end
  ac lin 161 1.985e9 2.017e9
  wrdata model_full_$&code v(res_p,res_n) i(v.xres.vterm)
  let code = code + 1
end
echo "model_check_done = 1"
.endc
.end
