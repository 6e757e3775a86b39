# Bench curves: the datasheet's curves at the run's corner, one chip, no row.
# Trims at 27 C as in production (slope from 1.14 and 1.26 V, offset at 1.2 V), then reads the same
# chip at 1.2 V at each temperature of TEMPS. Prints, for each temperature, f_t_mhz_T, f_z_mhz_T,
# code_n_T, code_s_T, reading_T_c and error_T_c (reading less temperature), and window_us.
# `make curves` runs it at each corner and keeps its figures for `make datasheet`.
source [file join [file dirname [info script]] bench.tcl]

set TEMPS {-20.0 0.0 15.0 27.0 45.0 70.0 90.0 105.0}

gb::main {
    set run [gb::environment]
    set p [gb::params]
    lassign [gb::trim_points $run $p] low high mid
    set rows [dict create]
    foreach t $TEMPS {
        dict set rows $t [expr {$t == $gb::T_TRIM ? $mid : [gb::measure $run $t $gb::V_OFFSET $p curve $mid]}]
    }
    gb::check_window [list $low $high {*}[dict values $rows]]
    set trims [gb::derive_trims $low $high $mid $p]
    set vectors [lmap t $TEMPS { gb::vector [dict get $rows $t n] [dict get $rows $t s] $trims }]
    set values [gb::readings $vectors [dict get $run dir]]
    foreach t $TEMPS value $values {
        set tag [gb::temp_tag $t]
        puts [format "f_t_mhz_%s = %.4f" $tag [dict get $rows $t f_t_mhz]]
        puts [format "f_z_mhz_%s = %.5f" $tag [dict get $rows $t f_z_mhz]]
        puts "code_n_$tag = [dict get $rows $t n]"
        puts "code_s_$tag = [dict get $rows $t s]"
        puts [format "reading_%s_c = %.4f" $tag $value]
        puts [format "error_%s_c = %.4f" $tag [expr {$value - $t}]]
    }
}
