source [file join [file dirname [info script]] bench.tcl]

set TEMPS {-20.0 0.0 15.0 27.0 45.0 70.0 90.0 105.0}

gb::main {
    set run [gb::environment]
    set p [gb::params]
    set away [lsearch -all -inline -not -real $TEMPS $gb::T_TRIM]
    lassign [gb::trim_points $run $p [lmap t $away { list $t $gb::V_OFFSET curve }]] low high mid points
    set rows [dict create]
    foreach t $TEMPS {
        dict set rows $t [expr {$t == $gb::T_TRIM ? $mid : [lindex $points [lsearch -real $away $t]]}]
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
