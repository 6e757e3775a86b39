source [file join [file dirname [info script]] bench.tcl]

set TEMPS {-20.0 27.0 105.0}

gb::main {
    set run [gb::environment]
    if {abs([dict get $run temp] - $gb::T_TRIM) > 1e-9 || abs([dict get $run vdd] - $gb::V_OFFSET) > 1e-9} {
        gb::fail "the trim bench runs at 27 C, 1.2 V (asked: [dict get $run temp] C, [dict get $run vdd] V)"
    }
    set p [gb::params]
    set away [lsearch -all -inline -not -real $TEMPS $gb::T_TRIM]
    lassign [gb::trim_points $run $p [lmap t $away { list $t $gb::V_OFFSET row }]] low high mid points
    set rows [dict create]
    foreach t $TEMPS {
        dict set rows $t [expr {$t == $gb::T_TRIM ? $mid : [lindex $points [lsearch -real $away $t]]}]
    }
    gb::check_window [list $low $high {*}[dict values $rows]]
    set trims [gb::derive_trims $low $high $mid $p]
    set uncomp [dict replace $trims trim_code_s 0 trim_curv 0 trim_sup_a 0 trim_sup_b 0]
    set vectors {}
    foreach t $TEMPS { lappend vectors [gb::vector [dict get $rows $t n] [dict get $rows $t s] $trims] }
    foreach t $TEMPS { lappend vectors [gb::vector [dict get $rows $t n] [dict get $rows $t s] $uncomp] }
    lappend vectors [gb::vector [dict get $mid n] [dict get $mid s] [gb::nominal_trims $p]]
    set results [gb::correct $vectors [dict get $run dir]]
    set k [llength $TEMPS]
    set errors {}
    foreach t $TEMPS r [lrange $results 0 $k-1] u [lrange $results $k [expr {2 * $k - 1}]] {
        set tag [gb::temp_tag $t]
        set pt [dict get $rows $t]
        puts [format "f_t_mhz_%s = %.4f" $tag [dict get $pt f_t_mhz]]
        puts [format "f_z_mhz_%s = %.5f" $tag [dict get $pt f_z_mhz]]
        puts "code_n_$tag = [dict get $pt n]"
        puts "code_s_$tag = [dict get $pt s]"
        puts [format "reading_%s_c = %.4f" $tag [lindex $r 0]]
        puts [format "error_%s_c = %.4f" $tag [expr {[lindex $r 0] - $t}]]
        puts [format "error_%s_uncomp_c = %.4f" $tag [expr {[lindex $u 0] - $t}]]
        lappend errors [expr {[lindex $r 0] - $t}]
    }
    # the gain this chip needs, from unfloored counts away from 27 C
    set g [expr {[dict get $p G_Q] / 256.0}]
    set h 0.0
    set xs [lmap t $away { gb::x_real [dict get $rows $t n_real] [dict get $rows $t s_real] $trims $p }]
    set needed [gb::gain_needed $xs $away $g $h]
    set codes [gb::process_codes $trims $p]
    set gain [lindex $results 0 1]
    puts [format "f_t_mhz = %.4f" [dict get $mid f_t_mhz]]
    puts "code_n = [dict get $mid n]"
    puts "code_s = [dict get $mid s]"
    foreach pin $gb::PINS { puts "$pin = [dict get $trims $pin]" }
    puts [format "p_t = %.5f" [dict get $codes p_t]]
    puts [format "p_z = %.5f" [dict get $codes p_z]]
    puts [format "process_gain = %.6f" $gain]
    puts [format "gain_needed = %.6f" $needed]
    puts [format "gain_residual_pct = %.4f" [expr {100.0 * ($gain / $needed - 1.0)}]]
    puts [format "error_c = %.4f" [gb::largest_magnitude $errors]]
    puts [format "untrimmed_c = %.4f" [expr {[lindex $results end 0] - $gb::T_TRIM}]]
}
