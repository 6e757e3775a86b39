set ROOT [file dirname [file dirname [file normalize [info script]]]]
set BENCHES {trim supply resolution curves model gradient}
set work [file join $ROOT build bench_dry_run]

# bench.tcl, with gb::measure answering from the synthetic law.
proc dry_law {} {
    source [file join $::ROOT benches bench.tcl]
    # f_T falls 0.27 %/C and rises 1.0 /V; f_Z rises 0.43 /V: the typical rings' first-order laws
    proc gb::measure {env temp vdd p tag {guess {}}} {
        set t_t [expr {1.0 / (120.7e6 * (1.0 - 0.0027 * ($temp - 27.0)) * (1.0 + 1.0 * ($vdd - 1.2)))}]
        set t_z [expr {1.0 / (46.0e6 * (1.0 + 0.43 * ($vdd - 1.2)))}]
        set pt [gb::counts $t_z $t_t $p]
        dict set pt temp $temp
        dict set pt vdd $vdd
        dict set pt f_t_mhz [expr {1e-6 / $t_t}]
        dict set pt f_z_mhz [expr {1e-6 / $t_z}]
        dict set pt t_z $t_z
        dict set pt t_t $t_t
        dict set pt settle_ppm 1.0
        dict set pt start ic
        dict set pt wait_ns 300.0
        dict set pt zring_power_uw 40.0
        return $pt
    }
}

# A bench script without its line that sources bench.tcl, which would put the real gb::measure back.
proc dry_eval {path} {
    set f [open $path]
    set text [read $f]
    close $f
    if {[regsub -line {^source .*bench\.tcl.*$} $text "" text] != 1} {
        puts stderr "$path: no line that sources bench.tcl"
        exit 1
    }
    uplevel #0 $text
}

# The child: one bench with the synthetic law.
if {[lindex $argv 0] eq "--bench"} {
    set bench [lindex $argv 1]
    set ::env(SIGNOFF_HEADER) /dev/null
    set ::env(SIGNOFF_NETLIST) /dev/null
    set ::env(SIGNOFF_DIR) [lindex $argv 2]
    set ::env(SIGNOFF_VDD) 1.2
    set ::env(SIGNOFF_TEMP) [expr {$bench eq "resolution" ? 105 : 27}]
    set ::env(SIGNOFF_CORNER) typ
    file mkdir $::env(SIGNOFF_DIR)
    if {$bench eq "gradient"} {
        # the leaf cells as signoff gives them, and each MOS of the core's instances at a made-up
        # place: instance k's devices on row y = -30 k um, 2 um apart
        set cells ""
        set table "# made up by tests/bench_dry_run.tcl\n"
        foreach cell {gadring_tring gadring_zring gadring_zbias gadring_buf} {
            set f [open [file join $ROOT spice $cell.spice]]
            append cells [read $f] \n
            close $f
        }
        set f [open [file join $ROOT spice gadring_core.spice]]
        set core [read $f]
        close $f
        set k 0
        foreach {- inst cell} [regexp -all -line -inline {^(x\S+)\s.*\s(gadring_\w+)\s*$} $core] {
            set f [open [file join $ROOT spice $cell.spice]]
            set j 0
            foreach {- dev type} [regexp -all -line -inline {^(X\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_[np]mos)\s} [read $f]] {
                append table "$inst $cell $dev $type [expr {2 * $j}] [expr {-30 * $k}] 1.0\n"
                incr j
            }
            close $f
            append table "$inst $cell - sg13_lv_nmos 0 0 1.0\n"
            incr k
        }
        foreach {name text} [list cells.spice $cells devices.txt $table] {
            set f [open [file join $::env(SIGNOFF_DIR) $name] w]
            puts -nonewline $f $text
            close $f
        }
        set ::env(SIGNOFF_NETLIST) [file join $::env(SIGNOFF_DIR) cells.spice]
        set ::env(GRADIENT_DEVICES) [file join $::env(SIGNOFF_DIR) devices.txt]
    }
    dry_law
    # the bench's points at once go through the same law (the --point child below)
    set gb::POINT_CMD [list [info nameofexecutable] [info script] --point]
    dry_eval [file join $ROOT benches $bench.tcl]
    exit 0
}

# The child of gb::measure_each: one point with the synthetic law.
if {[lindex $argv 0] eq "--point"} {
    dry_law
    set argv [lrange $argv 1 end]
    dry_eval [file join $ROOT benches point.tcl]
    exit 0
}

file delete -force $work
set passed 0
set failed 0
foreach bench $BENCHES {
    set out [file join $work $bench]
    set ok [expr {![catch {exec [info nameofexecutable] [info script] --bench $bench $out 2>@1} text]}]
    set figures [regexp -all -line -inline {^\w+ = \S+$} $text]
    set bad [lsearch -all -inline -not -regexp $figures {^\w+ = -?[0-9.]+(e[-+]?[0-9]+)?$}]
    if {$ok && [llength $figures] > 0 && $bad eq ""} {
        incr passed
        puts "pass: $bench ([llength $figures] figures)"
    } else {
        incr failed
        puts "FAIL: $bench: [expr {$ok ? ($bad ne {} ? "not numbers: $bad" : "no figures") : [string range $text end-400 end]}]"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
