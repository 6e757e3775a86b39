source [file join [file dirname [info script]] bench.tcl]

set STEPS {1.08 1.12 1.16 1.2 1.24 1.28 1.32}
set CHANGE {1.08 1.2 1.32}

gb::main {
    set run [gb::environment]
    set p [gb::params]
    set temp [dict get $run temp]
    set at_mid [lmap vdd $STEPS { expr {abs($temp - $gb::T_TRIM) < 1e-9 && abs($vdd - $gb::V_OFFSET) < 1e-9} }]
    set specs {}
    foreach vdd $STEPS m $at_mid { if {!$m} { lappend specs [list $temp $vdd supply] } }
    lassign [gb::trim_points $run $p $specs] low high mid measured
    set trims [gb::derive_trims $low $high $mid $p]
    set points {}
    foreach m $at_mid {
        if {$m} {
            lappend points $mid
        } else {
            set measured [lassign $measured pt]
            lappend points $pt
        }
    }
    gb::check_window [list $low $high $mid {*}$points]
    set vectors [lmap pt $points { gb::vector [dict get $pt n] [dict get $pt s] $trims }]
    # one supply-code count more at 1.2 V: what one count of S is worth in the reading
    set centre [lindex $points [lsearch -real $STEPS $gb::V_OFFSET]]
    lappend vectors [gb::vector [dict get $centre n] [expr {[dict get $centre s] + 1}] $trims]
    set values [gb::readings $vectors [dict get $run dir]]
    set stepped [lindex $values end]
    set values [lrange $values 0 end-1]
    set by [dict create]
    foreach vdd $STEPS value $values pt $points {
        dict set by $vdd $value
        set tag [expr {round($vdd * 100)}]
        puts [format "reading_%d_c = %.4f" $tag $value]
        puts "code_n_$tag = [dict get $pt n]"
        puts "code_s_$tag = [dict get $pt s]"
    }
    # least-squares slope of the readings against the supply
    set mv 0.0
    set mr 0.0
    foreach vdd $STEPS value $values { set mv [expr {$mv + $vdd / [llength $STEPS]}]; set mr [expr {$mr + $value / [llength $STEPS]}] }
    set num 0.0
    set den 0.0
    foreach vdd $STEPS value $values { set num [expr {$num + ($vdd - $mv) * ($value - $mr)}]; set den [expr {$den + ($vdd - $mv) ** 2}] }
    foreach pin $gb::PINS { puts "$pin = [dict get $trims $pin]" }
    puts [format "sens_c_per_v = %.3f" [expr {$num / $den}]]
    puts [format "change_c = %.4f" [gb::spread [lmap v $CHANGE { dict get $by $v }]]]
    puts [format "span_c = %.4f" [gb::spread $values]]
    puts [format "bow_c = %.4f" [expr {([dict get $by 1.08] + [dict get $by 1.32]) / 2 - [dict get $by 1.2]}]]
    puts [format "s_step_c = %.4f" [expr {abs($stepped - [dict get $by 1.2])}]]
}
