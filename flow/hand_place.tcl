# Hand-placed cells at the clock input
# CLK and CMPCLK are kept to the middle of the west edge, and the three kit cells of the RTL
# sit in the two rows beside them at the core's west end.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set rows [$block getRows]
set middle [expr {[llength $rows] / 2}]

proc place_in_row {name row x_um} {
    upvar dbu dbu
    lassign [$row getOrigin] x0 y0
    place_inst -name $name -location [list [expr {double($x0) / $dbu + $x_um}] \
        [expr {double($y0) / $dbu}]] -orientation [$row getOrient] -status FIRM
}

set upper [lindex $rows $middle]
set lower [lindex $rows [expr {$middle - 1}]]
place_in_row clock_stop $upper 0.0
place_in_row clock_gate $upper 1.92
place_in_row strobe $lower 0.0

# Pins
# Each pin goes on the west edge at the height of its cell's row, on Metal3, in the size
# that the pin placer gives the others (0.72 um by 0.2 um, the minimum area).
proc place_by_row {name row} {
    upvar dbu dbu
    set box [$row getBBox]
    set y [expr {double([$box yMin] + [$box yMax]) / 2 / $dbu}]
    place_pin -pin_name $name -layer Metal3 -location [list 0 $y] -pin_size {0.72 0.2} \
        -force_to_die_boundary
}
place_by_row CLK $upper
place_by_row CMPCLK $lower
