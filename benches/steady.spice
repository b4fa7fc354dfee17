steady: long run of the whole macro at mid code to record its steady swing
* Starts from the current record and runs 1 us, about six amplitude time constants.
.include $ROOT/benches/harness.spice
.include $ROOT/benches/resonator.spice
.include $ROOT/benches/steady_state.spice
xres res_p res_n bvd vkick={vkick_ss} tkick=20p
.options method=trap

.control
save res_p res_n xres.m2 xres.m3
tran 2p 1u 0.98u 2p
wrdata steady_wave v(res_p,res_n) v(xres.m2,xres.m3)
echo "steady_done = 1"
.endc
.end
