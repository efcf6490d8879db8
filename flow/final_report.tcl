# TIMING AT EACH CORNER
set timing $::env(REPORTS_DIR)/6_corner_checks.rpt
close [open $timing w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set file [open $timing a]
        puts $file "==== corner $corner $check"
        close $file
        report_checks -scenes $corner -path_delay $delay -format full_clock_expanded -fields {slew cap fanout} \
            -digits 4 >> $timing
    }
}

# ANTENNAS AND UNROUTED NETS
# The stock final stage checks neither. Nets with fewer than two terminals need no wire.
set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log]
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}
set file [open $::env(REPORTS_DIR)/6_violations.rpt w]
puts $file "antenna_nets = $antenna_nets"
puts $file "unrouted_nets = $unrouted"
close $file

# ROUTED NETLIST WITH PHYSICAL CELLS
# The stock 6_final.v leaves out fill and tap cells, which the transistor-level netlist keeps.
write_verilog -include_pwr_gnd $::env(RESULTS_DIR)/6_final_cells.v
