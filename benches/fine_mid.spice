fine_mid: carrier at every fine code for coarse 8, from the macro at fine 0 and a copy of each unit
* Every fine code is the macro's 2x2 tank impedance at fine 0 plus the change of each unit that
* the code turns on. Each change comes from that unit's own copy beside the macro, with its own
* mismatch draw, driven on res_p and on res_n in both states. The copies sit at the macro's own
* vbank, supply and tank levels from an op.
.include $ROOT/benches/harness.spice
.include $ROOT/benches/resonator.spice
.include $ROOT/benches/unit_copies.spice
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
let i = 0
let bank = 0
let supply = 0
let tank_p = 0
let tank_n = 0
let fcenter = 0
let fa = 0
let fb = 0

* MACRO AT FINE 0
let i = 0
while i < 128
  alter vfine$&i dc = 0
  let i = i + 1
end

* COPIES AT THE MACRO'S OPERATING POINT
op
let bank = v(xdut.vbank)
let supply = v(vdd)
let tank_p = v(res_p)
let tank_n = v(res_n)
alter vcopy_bank dc = $&bank
alter vcopy_supply dc = $&supply
alter vcopy_p dc = $&tank_p
alter vcopy_n dc = $&tank_n

* ROOT AT FINE 0
ac lin 201 1.9e9 2.1e9
let yim = imag(1/v(res_p,res_n))
meas ac fest when yim=0 rise=1
let fcenter = fest

* WINDOW OVER EVERY FINE CODE
* The bank pulls the carrier down by about 260 ppm at most, so the window reaches 450 ppm below.
let fa = fcenter - 0.9e6
let fb = fcenter + 0.1e6
ac lin 101 $&fa $&fb
wrdata fine_diff_off_p all

alter iprobe acmag = 0
alter iside acmag = 1
alter vcopy_p acmag = 0
alter vcopy_n acmag = 1
ac lin 101 $&fa $&fb
wrdata fine_side_off_n all

alter vcopy_code dc = $&hi
ac lin 101 $&fa $&fb
wrdata fine_side_on_n all

alter vcopy_p acmag = 1
alter vcopy_n acmag = 0
ac lin 101 $&fa $&fb
wrdata fine_side_on_p all
echo "fine_mid_done = 1"
.endc
.end
