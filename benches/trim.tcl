# Bench trim: reading error after the production trim, at -20, 27 and 105 C, 1.2 V, in one run.
# The trims are derived in this run at 27 C (slope from 1.14 and 1.26 V, offset at 1.2 V); the same
# chip is then read at -20 and 105 C, 1.2 V. Prints error_c (the error of largest magnitude of the
# three temperatures, sign kept), each temperature's error beside it (error_m20_c, error_27_c,
# error_105_c), untrimmed_c (27 C, 1.2 V, with the pins at their nominal, typical-corner values),
# f_t_mhz and f_z_mhz at each temperature, code_n and code_s at 27 C, and window_us (the longest
# window of every point simulated). Its rows run it at 27 C, 1.2 V; any other temperature or supply
# fails the bench rather than be read as something it is not.
source [file join [file dirname [info script]] bench.tcl]

set TEMPS {-20.0 27.0 105.0}

gb::main {
    set run [gb::environment]
    if {abs([dict get $run temp] - $gb::T_TRIM) > 1e-9 || abs([dict get $run vdd] - $gb::V_OFFSET) > 1e-9} {
        gb::fail "the trim bench runs at 27 C, 1.2 V (asked: [dict get $run temp] C, [dict get $run vdd] V)"
    }
    set p [gb::params]
    lassign [gb::trim_points $run $p] low high mid
    set rows [dict create]
    foreach t $TEMPS {
        dict set rows $t [expr {$t == $gb::T_TRIM ? $mid : [gb::measure $run $t $gb::V_OFFSET $p row $mid]}]
    }
    gb::check_window [list $low $high {*}[dict values $rows]]
    set trims [gb::derive_trims $low $high $mid $p]
    set vectors {}
    foreach t $TEMPS {
        lappend vectors [list [dict get $rows $t n] [dict get $rows $t s] [dict get $trims trim_offset] [dict get $trims trim_slope]]
    }
    lappend vectors [list [dict get $mid n] [dict get $mid s] [dict get $p TRIM_OFFSET_NOM] [dict get $p TRIM_SLOPE_NOM]]
    set values [gb::readings $vectors [dict get $run dir]]
    set errors {}
    foreach t $TEMPS value [lrange $values 0 end-1] {
        set tag [gb::temp_tag $t]
        puts [format "f_t_mhz_%s = %.4f" $tag [dict get $rows $t f_t_mhz]]
        puts [format "f_z_mhz_%s = %.5f" $tag [dict get $rows $t f_z_mhz]]
        puts [format "reading_%s_c = %.4f" $tag $value]
        puts [format "error_%s_c = %.4f" $tag [expr {$value - $t}]]
        lappend errors [expr {$value - $t}]
    }
    puts [format "f_t_mhz = %.4f" [dict get $mid f_t_mhz]]
    puts "code_n = [dict get $mid n]"
    puts "code_s = [dict get $mid s]"
    puts "trim_offset = [dict get $trims trim_offset]"
    puts "trim_slope = [dict get $trims trim_slope]"
    puts [format "error_c = %.4f" [gb::largest_magnitude $errors]]
    puts [format "untrimmed_c = %.4f" [expr {[lindex $values end] - $gb::T_TRIM}]]
}
