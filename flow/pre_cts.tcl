# The tree builder clones every inverter that drives clock pins and removes
# the original, which would take away the pins that carry the divided clocks.
set_dont_touch [get_cells {u_prescaler.g_stage[*].u_gate}]
