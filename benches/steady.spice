steady: the whole macro at mid code, run from the current record to renew it
* Starts from the recorded kick and runs 250 ns, about one and a half amplitude time
* constants, then keeps the last 20 ns. Repeat while the recorded swing still moves.
.include $ROOT/benches/harness.spice
.include $ROOT/benches/resonator.spice
.include $ROOT/benches/steady_state.spice
xres res_p res_n bvd vkick={vkick_ss} tkick=20p
.options method=trap

.control
save res_p res_n xres.m2 xres.m3
tran 2p 250n 230n 2p
wrdata steady_wave v(res_p,res_n) v(xres.m2,xres.m3)
echo "steady_done = 1"
.endc
.end
