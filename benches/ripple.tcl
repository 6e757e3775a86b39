source [file join [file dirname [info script]] bench.tcl]

gb::main {
    set run [gb::environment]
    set p [gb::params]
    lassign [gb::conversion_beside_points $run $p 1 ripple clean] - trims clean rippled
    set n [dict get $clean n]
    set s [dict get $clean s]
    lassign [gb::readings [list [gb::vector $n $s $trims] \
                                [gb::vector [dict get $rippled code_n] [dict get $rippled code_s] $trims] \
                                [gb::vector [expr {$n + 1}] $s $trims] \
                                [gb::vector $n [expr {$s + 1}] $trims]] \
                 [dict get $run dir]] r_clean r_ripple r_n1 r_s1
    puts [format "reading_clean_c = %.4f" $r_clean]
    puts [format "reading_ripple_c = %.4f" $r_ripple]
    puts "code_n_clean = [dict get $clean n]"
    puts "code_n_ripple = [dict get $rippled code_n]"
    puts "code_s_clean = [dict get $clean s]"
    puts "code_s_ripple = [dict get $rippled code_s]"
    puts [format "time_ripple_us = %.4f" [dict get $rippled time_us]]
    # what one count of N and of S is worth in the reading here, beside the shift
    puts [format "n_count_c = %.4f" [expr {abs($r_n1 - $r_clean)}]]
    puts [format "s_count_c = %.4f" [expr {abs($r_s1 - $r_clean)}]]
    puts [format "shift_c = %.4f" [expr {abs($r_ripple - $r_clean)}]]
}
