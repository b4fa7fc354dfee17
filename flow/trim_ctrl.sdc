source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name ref_clk -period 100 [get_ports ref_clk]
create_clock -name clk_in -period 2 [get_ports clk_in]

# The prescaler's divided clocks are declared on the inverter after each
# register, because the tree builder crashes on a clock defined at a register
# output. The last one is the counter's clock.
set master clk_in
set source [get_ports clk_in]
foreach stage {0 1 2 3} name {clk_div2 clk_div4 clk_div8 count_clk} {
  set gate [get_pins "u_prescaler.g_stage\[$stage\].u_gate/Y"]
  create_generated_clock -name $name -source $source -master_clock $master -divide_by 2 $gate
  set master $name
  set source $gate
}

# code_load clocks the load flag with no other clock running, and its period
# is nominal. The clock is declared on the flag's own clock pin, because from
# the port it would spread through the output multiplexers and the tree
# builder would buffer every bank output as a clock net.
create_clock -name code_load -period 100 [get_pins {u_core.load_flag*/CLK}]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# UNCERTAINTY AND DERATES
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS CROSSINGS
# ref_clk, the prescaled domain and code_load are unrelated. Every crossing
# goes through a two-flop synchroniser, through the load flag's clear, or is
# the count, which the reference domain reads only after the synchronised done
# flag. Each keeps a bound of 20 ns, less than one count_clk period, with no
# hold check.
set prescaled [get_clocks {clk_in clk_div2 clk_div4 clk_div8 count_clk}]
foreach {launch capture} [list \
    ref_clk $prescaled  $prescaled ref_clk \
    ref_clk code_load  code_load ref_clk] {
  set_max_delay 20 -ignore_clock_latency -from [get_clocks $launch] -to [get_clocks $capture]
  set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
}

# PORTS
set inputs [get_ports {rst_n start target[*] code_load band_set[*] coarse_set[*] fine_set[*]}]
set outputs [all_outputs]

# Tester or fuse drivers, and the banks' switch gates with their wiring
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 $outputs

# The tester and the fuses hold every input for many ref_clk periods, and the
# banks take their codes long before the carrier is counted. The budgets are
# a tenth of the reference period from the mean clock arrival.
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max 10 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 10 $outputs
set_output_delay {*}$outside -min 0 $outputs

# rst_n, start and code_load are asynchronous and enter through synchronisers
# or the load flag, so they keep their setup bound and have no hold check.
set_false_path -hold -from [get_ports {rst_n start code_load}]
