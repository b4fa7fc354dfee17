CONFIG := signoff/trimclock.toml
PYTHON ?= python3

.PHONY: test pytest signoff sim steady startup crossings harness clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# Whole macro at typical, 100 carrier cycles from the recorded steady state
sim:
	signoff sim $(CONFIG) system --corner typical --samples 0

# Long runs that record each corner's steady swing into benches/steady_state.spice
steady:
	signoff sim benches/long.toml steady --samples 0
	$(PYTHON) tools/record_steady.py build/signoff/long.sim.steady/spec/steady

# Start-up from a 10 mV kick at every corner at half the step that CI takes
startup:
	signoff sim benches/long.toml startup --samples 0

# Each block's shortest bench once at the crossings of the supply, temperature and passive ranges
crossings:
	signoff sim benches/crossings.toml tank_ac tank_extra fine_mid pushing bias_start divider --samples 0 \
		--corner fast_hot_low,slow_cold_low_rc,fast_hot_high_rc

harness:
	$(PYTHON) tools/gen_harness.py

clean:
	rm -rf build
