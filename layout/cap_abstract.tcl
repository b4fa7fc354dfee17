# Extraction view of the kit's capacitor cell sky130_fd_pr__cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3.
# Magic re-extracts a cell's own fingers wherever it meets other cells within its coupling halo,
# and adds their coupling to the kit's model of the same cell, which already holds it. This view
# keeps what the bank's wiring touches and sees, the m3 plate, the m1 frame and the corner that
# carry C0, and the centre bar of C1, as a primitive device with the kit cell's name and ports,
# so that Magic's extraction gives the kit's subcircuit plus the wiring around it. It is loaded
# only by layout/extract.tcl; DRC, LVS and the GDS use the kit's own cell.
set cap sky130_fd_pr__cap_vpp_03p9x03p9_m1m2_shieldl1_floatm3
cellname create $cap
load $cap
proc R {layer x1 y1 x2 y2} { box ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }
# m3 plate, 1.055 um beyond the fingers on every side (MET3)
R metal3 -1.055 -1.055 2.825 2.825
# C0: the m1 frame round the fingers and the corner nearest the bank's inner bus
R metal1 0 0 1.77 0.035
R metal1 0 1.735 1.77 1.77
R metal1 0 0 0.035 1.77
R metal1 1.735 0 1.77 1.77
R metal2 1.16 1.45 1.77 1.77
R via1 1.19 1.475 1.45 1.735
R metal1 1.16 1.45 1.77 1.77
# C1: the centre bar that leaves at the top
R metal2 0.75 1.30 1.02 1.77
# substrate terminal, as in the kit cell
R pwell 1.255 1.19 1.375 1.445
foreach {name layer x1 y1 x2 y2 index} {
    C0 metal2 1.5 1.5 1.7 1.7 1
    C1 metal2 0.8 1.5 0.97 1.7 2
    SUB pwell 1.255 1.19 1.375 1.445 3
    MET3 metal3 2.2 2.2 2.5 2.5 4
} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}
property device primitive
