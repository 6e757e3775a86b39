#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
set cases {
    lub_pass.mag             0 {LU.b: .* farthest point 15.00 um .*: pass}
    lub_fail.mag             1 {LU.b VIOLATION: .* 26.00 um from the nearest substrate tie}
    lub_hier_pass.mag        0 {LU.b: .* farthest point 19.00 um .*: pass}
    lub_hier_fail.mag        1 {LU.b VIOLATION: .* 39.00 um from}
    wide_pass.mag            0 {Metal1 wide-line spacing: 4 shapes, [0-9]+ wide strips: pass.*TopMetal2 wide-line spacing: 2 shapes, [0-9]+ wide strips: pass}
    wide_m1_fail.mag         1 {Metal1 VIOLATION: a line 0.50 um wide .* lies 0.200 um from .*at least 0.22}
    wide_m1_merged_fail.mag  1 {Metal1 VIOLATION: a line 0.32 um wide .* lies 0.200 um from}
    wide_m2_fail.mag         1 {Metal2 VIOLATION: a line 0.40 um wide .* lies 0.230 um from .*at least 0.24}
    wide_m3_10um_fail.mag    1 {Metal3 VIOLATION: a line 11.00 um wide .* lies 0.500 um from .*at least 0.60}
    wide_tm2_fail.mag        1 {TopMetal2 VIOLATION: a line 6.00 um wide .* lies 4.000 um from .*at least 5.00}
    no_such_layout.mag       2 {no such layout}
    unreadable.mag           2 {not a Magic layout}
    unreadable_rect.mag      2 {unreadable rect line}
}
set wrong 0
foreach {file code pattern} $cases {
    set path [file join $root tests cases $file]
    set rc [catch {exec tclsh [file join $root layout rules.tcl] $path 2>@1} out opts]
    set got 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {set got [lindex $ec 2]} else {set got "error: $out"}
    }
    set text [string map [list \n " | "] $out]
    if {$got eq $code && [regexp -- $pattern $text]} {
        puts "ok     $file (exit $got)"
    } else {
        incr wrong
        puts "WRONG  $file: exit $got, expected $code and /$pattern/"
        puts "       output: $text"
    }
}
puts "rule tests: [expr {[llength $cases] / 3 - $wrong}] of [expr {[llength $cases] / 3}] right"
exit [expr {$wrong ? 1 : 0}]
