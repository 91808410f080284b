# ------------------------------------------------------------------
# slack.tcl  routed slack of cisar_ctrl at one Liberty corner
# ------------------------------------------------------------------

set corner  $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

# ------------------------------------------------------------------
# Design, constraints and parasitics
# ------------------------------------------------------------------

foreach liberty $::env(FLOW_LIBERTY) { read_liberty $liberty }
read_db $results/6_final.odb

# The SDC sets the port loads, so it is read ahead of the SPEF.
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------
# Constraint coverage
# ------------------------------------------------------------------

# A port that carries a generated clock has no data requirement, so it
# is left out of the unconstrained and output-delay findings.
set clock_ports {}
foreach clock [all_clocks] {
    foreach source [get_property $clock sources] {
        lappend clock_ports [get_full_name $source]
    }
}

set findings 0
foreach finding [sta::check_timing_cmd 1 1 1 1 1 1 1] {
    set objects {}
    foreach object [lrange $finding 1 end] {
        if {$object ni $clock_ports} { lappend objects $object }
    }
    if {[llength $objects] == 0} continue
    puts stderr "$corner: [lindex $finding 0] [join $objects {, }]"
    incr findings
}
if {$findings > 0} {
    error "$corner: the constraints leave $findings finding(s) open"
}

# ------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------

foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack_cmd $side]
    if {![string is double -strict $slack] || abs($slack) > 1e-6} {
        error "$corner: no $check path was timed"
    }
    puts [format "%s_slack_%s_ns = %.3f" $check $corner [expr {$slack * 1e9}]]
}

# Slew, capacitance and fanout limits of Liberty and the SDC. OpenSTA's
# own fanout count crashes on this database, so the report is counted.
sta::redirect_string_begin
report_check_types -max_slew -max_capacitance -max_fanout -violators
set limits [sta::redirect_string_end]
puts [format "electrical_violations_%s = %d" $corner [regexp -all {\(VIOLATED\)} $limits]]
