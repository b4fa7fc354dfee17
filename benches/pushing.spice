pushing: carrier at mid code with the supply at 1.71, 1.75, 1.80, 1.85 and 1.89 V
.include $ROOT/benches/harness.spice
.include $ROOT/benches/resonator.spice
xres res_p res_n bvd
iprobe res_n res_p dc 0 ac 1

.control
save res_p res_n v.xres.vterm#branch
* Code lines follow the supply, as the controller's outputs do.
let supplies = vector(5)
let supplies[0] = 1.71
let supplies[1] = 1.75
let supplies[2] = 1.80
let supplies[3] = 1.85
let supplies[4] = 1.89
let s = 0
while s < 5
  let supply = supplies[s]
  alter vsup dc = $&supply
  alter visel0 dc = $&supply
  alter visel2 dc = $&supply
  let i = 0
  while i < 8
    alter vcoarse$&i dc = $&supply
    let i = i + 1
  end
  let i = 0
  while i < 64
    alter vfine$&i dc = $&supply
    let i = i + 1
  end
  ac lin 201 1.9e9 2.1e9
  let yim = imag(1/v(res_p,res_n))
  meas ac fest when yim=0 rise=1
  let fa = fest - 0.4e6
  let fb = fest + 0.4e6
  ac lin 41 $&fa $&fb
  let n = supply * 1000
  wrdata push_$&n v(res_p,res_n) i(v.xres.vterm)
  let s = s + 1
end
echo "pushing_done = 1"
.endc
.end
