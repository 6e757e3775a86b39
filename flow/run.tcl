set root  [pwd]
set work  [file join $root build flow]
set cores [expr {[info exists ::env(FLOW_CORES)] ? $::env(FLOW_CORES) : 4}]
set lib   $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set libs  [dict create slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib]
set results [file join $work results ihp-sg13g2 gadring_ctrl base]
set reports [file join $work reports ihp-sg13g2 gadring_ctrl base]

proc fail {what} {
    puts stderr "flow: $what"
    exit 1
}

# log, then fail unless the command exits 0
proc step {name log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        catch {puts stderr [exec tail -20 $log]}
        fail "$name failed: see $log"
    }
}

file delete -force $work
file mkdir $work
set start [clock milliseconds]

step "the flow" [file join $work make.log] make -C $::env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work GADRING_ROOT=$root \
    NUM_CORES=$cores
foreach f {6_final.odb 6_final.sdc 6_final.spef 6_final.gds} {
    if {![file exists [file join $results $f]]} { fail "the flow wrote no $f" }
}

# sign-off's timing, one corner at a time
set figures [dict create]
foreach corner {slow fast} {
    set log [file join $work report_$corner.log]
    set ::env(FLOW_RESULTS) $results
    set ::env(FLOW_CORNER)  $corner
    set ::env(FLOW_LIB)     [file join $lib [dict get $libs $corner]]
    step "the $corner report" $log openroad -no_init -no_splash -exit [file join $root flow report.tcl]
    set f [open $log]
    foreach line [split [read $f] \n] {
        if {[regexp {^(\w+) = (-?[0-9.eE+-]+)$} $line -> name value]} { dict set figures $name $value }
    }
    close $f
}
foreach name {setup_slow_ns hold_slow_ns setup_fast_ns hold_fast_ns cells cell_area_um2 die_area_um2 antenna_nets} {
    if {![dict exists $figures $name]} { fail "no $name in the reports" }
}

# detailed routing's violations: the last count in its log, and the entries of its report
set logs [file join $work logs ihp-sg13g2 gadring_ctrl base]
set f [open [file join $logs 5_2_route.log]]
set counts [regexp -all -inline {Number of violations = (\d+)} [read $f]]
close $f
if {$counts eq ""} { fail "the route log holds no count of violations" }
set drc_file [file join $reports 5_route_drc.rpt]
if {![file exists $drc_file]} { fail "no $drc_file" }
set f [open $drc_file]
set listed [regexp -all -line {^\s*violation type:} [read $f]]
close $f
set drc [expr {max([lindex $counts end], $listed)}]

set setup [expr {min([dict get $figures setup_slow_ns], [dict get $figures setup_fast_ns])}]
set hold  [expr {min([dict get $figures hold_slow_ns], [dict get $figures hold_fast_ns])}]
set failures [expr {($setup < 0) + ($hold < 0) + ($drc > 0) + ([dict get $figures antenna_nets] > 0)}]

dict for {name value} $figures { puts "$name = $value" }
puts "setup_ns = $setup"
puts "hold_ns = $hold"
puts "drc_violations = $drc"
puts "failures = $failures"
puts "minutes = [format %.1f [expr {([clock milliseconds] - $start) / 60000.0}]]"
# processor time of this run and the children it waited for (make, yosys, openroad), as every
# bench prints it (gb::core_seconds)
source [file join $root benches bench.tcl]
puts [format "core_s = %.1f" [gb::core_seconds]]
