# Magic's full DRC of a GDS, flattened as signoff reads it, printing each marker in um:
#   magic -dnull -noconsole -rcfile sky130A.magicrc layout/drc_marks.tcl GDS CELL
# Used by layout/own_checks.sh on the drawn bank.
if {[catch {
    set gds [lindex $argv end-1]
    set cell [lindex $argv end]
    drc off
    gds read $gds
    load $cell
    select top cell
    flatten flat_$cell
    load flat_$cell
    select top cell
    drc euclidean on
    drc style drc(full)
    box grow center 10um
    drc check
    drc catchup
    units microns
    foreach {why boxes} [drc listall why] {
        foreach b $boxes {
            puts "MARK [lmap v $b { format %.3f [string trimright $v um] }] $why"
        }
    }
    puts "DRC_DONE"
} err]} {
    puts "DRC FAILED: $err"
    exit 1
}
quit -noprompt
