# ------------------------------------------------------------------
# cells.tcl  cell count and area of the routed cisar_ctrl
# ------------------------------------------------------------------

read_db $::env(FLOW_RESULTS)/6_final.odb

set block [ord::get_db_block]
set count 0
set area  0.0

# fill cells are left out
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    incr count
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}

set micron [$block getDbUnitsPerMicron]
set die    [$block getDieArea]

if {$count == 0} { error "no cell in the routed design" }

puts [format "cell_count = %d"     $count]
puts [format "area_um2 = %.1f"     [expr {$area / $micron / $micron}]]
puts [format "die_area_um2 = %.1f" [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]
