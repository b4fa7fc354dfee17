system: whole macro at mid code, 100 carrier cycles from the recorded steady state
* The kick puts the recorded steady swing into the resonator mode at once
* (motional current and Cm voltage), so no microseconds of build-up are simulated.
.include $ROOT/benches/harness.spice
.include $ROOT/benches/resonator.spice
.include $ROOT/benches/steady_state.spice
xres res_p res_n bvd vkick={vkick_ss} tkick=20p
.options method=trap

.control
save res_p res_n clk_out vsup#branch
tran 2p 50n 0 2p
wrdata system_wave v(res_p,res_n) v(clk_out) i(vsup)
echo "system_done = 1"
.endc
.end
