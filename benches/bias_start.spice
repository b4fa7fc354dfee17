bias_start: bias and core after supply ramps of 1 us and 1 ms
* One copy, run once for each ramp. The core's own supply current is sensed, with its tank
* loaded by both banks and the resonator's Ce.
.include $ROOT/cells/trimclock.spice

.param ramp=1u

vramp pad 0 pwl(0 0 {ramp} {vdd})
rpad pad vdd_bias 1
vsense vdd_bias core 0
xbias vdd_bias 0 vdd_bias 0 vdd_bias pbias pcasc vbank ncml vcmin bias
xcore core 0 p n pbias pcasc osc_core
xcoarse vdd_bias 0 p n vbank vdd_bias vdd_bias 0 0
+ vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias 0 0 0 0 0 0 0 0 coarse_bank
xfine vdd_bias 0 p n vbank
+ vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias
+ vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias
+ vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias
+ vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias
+ vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias
+ vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias
+ vdd_bias vdd_bias vdd_bias vdd_bias 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 fine_bank
ce p n 1p
* divider tail gates, load estimate
cdiv ncml 0 0.2p

.control
save vsense#branch

* FAST RAMP
* A 50 ns step resolves the microsecond settling of the bias, and the idle tank has no
* faster motion of its own because the bench leaves the resonator out. The run goes on for
* 40 us after the ramp so that a loop which never starts reads twice the 20 us limit.
tran 10n 41u 0 50n
wrdata bias_start_fast i(vsense)

* SLOW RAMP
* The slow ramp takes a 1 us step. At typical its core current crossed every level within
* 1 us of a run at 50 ns and settled the same, on a twentieth of the time points.
alterparam ramp=1m
reset
tran 10n 1.04m 0 1u
wrdata bias_start_slow i(vsense)

echo "bias_start_done = 1"
.endc
.end
