source [file join [file dirname [info script]] bench.tcl]

gb::main {
    set run [gb::environment]
    set p [gb::params]
    set t_mid [dict get $run temp]
    set vdd [dict get $run vdd]
    lassign [gb::trim_points $run $p [list [list [expr {$t_mid - 5.0}] $vdd res] [list [expr {$t_mid + 5.0}] $vdd res]]] low high mid points
    lassign $points cold hot
    gb::check_window [list $cold $hot $low $high $mid]
    set slope [expr {([dict get $hot n_real] - [dict get $cold n_real]) / 10.0}]
    if {$slope == 0} { gb::fail "the count did not move with temperature" }
    set count_step [expr {1.0 / abs($slope)}]
    set trims [gb::derive_trims $low $high $mid $p]
    set n_mid [expr {int(([dict get $hot n_real] + [dict get $cold n_real]) / 2)}]
    set s_mid [expr {int(([dict get $hot s_real] + [dict get $cold s_real]) / 2)}]
    lassign [gb::readings [list [gb::vector $n_mid $s_mid $trims] [gb::vector [expr {$n_mid - 1}] $s_mid $trims]] [dict get $run dir]] r0 r1
    puts [format "count_slope_lsb_per_c = %.4f" $slope]
    puts [format "count_c_per_lsb = %.4f" $count_step]
    puts [format "temp_lsb_c = %.6f" $gb::TEMP_LSB_C]
    puts [format "reading_step_c = %.4f" [expr {abs($r1 - $r0)}]]
    puts [format "c_per_lsb = %.4f" [expr {max($count_step, $gb::TEMP_LSB_C)}]]
}
