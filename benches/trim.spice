trim: the model's block runs, then the running carrier at mid code from the recorded steady state
* The post runs the banks alone (model.alone), builds the model, anchors its table at this run's
* running carrier and drives the controller's Verilator bench with it (model.trim).
* The kick puts the corner's recorded steady swing into the resonator mode, and the carrier is
* read after the kick's own 10 ns transient.
.include $ROOT/benches/harness.spice
.include $ROOT/benches/resonator.spice
.include $ROOT/benches/steady_state.spice
xres res_p res_n bvd vkick={vkick_ss} tkick=20p
.include $ROOT/benches/model_macro.spice
.options method=trap

.control
save res_p res_n
tran 2p 20n 0 2p
wrdata trim_wave v(res_p,res_n)
echo "trim_done = 1"
.endc
.end
