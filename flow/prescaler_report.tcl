# First prescaler stage at 500 MHz, slow corner
set stage [get_cells {u_prescaler.g_stage[0].state*}]
report_checks -corner slow -path_delay max -through [get_pins -of_objects $stage -filter "direction == output"] \
  -to [get_pins -of_objects $stage -filter "direction == input"] -format full_clock_expanded \
  > $::env(REPORTS_DIR)/6_prescaler.rpt
