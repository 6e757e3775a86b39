# Bench supply: reading change after trim across the supply range, at the row's temperature.
# Trims are derived in this run at 27 C (slope from 1.14 and 1.26 V, offset at 1.2 V, the process
# register from the 1.2 V point). Prints change_c (max minus min of the readings at 1.08, 1.2 and
# 1.32 V), span_c (the same over the five supplies 1.08, 1.14, 1.2, 1.26 and 1.32 V: 60 mV steps,
# not the specification's 40 mV, since the reading's bow between them is smooth and each point costs
# about a minute of one core; at 27 C the trim's own three points serve), bow_c (the reading at 1.08
# and 1.32 V against 1.2 V, mean of the two ends: what a single slope leaves, DR2), s_step_c (how far
# the reading moves for one supply-code count at 1.2 V, R7), each supply's reading (reading_108_c to
# reading_132_c) and window_us.
source [file join [file dirname [info script]] bench.tcl]

set STEPS {1.08 1.14 1.2 1.26 1.32}

gb::main {
    set run [gb::environment]
    set p [gb::params]
    lassign [gb::trim_points $run $p] low high mid
    set trims [gb::derive_trims $low $high $mid $p]
    set at_trim_temp [expr {abs([dict get $run temp] - $gb::T_TRIM) < 1e-9}]
    set points {}
    foreach vdd $STEPS {
        if {$at_trim_temp && abs($vdd - $gb::V_OFFSET) < 1e-9} {
            lappend points $mid
        } elseif {$at_trim_temp && abs($vdd - [lindex $gb::V_TRIM 0]) < 1e-9} {
            lappend points $low
        } elseif {$at_trim_temp && abs($vdd - [lindex $gb::V_TRIM 1]) < 1e-9} {
            lappend points $high
        } else {
            lappend points [gb::measure $run [dict get $run temp] $vdd $p supply $mid]
        }
    }
    gb::check_window [list $low $high $mid {*}$points]
    set vectors [lmap pt $points { gb::vector [dict get $pt n] [dict get $pt s] $trims }]
    # one supply-code count more at the 1.2 V point: what one S count is worth in the reading (R7)
    set centre [lindex $points [lsearch -real $STEPS 1.2]]
    lappend vectors [gb::vector [dict get $centre n] [expr {[dict get $centre s] + 1}] $trims]
    set values [gb::readings $vectors [dict get $run dir]]
    set stepped [lindex $values end]
    set values [lrange $values 0 end-1]
    set by [dict create]
    foreach vdd $STEPS value $values {
        dict set by $vdd $value
        puts [format "reading_%d_c = %.4f" [expr {round($vdd * 100)}] $value]
    }
    set s_step [expr {abs($stepped - [dict get $by 1.2])}]
    puts [format "change_c = %.4f" [gb::spread [list [dict get $by 1.08] [dict get $by 1.2] [dict get $by 1.32]]]]
    puts [format "span_c = %.4f" [gb::spread $values]]
    puts [format "bow_c = %.4f" [expr {([dict get $by 1.08] + [dict get $by 1.32]) / 2 - [dict get $by 1.2]}]]
    puts [format "s_step_c = %.4f" $s_step]
}
