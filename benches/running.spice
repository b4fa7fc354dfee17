running: whole macro at coarse 0, 8 and 16 (band 2, fine 64), each run to its own steady swing
* Each code is its own transient from the operating point and the recorded mid-code kick. The
* swing at coarse 0 and 16 sits about 2.5% from the mid-code record and settles with the
* amplitude time constant of about 160 ns, so each run lasts 250 ns and keeps the last 40 ns.
.include $ROOT/benches/harness.spice
.include $ROOT/benches/resonator.spice
.include $ROOT/benches/steady_state.spice
xres res_p res_n bvd vkick={vkick_ss} tkick=20p
.options method=trap

.control
save res_p res_n
let hi = @vsup[dc]
let i = 0

* 4 ps unless running_step is set. Trapezoidal integration lowers every carrier by about
* (omega h)^2/12, 210 ppm at 4 ps against 53 ppm at 2 ps, and the codes differ by so little
* in frequency that their offsets move by under 1 ppm. The running_step bench at typical gave
* 157.9 ppm between the two steps at mid code, with the swing within 0.012%. A code takes about
* 35 CPU minutes at 4 ps.
if $?running_step = 0
  set running_step = 4p
end

* Every code unless running_codes lists fewer, for a corner split over two runs.
if $?running_codes = 0
  set running_codes = ( 0 8 16 )
end

foreach code $running_codes
  let i = 0
  while i < 16
    if i < $code
      alter vcoarse$&i dc = $&hi
    else
      alter vcoarse$&i dc = 0
    end
    let i = i + 1
  end
  tran $running_step 250n 210n $running_step
  wrdata running_$code v(res_p,res_n)
  rusage trantime tranpoints rejected
end
echo "running_done = 1"
.endc
.end
