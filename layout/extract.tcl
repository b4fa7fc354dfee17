# Magic's extraction of the drawn fine bank and of its unit, capacitance only, keeping the kit's
# capacitor cells as devices. Run by `make layout` in the folder of the .mag files; the netlists
# are then flattened by tools/flatten_netlist.py.
if {[catch {
    # the extraction view of the kit's capacitor cell, drawn here before any cell that uses it
    source [file join [file dirname [info script]] cap_abstract.tcl]
    foreach cell {fine_unit fine_bank} {
        load $cell
        select top cell
        extract do local
        extract no resistance
        extract all
        # lvs keeps the kit's primitive cells as subcircuit calls; cthresh 0 then writes every
        # coupling and ground capacitor
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice -o $cell.spice
    }
} err]} {
    puts "EXTRACT FAILED: $err"
    exit 1
}
quit -noprompt
