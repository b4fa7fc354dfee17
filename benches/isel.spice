isel: core current, conductance ratio and growing modes at every isel setting, mid code
* 1 A AC is injected into res_p. For each isel a narrow sweep around the carrier, placed from
* the carrier of the setting before, and a log sweep for the Nyquist count. The core current is
* the drain current of both core devices at the operating point of the narrow sweep, since no
* source sits in the core's path.
.include $ROOT/benches/harness.spice
.include $ROOT/benches/resonator.spice
xres res_p res_n bvd
iprobe res_n res_p dc 0 ac 1

.control
save res_p res_n v.xres.vterm#branch
let hi = @vsup[dc]

* LOOP VECTORS
* Made before the first analysis so that they live in the const plot.
let k = 0
let b = 0
let rest = 0
let bit = 0
let level = 0
let root = 0
let fa = 0
let fb = 0
let branch_p = 0
let branch_n = 0

* ISEL 0
alter visel0 dc = 0
alter visel1 dc = 0
alter visel2 dc = 0

* FIRST CARRIER ESTIMATE
* The zero of Im(Y) is there whatever the sign of Re(Y), so the window is placed even at the
* settings that cannot sustain the resonator.
ac lin 201 1.9e9 2.1e9
let yim = imag(1/v(res_p,res_n))
meas ac fest when yim=0 rise=1
let root = fest

* ISEL 0 TO 7
let k = 0
while k <= 7
  let rest = k
  let b = 0
  while b < 3
    let bit = rest - 2 * floor(rest / 2)
    let level = hi * bit
    alter visel$&b dc = $&level
    let rest = floor(rest / 2)
    let b = b + 1
  end
  let fa = root - 2e6
  let fb = root + 2e6
  ac lin 401 $&fa $&fb
  let branch_p = @m.xdut.xcore.xnp.msky130_fd_pr__nfet_01v8_lvt[id]
  let branch_n = @m.xdut.xcore.xnn.msky130_fd_pr__nfet_01v8_lvt[id]
  echo $&branch_p $&branch_n > isel_core_$&k
  wrdata isel_narrow_$&k v(res_p,res_n) i(v.xres.vterm)
  let yim = imag(1/v(res_p,res_n))
  meas ac fest when yim=0 rise=1
  let root = fest
  ac dec 200 1e3 1e10
  wrdata isel_log_$&k v(res_p,res_n) i(v.xres.vterm)
  let k = k + 1
end
echo "isel_done = 1"
.endc
.end
