* Code-by-code run of the fine bank alone (benches/fine_alone.spice), a circuit of its own that
* model.alone writes and runs after a fine bench's deck, at that deck's corner, sample and
* operating point. Thermometer code k has lines 0 to k-1 high. One S-parameter analysis a code
* gives the bank's whole 2x2 admittance between res_p (port 1) and res_n (port 2).
* Files fine_alone_<k>, k = 0 to 128: frequency, then y_1_1 y_1_2 y_2_1 y_2_2 as re and im.
.control
set wr_singlescale
set wr_vecnames

* LOOP VECTORS
setplot const
let alone_hi = @valone_supply[dc]
let alone_code = 0
let alone_line = 0

let alone_code = 0
while alone_code <= 128
  if alone_code > 0
    let alone_line = alone_code - 1
    alter valone_fine$&alone_line dc = $&alone_hi
  end

  * SWEEP
  * Wider than every corner's carrier at every coarse code; the bank is close to G + jwC
  * here, so the benches interpolate between these points.
  sp lin 9 1.96e9 2.04e9
  wrdata fine_alone_$&alone_code y_1_1 y_1_2 y_2_1 y_2_2

  * Each plot is dropped once written. Kept, they made every later analysis about 1 s slower
  * and the run held 20 GB by code 128.
  destroy all
  let alone_code = alone_code + 1
end
echo "fine_alone_done = 1"
.endc
