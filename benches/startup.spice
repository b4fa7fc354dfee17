startup: 400 ns from a 10 mV kick of the resonator mode at coarse 16, fine 128
* A 0.33 V step in the motional arm leaves Cm/(Cm + Cp) of it, about 10 mV, on the tank
* at Cp = 1.95 pF, with the motional current and Cm voltage of that swing.
.include $ROOT/benches/harness.spice
.include $ROOT/benches/resonator.spice
xres res_p res_n bvd vkick=0.33 tkick=20p
.options method=trap

.control
save res_p res_n
let hi = @vsup[dc]
let i = 8
while i < 16
  alter vcoarse$&i dc = $&hi
  let i = i + 1
end
let i = 64
while i < 128
  alter vfine$&i dc = $&hi
  let i = i + 1
end

* 15 ps unless startup_step is set (make startup halves it). At this step trapezoidal
* integration reads tau 0.72% above the 2 ps run at typical, and a longer step saves nothing
* because the step control rejects more of its steps.
if $?startup_step = 0
  set startup_step = 15p
end
tran $startup_step 400n 0 $startup_step
rusage traniter tranpoints accept rejected
wrdata startup_wave v(res_p,res_n)
echo "startup_done = 1"
.endc
.end
