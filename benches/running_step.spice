running_step: whole macro at mid code from the recorded steady state, at 2 ps and at 4 ps
* The same 30 ns run twice, its last 20 ns kept, so that the running bench's longer step is
* seen to move the carrier alone and not the swing.
.include $ROOT/benches/harness.spice
.include $ROOT/benches/resonator.spice
.include $ROOT/benches/steady_state.spice
xres res_p res_n bvd vkick={vkick_ss} tkick=20p
.options method=trap

.control
save res_p res_n
foreach step 2p 4p
  tran $step 30n 10n $step
  wrdata running_step_$step v(res_p,res_n)
  rusage trantime tranpoints rejected
end
echo "running_step_done = 1"
.endc
.end
