fine_span_mid: fine span at coarse 8 from the whole macro at fine 0 and at fine 128
* The drawn fine bank comes from signoff/fine_bank.toml as its extraction; the core, the bias, the
* coarse bank, the dividers and the buffer are their schematics, included here since that
* configuration lists only the bank. Both carriers are roots of the tank's admittance in one
* narrow sweep each, with the whole bank switched in the macro, so no unit copy enters the span.
.include $ROOT/cells/osc_core.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/coarse_bank.spice
.include $ROOT/cells/cml_div2.spice
.include $ROOT/cells/static_div2.spice
.include $ROOT/cells/clk_buffer.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/resonator.spice
xres res_p res_n bvd
iprobe res_n res_p dc 0 ac 1

.control
save res_p res_n v.xres.vterm#branch
let hi = @vsup[dc]
let i = 0
let fcenter = 0
let fa = 0
let fb = 0

* FINE 0
let i = 0
while i < 128
  alter vfine$&i dc = 0
  let i = i + 1
end
op
ac lin 201 1.9e9 2.1e9
let yim = imag(1/v(res_p,res_n))
meas ac fest when yim=0 rise=1
let fcenter = fest
* The bank pulls the carrier down by about 300 ppm, so the window reaches 450 ppm below.
let fa = fcenter - 0.9e6
let fb = fcenter + 0.1e6
ac lin 101 $&fa $&fb
wrdata fine_span_0 v(res_p,res_n) i(v.xres.vterm)

* FINE 128
let i = 0
while i < 128
  alter vfine$&i dc = $&hi
  let i = i + 1
end
ac lin 101 $&fa $&fb
wrdata fine_span_128 v(res_p,res_n) i(v.xres.vterm)
echo "fine_span_mid_done = 1"
.endc
.end
