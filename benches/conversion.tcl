source [file join [file dirname [info script]] bench.tcl]

gb::main {
    set run [gb::environment]
    set p [gb::params]
    lassign [gb::conversion_beside_points $run $p 0 clean freq] nominal trims freq result
    set n [dict get $result code_n]
    set s [dict get $result code_s]
    lassign [gb::readings [list [gb::vector $n $s $trims] [gb::vector $n $s $nominal]] [dict get $run dir]] trimmed again
    if {$again != [dict get $result reading_c]} {
        gb::fail "the correction harness reads $again C where the co-simulation read [dict get $result reading_c] C"
    }
    puts [format "time_us = %.4f" [dict get $result time_us]]
    puts "code_n = $n"
    puts "code_s = $s"
    puts [format "reading_c = %.4f" $trimmed]
    puts [format "reading_nominal_c = %.4f" [dict get $result reading_c]]
    foreach pin $gb::PINS { puts "$pin = [dict get $trims $pin]" }
    puts "n_freq = [dict get $freq n]"
    puts "s_freq = [dict get $freq s]"
    puts "count_diff_lsb = [gb::count_diff $result $freq]"
}
