#!/usr/bin/env tclsh

set LAMBDA_UM 0.01   ;# the kit's Magic lambda: its GDS output style's scalefactor, 10 nanometers

proc fail {msg} {
    puts stderr "rules: $msg"
    exit 2
}

# ---------------------------------------------------------------- reading
# Types, by the names that Magic writes in a .mag file.
set NPLUS  {ndiff ndiffc nmos nsubdiff nsubdiffcont ntapdiff ntapdiffcont
            hvndiff hvndiffc hvnmos hvnsubdiff hvnsubdiffcont hvntapdiff hvntapdiffcont ndiode ndiodecont}
set PTIE   {psubdiffcont ptapdiffcont hvpsubdiffcont hvptapdiffcont}
set NWELL  {nwell}
set M1CONT {polycont ndiffc pdiffc nsubdiffcont psubdiffcont ntapdiffcont ptapdiffcont ndiodecont
            pdiodecont schottkycont nemitterc gemitterc varcontact hvndiffc hvpdiffc hvnsubdiffcont
            hvpsubdiffcont hvntapdiffcont hvptapdiffcont hvnemitterc pbasec}
set METAL [dict create \
    Metal1    [concat metal1 rmetal1 via1 $M1CONT] \
    Metal2    {metal2 rmetal2 via1 via2} \
    Metal3    {metal3 rmetal3 via2 via3} \
    Metal4    {metal4 rmetal4 via3 via4} \
    Metal5    {metal5 rmetal5 via4 via5} \
    TopMetal2 {metal7 rmetal7 via6}]

# rects(TYPE) in um, flattened; a cell read once per instance
proc readmag {path xf depth} {
    global LAMBDA_UM rects
    if {$depth > 30} {fail "$path: hierarchy deeper than 30 (a cell that uses itself?)"}
    if {![file exists $path]} {fail "$path: no such layout"}
    if {[catch {open $path r} f]} {fail "$path: can't be read: $f"}
    if {[catch {read $f} text]} {close $f; fail "$path: can't be read: $text"}
    close $f
    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {fail "$path: not a Magic layout (first line is not 'magic')"}
    set scale $LAMBDA_UM
    set layer ""
    set use ""
    set dir [file dirname $path]
    lassign $xf A B C D E F
    set n 0
    foreach line $lines {
        incr n
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 0} continue
        switch -- [lindex $w 0] {
            magscale {
                if {[llength $w] != 3 || ![string is integer -strict [lindex $w 1]] || ![string is integer -strict [lindex $w 2]]} {
                    fail "$path:$n: unreadable magscale line"
                }
                set scale [expr {$LAMBDA_UM * [lindex $w 1] / double([lindex $w 2])}]
            }
            << {
                set layer [lindex $w 1]
                if {$layer eq "end"} break
            }
            rect {
                if {[llength $w] != 5} {fail "$path:$n: unreadable rect line"}
                foreach v [lrange $w 1 4] {
                    if {![string is integer -strict $v]} {fail "$path:$n: unreadable rect line"}
                }
                if {$layer in {checkpaint labels properties}} continue
                lassign [lrange $w 1 4] x1 y1 x2 y2
                set x1 [expr {$x1 * $scale}]; set y1 [expr {$y1 * $scale}]
                set x2 [expr {$x2 * $scale}]; set y2 [expr {$y2 * $scale}]
                set p1x [expr {$A*$x1 + $B*$y1 + $C}]; set p1y [expr {$D*$x1 + $E*$y1 + $F}]
                set p2x [expr {$A*$x2 + $B*$y2 + $C}]; set p2y [expr {$D*$x2 + $E*$y2 + $F}]
                lappend rects($layer) [list [expr {min($p1x,$p2x)}] [expr {min($p1y,$p2y)}] \
                                            [expr {max($p1x,$p2x)}] [expr {max($p1y,$p2y)}]]
            }
            use {
                if {[llength $w] < 2} {fail "$path:$n: unreadable use line"}
                set use [list [lindex $w 1] [lindex $w 3] {1 0 0 0 1 0} {0 0 0 0 0 0}]
            }
            array {
                if {$use eq ""} {fail "$path:$n: array outside a use"}
                lset use 3 [lrange $w 1 6]
            }
            transform {
                if {$use eq ""} {fail "$path:$n: transform outside a use"}
                if {[llength $w] != 7} {fail "$path:$n: unreadable transform line"}
                lset use 2 [lrange $w 1 6]
            }
            box {
                # the last line of a use: read the child now
                if {$use eq ""} continue
                lassign $use cname cpath t arr
                set child [file join $dir $cname.mag]
                if {$cpath ne "" && ![file exists $child]} {set child [file join $dir $cpath $cname.mag]}
                lassign $t a b c d e f
                lassign $arr xlo xhi xsep ylo yhi ysep
                for {set i $xlo} {$i <= $xhi} {incr i} {
                    for {set j $ylo} {$j <= $yhi} {incr j} {
                        set cc [expr {($c + ($i - $xlo) * $xsep * $a + ($j - $ylo) * $ysep * $b) * $scale}]
                        set ff [expr {($f + ($i - $xlo) * $xsep * $d + ($j - $ylo) * $ysep * $e) * $scale}]
                        # parent(child(x)) composed
                        set nx [list [expr {$A*$a + $B*$d}] [expr {$A*$b + $B*$e}] [expr {$A*$cc + $B*$ff + $C}] \
                                     [expr {$D*$a + $E*$d}] [expr {$D*$b + $E*$e}] [expr {$D*$cc + $E*$ff + $F}]]
                        readmag $child $nx [expr {$depth + 1}]
                    }
                }
                set use ""
            }
        }
    }
}

proc gather {types} {
    global rects
    set out {}
    foreach t $types {
        if {[info exists rects($t)]} {lappend out {*}$rects($t)}
    }
    return $out
}

# ---------------------------------------------------------------- LU.b
proc inside {x y rs} {
    foreach r $rs {
        lassign $r x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {return 1}
    }
    return 0
}
proc dist {x y r} {
    lassign $r x1 y1 x2 y2
    set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0.0)}]
    set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0.0)}]
    return [expr {hypot($dx, $dy)}]
}
proc steps {a b s} {
    set n [expr {max(1, int(ceil(($b - $a) / $s)))}]
    set out {}
    for {set i 0} {$i <= $n} {incr i} {lappend out [expr {$a + ($b - $a) * $i / double($n)}]}
    return $out
}
proc check_lub {} {
    global NPLUS PTIE NWELL
    set wells [gather $NWELL]
    set ties {}
    foreach r [gather $PTIE] {
        lassign $r x1 y1 x2 y2
        if {![inside [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $wells]} {lappend ties $r}
    }
    set worst -1.0
    set at ""
    set bad 0
    set npts 0
    foreach r [gather $NPLUS] {
        lassign $r x1 y1 x2 y2
        set rworst -1.0
        foreach x [steps $x1 $x2 0.25] {
            foreach y [steps $y1 $y2 0.25] {
                if {[inside $x $y $wells]} continue
                incr npts
                set d Inf
                foreach t $ties {
                    set dt [dist $x $y $t]
                    if {$dt < $d} {set d $dt; if {$d == 0.0} break}
                }
                if {$d > $rworst} {set rworst $d; set rat [format "(%.2f, %.2f)" $x $y]}
            }
        }
        if {$rworst > 20.0} {
            incr bad
            if {$rworst == Inf} {set d "infinitely far (no tie)"} else {set d [format %.2f $rworst]}
            puts [format "LU.b VIOLATION: N+ rectangle (%.2f %.2f %.2f %.2f): a point %s lies %s um from the nearest substrate tie (at most 20)" \
                    $x1 $y1 $x2 $y2 $rat $d]
        }
        if {$rworst > $worst} {set worst $rworst; set at $rat}
    }
    if {$npts == 0} {
        puts "LU.b: no N+ diffusion outside an N-well; nothing to judge"
        return 0
    }
    if {$worst == Inf} {set d Inf} else {set d [format %.2f $worst]}
    puts [format "LU.b: %d N+ points outside N-wells, %d substrate ties; farthest point %s um from a tie at %s: %s" \
            $npts [llength $ties] $d $at [expr {$bad ? "VIOLATION" : "pass"}]]
    return $bad
}

# ---------------------------------------------------------------- wide-line spacing
# connected shapes (overlapping or touching rectangles) by union-find over x-sorted rectangles
proc components {rs} {
    set n [llength $rs]
    set order [lsort -real -index 0 -indices $rs]
    for {set i 0} {$i < $n} {incr i} {set up($i) $i}
    proc root {i} {upvar up up; while {$up($i) != $i} {set up($i) $up($up($i)); set i $up($i)}; return $i}
    for {set k 0} {$k < $n} {incr k} {
        set i [lindex $order $k]
        lassign [lindex $rs $i] ax1 ay1 ax2 ay2
        for {set m [expr {$k + 1}]} {$m < $n} {incr m} {
            set j [lindex $order $m]
            lassign [lindex $rs $j] bx1 by1 bx2 by2
            if {$bx1 > $ax2} break
            if {$by1 <= $ay2 && $by2 >= $ay1} {
                set ri [root $i]; set rj [root $j]
                if {$ri != $rj} {set up($ri) $rj}
            }
        }
    }
    set comp {}
    for {set i 0} {$i < $n} {incr i} {dict lappend comp [root $i] [lindex $rs $i]}
    return [dict values $comp]
}
# maximal strips of a union of rectangles: horizontal (rows merged) when axis is 0, vertical when 1
proc strips {rs axis} {
    if {$axis} {
        set t {}
        foreach r $rs {lassign $r x1 y1 x2 y2; lappend t [list $y1 $x1 $y2 $x2]}
        set rs $t
    }
    set ys {}
    foreach r $rs {lappend ys [lindex $r 1] [lindex $r 3]}
    set ys [lsort -real -unique $ys]
    set open {}   ;# run "x1 x2" -> y where it started
    set out {}
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        set iv {}
        foreach r $rs {
            lassign $r x1 y1 x2 y2
            if {$y1 <= $ya && $y2 >= $yb} {lappend iv [list $x1 $x2]}
        }
        set runs {}
        foreach v [lsort -real -index 0 $iv] {
            lassign $v a b
            if {[llength $runs] && $a <= [lindex $runs end 1]} {
                lset runs end 1 [expr {max([lindex $runs end 1], $b)}]
            } else {
                lappend runs [list $a $b]
            }
        }
        set next {}
        foreach run $runs {
            if {[dict exists $open $run]} {dict set next $run [dict get $open $run]} else {dict set next $run $ya}
        }
        dict for {run y0} $open {
            if {![dict exists $next $run]} {lappend out [list [lindex $run 0] $y0 [lindex $run 1] $ya]}
        }
        set open $next
    }
    dict for {run y0} $open {lappend out [list [lindex $run 0] $y0 [lindex $run 1] [lindex $ys end]]}
    if {$axis} {
        set t {}
        foreach r $out {lassign $r y1 x1 y2 x2; lappend t [list $x1 $y1 $x2 $y2]}
        set out $t
    }
    return $out
}
# gap and parallel run of two rectangles that face each other along one axis, else ""
proc facing {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set runx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set runy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    if {$runx > 0 && $runy < 0} {return [list [expr {-$runy}] $runx]}
    if {$runy > 0 && $runx < 0} {return [list [expr {-$runx}] $runy]}
    return ""
}
proc check_wide {} {
    global METAL
    # rules: layer -> {width run space} ...
    set rules [dict create \
        Metal1 {{0.3 1.0 0.22} {10.0 10.0 0.6}} \
        Metal2 {{0.39 1.0 0.24} {10.0 10.0 0.6}} \
        Metal3 {{0.39 1.0 0.24} {10.0 10.0 0.6}} \
        Metal4 {{0.39 1.0 0.24} {10.0 10.0 0.6}} \
        Metal5 {{0.39 1.0 0.24} {10.0 10.0 0.6}} \
        TopMetal2 {{5.0 50.0 5.0}}]
    set bad 0
    set judged 0
    dict for {lname types} $METAL {
        set rs [gather $types]
        if {[llength $rs] == 0} continue
        set comps [components $rs]
        set all {}
        set ci 0
        foreach c $comps {
            foreach s [lsort -unique [concat [strips $c 0] [strips $c 1]]] {lappend all [list $ci $s]}
            incr ci
        }
        set nwide 0
        set lbad 0
        set seen {}
        foreach rule [dict get $rules $lname] {
            lassign $rule wmin runmin space
            foreach ws $all {
                lassign $ws cw a
                lassign $a ax1 ay1 ax2 ay2
                if {min($ax2 - $ax1, $ay2 - $ay1) <= $wmin} continue
                incr nwide
                foreach os $all {
                    lassign $os co b
                    if {$co == $cw} continue
                    set f [facing $a $b]
                    if {$f eq ""} continue
                    lassign $f gap run
                    if {$run > $runmin && $gap < $space - 1e-6} {
                        set key [lsort [list $a $b]]
                        if {[dict exists $seen $key]} continue
                        dict set seen $key 1
                        incr lbad
                        puts [format "%s VIOLATION: a line %.2f um wide (%.2f %.2f %.2f %.2f) lies %.3f um from (%.2f %.2f %.2f %.2f) over a run of %.2f um (at least %.2f: wider than %.2f, run above %.1f)" \
                                $lname [expr {min($ax2 - $ax1, $ay2 - $ay1)}] $ax1 $ay1 $ax2 $ay2 $gap {*}$b $run $space $wmin $runmin]
                    }
                }
            }
        }
        incr judged
        puts [format "%s wide-line spacing: %d shapes, %d wide strips: %s" $lname [llength $comps] $nwide \
                [expr {$lbad ? "$lbad VIOLATIONS" : "pass"}]]
        incr bad $lbad
    }
    if {!$judged} {puts "wide-line spacing: no metal; nothing to judge"}
    return $bad
}

# ---------------------------------------------------------------- main
# (layout/plot.tcl sources this file for its reader, with ::rules_library set)
if {![info exists ::rules_library]} {
    if {$argc == 0} {
        puts stderr "usage: tclsh layout/rules.tcl CELL.mag \[CELL.mag ...\]"
        exit 2
    }
    set total 0
    foreach path $argv {
        array unset rects
        readmag $path {1 0 0 0 1 0} 0
        if {[array size rects] == 0} {fail "$path: holds no shapes"}
        puts "== $path"
        incr total [check_lub]
        incr total [check_wide]
    }
    if {$total} {
        puts "rules: $total violations"
        exit 1
    }
    puts "rules: pass"
    exit 0
}
