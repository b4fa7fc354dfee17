bias_start: bias and core after supply ramps of 1 us and 1 ms
* Two copies run side by side, one for each ramp. Each core's own supply current is
* sensed, with its tank loaded by both banks and the resonator's Ce.
.include $ROOT/cells/trimclock.spice

* FAST RAMP
vramp_fast pad_fast 0 pwl(0 0 1u {vdd})
rpad_fast pad_fast vdd_fast 1
vsense_fast vdd_fast core_fast 0
xbias_fast vdd_fast 0 vdd_fast 0 vdd_fast pbias_fast pcasc_fast vbank_fast ncml_fast vcmin_fast bias
xcore_fast core_fast 0 p_fast n_fast pbias_fast pcasc_fast osc_core
xcoarse_fast vdd_fast 0 p_fast n_fast vbank_fast vdd_fast vdd_fast 0 0
+ vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast 0 0 0 0 0 0 0 0 coarse_bank
xfine_fast vdd_fast 0 p_fast n_fast vbank_fast
+ vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast
+ vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast
+ vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast
+ vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast
+ vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast
+ vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast vdd_fast
+ vdd_fast vdd_fast vdd_fast vdd_fast 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fine_bank
ce_fast p_fast n_fast 1p
* divider tail gates, load estimate
cdiv_fast ncml_fast 0 0.2p

* SLOW RAMP
vramp_slow pad_slow 0 pwl(0 0 1m {vdd})
rpad_slow pad_slow vdd_slow 1
vsense_slow vdd_slow core_slow 0
xbias_slow vdd_slow 0 vdd_slow 0 vdd_slow pbias_slow pcasc_slow vbank_slow ncml_slow vcmin_slow bias
xcore_slow core_slow 0 p_slow n_slow pbias_slow pcasc_slow osc_core
xcoarse_slow vdd_slow 0 p_slow n_slow vbank_slow vdd_slow vdd_slow 0 0
+ vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow 0 0 0 0 0 0 0 0 coarse_bank
xfine_slow vdd_slow 0 p_slow n_slow vbank_slow
+ vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow
+ vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow
+ vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow
+ vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow
+ vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow
+ vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow vdd_slow
+ vdd_slow vdd_slow vdd_slow vdd_slow 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fine_bank
ce_slow p_slow n_slow 1p
* divider tail gates, load estimate
cdiv_slow ncml_slow 0 0.2p

.control
save vsense_fast#branch vsense_slow#branch
* A 50 ns step resolves the microsecond settling of the bias, and the idle tank has no
* faster motion of its own because the bench leaves the resonator out.
tran 10n 1.04m 0 50n
wrdata bias_start_wave i(vsense_fast) i(vsense_slow)
echo "bias_start_done = 1"
.endc
.end
