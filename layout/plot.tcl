#!/usr/bin/env tclsh
set ::rules_library 1
source [file join [file dirname [file normalize [info script]]] rules.tcl]

if {$argc < 3} {
    puts stderr "usage: tclsh layout/plot.tcl OUT.png WIDTH_PX CELL.mag \[CELL.mag ...\]"
    exit 2
}
lassign $argv out wpx
set cells [lrange $argv 2 end]

# layer groups, bottom up: types, colour, opacity
set LAYERS {
    {nwell}                                                          {170 215 170} 1.0
    {ndiff pdiff nsubdiff psubdiff ndiffc pdiffc nsubdiffcont psubdiffcont} {60 150 60} 0.8
    {poly polycont nmos pmos}                                        {210 50 50}   0.8
    {ppolyres}                                                       {150 70 20}   0.9
    {metal1 ndiffc pdiffc nsubdiffcont psubdiffcont polycont via1}   {50 80 230}   0.45
    {metal2 via1 via2}                                               {200 50 200}  0.45
    {metal3 via2 via3}                                               {30 190 200}  0.5
    {metal4 via3 via4}                                               {240 150 30}  0.5
    {metal5 via4 via5}                                               {150 150 40}  0.35
    {mimcap mimcapcontact}                                           {40 120 120}  0.5
    {metal6 via5 mimcapcontact}                                      {120 120 120} 0.35
    {ndiffc pdiffc nsubdiffcont psubdiffcont polycont via1 via2 via3 via4 via5} {20 20 20} 0.6
}

# read every cell, find the common scale
set boxes {}
set gap 4.0
set maxw 0.0
set toth 0.0
foreach c $cells {
    array unset rects
    readmag $c {1 0 0 0 1 0} 0
    set bx1 Inf; set by1 Inf; set bx2 -Inf; set by2 -Inf
    foreach t [array names rects] {
        foreach r $rects($t) {
            lassign $r x1 y1 x2 y2
            set bx1 [expr {min($bx1, $x1)}]; set by1 [expr {min($by1, $y1)}]
            set bx2 [expr {max($bx2, $x2)}]; set by2 [expr {max($by2, $y2)}]
        }
    }
    if {$bx1 == Inf} {fail "$c: holds no shapes"}
    set saved($c) [array get rects]
    lappend boxes [list $bx1 $by1 $bx2 $by2]
    set maxw [expr {max($maxw, $bx2 - $bx1)}]
    set toth [expr {$toth + $by2 - $by1 + $gap}]
}
set s [expr {($wpx - 20) / $maxw}]        ;# pixels per um
set W $wpx
set H [expr {int(ceil($toth * $s)) + 20}]
set img [lrepeat [expr {$W * $H * 3}] 255]

set yoff 10.0
foreach c $cells b $boxes {
    array unset rects
    array set rects $saved($c)
    lassign $b bx1 by1 bx2 by2
    foreach {types rgb alpha} $LAYERS {
        # one coverage mask a layer group, so that overlapping shapes of one group blend once
        set mask [dict create]
        foreach t $types {
            if {![info exists rects($t)]} continue
            foreach r $rects($t) {
                lassign $r x1 y1 x2 y2
                set px1 [expr {int(round(10 + ($x1 - $bx1) * $s))}]
                set px2 [expr {max($px1 + 1, int(round(10 + ($x2 - $bx1) * $s)))}]
                set py1 [expr {int(round($yoff + ($by2 - $y2) * $s))}]
                set py2 [expr {max($py1 + 1, int(round($yoff + ($by2 - $y1) * $s)))}]
                for {set y $py1} {$y < $py2 && $y < $H} {incr y} {
                    for {set x $px1} {$x < $px2 && $x < $W} {incr x} {dict set mask [expr {$y * $W + $x}] 1}
                }
            }
        }
        lassign $rgb R G B
        dict for {p -} $mask {
            set i [expr {$p * 3}]
            foreach k {0 1 2} v [list $R $G $B] {
                lset img [expr {$i + $k}] [expr {int(round((1 - $alpha) * [lindex $img [expr {$i + $k}]] + $alpha * $v))}]
            }
        }
    }
    set yoff [expr {$yoff + ($by2 - $by1 + $gap) * $s}]
}

set ppm [file rootname $out].ppm
set f [open $ppm wb]
puts -nonewline $f "P6\n$W $H\n255\n"
puts -nonewline $f [binary format c* $img]
close $f
if {[catch {exec magick $ppm -strip $out} err]} {fail "magick could not write $out: $err"}
file delete $ppm
puts "wrote $out ($W x $H px, [format %.2f $s] px/um)"
