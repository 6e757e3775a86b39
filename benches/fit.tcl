source [file join [file dirname [file normalize [info script]]] bench.tcl]
package require math::linearalgebra

namespace eval fit {
    variable SCRIPT [file normalize [info script]]
    variable PDK [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.tech ngspice]
    variable CELLS {gadring_core}   ;# signoff/gadring.toml's library: the drawn core
    # relative sigma of f_Z over mismatch at typical, 27 C: the first cut's 10 seeds; the present
    # ring gives 0.0079 (zring_temp, 10 seeds, README), and the larger is kept
    variable ZRING_SIGMA 0.0086
    variable N_FLOOR 256          ;# counts under these end a conversion in timeout (DR7)
    variable S_FLOOR 512          ;# both z_clk edges: the same 16 MHz dead-ring threshold as 256 cycles
    variable TYP_TEMPS {-20.0 0.0 27.0 50.0 80.0 105.0}
    # the supply points of every process point: seven supplies in 40 mV steps at -20, 27 and 105 C
    variable SUPPLY_STEPS {1.08 1.12 1.16 1.2 1.24 1.28 1.32}
    variable SUPPLY_TEMPS {-20.0 27.0 105.0}
    variable SLOW_POINTS {{-20.0 1.05} {105.0 1.05}}
    variable CORNERS {
        typ  {mos mos_tt res res_typ cap cap_typ hbt hbt_typ}
        slow {mos mos_ss res res_wcs cap cap_wcs hbt hbt_wcs}
        fast {mos mos_ff res res_bcs cap cap_bcs hbt hbt_bcs}
    }
    # the one-factor process points of the process gain's fit (typ is the first), as in
    # signoff/process.toml
    variable PROCESS_POINTS {
        tt              {mos mos_tt res res_typ cap cap_typ hbt hbt_typ}
        ss              {mos mos_ss res res_typ cap cap_typ hbt hbt_typ}
        ff              {mos mos_ff res res_typ cap cap_typ hbt hbt_typ}
        tt_passives_wcs {mos mos_tt res res_wcs cap cap_wcs hbt hbt_typ}
        tt_passives_bcs {mos mos_tt res res_bcs cap cap_bcs hbt hbt_typ}
    }
    variable PROCESS_TEMPS {-20.0 105.0}
    # the rows' slow and fast devices and passives at the same points: checks, never fitted
    # (--study only)
    variable CHECK_POINTS {
        ss_wcs          {mos mos_ss res res_wcs cap cap_wcs hbt hbt_wcs}
        ff_bcs          {mos mos_ff res res_bcs cap cap_bcs hbt hbt_bcs}
    }
    variable DRAWN {}
    variable NO_H [expr {[info exists ::env(FIT_NO_H)] ? $::env(FIT_NO_H) : 0}]
    variable S_NOM_STUDY 1471
    variable LAM_MEASURED [expr {[info exists ::env(FIT_LAM_MEASURED)] ? $::env(FIT_LAM_MEASURED) : 1}]
    # the supply study's candidate laws (doc/supply.md): label {curvature base terms}; curvature nom,
    # Q (S - S_NOM)^2 with Q fitted at typical, 27 C, as before this study, or rel, 2 k (S - S27)^2 / S27
    variable STUDY_LAWS {
        today          {nom x_n {}}
        carried        {nom x_a {}}
        review_u       {nom x_n {{$x * $u} {$x * $u * $u} {$x * $x * $u}}}
        review_w       {nom x_n {{$x * $w} {$x * $w * $w} {$x * $x * $w}}}
        expected_e     {nom x_e {{$x * $e / ($L * $L)} {$x * $x * $e / ($L * $L)} {$x * $e * $e / ($L * $L * $L)}}}
        rel            {rel x_n {}}
        rel_review_u   {rel x_n {{$x * $u} {$x * $u * $u} {$x * $x * $u}}}
        rel_u_L2       {rel x_n {{$x * $u / ($L * $L)} {$x * $x * $u / ($L * $L)} {$x * $u * $un / ($L * $L)}}}
        rel_lam_codes  {rel x_n {{$x * $u * $Lam} {$x * $u} {$x * $u * $Lam * ($x + 2.8743 * $un)}}}
        rel_lam_L      {rel x_n {{$x * $u / ($L * $L)} {$x * $u} {$x * $u / ($L * $L) * ($x + 2.8743 * $un)}}}
    }
}

# The cells drawn and extracted for signoff (a layout in signoff/gadring.toml), extracted afresh
# into build/extracted/CELL.spice.
proc fit::drawn_cells {} {
    set drawn {}
    set in_cell 0
    foreach line [split [gb::slurp [file join $gb::ROOT signoff gadring.toml]] \n] {
        if {[regexp {^\[\[?(\w+)} $line -> section]} { set in_cell [expr {$line eq "\[\[cell\]\]"}]; set name ""; continue }
        if {$in_cell && [regexp {^name\s*=\s*"(\w+)"} $line -> name]} continue
        if {$in_cell && [regexp {^layout\s*=} $line] && $name ne ""} { lappend drawn $name }
    }
    if {$drawn ne ""} {
        set here [pwd]
        cd $gb::ROOT
        set failed [catch {exec signoff extract signoff/gadring.toml {*}$drawn 2>@1} message]
        cd $here
        foreach c $drawn {
            if {![file exists [file join $gb::ROOT build extracted $c.spice]]} { set failed 1 }
        }
        if {$failed} {
            puts stderr "fit: extraction of [join $drawn {, }] failed (run `make core` first): [string range $message end-400 end]"
            exit 1
        }
    }
    return $drawn
}

proc fit::cell_netlist {cell} {
    variable DRAWN
    if {$cell in $DRAWN} { return [file join $gb::ROOT build extracted $cell.spice] }
    return [file join $gb::ROOT spice $cell.spice]
}

# A header and netlist like signoff's, for one corner (sections: a dict mos res cap hbt), in a
# folder of its own; returns the bench environment.
proc fit::setup {folder name sections} {
    variable PDK
    variable CELLS
    file mkdir $folder
    set models [file join $PDK models]
    set header [list "* fit $name" \
        ".lib $models/cornerMOSlv.lib [dict get $sections mos]" \
        ".lib $models/cornerMOShv.lib [dict get $sections mos]" \
        ".lib $models/cornerRES.lib [dict get $sections res]" \
        ".lib $models/cornerCAP.lib [dict get $sections cap]" \
        ".lib $models/cornerHBT.lib [dict get $sections hbt]" \
        ".lib $models/cornerDIO.lib dio_tt" \
        ".option seed=1" ".temp 27" ".param vdd=1.2"]
    gb::spit [file join $folder header.spice] [join $header \n]\n
    set cells ""
    foreach cell $CELLS { append cells [gb::slurp [fit::cell_netlist $cell]] \n }
    gb::spit [file join $folder cells.spice] $cells
    set init {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    foreach path [lsort [glob [file join $PDK osdi *.osdi]]] { lappend init "osdi $path" }
    gb::spit [file join $folder .spiceinit] [join $init \n]\n
    return [dict create header [file join $folder header.spice] netlist [file join $folder cells.spice] \
                dir $folder corner $name]
}

# Runs points {name sections temp vdd w_z} in child tclsh processes, at most jobs at once, each
# in build/DIR/NAME_T_V; returns a dict "name temp vdd" -> point (the child's failure stops the run,
# or with keep_going, gives the point as {failed MESSAGE}).
proc fit::points {dir points jobs {keep_going 0} {log ""}} {
    variable DRAWN
    variable SCRIPT
    set results [dict create]
    set queue $points
    set running {}
    while {$queue ne "" || $running ne ""} {
        while {$queue ne "" && [llength $running] < $jobs} {
            set queue [lassign $queue pt]
            lassign $pt name sections temp vdd w_z
            set folder [file join $gb::ROOT build $dir [string map {- m} [format "%s_%s_%.2f" $name [format %g $temp] $vdd]]]
            set chan [open [list |[info nameofexecutable] $SCRIPT --point $folder $name $sections $temp $vdd $w_z {*}$DRAWN 2>@1] r]
            lappend running [list $chan "$name $temp $vdd"]
        }
        # wait for the oldest
        set running [lassign $running job]
        lassign $job chan key
        set text [read $chan]
        # the point's dict, or its error, is its last line but the processor time that gb::main
        # prints after it
        set last [lindex [lsearch -all -inline -not -regexp [split [string trim $text] \n] {^core_s = }] end]
        if {[catch {close $chan} message]} {
            if {!$keep_going} { puts stderr "fit: point $key failed: $text"; exit 1 }
            dict set results $key [list failed [string trim $last]]
            continue
        }
        dict set results $key $last
        if {$log ne ""} {
            set f [open $log a]
            puts $f [list $key $last]
            close $f
        }
    }
    return $results
}

# The child: one point, printed as a dict on its last line.
if {[lindex $argv 0] eq "--point"} {
    lassign $argv - folder name sections temp vdd w_z
    set fit::DRAWN [lrange $argv 7 end]
    set gb::ACCEPT_UNSETTLED 1
    gb::main {
        set run [fit::setup $folder $name $sections]
        puts [gb::measure $run $temp $vdd [dict create W_Z $w_z] fit]
    }
    exit 0
}

# Least squares: the coefficients of the columns of rows against values.
proc fit::lstsq {rows values} {
    if {[llength [lindex $rows 0]] == 1} {
        # one column: math::linearalgebra takes a one-column matrix for a vector
        set num 0.0
        set den 0.0
        foreach r $rows v $values { set num [expr {$num + $r * $v}]; set den [expr {$den + $r * $r}] }
        return [list [expr {$num / $den}]]
    }
    return [math::linearalgebra::leastSquaresSVD $rows $values]
}

# The candidate laws of the process gain on the study's points {name p_t p_z needed}, each fitted by
# least squares on them, with its largest residual (given / needed - 1): for doc/process.md.
proc fit::candidates {study} {
    set laws {
        "1 + a p_t"                       {{pt pz} {list $pt}}
        "1 + a p_z"                       {{pt pz} {list $pz}}
        "1 + a p_t + b p_t^2"             {{pt pz} {list $pt [expr {$pt * $pt}]}}
        "1 + a p_t + b p_z"               {{pt pz} {list $pt $pz}}
        "1 / (1 + c p_t + d p_z)"         {{pt pz} {list $pt $pz}}
        "1 + a p_t + b p_t^2 + c p_z"     {{pt pz} {list $pt [expr {$pt * $pt}] $pz}}
    }
    foreach {law terms} $laws {
        set inverse [string match "1 / *" $law]
        set rows [lmap r $study { apply $terms [lindex $r 1] [lindex $r 2] }]
        set rhs [lmap r $study { expr {$inverse ? 1.0 / [lindex $r 3] - 1.0 : [lindex $r 3] - 1.0} }]
        set coef [fit::lstsq $rows $rhs]
        set worst 0.0
        set each {}
        foreach r $study row $rows {
            set v [math::linearalgebra::dotproduct $row $coef]
            set given [expr {$inverse ? 1.0 / (1.0 + $v) : 1.0 + $v}]
            set res [expr {100.0 * ($given / [lindex $r 3] - 1.0)}]
            lappend each [format "%s %+.2f" [lindex $r 0] $res]
            set worst [expr {max($worst, abs($res))}]
        }
        puts [format "  candidate %-28s coefficients %-32s largest residual %.2f %% (%s)" $law \
                  [join [lmap c $coef { format %.4f $c }] " "] $worst [join $each ", "]]
    }
}

# The points of a fit (or, with study, of the supply study too): {name sections temp vdd} each.
# Every process point: 27 C at the trim supplies and the seven supply steps, -20 and 105 C at the
# seven steps; typical also at the map's temperatures (1.2 V).
proc fit::point_list {study} {
    variable TYP_TEMPS
    variable PROCESS_POINTS
    variable CHECK_POINTS
    variable SUPPLY_STEPS
    variable SUPPLY_TEMPS
    set list {}
    set sets $PROCESS_POINTS
    if {$study} { set sets [dict merge $sets $CHECK_POINTS] }
    dict for {name sections} $sets {
        foreach t $SUPPLY_TEMPS {
            set steps $SUPPLY_STEPS
            if {$t == $gb::T_TRIM} { set steps [lsort -real -unique [concat $steps $gb::V_TRIM $gb::V_OFFSET]] }
            foreach v $steps { lappend list [list $name $sections $t $v] }
        }
    }
    foreach t $TYP_TEMPS {
        if {$t ni $SUPPLY_TEMPS} { lappend list [list tt [dict get $PROCESS_POINTS tt] $t 1.2] }
    }
    return $list
}

# Simulates the fit's points (W_Z's first: the others count in its window) into build/fit/, or,
# with reuse, takes those of a file that an earlier run wrote (build/fit/points.txt: a line
# "name temp vdd" {point} each) and simulates only what it lacks. Returns {w_z f_z_min points}.
proc fit::collect {jobs study reuse} {
    variable CORNERS
    variable SLOW_POINTS
    variable ZRING_SIGMA
    set known [dict create]
    if {$reuse ne ""} {
        foreach line [split [gb::slurp $reuse] \n] {
            if {[string trim $line] eq ""} continue
            dict set known [lindex $line 0] [lindex $line 1]
        }
    } else {
        file delete -force [file join $gb::ROOT build fit]
    }
    file mkdir [file join $gb::ROOT build fit]
    # W_Z from the slowest point (DR1). W_Z = 1 gives the period itself in window_us.
    set todo {}
    foreach pt $SLOW_POINTS {
        if {![dict exists $known "slow [lindex $pt 0] [lindex $pt 1]"]} { lappend todo [list slow [dict get $CORNERS slow] {*}$pt 1] }
    }
    set known [dict merge $known [fit::points fit $todo $jobs]]
    set f_z_min [expr {[tcl::mathfunc::min {*}[lmap pt $SLOW_POINTS { dict get $known "slow [lindex $pt 0] [lindex $pt 1]" f_z_mhz }]] * 1e6}]
    set w_z [expr {int(floor($gb::WINDOW_MAX_US * 1e-6 * $f_z_min * (1 - 3 * $ZRING_SIGMA)))}]
    puts [format "slowest f_Z = %.3f MHz -> W_Z = %d" [expr {$f_z_min / 1e6}] $w_z]
    set todo {}
    foreach pt [fit::point_list $study] {
        lassign $pt name sections t v
        set key "$name $t $v"
        if {[dict exists $known $key] && round([dict get $known $key window_us] / ([dict get $known $key t_z] * 1e6)) == $w_z} continue
        lappend todo [list $name $sections $t $v $w_z]
    }
    puts "fit: [llength $todo] points to simulate"
    set log [expr {[info exists ::env(FIT_POINTS)] ? $::env(FIT_POINTS) : [file join $gb::ROOT build fit points.txt]}]
    set f [open $log w]
    dict for {key pt} $known { puts $f [list $key $pt] }
    close $f
    set known [dict merge $known [fit::points fit $todo $jobs 0 $log]]
    dict for {key pt} $known {
        if {[dict get $pt settle_ppm] > $gb::SETTLE_TOL * 1e6} {
            puts [format "fit: point %s taken unsettled: its windows differ by %.1f ppm" $key [dict get $pt settle_ppm]]
        }
    }
    return [list $w_z $f_z_min $known]
}

# ---- the reading against the supply: laws of the correction in x and the supply code

# What a law sees at one point of a process point, from the counts (unfloored) and the production
# pins: x_n = (C27 - D) / N as today; x_a = (C27 - D) / (N27 - (C27 - D)), N carried to the trim's
# supply code through D (N + k (S - S27) + Q (S - S_NOM)^2 - Q (S27 - S_NOM)^2); u = S / S27 - 1;
# lu = ln(S / S27); L = L27, the ZTC ring's supply law at the trim, ln(S(1.26) / S(1.14)) / 0.12 V
# from the production conversions (the fourth stored value); w = lu / L; l = L / L_NOM - 1;
# r = -k S27 / N27; the process codes p_t, p_z. fit::expected adds e, x_e and Lp.
proc fit::context {pt trims p l27 l_nom} {
    set k [expr {[dict get $trims trim_slope] / 4096.0}]
    set c27 [expr {[dict get $trims trim_offset] / 64.0}]
    set s27 [dict get $trims trim_code_s]
    if {[dict exists $trims crel]} {
        # the curvature relative to the die's own slope and code: Q = crel k / S27 about S27
        set q [expr {[dict get $trims crel] * $k / $s27}]
        set s_nom $s27
    } else {
        set q [expr {[dict get $p Q_Q] / 2.0 ** 20}]
        set s_nom [dict get $p S_NOM]
    }
    set n [dict get $pt n_real]
    set s [dict get $pt s_real]
    set num [expr {$c27 - ($n + $k * $s + $q * ($s - $s_nom) ** 2)}]
    set n27 [expr {$c27 - $k * $s27 - $q * ($s27 - $s_nom) ** 2}]
    set codes [dict create p_t [expr {$n27 * $s27 / (double([dict get $p N_NOM]) * [dict get $p S_NOM]) - 1.0}] \
                   p_z [expr {double($s27) / [dict get $p S_NOM] - 1.0}]]
    set y [expr {-($k * ($s - $s27) + $q * (($s - $s_nom) ** 2 - ($s27 - $s_nom) ** 2)) / $n}]
    return [dict create x_n [expr {$num / $n}] x_a [expr {$num / ($n27 - $num)}] num $num n27 $n27 y $y \
                k $k q $q s $s s27 $s27 s_nom $s_nom \
                u [expr {$s / double($s27) - 1.0}] lu [expr {log($s / double($s27))}] \
                w [expr {log($s / double($s27)) / $l27}] L $l27 \
                l [expr {$l27 / $l_nom - 1.0}] r [expr {-$k * $s27 / $n27}] \
                p_t [dict get $codes p_t] p_z [dict get $codes p_z] temp [dict get $pt temp] vdd [dict get $pt vdd]]
}

# The points of every process point in pts (a dict "name temp vdd" -> point) as contexts, with
# each process point's production trims (27 C: slope from 1.14 and 1.26 V, offset and register at
# 1.2 V): a dict name -> {trims contexts}, contexts a dict "temp vdd" -> context.
proc fit::contexts {pts names p {crel ""}} {
    set l_nom {}
    set out [dict create]
    foreach name $names {
        set at [dict create]
        foreach v [concat $gb::V_TRIM $gb::V_OFFSET] { dict set at $v [dict get $pts "$name 27.0 $v"] }
        if {$crel eq ""} {
            set trims [fit::derive_trims_nom [dict get $at 1.14] [dict get $at 1.26] [dict get $at 1.2] $p]
        } else {
            set trims [fit::derive_trims_rel [dict get $at 1.14] [dict get $at 1.26] [dict get $at 1.2] $crel]
        }
        set l27 [expr {log(double([dict get $at 1.26 s]) / [dict get $at 1.14 s]) / ([lindex $gb::V_TRIM 1] - [lindex $gb::V_TRIM 0])}]
        if {$l_nom eq ""} { set l_nom $l27 }
        set ctx [dict create]
        dict for {key pt} $pts {
            lassign $key pname t v
            if {$pname ne $name} continue
            dict set ctx "$t $v" [fit::context $pt $trims $p $l27 $l_nom]
        }
        dict set out $name [dict create trims $trims ctx $ctx l27 $l27]
    }
    if {$crel ne ""} {
        # p_t from each die's own N27 (no Q term at S27), against typical's (the first name's)
        set c [dict get $out [lindex $names 0] ctx "27.0 1.2"]
        set ns_nom [expr {[dict get $c n27] * [dict get $c s27]}]
        dict for {name set} $out {
            dict for {key c} [dict get $set ctx] {
                dict set c p_t [expr {[dict get $c n27] * [dict get $c s27] / $ns_nom - 1.0}]
                dict set out $name ctx $key $c
            }
        }
    }
    return $out
}

# Production trims with the curvature relative to the die's own slope and code (D = N + k S +
# crel k (S - S27)^2 / S27): k so that D(1.14) = D(1.26), C27 = D(1.2) = N27 + k S27, pins quantised.
proc fit::derive_trims_rel {low high mid crel} {
    set s27 [dict get $mid s]
    set f [expr {double($crel) / $s27}]
    set ls [dict get $low s]
    set hs [dict get $high s]
    set k [expr {-([dict get $high n] - [dict get $low n]) / (($hs - $ls) + $f * (($hs - $s27) ** 2 - ($ls - $s27) ** 2))}]
    set slope [gb::round_even [expr {$k * 4096}]]
    set offset [gb::round_even [expr {([dict get $mid n] + $slope / 4096.0 * $s27) * 64}]]
    return [dict create trim_offset $offset trim_slope $slope trim_code_s $s27 k $k crel $crel]
}

# The production trims of the law before the supply study: D = N + k S + Q (S - S_NOM)^2 with Q
# fixed, k so that D(1.14) = D(1.26), C27 = D(1.2) with the RTL's shifts of that law.
proc fit::derive_trims_nom {low high mid p} {
    set q [expr {[dict get $p Q_Q] / 2.0 ** 20}]
    set s_nom [dict get $p S_NOM]
    set ls [dict get $low s]
    set hs [dict get $high s]
    set k [expr {-(([dict get $high n] - [dict get $low n]) + $q * (($hs - $s_nom) ** 2 - ($ls - $s_nom) ** 2)) / double($hs - $ls)}]
    set slope [gb::clamp_signed [gb::round_even [expr {$k * 4096}]] 16]
    set ds [expr {[dict get $mid s] - $s_nom}]
    set offset [expr {([dict get $mid n] << 6) + (($slope * [dict get $mid s]) >> 6) + (([dict get $p Q_Q] * $ds * $ds) >> 14)}]
    return [dict create trim_offset $offset trim_slope $slope trim_code_s [dict get $mid s] k $k]
}

# crel on the fitted points' 27 C supplies: each die's own best curvature about its code, Q S27 / k
# (D flat by least squares over its supplies), averaged.
proc fit::fit_crel {pts fitted} {
    set all {}
    foreach name $fitted {
        set s27 [dict get $pts "$name 27.0 1.2" s_real]
        set rows {}
        set rhs {}
        dict for {key pt} $pts {
            lassign $key pname t v
            if {$pname ne $name || $t != 27.0} continue
            set s [dict get $pt s_real]
            lappend rows [list $s [expr {($s - $s27) ** 2}] 1.0]
            lappend rhs [expr {-[dict get $pt n_real]}]
        }
        lassign [fit::lstsq $rows $rhs] k q
        lappend all [expr {$q * $s27 / $k}]
    }
    set sum 0.0
    foreach c $all { set sum [expr {$sum + $c}] }
    return [expr {$sum / [llength $all]}]
}

# The supply code expected at the present temperature: the ZTC ring's own drift at 1.2 V,
# ln(S / S27) = x (t0 + t1 p_t + t2 p_z) + x^2 (t3 + t4 p_t), x = x_n, least squares on the fitted
# points' -20 and 105 C; and the ZTC ring's law at the trim from the process codes, Lp = L_NOM (1 +
# a p_t + b p_t^2 + c p_z), least squares on the fitted points. Adds to every context e = lu less
# the drift, x_e (x_a with N carried to the expected code) and Lp; returns {tau lp}.
proc fit::expected {setsvar fitted} {
    upvar $setsvar sets
    set lamrhs {}
    set rows {}
    set rhs {}
    set lrows {}
    set lrhs {}
    foreach name $fitted {
        foreach t $fit::PROCESS_TEMPS {
            set c [dict get $sets $name ctx "$t 1.2"]
            set x [dict get $c x_n]
            lappend rows [list $x [expr {$x * [dict get $c p_t]}] [expr {$x * [dict get $c p_z]}] [expr {$x * $x}] [expr {$x * $x * [dict get $c p_t]}]]
            lappend rhs [dict get $c lu]
        }
        set c [dict get $sets $name ctx "27.0 1.2"]
        lappend lrows [list 1.0 [dict get $c p_t] [expr {[dict get $c p_t] ** 2}] [dict get $c p_z]]
        lappend lrhs [dict get $sets $name l27]
        lappend lamrhs [expr {1.0 / [dict get $sets $name l27] ** 2}]
    }
    set tau [fit::lstsq $rows $rhs]
    set lp [fit::lstsq $lrows $lrhs]
    set lam [fit::lstsq $lrows $lamrhs]
    lassign $tau t0 t1 t2 t3 t4
    lassign $lp l0 l1 l2 l3
    dict for {name set} $sets {
        dict for {key c} [dict get $set ctx] {
            set x [dict get $c x_n]
            set pt_ [dict get $c p_t]
            set drift [expr {$x * ($t0 + $t1 * $pt_ + $t2 * [dict get $c p_z]) + $x * $x * ($t3 + $t4 * $pt_)}]
            dict set c e [expr {[dict get $c lu] - $drift}]
            set s_exp [expr {[dict get $c s27] * exp($drift)}]
            set q [dict get $c q]
            set den [expr {[dict get $c n27] - [dict get $c num] + [dict get $c k] * ([dict get $c s27] - $s_exp) \
                               + $q * (([dict get $c s27] - [dict get $c s_nom]) ** 2 - ($s_exp - [dict get $c s_nom]) ** 2)}]
            dict set c x_e [expr {[dict get $c num] / $den}]
            dict set c Lp [expr {$l0 + $l1 * $pt_ + $l2 * $pt_ * $pt_ + $l3 * [dict get $c p_z]}]
            lassign $lam m0 m1 m2 m3
            dict set c Lam [expr {$m0 + $m1 * $pt_ + $m2 * $pt_ * $pt_ + $m3 * [dict get $c p_z]}]
            dict set c un [expr {([dict get $c s] - [dict get $c s27]) / double($fit::S_NOM_STUDY)}]
            dict set sets $name ctx $key $c
        }
    }
    puts [format "supply study: 1 / L27^2 from the codes, Lam = %s (1, p_t, p_t^2, p_z)" [join [lmap c $lam { format %+.4f $c }] " "]]
    return [list $tau $lp]
}

# A law: {base terms}: base x_n or x_a; terms, a list of expressions in the context's names
# ($x the base, $u, $w, $l, $r, $p_t, $p_z); x' = x + sum of c_i term_i, the c_i fitted.
proc fit::term_values {terms c} {
    set vals {}
    foreach term $terms {
        lappend vals [dict with c { expr $term }]
    }
    return $vals
}

proc fit::x_base {law c} {
    return [dict get $c [lindex $law 0]]
}

# The law's constants on the process points named in fitted: least squares of x' against the base
# x at 1.2 V of the same point and temperature, over the seven supplies at -20, 27 and 105 C.
proc fit::law_constants {law sets fitted} {
    lassign $law base terms
    if {$terms eq ""} { return {} }
    set rows {}
    set rhs {}
    foreach name $fitted {
        set ctx [dict get $sets $name ctx]
        foreach t $fit::SUPPLY_TEMPS {
            # each supply against 1.2 V at the same temperature: the terms remove the supply's
            # part alone; what they leave at 1.2 V is the map's and the process gain's
            set c0 [dict get $ctx "$t 1.2"]
            dict set c0 x [dict get $c0 $base]
            set f0 [fit::term_values $terms $c0]
            foreach v $fit::SUPPLY_STEPS {
                if {$v == 1.2} continue
                set c [dict get $ctx "$t $v"]
                dict set c x [dict get $c $base]
                lappend rows [lmap f [fit::term_values $terms $c] g $f0 { expr {$f - $g} }]
                lappend rhs [expr {[dict get $c0 x] - [dict get $c x]}]
            }
        }
    }
    return [fit::lstsq $rows $rhs]
}

proc fit::x_law {law coef c} {
    lassign $law base terms
    set x [dict get $c $base]
    dict set c x $x
    foreach v [fit::term_values $terms $c] k $coef { set x [expr {$x + $k * $v}] }
    return $x
}

# One law through the whole fit, on contexts (fit::contexts): its constants on the one-factor
# points, G and H on typical's temperatures at 1.2 V, the process gain 1 + A_T p_t + A_TT p_t^2 +
# A_Z p_z on the one-factor points' -20 and 105 C at 1.2 V; returns {coef g h gain}, gain
# {a_t a_tt a_z}. tt_map: typical's contexts at the map's temperatures (1.2 V).
proc fit::law_fit {law sets fitted tt_map} {
    set coef [fit::law_constants $law $sets $fitted]
    set rows {}
    set rhs {}
    dict for {t c} $tt_map {
        set x [fit::x_law $law $coef $c]
        lappend rows [list $x [expr {$x * $x}]]
        lappend rhs [expr {$t - 27.0}]
    }
    if {$fit::NO_H} {
        set g [lindex [fit::lstsq [lmap r $rows { lrange $r 0 0 }] $rhs] 0]
        set h 0.0
    } else {
        lassign [fit::lstsq $rows $rhs] g h
    }
    set rows {}
    set rhs {}
    foreach name $fitted {
        set ctx [dict get $sets $name ctx]
        set xs [lmap t $fit::PROCESS_TEMPS { fit::x_law $law $coef [dict get $ctx "$t 1.2"] }]
        set need [gb::gain_needed $xs $fit::PROCESS_TEMPS $g $h]
        set c [dict get $ctx "27.0 1.2"]
        lappend rows [list [dict get $c p_t] [expr {[dict get $c p_t] ** 2}] [dict get $c p_z]]
        lappend rhs [expr {$need - 1.0}]
    }
    return [list $coef $g $h [fit::lstsq $rows $rhs]]
}

# A law's readings at every point of the sets: a dict name -> {"temp vdd" -> reading}.
proc fit::law_readings {law fitted sets} {
    lassign $fitted coef g h gain
    lassign $gain a_t a_tt a_z
    set out [dict create]
    dict for {name set} $sets {
        dict for {key c} [dict get $set ctx] {
            set gx [expr {(1.0 + $a_t * [dict get $c p_t] + $a_tt * [dict get $c p_t] ** 2 + $a_z * [dict get $c p_z]) \
                              * [fit::x_law $law $coef $c]}]
            dict set out $name $key [expr {27.0 + $g * $gx + $h * $gx * $gx}]
        }
    }
    return $out
}

# Spans over the seven supplies at each temperature, and the error at 1.2 V at -20 and 105 C.
proc fit::law_figures {readings name} {
    set r [dict get $readings $name]
    set out {}
    foreach t $fit::SUPPLY_TEMPS {
        lappend out [gb::spread [lmap v $fit::SUPPLY_STEPS { dict get $r "$t $v" }]]
    }
    foreach t $fit::PROCESS_TEMPS { lappend out [expr {[dict get $r "$t 1.2"] - $t}] }
    return $out
}

# The supply study (doc/supply.md): each candidate law fitted on the one-factor points alone and
# judged at every process point, the rows' slow and fast devices and passives among them.
proc fit::supply_study {pts p laws} {
    variable PROCESS_POINTS
    variable CHECK_POINTS
    variable TYP_TEMPS
    set fitted [dict keys $PROCESS_POINTS]
    set names $fitted
    foreach n [dict keys $CHECK_POINTS] { if {[dict exists $pts "$n 27.0 1.2"]} { lappend names $n } }
    set fit::S_NOM_STUDY [dict get $p S_NOM]
    # the fixed curvature Q about S_NOM, with the slope, over typical's 27 C supplies
    set rows {}
    set rhs {}
    dict for {key pt} $pts {
        lassign $key name t v
        if {$name ne "tt" || $t != 27.0} continue
        set sr [dict get $pt s_real]
        lappend rows [list $sr [expr {($sr - [dict get $p S_NOM]) ** 2}] 1.0]
        lappend rhs [expr {-[dict get $pt n_real]}]
    }
    set q_q [gb::round_even [expr {[lindex [fit::lstsq $rows $rhs] 1] * 2 ** 20}]]
    puts "supply study: the fixed curvature of the law before it, Q_Q = $q_q (LSB 2^-20 count per code^2)"
    puts [format "supply study: each fitted point's own curvature about its code, averaged: crel = %.3f (the design's 2 k / S27: 2)" \
              [fit::fit_crel $pts $fitted]]
    set modes [dict create nom [fit::contexts $pts $names [dict merge $p [list Q_Q $q_q]]] \
                   rel [fit::contexts $pts $names $p 2]]
    foreach mode {nom rel} {
        set sets [dict get $modes $mode]
        lassign [fit::expected sets $fitted] tau lp
        dict set modes $mode $sets
    }
    puts "supply study: spans over 1.08 to 1.32 V in 40 mV steps at -20 / 27 / 105 C, and the error at 1.2 V at -20 / 105 C (C)"
    set today {}
    foreach {label law} $laws {
        lassign $law mode base terms
        set sets [dict get $modes $mode]
        set tt_map [dict create]
        foreach t $TYP_TEMPS { dict set tt_map $t [dict get $sets tt ctx "$t 1.2"] }
        set law [list $base $terms]
        set f [fit::law_fit $law $sets $fitted $tt_map]
        set readings [fit::law_readings $law $f $sets]
        if {$label eq "today"} { set today $readings }
        puts [format "law %s: curvature %s, base %s, terms {%s}, coefficients {%s}, G %.2f H %.2f, gain {%s}" $label $mode $base \
                  [join $terms ", "] [join [lmap c [lindex $f 0] { format %.4f $c }] " "] [lindex $f 1] [lindex $f 2] \
                  [join [lmap c [lindex $f 3] { format %.4f $c }] " "]]
        set worst_fit 0.0
        set worst_check 0.0
        foreach name $names {
            lassign [fit::law_figures $readings $name] s_m20 s_27 s_105 e_m20 e_105
            set w [expr {max($s_m20, $s_105)}]
            if {$name in $fitted} { set worst_fit [expr {max($worst_fit, $w)}] } else { set worst_check [expr {max($worst_check, $w)}] }
            puts [format "  %-16s span %6.2f %6.2f %6.2f   error %+6.2f %+6.2f%s" $name $s_m20 $s_27 $s_105 $e_m20 $e_105 \
                      [expr {$name in $fitted ? "" : "   (check)"}]]
        }
        puts [format "  worst span at -20 and 105 C: %.2f C on the fitted points, %.2f C on the checks" $worst_fit $worst_check]
    }
    return $today
}

# The design's law on contexts (crel 2): x' = x (1 + u (PA + PB (g x + 2^-9 (S - S27)))), PA = c1 Lam + c2,
# PB = c3 Lam, Lam = l0 + l1 (g - 1) + l2 p_z (1 / L27^2 from the codes), g = 1 + A_T p_t + A_TT
# p_t^2 + A_Z p_z, T = 27 + G g x'. Fitted in turn, four times over: c1, c2, c3 on the fitted points'
# supplies against 1.2 V; G on typical's temperatures at 1.2 V; the gain's law on the fitted points'
# -20 and 105 C at 1.2 V; Lam on the fitted points' L27. Returns a dict of the constants.
proc fit::design_fit {sets fitted tt_map} {
    set law [dict create c {0.0 0.0 0.0} G 356.0 gain {0.0 0.0 0.0} lam {4.0 0.0 0.0}]
    for {set round 0} {$round < 4} {incr round} {
        # the terms, against 1.2 V; tt is the typ corner's own process, where the supply rows read
        set rows {}
        set rhs {}
        foreach name [lsearch -all -inline -not -exact $fitted tt] {
            foreach t $fit::SUPPLY_TEMPS {
                set c0 [dict get $sets $name ctx "$t 1.2"]
                set f0 [fit::design_terms $law $c0]
                foreach v $fit::SUPPLY_STEPS {
                    if {$v == 1.2} continue
                    set c [dict get $sets $name ctx "$t $v"]
                    lappend rows [lmap f [fit::design_terms $law $c] g $f0 { expr {$f - $g} }]
                    lappend rhs [expr {[dict get $c0 x_n] - [dict get $c x_n]}]
                }
            }
        }
        dict set law c [fit::lstsq $rows $rhs]
        # G at typical
        set rows {}
        set rhs {}
        dict for {t c} $tt_map {
            lappend rows [list [expr {[fit::design_gain $law $c] * [fit::design_x $law $c]}]]
            lappend rhs [expr {$t - 27.0}]
        }
        dict set law G [lindex [fit::lstsq $rows $rhs] 0]
        # the process gain
        set rows {}
        set rhs {}
        foreach name $fitted {
            set c27 [dict get $sets $name ctx "27.0 1.2"]
            set g [fit::design_gain $law $c27]
            set xs [lmap t $fit::PROCESS_TEMPS { expr {$g * [fit::design_x $law [dict get $sets $name ctx "$t 1.2"]]} }]
            set need [expr {$g * [gb::gain_needed $xs $fit::PROCESS_TEMPS [dict get $law G] 0.0]}]
            lappend rows [list [dict get $c27 p_t] [expr {[dict get $c27 p_t] ** 2}] [dict get $c27 p_z]]
            lappend rhs [expr {$need - 1.0}]
        }
        dict set law gain [fit::lstsq $rows $rhs]
        # Lam
        set rows {}
        set rhs {}
        foreach name $fitted {
            set c27 [dict get $sets $name ctx "27.0 1.2"]
            lappend rows [list 1.0 [expr {[fit::design_gain $law $c27] - 1.0}] [dict get $c27 p_z]]
            lappend rhs [expr {1.0 / [dict get $sets $name l27] ** 2}]
        }
        dict set law lam [fit::lstsq $rows $rhs]
    }
    return $law
}

proc fit::design_gain {law c} {
    lassign [dict get $law gain] a_t a_tt a_z
    return [expr {1.0 + $a_t * [dict get $c p_t] + $a_tt * [dict get $c p_t] ** 2 + $a_z * [dict get $c p_z]}]
}

# the terms x u Lam, x u, x u Lam (g x + 2^-9 (S - S27)) at one point
proc fit::design_terms {law c} {
    lassign [dict get $law lam] l0 l1 l2
    set g [fit::design_gain $law $c]
    if {$fit::LAM_MEASURED} {
        set lam [expr {1.0 / [dict get $c L] ** 2}]
    } else {
        set lam [expr {$l0 + $l1 * ($g - 1.0) + $l2 * [dict get $c p_z]}]
    }
    set x [dict get $c x_n]
    set u [dict get $c u]
    return [list [expr {$x * $u * $lam}] [expr {$x * $u}] \
                [expr {$x * $u * $lam * ($g * $x + 128.0 * ([dict get $c s] - [dict get $c s27]) / 65536.0)}]]
}

proc fit::design_x {law c} {
    set x [dict get $c x_n]
    foreach f [fit::design_terms $law $c] k [dict get $law c] { set x [expr {$x + $k * $f}] }
    return $x
}

proc fit::design_reading {law c} {
    return [expr {27.0 + [dict get $law G] * [fit::design_gain $law $c] * [fit::design_x $law $c]}]
}

proc fit::main {jobs studying reuse} {
    variable DRAWN
    variable TYP_TEMPS
    variable PROCESS_POINTS
    variable CHECK_POINTS
    set DRAWN [fit::drawn_cells]
    set run_name "benches/fit.tcl on [clock format [clock seconds] -format %Y-%m-%d]"
    lassign [fit::collect $jobs $studying $reuse] w_z f_z_min pts
    set s_nom [gb::round_even [dict get $pts "tt 27.0 1.2" s_real]]
    set fit::S_NOM_STUDY $s_nom
    set p [dict create W_Z $w_z S_NOM $s_nom]
    puts "S_NOM = $s_nom"
    set fitted [dict keys $PROCESS_POINTS]
    set names $fitted
    foreach n [dict keys $CHECK_POINTS] { if {[dict exists $pts "$n 27.0 1.2"]} { lappend names $n } }
    # the process register's reference, from typical's own trims
    set tt_trims [fit::derive_trims_rel [dict get $pts "tt 27.0 1.14"] [dict get $pts "tt 27.0 1.26"] [dict get $pts "tt 27.0 1.2"] 2]
    set n27 [expr {[dict get $tt_trims trim_offset] / 64.0 - [dict get $tt_trims trim_slope] / 4096.0 * [dict get $tt_trims trim_code_s]}]
    set n_nom [gb::round_even [expr {$n27 * [dict get $tt_trims trim_code_s] / double($s_nom)}]]
    dict set p N_NOM $n_nom
    puts [format "N_NOM = %d (typical N27 %.3f, S27 %d)" $n_nom $n27 [dict get $tt_trims trim_code_s]]
    set sets [fit::contexts $pts $names [dict merge $p {Q_Q 0}] 2]
    set tt_map [dict create]
    foreach t $TYP_TEMPS { dict set tt_map $t [dict get $sets tt ctx "$t 1.2"] }
    set law [fit::design_fit $sets $fitted $tt_map]
    lassign [dict get $law c] c1 c2 c3
    lassign [dict get $law lam] l0 l1 l2
    lassign [dict get $law gain] a_t a_tt a_z
    set g [dict get $law G]
    puts [format "G = %.3f C; process gain 1 + %.4f p_t + %.4f p_t^2 + %.4f p_z; Lam = %.4f + %.4f (g - 1) + %.4f p_z; c = %.4f %.4f %.4f" \
              $g $a_t $a_tt $a_z $l0 $l1 $l2 $c1 $c2 $c3]
    foreach t $TYP_TEMPS {
        set c [dict get $tt_map $t]
        puts [format "  typical %6.1f C: x = %+.5f  reading %8.3f C  residual %+.3f C" $t [dict get $c x_n] \
                  [fit::design_reading $law $c] [expr {[fit::design_reading $law $c] - $t}]]
    }
    # the process gain's candidates (doc/process.md), with the design's x
    set study {}
    foreach name $fitted {
        set c27 [dict get $sets $name ctx "27.0 1.2"]
        set gd [fit::design_gain $law $c27]
        set xs [lmap t $fit::PROCESS_TEMPS { expr {$gd * [fit::design_x $law [dict get $sets $name ctx "$t 1.2"]]} }]
        lappend study [list $name [dict get $c27 p_t] [dict get $c27 p_z] [expr {$gd * [gb::gain_needed $xs $fit::PROCESS_TEMPS $g 0.0]}]]
    }
    fit::candidates $study
    # every process point's spans and errors by the design's law
    puts "spans over 1.08 to 1.32 V in 40 mV steps at -20 / 27 / 105 C, and the error at 1.2 V at -20 / 105 C (C):"
    foreach name $names {
        set r {}
        foreach t $fit::SUPPLY_TEMPS {
            lappend r [gb::spread [lmap v $fit::SUPPLY_STEPS { fit::design_reading $law [dict get $sets $name ctx "$t $v"] }]]
        }
        foreach t $fit::PROCESS_TEMPS { lappend r [expr {[fit::design_reading $law [dict get $sets $name ctx "$t 1.2"]] - $t}] }
        puts [format "  %-16s span %6.2f %6.2f %6.2f   error %+6.2f %+6.2f%s" $name {*}$r [expr {$name in $fitted ? "" : "   (check)"}]]
    }
    set sup [list SUP_C1_Q [gb::round_even [expr {$c1 * 4096}]] SUP_C2_Q [gb::round_even [expr {$c2 * 4096}]] \
                 SUP_C3_Q [gb::round_even [expr {$c3 * 4096}]]]
    # typical's own production pins, the nominal ones
    set tt_pins [gb::derive_trims [dict get $pts "tt 27.0 1.14"] [dict get $pts "tt 27.0 1.26"] [dict get $pts "tt 27.0 1.2"] $sup]
    set values [list W_Z $w_z S_NOM $s_nom G_Q [gb::round_even [expr {$g * 256}]] \
                    N_FLOOR $fit::N_FLOOR S_FLOOR $fit::S_FLOOR N_NOM $n_nom \
                    A_T_Q [gb::round_even [expr {$a_t * 4096}]] A_TT_Q [gb::round_even [expr {$a_tt * 4096}]] \
                    A_Z_Q [gb::round_even [expr {$a_z * 4096}]] {*}$sup \
                    TRIM_OFFSET_NOM [dict get $tt_pins trim_offset] TRIM_SLOPE_NOM [dict get $tt_pins trim_slope] \
                    TRIM_CODE_S_NOM [dict get $tt_pins trim_code_s] TRIM_CURV_NOM [dict get $tt_pins trim_curv] \
                    TRIM_SUP_A_NOM [dict get $tt_pins trim_sup_a] TRIM_SUP_B_NOM [dict get $tt_pins trim_sup_b]]
    set notes [dict create \
        W_Z [format "window in ZTC-ring cycles: 14 us at the slowest f_Z (%.3f MHz, ss, 1.05 V) less 3 sigma" [expr {$f_z_min / 1e6}]] \
        S_NOM "supply code (both z_clk edges in 16 us) at typical, 27 C, 1.2 V" \
        G_Q "map gain G, LSB 2^-8 C" \
        N_FLOOR "a count under this ends the conversion in timeout" \
        S_FLOOR "a supply code under this ends the conversion in timeout" \
        N_NOM "with S_NOM, the process register's reference: typical N27 S27 = N_NOM S_NOM" \
        A_T_Q "process gain per unit p_t, LSB 2^-12" \
        A_TT_Q "process gain per unit p_t^2, LSB 2^-12" \
        A_Z_Q "process gain per unit p_z, LSB 2^-12" \
        SUP_C1_Q "supply term: A = (c1 / L27^2 + c2) / S27, B = c3 / L27^2 / S27; c1, LSB 2^-12" \
        SUP_C2_Q "c2, LSB 2^-12" \
        SUP_C3_Q "c3, LSB 2^-12" \
        TRIM_CURV_NOM "typical corner's trim_curv (QD = 2 k / S27, LSB 2^-20): the pin's nominal value" \
        TRIM_SUP_A_NOM "typical corner's trim_sup_a (A, LSB 2^-22): the pin's nominal value" \
        TRIM_SUP_B_NOM "typical corner's trim_sup_b (B, LSB 2^-22): the pin's nominal value" \
        TRIM_OFFSET_NOM "typical corner's trim_offset (C27, LSB 2^-6 count): the pin's nominal value" \
        TRIM_SLOPE_NOM "typical corner's trim_slope (k, LSB 2^-12): the pin's nominal value" \
        TRIM_CODE_S_NOM "typical corner's trim_code_s (S27): the pin's nominal value"]
    set lines [list \
        "// Gadring's fixed design constants. GENERATED by benches/fit.tcl: do not edit by hand;" \
        "// rerun the generator after a change to the analog blocks. Made by $run_name" \
        "// (slow corner at 1.05 V, -20 and 105 C for W_Z; typical for S_NOM, N_NOM, G_Q and the nominal" \
        "// pins; the one-factor process points tt, ss, ff, and tt with passives at wcs and bcs, -20 and" \
        "// 105 C at 1.2 V after their 27 C trims, for A_*_Q; the same less tt, at -20, 27 and 105 C and" \
        "// seven supplies, for SUP_C*_Q), on the extracted layout of" \
        "// [expr {$DRAWN eq {} ? {no cell} : [join $DRAWN {, }]}] and the schematic of the rest."]
    foreach {name value} $values { lappend lines "localparam int $name = $value;  // [dict get $notes $name]" }
    if {$studying} {
        set today [fit::supply_study $pts $p $fit::STUDY_LAWS]
        # every point of the study, with the law before it and the design's law on unfloored counts
        set csv [list "# generated by benches/fit.tcl --study ($run_name): the supply study's points (doc/supply.md)" \
                     "point,temp,vdd,f_t_mhz,f_z_mhz,n,s,vbn_mv,settle_ppm,reading_before_c,reading_c"]
        foreach name $names {
            foreach t $fit::SUPPLY_TEMPS {
                foreach v [lsort -real [lmap k [dict keys [dict get $sets $name ctx]] { if {[lindex $k 0] == $t} { lindex $k 1 } else continue }]] {
                    set pt [dict get $pts "$name $t $v"]
                    lappend csv [format "%s,%g,%.2f,%.4f,%.5f,%.2f,%.2f,%.2f,%.1f,%.3f,%.3f" $name $t $v [dict get $pt f_t_mhz] \
                                     [dict get $pt f_z_mhz] [dict get $pt n_real] [dict get $pt s_real] [dict get $pt vbn_mv] \
                                     [dict get $pt settle_ppm] [dict get $today $name "$t $v"] \
                                     [fit::design_reading $law [dict get $sets $name ctx "$t $v"]]]
                }
            }
        }
        gb::spit [file join $gb::ROOT doc data supply_study.csv] [join $csv \n]\n
    }
    # a study writes its constants beside its points, never over the design's
    set target [expr {$studying ? [file join $gb::ROOT build fit gadring_params.svh] : $gb::PARAMS}]
    gb::spit $target [join $lines \n]\n
    puts "wrote $target"
}

if {[file normalize $::argv0] eq $fit::SCRIPT && [lindex $argv 0] ne "--point"} {
    set jobs 4
    set study 0
    set reuse ""
    for {set i 0} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            --jobs  { set jobs [lindex $argv [incr i]] }
            --study { set study 1 }
            --reuse { set reuse [lindex $argv [incr i]] }
            default { puts stderr "usage: tclsh benches/fit.tcl \[--jobs N\] \[--study\] \[--reuse build/fit/points.txt\]"; exit 2 }
        }
    }
    fit::main $jobs $study $reuse
}
