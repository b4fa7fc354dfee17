CONFIG := signoff/trimclock.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3
LAYOUT := build/layout
DATASHEET_RUNS ?= build/signoff/trimclock/spec
WINDOW_RUNS ?= build/signoff/trimclock/spec/trim
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: test pytest signoff layout layout-png sim steady startup isel running running-step crossings datasheet corners window harness clean

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/, each run whatever the one before gave
signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# The fine bank drawn in Magic, extracted with the kit's capacitor cells as devices, and
# flattened for simulation (dummy units left out) into build/layout
layout:
	rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)
	cd $(LAYOUT) && $(MAGIC) $(CURDIR)/layout/fine_bank.tcl > draw.log 2>&1
	cd $(LAYOUT) && $(MAGIC) $(CURDIR)/layout/extract.tcl > extract.log 2>&1
	@for f in fine_bank.mag fine_unit.mag fine_bank.gds fine_bank.spice fine_unit.spice; do \
		test -s $(LAYOUT)/$$f || { echo "layout: $(LAYOUT)/$$f was not written"; exit 1; }; done
	$(PYTHON) tools/flatten_netlist.py $(LAYOUT)/fine_bank.spice fine_bank $(LAYOUT)/fine_bank.flat.spice --drop-tied --merge-caps
	$(PYTHON) tools/flatten_netlist.py $(LAYOUT)/fine_unit.spice fine_unit $(LAYOUT)/fine_unit.flat.spice

# The PNGs of the array and of its unit in doc/, from the GDS of the last `make layout`
layout-png:
	klayout -zz -rd gds=$(LAYOUT)/fine_bank.gds -rd cell=fine_bank -rd out=doc/fine_bank_layout.png \
		-rd width=640 -r tools/render_layout.py
	klayout -zz -rd gds=$(LAYOUT)/fine_bank.gds -rd cell=fine_unit -rd out=doc/fine_unit_layout.png \
		-rd width=420 -r tools/render_layout.py

# Whole macro at typical, 100 carrier cycles from the recorded steady state
sim: layout
	signoff sim $(CONFIG) system --corner typical --samples 0

# Long runs that record each corner's steady swing into benches/steady_state.spice
steady: layout
	signoff sim benches/long.toml steady --samples 0
	$(PYTHON) tools/record_steady.py build/signoff/long.sim.steady/spec/steady

# Start-up from a 10 mV kick at every corner at half the step that CI takes
startup: layout
	signoff sim benches/long.toml startup --samples 0

# Core current, conductance ratio and growing modes at isel 0 to 7, every corner
isel: layout
	signoff sim benches/long.toml isel --samples 0

# The datasheet's plots in doc/ from the run folders in DATASHEET_RUNS (BENCH/CORNER under each)
datasheet:
	$(PYTHON) tools/datasheet.py $(DATASHEET_RUNS)

# Running carrier at coarse 0, 8 and 16 at every corner, each code from its own steady swing
running: layout
	signoff sim benches/long.toml running --samples 0 --corner typical,slow_cold,fast_hot

# The running bench's 4 ps step against 2 ps at mid code, typical
running-step: layout
	signoff sim benches/long.toml running_step --samples 0 --corner typical

# Each block's shortest bench once at the crossings of the supply, temperature and passive ranges
crossings: layout
	signoff sim benches/crossings.toml tank_ac tank_extra fine_mid pushing bias_start divider --samples 0 \
		--corner fast_hot_low,slow_cold_low_rc,fast_hot_high_rc

# The coarse step's slow_cold over fast_hot ratio from the values of a signoff run
corners:
	$(PYTHON) -m meas.corners $(DATASHEET_RUNS)/values.csv

# The trimmable resonator window at each corner from the trim bench's tables in WINDOW_RUNS
window:
	$(PYTHON) tools/trim_window.py $(WINDOW_RUNS)

harness:
	$(PYTHON) tools/gen_harness.py

clean:
	rm -rf build
