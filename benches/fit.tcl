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
#   TRIM_OFFSET_NOM, TRIM_SLOPE_NOM   the typical corner's own trims: the pins' nominal values.
# It writes the file with a header naming this generator and the run; the file is committed.
# benches/crossings.tcl uses its corner set-up (fit::setup, fit::points).
source [file join [file dirname [file normalize [info script]]] bench.tcl]
package require math::linearalgebra

namespace eval fit {
    variable SCRIPT [file normalize [info script]]
    variable PDK [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.tech ngspice]
    variable CELLS {gadring_tring gadring_zring gadring_zbias gadring_buf}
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
        if {[catch {close $chan} message]} {
            if {!$keep_going} { puts stderr "fit: point $key failed: $text"; exit 1 }
            dict set results $key [list failed [string trim [lindex [split [string trim $text] \n] end]]]
            continue
        }
        dict set results $key [lindex [split [string trim $text] \n] end]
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
    return [math::linearalgebra::leastSquaresSVD $rows $values]
}

proc fit::main {jobs} {
    variable DRAWN
    variable CORNERS
    variable SLOW_POINTS
    variable TYP_SUPPLIES
    variable TYP_TEMPS
    variable ZRING_SIGMA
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
    set k [expr {[dict get $trims trim_slope] / 2.0 ** $gb::SLOPE_FRAC}]
    set c27 [expr {[dict get $trims trim_offset] / 2.0 ** $gb::OFFSET_FRAC}]
    set xs {}
    set rows {}
    set rhs {}
    foreach t $TYP_TEMPS {
        set point [dict get $typ "typ $t 1.2"]
        set n [dict get $point n_real]
        set s [dict get $point s_real]
        set d [expr {$n + $k * $s + $q_q / 2.0 ** 20 * ($s - $s_nom) ** 2}]
        set x [expr {($c27 - $d) / $n}]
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
    set values [list W_Z $w_z S_NOM $s_nom Q_Q $q_q G_Q [gb::round_even [expr {$g * 256}]] H_Q [gb::round_even [expr {$h * 256}]] \
                    N_FLOOR $fit::N_FLOOR S_FLOOR $fit::S_FLOOR \
                    TRIM_OFFSET_NOM [dict get $trims trim_offset] TRIM_SLOPE_NOM [dict get $trims trim_slope]]
    set notes [dict create \
        W_Z [format "window in ZTC-ring cycles: 14 us at the slowest f_Z (%.3f MHz, ss, 1.05 V) less 3 sigma" [expr {$f_z_min / 1e6}]] \
        S_NOM "supply code (both z_clk edges in 16 us) at typical, 27 C, 1.2 V" \
        Q_Q "supply curvature Q, LSB 2^-20 count per code^2" \
        G_Q "map gain G, LSB 2^-8 C" \
        H_Q "map curvature H, LSB 2^-8 C" \
        N_FLOOR "a count under this ends the conversion in timeout" \
        S_FLOOR "a supply code under this ends the conversion in timeout" \
        TRIM_OFFSET_NOM "typical corner's trim_offset (C27, LSB 2^-6 count): the pin's nominal value" \
        TRIM_SLOPE_NOM "typical corner's trim_slope (k, LSB 2^-12): the pin's nominal value"]
    set lines [list \
        "// Gadring's fixed design constants. GENERATED by benches/fit.tcl: do not edit by hand;" \
        "// rerun the generator after a change to the analog blocks. Made by $run_name" \
        "// (typical corner without mismatch for S_NOM, Q_Q, G_Q, H_Q and the nominal trims; slow corner" \
        "// at 1.05 V, -20 and 105 C for W_Z), on the extracted layout of [expr {$DRAWN eq {} ? {no cell} : [join $DRAWN {, }]}] and the schematic of the rest."]
    foreach {name value} $values { lappend lines "localparam int $name = $value;  // [dict get $notes $name]" }
    gb::spit $gb::PARAMS [join $lines \n]\n
    puts "wrote $gb::PARAMS"
}

if {[file normalize $::argv0] eq $fit::SCRIPT && [lindex $argv 0] ne "--point"} {
    set jobs 4
    if {[lindex $argv 0] eq "--jobs"} { set jobs [lindex $argv 1] }
    fit::main $jobs
}
