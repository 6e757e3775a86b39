# ---- gadring_tring sizes (spice/gadring_tring.spice) ----
set T(wp)    0.9    ;# ring PMOS width
set T(wn)    0.3    ;# ring NMOS width
set T(l)     1.1    ;# ring channel length
set T(wpen)  0.15   ;# XP1b, EN hold-high PMOS
set T(wnen)  0.3    ;# XN1b, EN foot
set T(len)   0.13   ;# EN devices' length
set T(wdp)   0.3    ;# balance dummy PMOS (gadring_buf's first stage)
set T(wdn)   0.15   ;# balance dummy NMOS
set T(ld)    0.13   ;# balance dummies' length
set T(order) {1 5 2 4 3}  ;# folded stage order in x: no link spans more than two columns
# ---- gadring_tring floor plan ----
set T(pitch) 6.0    ;# lower row's stage pitch; the upper row's stages sit midway (folded order)
set T(gsx)   1.2    ;# gate strap, right of the inverter's centre (row coordinates)
set T(dmx)   2.8    ;# balance dummies' column, right of the inverter's centre
set T(enx)   -2.4   ;# EN PMOS column, left of stage 1's centre
set T(trk)   1.0    ;# Metal2 track pitch in the channel (wide: neighbouring nodes swing apart)
set T(yb0)   -3.4   ;# lower row's VSS rail, under the feet's gate bar (the feet's drain tracks
                    ;# are Metal3, the row's own wiring Metal1 and Metal2)
# Metal4 links, x in the cell: clear of the bias's plate-tie stack at x = +1.67 in the core; no two
# neighbours are a stage's input and output (their coupling would count twice, as Miller capacitance)
set T(link)  {n1 -6.0 OUT -4.0 n5 -2.0 n2 3.0 n4 5.0}
# Where the links cross the ZTC ring's feet tracks (xa, vbp, yb: 3.8 to 5.4 um under the origin in
# the core) and the bias's VBN line (8.8 um over it), each link hops onto Metal5 (from yv1 to yv2)
# over a Metal4 shield on VSS: the ring's edges would otherwise couple into the ZTC ring's ramps and
# bias and pull it (near f_T = 2 f_Z the drawn core's f_Z beat by over 100 ppm: doc/failures.md)
set T(yv1)   -6.3   ;# lower Via4, under the feet tracks' shield
set T(yv2)   9.5    ;# upper Via4, over the VBN line's shield, 1.1 um clear of the bias's MIM
set T(shield) {-5.85 -3.35 8.2 9.05}   ;# Metal4 shields' y ranges: over the feet tracks, the VBN line
set T(shx)   5.75   ;# shields' right end (the left end is the VSS link)
set T(vssx)  -8.3   ;# Metal4 VSS link between the rows' VSS rails
set T(vddx)  10.3   ;# Metal4 VDD link between the rows' VDD rails
set T(xL)    -9.0   ;# rails' ends, both rows
set T(xR)    11.2
# extra Metal2 stub, um, a node (fine balance of the nodes' wiring; extraction, typ)
set T(stub)  {n1 0 n2 0 n4 0 n5 0 OUT 0}

# ---- gadring_buf sizes (spice/gadring_buf.spice) ----
set B(wp1)   0.3    ;# XP1, XP2: twice the NMOS, so the trip point sits near mid-rail
set B(wn1)   0.15   ;# XN1, XN2: the kit's minimum width; stage 1 loads the ring's tap little
set B(wp3)   0.6    ;# XP3: twice stage 2, the taper's step toward the output stage
set B(wn3)   0.3    ;# XN3
set B(wp4)   1.6    ;# XP4: output stage, a short edge into the counter's clock pin
set B(wn4)   0.8    ;# XN4
set B(l)     0.13   ;# every stage: short channel, for gain and low input capacitance
# ---- gadring_buf floor plan ----
set B(pitch) 1.6    ;# stage column pitch: each output strap 0.4 um clear of the next column's rail straps
set B(ox)    0.7    ;# output strap, right of the column's centre: 0.23 um clear of the contact strips (M1.b notch)
set B(dy)    2.2    ;# PMOS row over the NMOS row: the N-well edge 0.6 um from both rows' diffusions

# ---- gadring_zbias sizes (spice/gadring_zbias.spice) ----
set Z(wpi)   0.3    ;# XPI, EN inverter PMOS
set Z(wni)   0.15   ;# XNI, EN inverter NMOS
set Z(li)    0.13
set Z(wps)   5.0    ;# XPS supply switch, width of one finger
set Z(nps)   8      ;# XPS fingers (40 um in all)
set Z(lps)   0.13
set Z(rw)    0.5    ;# XR rppd width
set Z(rl)    220.0  ;# XR rppd total length
set Z(rnx)   10     ;# XR segments in series (meander)
set Z(wd)    2.0    ;# XD replica, width of one finger
set Z(nd)    6      ;# XD fingers (12 um in all)
set Z(ld)    10.0   ;# XD length
set Z(wpd)   0.3    ;# XPD VBN pull-down
set Z(lpd)   1.0
set Z(cw)    55.0   ;# XC cap_cmim side
set Z(cl)    55.0

# ---- gadring_zring sizes (spice/gadring_zring.spice) ----
set ZR(wf)   2.0    ;# XFa, XMN: width of one finger (the zbias replica's)
set ZR(nf)   6      ;# XFa, XMN fingers (12 um in all)
set ZR(lf)   10.0   ;# XFa, XMN length (the zbias replica's)
set ZR(wp)   4.0    ;# XMPa, XMPb, XHb: width of one finger
set ZR(np)   4      ;# XHb fingers (16 um in all); XMPa and XMPb half as many each (XMP's 16 um)
set ZR(lp)   7.0    ;# XMPa, XMPb, XHb length
set ZR(cw)   8.0    ;# XCa, XCb cap_cmim side
set ZR(trk)  0.8    ;# Metal3 track pitch in the channel

# ---------------------------------------------------------------- helpers
# a rectangle of one layer, corners in um
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# a Manhattan wire through points {x y x y ...}, width w, square ends
proc wire {layer w pts} {
    set h [expr {$w / 2.0}]
    foreach {xa ya} [lrange $pts 0 end-2] {xb yb} [lrange $pts 2 end] {
        if {$xb eq ""} break
        rect $layer [expr {min($xa,$xb) - $h}] [expr {min($ya,$yb) - $h}] \
                    [expr {max($xa,$xb) + $h}] [expr {max($ya,$yb) + $h}]
    }
}
# Via1 (or via2) with 0.3 um pads on both metals
proc via {n x y} {
    set lo [lindex {- metal1 metal2} $n]
    set hi [lindex {- metal2 metal3} $n]
    rect $lo [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect $hi [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# a device from the kit's generator, centred at (x, y), turned by rot (0, 90, 180, 270: clockwise);
# name: its instance in spice/PARENT.spice, or - for a dummy that the schematic leaves out.
# Returns a dict of terminal name -> {x y} in the parent, and notes the device in DEVS(parent).
set DEVS(-) {}
proc dev {parent name type x y rot over} {
    global DEVS
    set p [dict merge [sg13g2::${type}_defaults] $over]
    set area [expr {[dict get $p w] * [dict get $p l] * ([dict exists $p nf] ? [dict get $p nf] : 1) * ([dict exists $p nx] ? [dict get $p nx] : 1)}]
    lappend DEVS($parent) [list $name $type $x $y $area]
    set p [sg13g2::${type}_check $p]
    set c [magic::gencell_makecell sg13g2::$type {*}$p]
    load $c
    set pins {}
    set i [port first]
    while {$i != -1} {
        set n [port $i name]
        findlabel $n
        lassign [box values] bx1 by1 bx2 by2
        set lx $bx1   ;# a point label: findlabel boxes it one grid unit up and right
        set ly $by1
        switch $rot {
            0   {set px $lx;            set py $ly}
            90  {set px $ly;            set py [expr {-$lx}]}
            180 {set px [expr {-$lx}];  set py [expr {-$ly}]}
            270 {set px [expr {-$ly}];  set py $lx}
        }
        dict set pins $n [list [expr {$x + $px}] [expr {$y + $py}]]
        set i [port $i next]
    }
    load $parent
    if {$rot == 0} {
        getcell $c child 0 0 parent ${x}um ${y}um
    } else {
        getcell $c $rot child 0 0 parent ${x}um ${y}um
    }
    return $pins
}
proc px {pins n} {lindex [dict get $pins $n] 0}
proc py {pins n} {lindex [dict get $pins $n] 1}
# a port label on metal, in the top cell
proc pin {name layer x y idx} {
    box values [expr {$x-0.05}]um [expr {$y-0.05}]um [expr {$x+0.05}]um [expr {$y+0.05}]um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $idx
}
# substrate tie (psd with contacts) under a Metal1 strip, or an N-well tie (nsd)
proc tie {kind x1 y1 x2 y2} {
    set d [expr {$kind eq "p" ? "psd" : "nsd"}]
    set c [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $d $x1 $y1 $x2 $y2
    rect $c [expr {$x1+0.1}] [expr {$y1+0.1}] [expr {$x2-0.1}] [expr {$y2-0.1}]
    rect metal1 $x1 $y1 $x2 $y2
}
# a via tower from a Metal3 pad (half sizes hx, hy) up to TopMetal1 at (x, y); the TopMetal1 strap
# that leaves it is the caller's
proc tower {x y hx hy} {
    rect metal3 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
    rect via3   [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via4   [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal5 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect via5   [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}
# a cap's bottom plate (Metal5) down to the VSS rail at x: a Metal5 strip from the rail at yr to
# the plate's edge at yp, and a via stack Metal1 to Metal5 on the rail
proc platetie {x yr yp} {
    rect metal5 [expr {$x - 0.5}] [expr {$yr - 0.3}] [expr {$x + 0.5}] [expr {$yp + 0.5}]
    foreach n {1 2 3 4} lo {metal1 metal2 metal3 metal4} hi {metal2 metal3 metal4 metal5} {
        rect $lo [expr {$x - 0.3}] [expr {$yr - 0.3}] [expr {$x + 0.3}] [expr {$yr + 0.3}]
        rect $hi [expr {$x - 0.3}] [expr {$yr - 0.3}] [expr {$x + 0.3}] [expr {$yr + 0.3}]
        rect via$n [expr {$x - 0.1}] [expr {$yr - 0.1}] [expr {$x + 0.1}] [expr {$yr + 0.1}]
    }
}
# a rectangle of a layer that Magic can't paint, as a mask hint of the edit cell (um)
proc extblock {x1 y1 x2 y2} {
    property dimension MASKHINTS_EXTBLOCK ${x1}um ${y1}um ${x2}um ${y2}um
}
# each cell's .mag; its GDS is written by layout/gds.tcl in a Magic of its own (a second
# `gds write` in one Magic session wrote the rppd's pSD as a frame round its body)
proc finish {cell} {
    select top cell
    writeall force
}

set mos0 {viasrc 0 viadrn 0 viagate 0}

# ================================================================ gadring_tring
load gadring_tring
# row transform and its drawing primitives
proc rowat {ox oy s} {global RT; set RT [list $ox $oy $s]}
proc rx {u} {global RT; lassign $RT ox oy s; expr {$ox + $s * $u}}
proc ry {v} {global RT; lassign $RT ox oy s; expr {$oy + $s * $v}}
proc rrect {layer u1 v1 u2 v2} {rect $layer [rx $u1] [ry $v1] [rx $u2] [ry $v2]}
proc rwire {layer w pts} {
    set q {}
    foreach {u v} $pts {lappend q [rx $u] [ry $v]}
    wire $layer $w $q
}
proc rvia {u v} {via 1 [rx $u] [ry $v]}
proc rtie {kind u1 v1 u2 v2} {
    set x1 [rx $u1]; set x2 [rx $u2]; set y1 [ry $v1]; set y2 [ry $v2]
    tie $kind [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
}
# a device at (u, v) turned by rot in row coordinates; its pins come back in row coordinates
proc rdev {name type u v rot over} {
    global RT
    lassign $RT ox oy s
    set r [expr {$s > 0 ? $rot : ($rot + 180) % 360}]
    set pins {}
    dict for {n xy} [dev gadring_tring $name $type [rx $u] [ry $v] $r $over] {
        lassign $xy x y
        dict set pins $n [list [expr {($x - $ox) / $s}] [expr {($y - $oy) / $s}]]
    }
    return $pins
}
# One row: stages at columns us (row u of each inverter's centre), tracks bottom up in nodes, links:
# node -> u of its Metal4 link (the track runs on to it). Returns the v of each node's track and of
# the rails.
set outof {1 n1 2 n2 3 OUT 4 n4 5 n5}
set into  {1 n5 2 n1 3 n2 4 OUT 5 n4}
proc trow {stages us nodes links uL uR} {
    global T outof into mos0 row
    array unset row
    set yVSS 0.0
    set yN2  1.9                          ;# EN foot XN1b, under stage 1's NMOS
    set yN   3.9                          ;# ring NMOS
    set yT0  [expr {$yN + 1.5}]           ;# lowest track
    set yP   [expr {$yT0 + ([llength $nodes] - 1) * $T(trk) + 2.3}]   ;# ring PMOS
    set yVDD [expr {$yP + 2.4}]
    foreach n $nodes {set taps($n) {}}
    set i 0
    foreach n $nodes {set ytrk($n) [expr {$yT0 + $i * $T(trk)}]; incr i}
    # rails with their ties, and the N-well
    rrect nwell $uL [expr {$yP - 1.5}] $uR [expr {$yVDD + 1.0}]
    rtie n [expr {$uL + 0.3}] [expr {$yVDD - 0.5}] [expr {$uR - 0.3}] [expr {$yVDD + 0.5}]
    rtie p $uL [expr {$yVSS - 0.5}] $uR [expr {$yVSS + 0.5}]
    foreach st $stages xc $us {
        set out [dict get $outof $st]
        set in  [dict get $into $st]
        set gx  [expr {$xc + $T(gsx)}]
        # inverter (stage 1: its feedback pair)
        set P [rdev [expr {$st == 1 ? "XP1a" : "XP$st"}] sg13_lv_pmos $xc $yP 270 [dict merge $mos0 [list w $T(wp) l $T(l) topc 0 botc 1]]]
        set N [rdev [expr {$st == 1 ? "XN1a" : "XN$st"}] sg13_lv_nmos $xc $yN 90  [dict merge $mos0 [list w $T(wn) l $T(l) topc 1 botc 0]]]
        rwire metal1 0.16 [list [px $P S] [py $P S] [px $P S] $yVDD]
        set ych [expr {$yN + 1.0}]
        rwire metal1 0.16 [list [px $P D] [py $P D] [px $P D] $ych [px $N D] $ych [px $N D] [py $N D]]
        rwire metal1 0.2  [list [px $P G] [py $P G] $gx [py $P G] $gx [py $N G] [px $N G] [py $N G]]
        lappend taps($out) [px $P D]
        lappend taps($in) $gx
        if {$st == 1} {
            # NAND2 with EN: foot XN1b under the feedback NMOS, hold-high XP1b left of the PMOS
            set F [rdev XN1b sg13_lv_nmos $xc $yN2 90 [dict merge $mos0 [list w $T(wnen) l $T(len) topc 0 botc 1]]]
            rwire metal1 0.16 [list [px $N S] [py $N S] [px $N S] [expr {$yN2 + 1.0}] [px $F D] [expr {$yN2 + 1.0}] [px $F D] [py $F D]]
            rwire metal1 0.16 [list [px $F S] [py $F S] [px $F S] $yVSS]
            set xe [expr {$xc + $T(enx)}]
            set H [rdev XP1b sg13_lv_pmos $xe $yP 270 [dict merge $mos0 [list w $T(wpen) l $T(len) topc 1 botc 0]]]
            rwire metal1 0.16 [list [px $H S] [py $H S] [px $H S] $yVDD]
            rwire metal1 0.16 [list [px $H D] [py $H D] [px $H D] [expr {$yT0 - 0.5}]]
            lappend taps(n1) [px $H D]
            set ex [expr {$xe - 1.0}]
            rwire metal1 0.2 [list [px $H G] [py $H G] $ex [py $H G] $ex [py $F G] [px $F G] [py $F G]]
            set row(en) [list [rx $ex] [ry [expr {($yN2 + $yN) / 2.0}]]]
        } else {
            rwire metal1 0.16 [list [px $N S] [py $N S] [px $N S] $yVSS]
        }
        if {$st != 3} {
            # balance dummies on this stage's output: gates on the node, the rest on the rails
            set xd [expr {$xc + $T(dmx)}]
            set DP [rdev XDP$st sg13_lv_pmos $xd $yP 0 [dict merge $mos0 [list w $T(wdp) l $T(ld) topc 0 botc 1]]]
            set DN [rdev XDN$st sg13_lv_nmos $xd $yN 0 [dict merge $mos0 [list w $T(wdn) l $T(ld) topc 1 botc 0]]]
            foreach t {S D} {
                rwire metal1 0.16 [list [px $DP $t] [py $DP $t] [px $DP $t] $yVDD]
                rwire metal1 0.16 [list [px $DN $t] [py $DN $t] [px $DN $t] $yVSS]
            }
            rwire metal1 0.2 [list [px $DP G] [py $DP G] [px $DN G] [py $DN G]]
            lappend taps($out) [px $DP G]
        }
    }
    # node tracks: Metal2 across the node's taps and on to its link; a node's extra stub (T(stub))
    # runs on from the track's end away from the row's centre
    foreach n $nodes {
        set y $ytrk($n)
        foreach x $taps($n) {rvia $x $y}
        set all $taps($n)
        if {[dict exists $links $n]} {lappend all [dict get $links $n]}
        set xa [expr {[tcl::mathfunc::min {*}$all] - 0.15}]
        set xb [expr {[tcl::mathfunc::max {*}$all] + 0.15}]
        set st [dict get $T(stub) $n]
        if {$st > 0} {
            if {abs($xa) > abs($xb)} {set xa [expr {$xa - $st}]} else {set xb [expr {$xb + $st}]}
        }
        rrect metal2 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
        set row(trk,$n) $y
    }
    set row(yVSS) $yVSS
    set row(yVDD) $yVDD
    set row(ytop) [expr {$yVDD + 1.0}]
}
# a Via2 and Via3 on one point of a Metal2 track, Metal3 pad of 0.4 um (its minimum area); the
# Metal4 link is the caller's
proc m24 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# the rows' stages and columns: x of stages 1 2 3 (lower row) and 5 4 (upper row), from the folded
# order, stage 1 at the right
set ncol [llength $T(order)]
foreach st $T(order) {
    set col [lsearch $T(order) $st]
    set xst($st) [expr {($ncol - 1 - 2 * $col) * $T(pitch) / 4.0}]
}
set lo {1 2 3}
set hi {5 4}
# the upper row's place: the gate-area centroid of all the ring's devices on y = 0. Row v of each
# device's centre and its gate area (as trow draws them): ring PMOS at yP, NMOS at 3.9, the EN foot
# at 1.9, EN PMOS and dummy PMOS at yP, dummy NMOS at 3.9; yP = 5.4 + (tracks - 1) trk + 2.3
proc trow_moment {stages ntrk} {
    global T
    set yP [expr {5.4 + ($ntrk - 1) * $T(trk) + 2.3}]
    set aP [expr {$T(wp) * $T(l)}];  set aN [expr {$T(wn) * $T(l)}]
    set aDP [expr {$T(wdp) * $T(ld)}]; set aDN [expr {$T(wdn) * $T(ld)}]
    set a 0.0; set m 0.0
    foreach st $stages {
        set a [expr {$a + $aP + $aN}]; set m [expr {$m + $aP * $yP + $aN * 3.9}]
        if {$st == 1} {
            set a [expr {$a + $T(wpen) * $T(len) + $T(wnen) * $T(len)}]
            set m [expr {$m + $T(wpen) * $T(len) * $yP + $T(wnen) * $T(len) * 1.9}]
        }
        if {$st != 3} {
            set a [expr {$a + $aDP + $aDN}]; set m [expr {$m + $aDP * $yP + $aDN * 3.9}]
        }
    }
    return [list $a [expr {$m / $a}]]
}
set lonodes {n1 OUT n5 n2}   ;# lower row's tracks, bottom up in its row coordinates; as the links
set hinodes {n4 OUT n5}
lassign [trow_moment $lo [llength $lonodes]] aLo vLo
lassign [trow_moment $hi [llength $hinodes]] aHi vHi
set yb0 $T(yb0)
set yt0 [expr {-$vHi - $aLo * ($yb0 - $vLo) / $aHi}]
# lower row, turned half round: x = -u, y = yb0 - v
rowat 0.0 $yb0 -1
set lk {}
dict for {n x} $T(link) {if {$n in $lonodes} {dict set lk $n [expr {-$x}]}}
trow $lo [lmap st $lo {expr {-$xst($st)}}] $lonodes $lk [expr {-$T(xR)}] [expr {-$T(xL)}]
array set LO [array get row]
set enpin $row(en)
# upper row: x = u, y = yt0 + v
rowat 0.0 $yt0 1
set lk {}
dict for {n x} $T(link) {if {$n in $hinodes} {dict set lk $n $x}}
trow $hi [lmap st $hi {set xst($st)}] $hinodes $lk $T(xL) $T(xR)
array set HI [array get row]
# Metal4 links: each node from its track in one row to the other row's band of tracks (the span
# of the links that join both rows), so that every node carries the same length
set yLoTrk [expr {$yb0 - $LO(trk,n5)}]
set yHiTrk [expr {$yt0 + $HI(trk,n5)}]
proc via4 {x y} {
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via4   [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect metal5 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
dict for {n x} $T(link) {
    set ya $yLoTrk; set yb $yHiTrk
    if {[info exists LO(trk,$n)]} {set ya [expr {$yb0 - $LO(trk,$n)}]; m24 $x $ya}
    if {[info exists HI(trk,$n)]} {set yb [expr {$yt0 + $HI(trk,$n)}]; m24 $x $yb}
    rect metal4 [expr {$x - 0.15}] [expr {$ya - 0.2}] [expr {$x + 0.15}] [expr {$T(yv1) + 0.2}]
    via4 $x $T(yv1)
    rect metal5 [expr {$x - 0.15}] $T(yv1) [expr {$x + 0.15}] $T(yv2)
    via4 $x $T(yv2)
    rect metal4 [expr {$x - 0.15}] [expr {$T(yv2) - 0.2}] [expr {$x + 0.15}] [expr {$yb + 0.2}]
}
foreach {y1 y2} $T(shield) {
    rect metal4 [expr {$T(vssx) - 0.3}] $y1 $T(shx) $y2
}
# supply links on Metal4 between the rows' rails, through stacks Metal1 to Metal4; the lower row's
# VSS stack sits on a Metal1 tab 2.8 um under its rail, clear of the feet's Metal3 tracks in the core
proc stack4 {x y} {
    foreach n {1 2 3} lo {metal1 metal2 metal3} hi {metal2 metal3 metal4} {
        rect $lo [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect $hi [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}
set yLoVss [expr {$yb0 - 2.8}]
rect metal1 [expr {$T(vssx) - 0.3}] $yLoVss [expr {$T(vssx) + 0.3}] $yb0
set yHiVss $yt0
foreach y [list $yLoVss $yHiVss] {stack4 $T(vssx) $y}
rect metal4 [expr {$T(vssx) - 0.3}] [expr {$yLoVss - 0.2}] [expr {$T(vssx) + 0.3}] [expr {$yHiVss + 0.2}]
set yLoVdd [expr {$yb0 - $LO(yVDD)}]
set yHiVdd [expr {$yt0 + $HI(yVDD)}]
foreach y [list $yLoVdd $yHiVdd] {stack4 $T(vddx) $y}
rect metal4 [expr {$T(vddx) - 0.3}] [expr {$yLoVdd - 0.2}] [expr {$T(vddx) + 0.3}] [expr {$yHiVdd + 0.2}]
# OUT leaves at the upper row's left end, where the core puts the ring's buffer (its track runs on
# from the link to the edge)
set yOut [expr {$yt0 + $HI(trk,OUT)}]
rect metal2 $T(xL) [expr {$yOut - 0.15}] [dict get $T(link) OUT] [expr {$yOut + 0.15}]
pin VDD metal1 [expr {$T(xL) + 0.6}] $yLoVdd 1
pin VSS metal1 [expr {$T(xL) + 0.1}] $yb0 2
pin EN  metal1 {*}$enpin 3
pin OUT metal2 [expr {$T(xL) + 0.2}] $yOut 4
finish gadring_tring
# what the core's placement needs of this cell (its coordinates: the origin is the ring's centroid)
array set TR [list yLoVss $yb0 yLoVdd $yLoVdd yHiVss $yHiVss yHiVdd $yHiVdd xL $T(xL) xR $T(xR) \
    en $enpin out [list $T(xL) $yOut] ybot [expr {$yb0 - $LO(ytop)}] ytop [expr {$yt0 + $HI(ytop)}]]

# ================================================================ gadring_buf
load gadring_buf
set yVSS 0.5
set yN   2.0                    ;# NMOS row (centres)
set yP   [expr {$yN + $B(dy)}]  ;# PMOS row (centres)
set yVDD [expr {$yP + 2.0}]     ;# the PMOS's implant 0.3 um under the N-well tie
set ym   [expr {$yN + 0.9}]     ;# channel middle: the links between stages, and the N-well's edge
set ytop [expr {$yVDD + 0.8}]
set xL   0.0
set x0   1.3                    ;# stage 1's column, right of the IN via
set xo4  [expr {$x0 + 3 * $B(pitch) + $B(ox)}]   ;# stage 4's output strap
set xR   [expr {$xo4 + 1.0}]
rect nwell $xL $ym $xR $ytop
tie n [expr {$xL + 0.3}] [expr {$yVDD - 0.5}] [expr {$xR - 0.3}] [expr {$yVDD + 0.5}]
tie p $xL [expr {$yVSS - 0.5}] $xR [expr {$yVSS + 0.5}]
# IN: Metal2 from the left edge, Via1 down onto stage 1's link
set xin [expr {$xL + 0.5}]
via 1 $xin $ym
rect metal2 $xL [expr {$ym - 0.15}] [expr {$xin + 0.15}] [expr {$ym + 0.15}]
set xprev $xin
foreach s {1 2 3 4} wp [list $B(wp1) $B(wp1) $B(wp3) $B(wp4)] wn [list $B(wn1) $B(wn1) $B(wn3) $B(wn4)] {
    set xc [expr {$x0 + ($s - 1) * $B(pitch)}]
    set P [dev gadring_buf XP$s sg13_lv_pmos $xc $yP 0 [dict merge $mos0 [list w $wp l $B(l) topc 0 botc 1]]]
    set N [dev gadring_buf XN$s sg13_lv_nmos $xc $yN 0 [dict merge $mos0 [list w $wn l $B(l) topc 1 botc 0]]]
    wire metal1 0.16 [list [px $P D] [py $P D] [px $P D] $yVDD]
    wire metal1 0.16 [list [px $N D] [py $N D] [px $N D] $yVSS]
    rect metal1 [expr {$xc - 0.13}] [expr {[py $N G] - 0.08}] [expr {$xc + 0.13}] [expr {[py $P G] + 0.08}]
    wire metal1 0.2  [list $xprev $ym $xc $ym]
    set xo [expr {$xc + $B(ox)}]
    wire metal1 0.16 [list [px $P S] [py $P S] $xo [py $P S] $xo [py $N S] [px $N S] [py $N S]]
    set xprev $xo
}
# OUT: Via1 on stage 4's output strap, Metal2 on to the right edge
via 1 $xo4 $ym
rect metal2 [expr {$xo4 - 0.15}] [expr {$ym - 0.15}] $xR [expr {$ym + 0.15}]
pin VDD metal1 [expr {$xL + 0.6}] $yVDD 1
pin VSS metal1 [expr {$xL + 0.6}] $yVSS 2
pin IN  metal2 [expr {$xL + 0.2}] $ym 3
pin OUT metal2 [expr {$xR - 0.2}] $ym 4
finish gadring_buf
# what the core's placement needs of this cell (cell coordinates, origin at its lower left)
array set BUF [list w [expr {$xR - $xL}] h $ytop in [list [expr {$xL + 0.2}] $ym] \
    out [list [expr {$xR - 0.2}] $ym] yVDD $yVDD yVSS $yVSS]

# ================================================================ gadring_zbias
load gadring_zbias
set yVSS 0.0
set yN   2.6                    ;# replica row
set xDL  7.0                    ;# left dummy's centre
set fp   [expr {2 * (($Z(ld) / 2.0) + 0.19)}]   ;# replica finger pitch (10.38 um at L = 10 um)
set gD   1.0                    ;# dummy stripe to replica stripe (diffusions apart)
set xXD  [expr {$xDL + $fp / 2.0 + $gD + $fp * $Z(nd) / 2.0}]
set xDR  [expr {$xXD + $fp * $Z(nd) / 2.0 + $gD + $fp / 2.0}]
set yV   5.2                    ;# VBN, Metal3, along the replica row
set xr   [expr {0.8 + 0.49 * $Z(rnx) + 2.3}]   ;# resistor and XPS centre (8 um at 10 segments)
set xT   [expr {$xr + 0.49 * $Z(rnx) + 1.5}]   ;# VBN via tower, right of the resistor
set yT   10.0
set xC   [expr {$xT + 3.5 + $Z(cw) / 2.0 + 0.6}]   ;# cap centre: plate 3.5 um right of the tower
set yC   [expr {$yV + 1.3 + $Z(cl) / 2.0 + 0.6}]   ;# plate just above the VBN line
set yVDD [expr {$yC + $Z(cl) / 2.0 + 0.6 + 2.0}]   ;# VDD rail over the cap
set yP   [expr {$yVDD - 1.1 - $Z(wps) / 2.0}]   ;# PMOS row, its diffusion 0.5 um under the N-well tie
set yEt  [expr {$yVDD + 1.5}]   ;# enb, Metal2, over the VDD rail
set xI   [expr {max($xDR + 10.0, $xC + $Z(cw) / 2.0 + 4.0)}]   ;# EN inverter column
set xPD  [expr {$xI + 4.0}]     ;# VBN pull-down
set xEnd [expr {$xPD + 2.0}]

tie p 0 [expr {$yVSS - 0.5}] $xEnd [expr {$yVSS + 0.5}]
rect metal1 0 [expr {$yVDD - 0.5}] $xEnd [expr {$yVDD + 0.5}]
# supply switch first: its gate contacts (enb) set the well's edge and the resistor's place
set S [dev gadring_zbias XPS sg13_lv_pmos $xr $yP 0 [dict merge $mos0 [list w $Z(wps) l $Z(lps) nf $Z(nps) topc 0 botc 1]]]
set yE [py $S G0]               ;# XPS's gate contacts (enb)
set yr [expr {$yE - 2.2 - $Z(rl) / $Z(rnx) / 2.0}]   ;# resistor under XPS, its body tie clear of the well
set xW [expr {$xr + max(7.0, $Z(nps) * ($Z(lps) + 0.38) / 2.0 + 1.5)}]   ;# the well's right edge over XPS
foreach {x1 x2} [list 1.0 $xW [expr {$xI - 1.6}] [expr {$xI + 1.6}]] {
    rect nwell $x1 [expr {$yE - 0.475}] $x2 [expr {$yVDD + 1.0}]
    tie n [expr {$x1 + 0.4}] [expr {$yVDD - 0.5}] [expr {$x2 - 0.4}] [expr {$yVDD + 0.5}]
}

# resistor: segments joined end to end, alternately at the bottom and the top; body tie to VSS
set R [dev gadring_zbias XR rppd $xr $yr 0 [list w $Z(rw) l [expr {$Z(rl) / $Z(rnx)}] nx $Z(rnx) bar 0 vias 0]]
for {set i 0} {$i < $Z(rnx) - 1} {incr i} {
    set e [expr {$i % 2 == 0 ? "R2" : "R1"}]
    set j [expr {$i + 1}]
    wire metal1 0.16 [list [px $R ${e}_$i] [py $R ${e}_$i] [px $R ${e}_$j] [py $R ${e}_$j]]
}
wire metal1 0.16 [list [px $R B] [py $R B] [px $R B] $yVSS]
# EXTBlock (111/0) over the bodies, grown 0.18 um (Rppd.d) and one piece (EXTB.b): Magic's GDS
# leaves it out, so it goes in as the mask hint that its output rules OR into that layer
set last [expr {$Z(rnx) - 1}]
set hl [expr {$Z(rl) / $Z(rnx) / 2.0 + 0.18}]
extblock [expr {[px $R R1_0] - $Z(rw) / 2.0 - 0.18}] [expr {$yr - $hl}] \
         [expr {[px $R R1_$last] + $Z(rw) / 2.0 + 0.18}] [expr {$yr + $hl}]

# replica row: dummies (every terminal on VSS: one Metal1 block down to the rail)
foreach xd [list $xDL $xDR] {
    set D [dev gadring_zbias - sg13_lv_nmos $xd $yN 0 [dict merge $mos0 [list w $Z(wd) l $Z(ld) topc 0 botc 1]]]
    rect metal1 [expr {[px $D D] - 0.13}] $yVSS [expr {[px $D S] + 0.13}] [expr {$yN + $Z(wd) / 2.0 - 0.1}]
}
set X [dev gadring_zbias XD sg13_lv_nmos $xXD $yN 0 [dict merge $mos0 [list w $Z(wd) l $Z(ld) nf $Z(nd) topc 1 botc 0]]]
# diode: gates and drains meet on a Metal1 bar above the gate contacts; sources to VSS. The bar
# runs left to the resistor's last end, where VBN comes down.
set xv  [px $R R1_$last]
set yB  [expr {[py $X G0] + 0.6}]
set xBr [expr {[px $X G[expr {$Z(nd) - 1}]] + 1.0}]
rect metal1 [expr {$xv - 0.15}] [expr {$yB - 0.15}] $xBr [expr {$yB + 0.15}]
for {set f 0} {$f <= $Z(nd)} {incr f} {
    set xf [expr {[px $X D0] + $f * $fp}]
    if {$f % 2 == 0} {
        # drain: up to the bar, merged with the gate contacts beside it (same net)
        wire metal1 0.16 [list $xf [py $X D0] $xf $yB]
        set xa [expr {$f == 0 ? $xf - 0.08 : $xf - 1.0}]
        set xb [expr {$f == $Z(nd) ? $xf + 0.08 : $xf + 1.0}]
        rect metal1 $xa [expr {[py $X G0] - 0.08}] $xb $yB
    } else {
        wire metal1 0.16 [list $xf [py $X D0] $xf $yVSS]
    }
    if {$f < $Z(nd)} {wire metal1 0.16 [list [px $X G$f] [py $X G$f] [px $X G$f] $yB]}
}
# EN inverter, pull-down
set PI [dev gadring_zbias XPI sg13_lv_pmos $xI $yP 270 [dict merge $mos0 [list w $Z(wpi) l $Z(li) topc 0 botc 1]]]
set NI [dev gadring_zbias XNI sg13_lv_nmos $xI $yN 90  [dict merge $mos0 [list w $Z(wni) l $Z(li) topc 1 botc 0]]]
wire metal1 0.16 [list [px $PI S] [py $PI S] [px $PI S] $yVDD]
wire metal1 0.16 [list [px $NI S] [py $NI S] [px $NI S] $yVSS]
wire metal1 0.16 [list [px $PI D] [py $PI D] [px $PI D] [expr {$yN + 1.2}] [px $NI D] [expr {$yN + 1.2}] [px $NI D] [py $NI D]]
set xEN [expr {$xI + 1.3}]
wire metal1 0.2 [list [px $PI G] [py $PI G] $xEN [py $PI G] $xEN [py $NI G] [px $NI G] [py $NI G]]
set PD [dev gadring_zbias XPD sg13_lv_nmos $xPD $yN 90 [dict merge $mos0 [list w $Z(wpd) l $Z(lpd) topc 1 botc 0]]]
wire metal1 0.16 [list [px $PD S] [py $PD S] [px $PD S] $yVSS]
set xPDg [expr {$xPD + 1.2}]
wire metal1 0.2 [list [px $PD G] [py $PD G] $xPDg [py $PD G]]
# supply switch: sources up to VDD, gates on a Metal1 bar (enb), drains down on Metal2 (ntop)
set pps [expr {[px $S S1] - [px $S D0]}]
set yNT [expr {$yE - 0.7}]      ;# ntop, Metal2
for {set f 0} {$f <= $Z(nps)} {incr f} {
    set xf [expr {[px $S D0] + $f * $pps}]
    if {$f % 2 == 0} {
        via 1 $xf [py $S D0]
        rect metal2 [expr {$xf - 0.15}] $yNT [expr {$xf + 0.15}] [py $S D0]
    } else {
        wire metal1 0.16 [list $xf [py $S D0] $xf $yVDD]
    }
}
set xGr [expr {[px $S D0] + $Z(nps) * $pps + 0.8}]
rect metal1 [expr {[px $S G0] - 0.13}] [expr {$yE - 0.08}] $xGr [expr {$yE + 0.08}]
via 1 $xGr $yE
# enb: Metal2 from the gate bar up over the VDD rail, along it to the inverter's output and down
# to the pull-down's gate
wire metal2 0.3 [list $xGr $yE $xGr $yEt $xPDg $yEt $xPDg [py $PD G]]
rect metal2 [expr {[px $PI D] - 0.15}] [expr {$yP - 1.5}] [expr {[px $PI D] + 0.15}] $yEt
via 1 [px $PI D] [expr {$yP - 1.5}]
via 1 $xPDg [py $PD G]
# ntop: XPS drains to the resistor's first end (Via1 on the end contacts: the body tie's Metal1
# runs just beyond them)
set top [py $R R1_0]
via 1 [px $R R1_0] $top
rect metal2 [expr {[px $R R1_0] - 0.15}] [expr {$yNT - 0.15}] [expr {[px $S D0] + $Z(nps) * $pps + 0.15}] [expr {$yNT + 0.15}]
rect metal2 [expr {[px $R R1_0] - 0.15}] $top [expr {[px $R R1_0] + 0.15}] $yNT
# VBN: the resistor's last end down to the diode's bar; Metal3 along the row to the pull-down,
# and to the via tower
via 1 $xv $top
rect metal2 [expr {$xv - 0.15}] [expr {$yB - 0.15}] [expr {$xv + 0.15}] $top
via 1 $xv $yB
via 2 $xv $yV
via 2 $xv $yT
rect metal3 [expr {$xv - 0.15}] [expr {$yV - 0.15}] [expr {[px $PD D] + 0.15}] [expr {$yV + 0.15}]
rect metal3 [expr {$xv - 0.15}] [expr {$yT - 0.15}] $xT [expr {$yT + 0.15}]
wire metal1 0.16 [list [px $PD D] [py $PD D] [px $PD D] $yV]
via 1 [px $PD D] $yV
via 2 [px $PD D] $yV
rect metal2 [expr {[px $PD D] - 0.2}] [expr {$yV - 0.2}] [expr {[px $PD D] + 0.2}] [expr {$yV + 0.2}]
# via tower Metal3 to TopMetal1 at (xT, yT), TopMetal1 strap onto the cap's top plate
tower $xT $yT 0.5 0.5
rect metal6 [expr {$xT - 1.0}] [expr {$yT - 1.0}] [expr {$xC - $Z(cw) / 2.0 + 5.0}] [expr {$yT + 1.0}]
set Cp [dev gadring_zbias XC cap_cmim $xC $yC 0 [list w $Z(cw) l $Z(cl) wmax $Z(cw) lmax $Z(cl)]]   ;# its check caps sides at 30 um unless told
# bottom plate (Metal5) down to the VSS rail through via stacks
set yPl [expr {$yC - $Z(cl) / 2.0 - 0.6}]
foreach dx {-20 0 20} {platetie [expr {$xC + $dx}] $yVSS $yPl}
pin VDD metal1 0.5 $yVDD 1
pin VSS metal1 0.5 $yVSS 2
pin EN  metal1 $xEN [expr {($yP + $yN) / 2.0}] 3
pin VBN metal3 [expr {$xT - 1.0}] $yT 4
finish gadring_zbias
array set ZB [list xXD $xXD fp $fp nd $Z(nd) yV $yV xEN $xEN yEN [expr {($yP + $yN) / 2.0}] \
    yVDD $yVDD xEnd $xEnd]

# ================================================================ gadring_zring
load gadring_zring
set yVSS 0.0
set yN   2.6                    ;# current row
set xDL  7.0
set fp   [expr {2 * (($ZR(lf) / 2.0) + 0.19)}]   ;# finger pitch, L = 10 um
set gD   1.0
set xFa  [expr {$xDL + $fp / 2.0 + $gD + $fp * $ZR(nf) / 2.0}]
set xMN  [expr {$xFa + $fp * $ZR(nf) + $gD}]
set xDR  [expr {$xMN + $fp * $ZR(nf) / 2.0 + $gD + $fp / 2.0}]
set yT0  6.4                    ;# lowest track
# tracks bottom up: the current rows' nets lowest (xa, vbp, yb: the NMOS row's straps end below
# the PMOS row's, so no two meet at one x); the ramp nodes sa and sb short (their caps sit over the
# small rows) and one extra pitch from their neighbours, so that wiring adds little to the ramp caps
set tracks {xa vbp yb EN VSSt sa VDDt g1 l1 l2 c ob pn OUT ra rb sb}
set gapbefore {sa 1 VDDt 1 sb 1}
set y $yT0
foreach n $tracks {
    if {[dict exists $gapbefore $n]} {set y [expr {$y + [dict get $gapbefore $n] * $ZR(trk)}]}
    set ytk($n) $y
    set span($n) {}
    set y [expr {$y + $ZR(trk)}]
}
set yTop [expr {$y - $ZR(trk)}]
set yn   2.4                    ;# small NMOS row
set yp   [expr {$yTop + 2.6}]   ;# small PMOS row
set yBP  [expr {$yTop + 1.0}]   ;# PMOS current row's gate bar (vbp)
set xSN  [expr {$xDR + 9.0}]    ;# small NMOS columns start
set xVt  [expr {$xDR + 5.0}]    ;# VDDt up to the rail
set xSt  [expr {$xDR + 6.5}]    ;# VSSt down to the rail

# a strap: Metal2 from (x, y) to net's track, Via2 there
proc strap {x y net} {
    global ytk span
    set yt $ytk($net)
    rect metal2 [expr {$x - 0.15}] [expr {min($y, $yt) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $yt) + 0.15}]
    via 2 $x $yt
    lappend span($net) $x
}
# a small device in its column from x0 (left edge): D faces the channel, G right; a source on VSS
# or VDD goes straight to its rail, any other source to a strap of its own. Returns the next
# column's left edge.
proc smalldev {nm type w dn gn sn x0} {
    global yn yp mos0 yVSS yVDD
    set x [expr {$x0 + $w / 2.0 + 0.4}]
    if {$type eq "n"} {
        set y $yn
        set P [dev gadring_zring $nm sg13_lv_nmos $x $y 90 [dict merge $mos0 [list w $w l 0.13 topc 1 botc 0]]]
        set dir -1                 ;# away from the channel
    } else {
        set y $yp
        set P [dev gadring_zring $nm sg13_lv_pmos $x $y 270 [dict merge $mos0 [list w $w l 0.13 topc 0 botc 1]]]
        set dir 1
    }
    set gx [expr {[px $P G] + 0.35}]
    set xs [expr {$gx + 0.7}]
    # drain: a Metal1 stub toward the channel (its Via1 pad clear of the gate contact), strap
    set yd [expr {[py $P D] - $dir * 0.5}]
    wire metal1 0.16 [list [px $P D] [py $P D] [px $P D] $yd]
    via 1 [px $P D] $yd
    strap [px $P D] $yd $dn
    # gate: Metal1 out to the right from the contact's centre, as tall as the Via1 pad (no notch)
    rect metal1 [px $P G] [expr {[py $P G] - 0.15}] $gx [expr {[py $P G] + 0.15}]
    via 1 $gx [py $P G]
    strap $gx [py $P G] $gn
    # source: to its rail, or sideways to a strap of its own
    if {$sn eq "VSS" || $sn eq "VDD"} {
        set yr [expr {$sn eq "VSS" ? $yVSS : $yVDD}]
        wire metal1 0.16 [list [px $P S] [py $P S] [px $P S] $yr]
        return [expr {$gx + 0.6}]
    }
    set yj [expr {$y + $dir * 0.9}]
    wire metal1 0.16 [list [px $P S] [py $P S] [px $P S] $yj $xs $yj]
    via 1 $xs $yj
    strap $xs $yj $sn
    return [expr {$xs + 0.6}]
}

# rails, well and ties
set yVDD [expr {$yp + 5.2}]
set xEnd [expr {$xSN + 75.0}]
tie p 0 [expr {$yVSS - 0.5}] $xEnd [expr {$yVSS + 0.5}]
rect nwell 0 [expr {$yBP - 0.8}] $xEnd [expr {$yVDD + 1.0}]
tie n 0.4 [expr {$yVDD - 0.5}] [expr {$xEnd - 0.4}] [expr {$yVDD + 0.5}]

# current row: dummies, XFa (drains xa), XMN (drains vbp); sources down to VSS, gates to the bar
foreach xd [list $xDL $xDR] {
    set D [dev gadring_zring - sg13_lv_nmos $xd $yN 0 [dict merge $mos0 [list w $ZR(wf) l $ZR(lf) topc 0 botc 1]]]
    rect metal1 [expr {[px $D D] - 0.13}] $yVSS [expr {[px $D S] + 0.13}] [expr {$yN + $ZR(wf) / 2.0 - 0.1}]
}
foreach {xc dnet} [list $xFa xa $xMN vbp] {
    set X [dev gadring_zring [dict get {xa XFa vbp XMN} $dnet] sg13_lv_nmos $xc $yN 0 [dict merge $mos0 [list w $ZR(wf) l $ZR(lf) nf $ZR(nf) topc 1 botc 0]]]
    set yB [expr {[py $X G0] + 0.6}]
    for {set f 0} {$f <= $ZR(nf)} {incr f} {
        set xf [expr {[px $X D0] + $f * $fp}]
        if {$f % 2 == 0} {
            via 1 $xf $yN
            strap $xf $yN $dnet
        } else {
            wire metal1 0.16 [list $xf [py $X D0] $xf $yVSS]
        }
        if {$f < $ZR(nf)} {wire metal1 0.16 [list [px $X G$f] [py $X G$f] [px $X G$f] $yB]}
    }
    set zGl($dnet) [px $X G0]
    set zGr($dnet) [px $X G[expr {$ZR(nf) - 1}]]
}
rect metal1 [expr {$zGl(xa) - 0.15}] [expr {$yB - 0.15}] [expr {$zGr(vbp) + 0.15}] [expr {$yB + 0.15}]
set vbnpin [list [expr {$zGl(xa) + 0.2}] $yB]

# PMOS current row: XMP (diode: drains down to the bar) in two halves of two fingers, XMPa and
# XMPb, either side of XHb (drains yb), so that the mirror's two devices share one centroid in x (a
# gradient along the row would otherwise skew the mirror: the gradient run, benches/gradient.tcl);
# sources up to VDD
set fpp  [expr {2 * (($ZR(lp) / 2.0) + 0.19)}]   ;# PMOS finger pitch for placing (wiring reads the pins)
set xPc  4.0
set wPr [expr {$fpp * $ZR(np)}]
set wPh [expr {$fpp * $ZR(np) / 2}]
set xMPa [expr {$xPc + $wPh / 2.0 + 1.0}]
set xHb  [expr {$xMPa + $wPh / 2.0 + 1.5 + $wPr / 2.0}]
set xMPb [expr {$xHb + $wPr / 2.0 + 1.5 + $wPh / 2.0}]
set yPC [expr {$yBP + 0.6 + 0.3 + $ZR(wp) / 2.0 + 0.2}]
set xBl {}
foreach {xc dnet name nf} [list $xMPa vbp XMPa [expr {$ZR(np) / 2}] $xHb yb XHb $ZR(np) $xMPb vbp XMPb [expr {$ZR(np) / 2}]] {
    set P [dev gadring_zring $name sg13_lv_pmos $xc $yPC 0 [dict merge $mos0 [list w $ZR(wp) l $ZR(lp) nf $nf topc 0 botc 1]]]
    set yBP [expr {[py $P G0] - 0.6}]
    set pp  [expr {[px $P S1] - [px $P D0]}]
    for {set f 0} {$f <= $nf} {incr f} {
        set xf [expr {[px $P D0] + $f * $pp}]
        if {$f % 2 == 0} {
            if {$dnet eq "vbp"} {
                # diode: down to the bar, merged with the gate contacts beside it (same net)
                wire metal1 0.16 [list $xf [py $P D0] $xf $yBP]
                set xa [expr {$f == 0 ? $xf - 0.08 : $xf - 1.0}]
                set xb [expr {$f == $nf ? $xf + 0.08 : $xf + 1.0}]
                rect metal1 $xa $yBP $xb [expr {[py $P G0] + 0.08}]
            } else {
                via 1 $xf $yPC
                strap $xf $yPC $dnet
            }
        } else {
            wire metal1 0.16 [list $xf [py $P D0] $xf $yVDD]
        }
        if {$f < $nf} {wire metal1 0.16 [list [px $P G$f] [py $P G$f] [px $P G$f] $yBP]}
    }
    if {$xBl eq ""} {set xBl [expr {[px $P D0] - 0.6}]}
    set xBr [px $P G[expr {$nf - 1}]]
}
rect metal1 [expr {$xBl - 0.15}] [expr {$yBP - 0.15}] [expr {$xBr + 0.15}] [expr {$yBP + 0.15}]
via 1 $xBl $yBP
strap $xBl $yBP vbp

# small devices, one column each in the signal's order (short tracks): {name type w D G S}
set x $xSN
foreach {nm t w d g s} {
    XSa  n 0.5 sa  ob  xa
    XDa  n 0.5 VDDt OUT xa
    XRa  p 1.0 sa  ob  VDD
    XPa  p 0.3 sa  EN  VDD
    XIaN n 1.0 ra  sa  VSS
    XIaP p 2.0 ra  sa  VDD
    XL1N1 n 0.3 pn ra  VSS
    XL1P1 p 1.0 l1 ra  VDD
    XL1P2 p 1.0 pn OUT l1
    XL1N2 n 0.3 pn OUT VSS
    XL2N2 n 0.3 OUT pn VSS
    XL2P2 p 1.0 OUT pn l2
    XL2P1 p 1.0 l2 c   VDD
    XL2N1 n 0.3 OUT c  VSS
    XON  n 0.3 ob  OUT VSS
    XOP  p 0.6 ob  OUT VDD
    XCP2 p 0.3 c   EN  VDD
    XCN2 n 0.5 g1  EN  VSS
    XCN1 n 0.5 c   rb  g1
    XCP1 p 0.3 c   rb  VDD
    XIbP p 2.0 rb  sb  VDD
    XIbN n 1.0 rb  sb  VSS
    XRb  n 0.5 sb  ob  VSS
    XSb  p 1.0 sb  ob  yb
    XDb  p 1.0 VSSt OUT yb
} {
    set x [smalldev $nm $t $w $d $g $s $x]
}
set xR [expr {$x + 1.5}]

# VDDt and VSSt: the drains of XDa and XDb, to their rails
via 1 $xVt $yVDD
strap $xVt $yVDD VDDt
via 1 $xSt $yVSS
strap $xSt $yVSS VSSt

# ramp caps over the channel's two ends: top plate (TopMetal1) to its track through a via tower,
# bottom plate (Metal5) to the VSS rail through via stacks
set yC [expr {($yT0 + $yTop) / 2.0}]
set xCa [expr {$xSN + $ZR(cw) / 2.0 + 4.0}]
foreach {nm net xC} [list XCa sa $xCa XCb sb [expr {$xR - $ZR(cw) / 2.0 - 1.0}]] {
    set xT [expr {$xC - $ZR(cw) / 2.0 - 3.5}]
    set yt $ytk($net)
    tower $xT $yt 0.2 0.15   ;# its Metal3 pad no taller than the track
    # TopMetal1 strap: along the track to the cap's centre line, then onto the plate's centre
    rect metal6 [expr {$xT - 1.0}] [expr {$yt - 1.0}] [expr {$xC + 1.0}] [expr {$yt + 1.0}]
    rect metal6 [expr {$xC - 1.0}] [expr {min($yt, $yC) - 1.0}] [expr {$xC + 1.0}] [expr {max($yt, $yC) + 1.0}]
    lappend span($net) $xT
    set Cp [dev gadring_zring $nm cap_cmim $xC $yC 0 [list w $ZR(cw) l $ZR(cw) wmax $ZR(cw) lmax $ZR(cw)]]
    set yPl [expr {$yC - $ZR(cw) / 2.0 - 0.6}]
    foreach dx {-2.5 2.5} {platetie [expr {$xC + $dx}] $yVSS $yPl}
}

# tracks: Metal3 across each net's taps
foreach n $tracks {
    set y $ytk($n)
    if {$n eq "EN" || $n eq "OUT"} {lappend span($n) $xR}
    set xa [expr {[tcl::mathfunc::min {*}$span($n)] - 0.15}]
    set xb [expr {[tcl::mathfunc::max {*}$span($n)] + 0.15}]
    rect metal3 $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
}
pin VDD metal1 0.6 $yVDD 1
pin VSS metal1 0.6 $yVSS 2
pin EN  metal3 [expr {$xR - 0.1}] $ytk(EN) 3
pin VBN metal1 {*}$vbnpin 4
pin OUT metal3 [expr {$xR - 0.1}] $ytk(OUT) 5
finish gadring_zring

# ================================================================ gadring_core
set xax   [expr {($xFa + $xMN) / 2.0}]      ;# the axis
set dxB   [expr {$xax - $ZB(xXD)}]          ;# gadring_zbias at (dxB, 0.5): y -> y + 0.5
proc zry {y} {expr {-0.5 - $y}}             ;# gadring_zring, flipped at y = -0.5: y -> -0.5 - y
set dxT   $xax                              ;# gadring_tring's origin on the current row's centre
set dyT   [zry $yN]
load gadring_core
getcell gadring_zbias child 0 0 parent ${dxB}um 0.5um
getcell gadring_zring v child 0 0 parent 0um -0.5um
getcell gadring_tring child 0 0 parent ${dxT}um ${dyT}um
# the buffers: the temperature ring's turned left for right, left of its upper row; the ZTC
# ring's right of its columns, IN in line with its OUT track
set tout  [list [expr {[lindex $TR(out) 0] + $dxT}] [expr {[lindex $TR(out) 1] + $dyT}]]
set yHiV  [expr {$dyT + $TR(yHiVss)}]
set xBT   [expr {[lindex $tout 0] - 0.4}]            ;# its right edge (IN side)
set yBT   [expr {$yHiV - $BUF(yVSS)}]
getcell gadring_buf h child 0 0 parent ${xBT}um ${yBT}um
set yzo   [zry $ytk(OUT)]
set xBZ   [expr {$xR + 0.8}]
set yBZ   [expr {$yzo - [lindex $BUF(in) 1]}]
getcell gadring_buf child 0 0 parent ${xBZ}um ${yBZ}um
# Via1 to Via3 on one point, Metal2 and Metal3 pads of 0.4 um (their minimum area, 0.144 um2)
proc stack3 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    foreach n {1 2 3} {rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
    foreach m {metal2 metal3} {rect $m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
}
# VDD: the bias's rail (top) and the ZTC ring's (its bottom) joined by a strap left of the cells;
# the temperature ring's lower VDD rail down to the ZTC ring's by two Metal1 straps (the upper row
# takes VDD through the ring's own Metal4 link)
set yBV [expr {$ZB(yVDD) + 0.5}]
set yRV [zry $yVDD]
set xs  -2.5
wire metal1 1.0 [list [expr {$dxB + 0.5}] $yBV $xs $yBV $xs $yRV 0.5 $yRV]
foreach dx {-5.0 5.0} {
    rect metal1 [expr {$dxT + $dx - 0.5}] [expr {$dyT + $TR(yLoVdd)}] [expr {$dxT + $dx + 0.5}] $yRV
}
# VSS: both rows' VSS rails to the shared rail by one Metal2 strap left of the ring's stages, with a
# Via1 on each rail (the ZTC ring's half and the bias's half of the shared rail)
set xg  [expr {$dxT - 7.5}]
set ygs [list [expr {$dyT + $TR(yLoVss)}] [zry 0.0] 0.5 [expr {$dyT + $TR(yHiVss)}]]
foreach y $ygs {via 1 $xg $y}
rect metal2 [expr {$xg - 0.15}] [expr {[lindex $ygs 0] - 0.15}] [expr {$xg + 0.15}] [expr {[lindex $ygs end] + 0.15}]
# the temperature ring's OUT to its buffer's IN: Metal2 down the gap between buffer and ring
set xin [expr {$xBT - [lindex $BUF(in) 0]}]
set yin [expr {$yBT + [lindex $BUF(in) 1]}]
set xj  [expr {$xBT + 0.1}]
rect metal2 [expr {$xin - 0.15}] [expr {$yin - 0.15}] [expr {$xj + 0.15}] [expr {$yin + 0.15}]
rect metal2 [expr {$xj - 0.15}] [expr {$yin - 0.15}] [expr {$xj + 0.15}] [expr {[lindex $tout 1] + 0.15}]
rect metal2 [expr {$xj - 0.15}] [expr {[lindex $tout 1] - 0.15}] [expr {[lindex $tout 0] + 0.3}] [expr {[lindex $tout 1] + 0.15}]
# its rails: VSS joined to the row's rail in line; VDD up a Metal1 strap left of the row to the
# row's VDD rail
rect metal1 [expr {$xBT - 0.2}] [expr {$yHiV - 0.5}] [expr {[lindex $tout 0] + 0.5}] [expr {$yHiV + 0.5}]
set yBTV [expr {$yBT + $BUF(yVDD)}]
set yHiD [expr {$dyT + $TR(yHiVdd)}]
set xv1  [expr {$xBT - 1.5}]
rect metal1 [expr {$xv1 - 0.5}] $yBTV [expr {$xv1 + 0.5}] [expr {$yHiD + 0.5}]
rect metal1 [expr {$xv1 - 0.5}] [expr {$yHiD - 0.5}] [expr {[lindex $tout 0] + 0.5}] [expr {$yHiD + 0.5}]
# the ZTC ring's OUT track (Metal3) on to a Via2 on its buffer's IN
set xzi [expr {$xBZ + [lindex $BUF(in) 0]}]
rect metal3 [expr {$xR - 0.25}] [expr {$yzo - 0.15}] [expr {$xzi + 0.15}] [expr {$yzo + 0.15}]
rect via2 [expr {$xzi - 0.1}] [expr {$yzo - 0.1}] [expr {$xzi + 0.1}] [expr {$yzo + 0.1}]
# its rails: VSS right and up to the ZTC ring's VSS rail on Metal1; VDD from a Via1 on its rail
# right and down to the ZTC ring's VDD rail on Metal2, across the VSS strap
set xbr  [expr {$xBZ + $BUF(w)}]
set yBZS [expr {$yBZ + $BUF(yVSS)}]
set yBZV [expr {$yBZ + $BUF(yVDD)}]
set xs1  [expr {$xbr + 1.0}]
rect metal1 [expr {$xbr - 0.5}] [expr {$yBZS - 0.5}] [expr {$xs1 + 0.5}] [expr {$yBZS + 0.5}]
rect metal1 [expr {$xs1 - 0.5}] [expr {$yBZS - 0.5}] [expr {$xs1 + 0.5}] [zry 0.0]
set xs2  [expr {$xbr + 3.0}]
via 1 [expr {$xbr - 0.6}] $yBZV
via 1 $xs2 $yRV
rect metal2 [expr {$xbr - 0.75}] [expr {$yBZV - 0.15}] [expr {$xs2 + 0.15}] [expr {$yBZV + 0.15}]
rect metal2 [expr {$xs2 - 0.15}] [expr {$yRV - 0.15}] [expr {$xs2 + 0.15}] [expr {$yBZV + 0.15}]
# EN_Z: from the bias's EN (Metal1, its inverter's gate strap) up to Metal4, along over the empty
# space right of the bias, and down over the ZTC ring's right end onto its EN track
set xe  [expr {$dxB + $ZB(xEN)}]
set ye  [expr {$ZB(yEN) + 0.5}]
set x4  [expr {$xR - 0.4}]
set y4  [zry $ytk(EN)]
stack3 $xe $ye
wire metal4 0.3 [list $xe $ye $x4 $ye $x4 $y4]
rect via3 [expr {$x4 - 0.1}] [expr {$y4 - 0.1}] [expr {$x4 + 0.1}] [expr {$y4 + 0.1}]
# VBN: Metal2 from the bias's VBN line (Metal3, over its replica row) down to the feet's gate bar,
# at XFa's fifth finger (a source: its strap runs down to VSS, on Metal1)
set xv  [expr {$xFa + 2 * $fp}]
set yvb [zry $yB]
set yvt [expr {$ZB(yV) + 0.5}]
via 1 $xv $yvb
via 2 $xv $yvt
rect metal2 [expr {$xv - 0.15}] [expr {$yvb - 0.15}] [expr {$xv + 0.15}] [expr {$yvt + 0.15}]
# ports, labelled on short stubs of the cells' own metal
set en $TR(en)
set ten [list [expr {[lindex $en 0] + $dxT}] [expr {[lindex $en 1] + $dyT}]]
rect metal1 [expr {[lindex $ten 0] - 0.1}] [expr {[lindex $ten 1] - 0.1}] [expr {[lindex $ten 0] + 0.1}] [expr {[lindex $ten 1] + 0.1}]
rect metal2 [expr {[lindex $tout 0] + 0.05}] [expr {[lindex $tout 1] - 0.15}] [expr {[lindex $tout 0] + 0.35}] [expr {[lindex $tout 1] + 0.15}]
set tclk [list [expr {$xBT - [lindex $BUF(out) 0]}] [expr {$yBT + [lindex $BUF(out) 1]}]]
set zclk [list [expr {$xBZ + [lindex $BUF(out) 0]}] [expr {$yBZ + [lindex $BUF(out) 1]}]]
pin VDD   metal1 $xs 0.0 1
pin VSS   metal1 [expr {$xEnd - 0.5}] [zry 0.0] 2
pin EN_T  metal1 {*}$ten 3
pin EN_Z  metal4 [expr {$xe + 1.0}] $ye 4
pin T_CLK metal2 {*}$tclk 5
pin Z_CLK metal2 {*}$zclk 6
pin T_OSC metal2 [expr {[lindex $tout 0] + 0.2}] [lindex $tout 1] 7
pin Z_OSC metal3 [expr {$xR - 0.1}] $yzo 8
pin VBN   metal2 $xv 0.0 9
finish gadring_core

# devices.txt: each leaf device's place in the core and its area
set place [dict create xb [list gadring_zbias $dxB 0.5 1 1] xz [list gadring_zring 0.0 -0.5 1 -1] \
               xt [list gadring_tring $dxT $dyT 1 1] xbt [list gadring_buf $xBT $yBT -1 1] \
               xbz [list gadring_buf $xBZ $yBZ 1 1]]
set f [open devices.txt w]
puts $f "# written by layout/core.tcl: core_instance cell device type x_um y_um area_um2 (core coordinates)"
dict for {inst tr} $place {
    lassign $tr cell ox oy sx sy
    foreach d $DEVS($cell) {
        lassign $d name type x y area
        puts $f [format "%s %s %s %s %.3f %.3f %.4f" $inst $cell $name $type [expr {$ox + $sx * $x}] [expr {$oy + $sy * $y}] $area]
    }
}
close $f

quit -noprompt
