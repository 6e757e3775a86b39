# Generator of rtl/gadring_params.svh: Gadring's fixed design constants, from transistor runs.
#     tclsh benches/fit.tcl [--jobs 4]
# Runs the bench points of benches/bench.tcl outside signoff, with the kit's models at the typical
# corner (no mismatch) and at the slow corner, in build/fit/, on the same netlists that the signoff
# benches simulate: the extracted layout of every drawn cell (the [[cell]] entries with a layout in
# signoff/gadring.toml, extracted here by `signoff extract` from the GDS that `make core` builds)
# and the schematic of the others. It derives:
#   W_Z      window length in ZTC-ring cycles: the window lasts at most 14 us at the slowest point
#            (ss with res and cap wcs, 1.05 V = 1.08 V less the ripple's dip, -20 and 105 C), less
#            three sigma of the ZTC ring's mismatch spread (ZRING_SIGMA below); DR1.
#   S_NOM    the supply code at typical, 27 C, 1.2 V.
#   Q_Q      the fixed supply curvature term Q (S - S_NOM)^2 (DR2), from the typical corner's
#            readings at 1.08 to 1.32 V, 27 C, fitted together with the slope.
#   G_Q, H_Q the map T = 27 + G x + H x^2, x = (C27 - D)/N, least squares over -20 to 105 C at
#            typical, 1.2 V, on unfloored counts (DR4, DR5).
#   N_NOM    with S_NOM, the process register's reference: the typical corner's N27 S27 / S_NOM.
#   A_T_Q, A_TT_Q, A_Z_Q   the process gain 1 + A_T p_t + A_TT p_t^2 + A_Z p_z (rtl/gadring_engine.sv),
#            least squares over the one-factor process points alone (PROCESS_POINTS: tt, ss and ff
#            with typical passives, and tt with rppd and cap_cmim at wcs and at bcs; 27 C trims, then
#            -20 and 105 C at 1.2 V): each point's gain is the one that reads its -20 and 105 C best
#            with G and H fixed (doc/process.md). The rows' slow and fast corners are never fitted.
#   TRIM_OFFSET_NOM, TRIM_SLOPE_NOM, TRIM_CODE_S_NOM   the typical corner's own trims: the pins'
#            nominal values.
# It writes the file with a header naming this generator and the run; the file is committed.
# benches/crossings.tcl uses its corner set-up (fit::setup, fit::points).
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
    variable TYP_SUPPLIES {1.08 1.14 1.2 1.26 1.32}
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
    variable DRAWN {}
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
proc fit::points {dir points jobs {keep_going 0}} {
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
    }
    return $results
}

# The child: one point, printed as a dict on its last line.
if {[lindex $argv 0] eq "--point"} {
    lassign $argv - folder name sections temp vdd w_z
    set fit::DRAWN [lrange $argv 7 end]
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

proc fit::main {jobs} {
    variable DRAWN
    variable CORNERS
    variable SLOW_POINTS
    variable TYP_SUPPLIES
    variable TYP_TEMPS
    variable ZRING_SIGMA
    variable PROCESS_POINTS
    variable PROCESS_TEMPS
    file delete -force [file join $gb::ROOT build fit]
    set DRAWN [fit::drawn_cells]
    set run_name "benches/fit.tcl on [clock format [clock seconds] -format %Y-%m-%d]"
    # W_Z from the slowest point (DR1). W_Z = 1 gives the period itself in window_us.
    set slow [fit::points fit [lmap pt $SLOW_POINTS { list slow [dict get $CORNERS slow] {*}$pt 1 }] $jobs]
    set f_z_min [expr {[tcl::mathfunc::min {*}[lmap pt [dict values $slow] { dict get $pt f_z_mhz }]] * 1e6}]
    set w_z [expr {int(floor($gb::WINDOW_MAX_US * 1e-6 * $f_z_min * (1 - 3 * $ZRING_SIGMA)))}]
    puts [format "slowest f_Z = %.3f MHz -> W_Z = %d" [expr {$f_z_min / 1e6}] $w_z]
    set list [lmap v $TYP_SUPPLIES { list typ [dict get $CORNERS typ] 27.0 $v $w_z }]
    foreach t $TYP_TEMPS { if {$t != 27.0} { lappend list [list typ [dict get $CORNERS typ] $t 1.2 $w_z] } }
    dict for {name sections} [dict remove $PROCESS_POINTS tt] {
        foreach v [concat $gb::V_TRIM $gb::V_OFFSET] { lappend list [list $name $sections 27.0 $v $w_z] }
        foreach t $PROCESS_TEMPS { lappend list [list $name $sections $t 1.2 $w_z] }
    }
    set typ [fit::points fit $list $jobs]
    set at27 [dict create]
    foreach v $TYP_SUPPLIES { dict set at27 $v [dict get $typ "typ 27.0 $v"] }
    set s_nom [gb::round_even [dict get $at27 1.2 s_real]]
    # Supply: D = N + k S + Q (S - S_NOM)^2 flat over 1.08 to 1.32 V at 27 C (least squares).
    set rows {}
    set rhs {}
    foreach v $TYP_SUPPLIES {
        set s [dict get $at27 $v s_real]
        lappend rows [list $s [expr {($s - $s_nom) ** 2}] 1.0]
        lappend rhs [expr {-[dict get $at27 $v n_real]}]
    }
    lassign [fit::lstsq $rows $rhs] k_fit q_fit
    set q_q [gb::round_even [expr {$q_fit * 2 ** 20}]]
    puts [format "S_NOM = %d, k = %.5f, Q = %.3e -> Q_Q = %d" $s_nom $k_fit $q_fit $q_q]
    # Trims at typical the production way (floored counts, quantised pins), then the map on
    # unfloored counts with the continuous D.
    set p [dict create W_Z $w_z S_NOM $s_nom Q_Q $q_q]
    set trims [gb::derive_trims [dict get $at27 1.14] [dict get $at27 1.26] [dict get $at27 1.2] $p]
    set xs {}
    set rows {}
    set rhs {}
    foreach t $TYP_TEMPS {
        set point [dict get $typ "typ $t 1.2"]
        set x [gb::x_real [dict get $point n_real] [dict get $point s_real] $trims $p]
        lappend xs $x
        lappend rows [list $x [expr {$x * $x}]]
        lappend rhs [expr {$t - 27.0}]
    }
    lassign [fit::lstsq $rows $rhs] g h
    set resid [lmap t $TYP_TEMPS x $xs { expr {$t - 27.0 - $g * $x - $h * $x * $x} }]
    puts [format "G = %.3f C, H = %.3f C; map residual %.3f C" $g $h [tcl::mathfunc::max {*}[lmap r $resid { expr {abs($r)} }]]]
    foreach t $TYP_TEMPS x $xs r $resid {
        set point [dict get $typ "typ $t 1.2"]
        puts [format "  %6.1f C: N = %8.2f  S = %8.2f  x = %+.5f  residual %+.3f C  f_T = %.3f MHz  f_Z = %.4f MHz" \
                  $t [dict get $point n_real] [dict get $point s_real] $x $r [dict get $point f_t_mhz] [dict get $point f_z_mhz]]
    }
    # The process register's reference (typical's N27 S27) and the process gain's law, on the
    # one-factor points alone, with G and H as quantised.
    set g [expr {[gb::round_even [expr {$g * 256}]] / 256.0}]
    set h [expr {[gb::round_even [expr {$h * 256}]] / 256.0}]
    set tt_codes [gb::process_codes $trims [dict merge $p {N_NOM 1}]]
    set n_nom [gb::round_even [expr {[dict get $tt_codes n27] * [dict get $trims trim_code_s] / double($s_nom)}]]
    dict set p N_NOM $n_nom
    puts [format "N_NOM = %d (typical N27 %.3f, S27 %d)" $n_nom [dict get $tt_codes n27] [dict get $trims trim_code_s]]
    set rows {}
    set rhs {}
    set study {}
    dict for {name sections} $PROCESS_POINTS {
        set key [expr {$name eq "tt" ? "typ" : $name}]
        set at [dict create]
        foreach v [concat $gb::V_TRIM $gb::V_OFFSET] { dict set at $v [dict get $typ "$key 27.0 $v"] }
        set pt_trims [gb::derive_trims [dict get $at 1.14] [dict get $at 1.26] [dict get $at 1.2] $p]
        set codes [gb::process_codes $pt_trims $p]
        set pxs [lmap t $PROCESS_TEMPS {
            set point [dict get $typ "$key $t 1.2"]
            gb::x_real [dict get $point n_real] [dict get $point s_real] $pt_trims $p
        }]
        set need [gb::gain_needed $pxs $PROCESS_TEMPS $g $h]
        set p_t [dict get $codes p_t]
        set p_z [dict get $codes p_z]
        lappend rows [list $p_t [expr {$p_t * $p_t}] $p_z]
        lappend rhs [expr {$need - 1.0}]
        lappend study [list $name $p_t $p_z $need]
    }
    fit::candidates $study
    lassign [fit::lstsq $rows $rhs] a_t a_tt a_z
    set a_t_q [gb::round_even [expr {$a_t * 4096}]]
    set a_tt_q [gb::round_even [expr {$a_tt * 4096}]]
    set a_z_q [gb::round_even [expr {$a_z * 4096}]]
    puts [format "process gain 1 + %.4f p_t + %.4f p_t^2 + %.4f p_z -> A_T_Q %d, A_TT_Q %d, A_Z_Q %d" \
              $a_t $a_tt $a_z $a_t_q $a_tt_q $a_z_q]
    foreach row $study {
        lassign $row name p_t p_z need
        set given [expr {1.0 + $a_t_q / 4096.0 * $p_t + $a_tt_q / 4096.0 * $p_t * $p_t + $a_z_q / 4096.0 * $p_z}]
        puts [format "  %-16s p_t %+.5f  p_z %+.5f  gain needed %.5f  given %.5f  residual %+.3f %%" \
                  $name $p_t $p_z $need $given [expr {100.0 * ($given / $need - 1.0)}]]
    }
    set values [list W_Z $w_z S_NOM $s_nom Q_Q $q_q G_Q [gb::round_even [expr {$g * 256}]] H_Q [gb::round_even [expr {$h * 256}]] \
                    N_FLOOR $fit::N_FLOOR S_FLOOR $fit::S_FLOOR N_NOM $n_nom A_T_Q $a_t_q A_TT_Q $a_tt_q A_Z_Q $a_z_q \
                    TRIM_OFFSET_NOM [dict get $trims trim_offset] TRIM_SLOPE_NOM [dict get $trims trim_slope] \
                    TRIM_CODE_S_NOM [dict get $trims trim_code_s]]
    set notes [dict create \
        W_Z [format "window in ZTC-ring cycles: 14 us at the slowest f_Z (%.3f MHz, ss, 1.05 V) less 3 sigma" [expr {$f_z_min / 1e6}]] \
        S_NOM "supply code (both z_clk edges in 16 us) at typical, 27 C, 1.2 V" \
        Q_Q "supply curvature Q, LSB 2^-20 count per code^2" \
        G_Q "map gain G, LSB 2^-8 C" \
        H_Q "map curvature H, LSB 2^-8 C" \
        N_FLOOR "a count under this ends the conversion in timeout" \
        S_FLOOR "a supply code under this ends the conversion in timeout" \
        TRIM_OFFSET_NOM "typical corner's trim_offset (C27, LSB 2^-6 count): the pin's nominal value" \
        TRIM_SLOPE_NOM "typical corner's trim_slope (k, LSB 2^-12): the pin's nominal value" \
        N_NOM "with S_NOM, the process register's reference: typical N27 S27 = N_NOM S_NOM" \
        A_T_Q "process gain per unit p_t, LSB 2^-12" \
        A_TT_Q "process gain per unit p_t^2, LSB 2^-12" \
        A_Z_Q "process gain per unit p_z, LSB 2^-12" \
        TRIM_CODE_S_NOM "typical corner's trim_code_s (S27): the pin's nominal value"]
    set lines [list \
        "// Gadring's fixed design constants. GENERATED by benches/fit.tcl: do not edit by hand;" \
        "// rerun the generator after a change to the analog blocks. Made by $run_name" \
        "// (typical corner without mismatch for S_NOM, Q_Q, G_Q, H_Q, N_NOM and the nominal trims; slow" \
        "// corner at 1.05 V, -20 and 105 C for W_Z; the one-factor process points tt, ss, ff, and tt" \
        "// with passives at wcs and bcs for A_T_Q, A_TT_Q, A_Z_Q), on the extracted layout of" \
        "// [expr {$DRAWN eq {} ? {no cell} : [join $DRAWN {, }]}] and the schematic of the rest."]
    foreach {name value} $values { lappend lines "localparam int $name = $value;  // [dict get $notes $name]" }
    gb::spit $gb::PARAMS [join $lines \n]\n
    puts "wrote $gb::PARAMS"
}

if {[file normalize $::argv0] eq $fit::SCRIPT && [lindex $argv 0] ne "--point"} {
    set jobs 4
    if {[lindex $argv 0] eq "--jobs"} { set jobs [lindex $argv 1] }
    fit::main $jobs
}
