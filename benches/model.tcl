source [file join [file dirname [info script]] bench.tcl]
package require math::linearalgebra

set GRID_T {-20.0 27.0 105.0}
set GRID_V {1.08 1.2 1.32}
set COMPARE_T {-10.0 5.0 15.0 45.0 70.0 90.0}     ;# never a fit point
set TERMS {A0 A1 A2 B0 B1 B2 C0 C1 C2}

# The nine parameters of ln f (MHz) through the grid's points, and the largest residual in ppm.
proc fit_law {points key} {
    set rows {}
    set values {}
    foreach pt $points {
        set dt [expr {[dict get $pt temp] - 27.0}]
        set dv [expr {[dict get $pt vdd] - 1.2}]
        lappend rows [list 1.0 $dt [expr {$dt * $dt}] $dv [expr {$dt * $dv}] [expr {$dt * $dt * $dv}] \
                          [expr {$dv * $dv}] [expr {$dt * $dv * $dv}] [expr {$dt * $dt * $dv * $dv}]]
        lappend values [expr {log([dict get $pt $key])}]
    }
    set coef [math::linearalgebra::solvePGauss $rows $values]
    set residual 0.0
    foreach row $rows value $values {
        set r [expr {abs([math::linearalgebra::dotproduct $row $coef] - $value)}]
        set residual [expr {max($residual, $r)}]
    }
    return [list $coef [expr {$residual * 1e6}]]
}

# The ring model's instance with the fitted parameters, for tb/gadring_model_tb.sv.
proc fit_include {t_coef z_coef} {
    set params {}
    foreach name $::TERMS value $t_coef { lappend params [format ".T_%s(%.10e)" $name $value] }
    foreach name $::TERMS value $z_coef { lappend params [format ".Z_%s(%.10e)" $name $value] }
    return "    // Written by benches/model.tcl for one model bench run; not a project source.\n    gadring_rings #([join $params {, }])\n        u_rings (.en_t(en_t), .en_z(en_z), .temp_c(temp_c), .vdd(vdd), .t_clk(t_clk), .z_clk(z_clk));\n"
}

# Runs gadring_ctrl against the ring model for each {temp vdd} at the nominal pins; returns the
# counts of each conversion, in order.
proc model_conversions {folder conditions p} {
    set nominal [gb::nominal_trims $p]
    set lines [lmap c $conditions { join [concat $c [lmap pin $gb::PINS { dict get $nominal $pin }]] " " }]
    gb::spit [file join $folder model_in.txt] [join $lines \n]\n
    set sources [concat [gb::rtl_sources] [list [file join $gb::ROOT model gadring_rings.sv] [file join $gb::ROOT tb gadring_model_tb.sv]]]
    set here [pwd]
    cd $folder
    set failed [catch {exec iverilog -g2012 -I [file join $gb::ROOT rtl] -I $folder -s gadring_model_tb -o model.vvp {*}$sources 2>@1} message]
    if {!$failed} { set ran [catch {exec vvp -n model.vvp 2>@1} text] }
    cd $here
    if {$failed} { gb::fail "iverilog failed: [string range $message end-600 end]" }
    gb::spit [file join $folder model.log] $text
    if {$ran || [string first model_error $text] >= 0 || [string first "model_done lines=[llength $conditions]" $text] < 0} {
        gb::fail "the model run failed: [string range $text end-600 end]"
    }
    set found [regexp -all -line -inline {^model_result temp_c=(\S+) vdd=(\S+) code_n=(\d+) code_s=(\d+) temp=(-?\d+) ovf=([01]) sovf=([01]) time_ns=(\S+)$} $text]
    if {[llength $found] != 9 * [llength $conditions]} {
        gb::fail "the model run gave [expr {[llength $found] / 9}] results for [llength $conditions] conversions"
    }
    set results {}
    foreach c $conditions {- t v n s - ovf sovf -} $found {
        lassign $c ct cv
        if {abs($t - $ct) > 1e-6 || abs($v - $cv) > 1e-6} { gb::fail "the model run answered $t C, $v V for $ct C, $cv V" }
        if {$ovf ne "0" || $sovf ne "0"} { gb::fail "the model's count saturated at $ct C, $cv V" }
        lappend results [dict create n $n s $s]
    }
    return $results
}

gb::main {
    set run [gb::environment]
    if {abs([dict get $run temp] - $gb::T_TRIM) > 1e-9 || abs([dict get $run vdd] - $gb::V_OFFSET) > 1e-9} {
        gb::fail "the model bench runs at 27 C, 1.2 V (asked: [dict get $run temp] C, [dict get $run vdd] V)"
    }
    set p [gb::params]
    set specs {}
    foreach t $GRID_T {
        foreach v $GRID_V {
            if {$t == $gb::T_TRIM && $v == $gb::V_OFFSET} continue
            lappend specs [list $t $v grid]
        }
    }
    set k [llength $specs]
    foreach t $COMPARE_T { lappend specs [list $t $gb::V_OFFSET compare] }
    lassign [gb::trim_points $run $p $specs] low high mid points
    set grid [linsert [lrange $points 0 $k-1] 0 $mid]
    set compare [lrange $points $k end]
    gb::check_window [concat $grid [list $low $high] $compare]
    lassign [fit_law $grid f_t_mhz] t_coef t_res
    lassign [fit_law $grid f_z_mhz] z_coef z_res
    gb::spit [file join [dict get $run dir] gadring_model_fit.svh] [fit_include $t_coef $z_coef]
    set trims [gb::derive_trims $low $high $mid $p]
    set conditions [list [list $gb::T_TRIM [lindex $gb::V_TRIM 0]] [list $gb::T_TRIM [lindex $gb::V_TRIM 1]] [list $gb::T_TRIM $gb::V_OFFSET]]
    foreach t $COMPARE_T { lappend conditions [list $t $gb::V_OFFSET] }
    set counted [model_conversions [dict get $run dir] $conditions $p]
    set m_trims [gb::derive_trims {*}[lrange $counted 0 2] $p]
    set vectors {}
    foreach pt $compare { lappend vectors [gb::vector [dict get $pt n] [dict get $pt s] $trims] }
    foreach c [lrange $counted 3 end] { lappend vectors [gb::vector [dict get $c n] [dict get $c s] $m_trims] }
    set values [gb::readings $vectors [dict get $run dir]]
    set k [llength $COMPARE_T]
    set diffs {}
    foreach t $COMPARE_T tr [lrange $values 0 $k-1] mo [lrange $values $k end] {
        set tag [gb::temp_tag $t]
        puts [format "reading_%s_c = %.4f" $tag $tr]
        puts [format "model_reading_%s_c = %.4f" $tag $mo]
        puts [format "diff_%s_c = %.4f" $tag [expr {$mo - $tr}]]
        lappend diffs [expr {abs($mo - $tr)}]
    }
    foreach ring {t z} coef [list $t_coef $z_coef] res [list $t_res $z_res] {
        foreach name $TERMS value $coef { puts [format "%s_%s = %.6e" $ring [string tolower $name] $value] }
        puts [format "%s_fit_residual_ppm = %.1f" $ring $res]
    }
    puts "trim_offset = [dict get $trims trim_offset]"
    puts "trim_slope = [dict get $trims trim_slope]"
    puts "model_trim_offset = [dict get $m_trims trim_offset]"
    puts "model_trim_slope = [dict get $m_trims trim_slope]"
    foreach pin [lrange $gb::PINS 2 end] {
        puts "$pin = [dict get $trims $pin]"
        puts "model_$pin = [dict get $m_trims $pin]"
    }
    puts [format "max_diff_c = %.4f" [tcl::mathfunc::max {*}$diffs]]
}
