# Ledam ring layout checks

# Check each drawn cell with Magic's full rules, then extract it for LVS and for its wiring
set errors 0
foreach cell {ring_stage band_bank ring_mux ring_taps ring} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "check: %s is %.2f x %.2f um, %.0f um2" $cell [expr {($x2 - $x1) / 200.0}] \
        [expr {($y2 - $y1) / 200.0}] [expr {($x2 - $x1) * ($y2 - $y1) / 40000.0}]]
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    puts "check: $cell drc $count errors"
    foreach {rule boxes} [drc listall why] {
        puts "check: $cell drc $rule ([llength $boxes])"
    }
    incr errors $count

    extract all
    ext2spice lvs
    ext2spice -o $cell.spice
    ext2spice cthresh 0
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o ${cell}_c.spice
    puts "check: $cell extracted"
}
if {$errors > 0} { exit 1 }
quit -noprompt
