set ROOT [file dirname [file dirname [file normalize [info script]]]]
set CASES [file join $ROOT tests cases bench]
source [file join $ROOT benches bench.tcl]

set passed 0
set failed 0
proc check {name ok {detail ""}} {
    if {$ok} { incr ::passed } else { incr ::failed }
    puts "[expr {$ok ? {pass} : {FAIL}}]: $name[expr {$ok || $detail eq {} ? {} : " ($detail)"}]"
}

# The whitespace-separated number rows of a case file (comments start with #).
proc rows {name} {
    set out {}
    foreach line [split [gb::slurp [file join $::CASES $name]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend out $line
    }
    if {$out eq ""} { puts stderr "bench_code: $name holds no cases"; exit 1 }
    return $out
}

# True when script, run with the variables of a case, raises a bench error.
proc raises {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [expr {[lindex [dict get $options -errorcode] 0] eq "GB"}]
    }
    return 0
}

# ---- counts from known periods
# {ok detail}: counts_fn gives every answer of counts.txt
proc counts_ok {counts_fn} {
    foreach row [rows counts.txt] {
        lassign $row t_z t_t w_z n s window
        set got [{*}$counts_fn [expr {$t_z * 1e-9}] [expr {$t_t * 1e-9}] [dict create W_Z [expr {int($w_z)}]]]
        if {[dict get $got n] != int($n) || [dict get $got s] != int($s) || abs([dict get $got window_us] - $window) > 1e-9} {
            return [list 0 [format "t_z %s ns, t_t %s ns: got N %s S %s window %.4f" $t_z $t_t [dict get $got n] [dict get $got s] [dict get $got window_us]]]
        }
    }
    return {1 {}}
}
check "counts from known periods (counts.txt)" {*}[counts_ok gb::counts]
check "S counts both z_clk edges, as the RTL does" [expr {$gb::S_EDGES == 2}] "S_EDGES = $gb::S_EDGES"

proc counts_half_n {t_z t_t p} {
    set got [gb::counts $t_z $t_t $p]
    dict set got n [expr {min(int([dict get $got n_real] / 2), $gb::COUNT_MAX)}]
    return $got
}
proc counts_double_s {t_z t_t p} {
    set got [gb::counts $t_z $t_t $p]
    dict set got s [expr {min(int(2 * [dict get $got s_real]), $gb::COUNT_MAX)}]
    return $got
}
proc counts_no_saturation {t_z t_t p} {
    set got [gb::counts $t_z $t_t $p]
    dict set got n [expr {int([dict get $got n_real])}]
    dict set got s [expr {int([dict get $got s_real])}]
    return $got
}
foreach {label variant} {"N halved" counts_half_n "S doubled" counts_double_s "no saturation" counts_no_saturation} {
    check "counts.txt catches a count with $label" [expr {![lindex [counts_ok $variant] 0]}]
}

# ---- trims from known counts
proc trims_ok {derive} {
    foreach row [rows trims.txt] {
        lassign $row n_lo s_lo n_hi s_hi n_mid s_mid c1 c2 c3 slope offset curv sup_a sup_b
        set p [dict create SUP_C1_Q [expr {int($c1)}] SUP_C2_Q [expr {int($c2)}] SUP_C3_Q [expr {int($c3)}]]
        set got [{*}$derive [dict create n [expr {int($n_lo)}] s [expr {int($s_lo)}]] \
                     [dict create n [expr {int($n_hi)}] s [expr {int($s_hi)}]] \
                     [dict create n [expr {int($n_mid)}] s [expr {int($s_mid)}]] $p]
        foreach {pin want} [list trim_slope $slope trim_offset $offset trim_curv $curv trim_sup_a $sup_a trim_sup_b $sup_b] {
            if {[dict get $got $pin] != int($want)} {
                return [list 0 "got $pin [dict get $got $pin], want [expr {int($want)}]"]
            }
        }
    }
    return {1 {}}
}
check "trims from known counts (trims.txt)" {*}[trims_ok gb::derive_trims]

# derive_trims with its slope scaled (2: a factor of 2; -1: a swapped sign)
proc with_k {scale low high mid p} {
    set got [gb::derive_trims $low $high $mid $p]
    set slope [gb::clamp_signed [gb::round_even [expr {[dict get $got k] * $scale * 2 ** $gb::SLOPE_FRAC}]] $gb::SLOPE_BITS]
    dict set got trim_slope $slope
    dict set got trim_offset [expr {([dict get $mid n] << 6) + (($slope * [dict get $mid s]) >> 6)}]
    return $got
}
# derive_trims with the curvature's sign swapped, and with the supply term's law taken as 1 / L
proc swapped_curv {low high mid p} {
    set got [gb::derive_trims $low $high $mid $p]
    dict set got trim_curv [expr {-[dict get $got trim_curv]}]
    return $got
}
proc law_not_squared {low high mid p} {
    set got [gb::derive_trims $low $high $mid $p]
    set l [dict get $got l27]
    dict set got trim_sup_b [gb::round_even [expr {[dict get $p SUP_C3_Q] / 4096.0 / $l / [dict get $mid s] * 2 ** 22}]]
    return $got
}
foreach {label variant} {"slope doubled" {with_k 2} "slope sign swapped" {with_k -1} "curvature's sign swapped" swapped_curv
                         "supply term over L, not L^2" law_not_squared} {
    check "trims.txt catches a trim with its $label" [expr {![lindex [trims_ok $variant] 0]}]
}
check "the process register takes the 1.2 V trim point's supply code" \
    [expr {[dict get [gb::derive_trims {n 2300 s 1400} {n 2210 s 1550} {n 2256 s 1472} {SUP_C1_Q 0 SUP_C2_Q 0 SUP_C3_Q 0}] trim_code_s] == 1472}]

# ---- the process codes and the gain a chip needs
# pins of a die with N27 = 2538 and S27 = 1184: p_t = 2538 * 1184 / (2254 * 1473) - 1, p_z = 1184 / 1473 - 1
set pp [dict create S_NOM 1473 N_NOM 2254 A_T_Q 0 A_TT_Q 0 A_Z_Q 0]
set die_trims [dict create trim_slope -13717 trim_code_s 1184 \
    trim_offset [expr {round(64 * (2538 + -13717 / 4096.0 * 1184))}]]
set codes [gb::process_codes $die_trims $pp]
check "process codes from known pins (p_t -0.09488, p_z -0.19620)" \
    [expr {abs([dict get $codes p_t] - (2538.0 * 1184 / (2254.0 * 1473) - 1)) < 2e-5 && abs([dict get $codes p_z] - (1184.0 / 1473 - 1)) < 1e-9}] $codes
# x at -20 and 105 C of a chip whose map needs a gain of 0.9: G (0.9 x) + H (0.9 x)^2 = T - 27
proc x_for {t g h gain} {
    set u [expr {$h == 0 ? ($t - 27.0) / $g : (-$g + sqrt($g * $g + 4 * $h * ($t - 27.0))) / (2 * $h)}]
    return [expr {$u / $gain}]
}
set xs [list [x_for -20.0 352.746 -6.591 0.9] [x_for 105.0 352.746 -6.591 0.9]]
set need [gb::gain_needed $xs {-20.0 105.0} 352.746 -6.591]
check "gain needed from known points (0.9)" [expr {abs($need - 0.9) < 1e-9}] $need
check "gain needed catches a chip that needs 1.8 or 1 / 0.9" \
    [expr {abs([gb::gain_needed [list [x_for -20.0 352.746 -6.591 1.8] [x_for 105.0 352.746 -6.591 1.8]] {-20.0 105.0} 352.746 -6.591] - 0.9) > 0.1 && \
           abs([gb::gain_needed [list [x_for -20.0 352.746 -6.591 [expr {1 / 0.9}]] [x_for 105.0 352.746 -6.591 [expr {1 / 0.9}]]] {-20.0 105.0} 352.746 -6.591] - 0.9) > 0.1}]
check "gain needed with no point away from 27 C fails" [raises { gb::gain_needed {0.0} {27.0} 352.746 -6.591 }]

check "rounding of the slope: half to even (2.5 gives 2, 3.5 gives 4, -2.5 gives -2)" \
    [expr {[gb::round_even 2.5] == 2 && [gb::round_even 3.5] == 4 && [gb::round_even -2.5] == -2 && [gb::round_even 2.51] == 3}]

# ---- worsts picked from unequal values, in both orders
check "largest magnitude: {1.5 -3.25} gives -3.25" [expr {[gb::largest_magnitude {1.5 -3.25}] == -3.25}]
check "largest magnitude: {-3.25 1.5} gives -3.25" [expr {[gb::largest_magnitude {-3.25 1.5}] == -3.25}]
check "largest magnitude: {-0.5 2.0 -1.0} gives 2.0" [expr {[gb::largest_magnitude {-0.5 2.0 -1.0}] == 2.0}]
check "largest magnitude of nothing fails" [raises { gb::largest_magnitude {} }]
check "spread: {27.4 26.1 28.0} gives 1.9" [expr {abs([gb::spread {27.4 26.1 28.0}] - 1.9) < 1e-12}]
check "spread: {28.0 26.1 27.4} gives 1.9" [expr {abs([gb::spread {28.0 26.1 27.4}] - 1.9) < 1e-12}]
check "count_diff: N off by 3, S by 1 gives 3" \
    [expr {[gb::count_diff {code_n 2715 code_s 1983} {n 2712 s 1984}] == 3}]
check "count_diff: N off by 1, S by 3 gives 3" \
    [expr {[gb::count_diff {code_n 2711 code_s 1987} {n 2712 s 1984}] == 3}]

# ---- logs
set good [gb::slurp [file join $CASES good_point.log]]
if {[catch {
    gb::check_log $good 0 good_point.log 27.0
    set periods [gb::settled_periods [gb::parse_measures $good $gb::POINT_MEASURES]]
} message]} {
    check "a good point log gives its periods" 0 $message
} else {
    check "a good point log gives its periods (21.5 ns, 7.7277625 ns, with 20 and 40 cycles a window)" \
        [expr {abs([dict get $periods t_z] - 21.5e-9) < 1e-15 && abs([dict get $periods t_t] - 7.7277625e-9) < 1e-15}] $periods
}
proc point_fails {name {temp 27.0} {code 0}} {
    set path [file join $::CASES $name]
    return [raises {
        set text [gb::slurp $path]
        gb::check_log $text $code $name $temp
        gb::settled_periods [gb::parse_measures $text $gb::POINT_MEASURES]
    }]
}
foreach name {missing_measure.log garbled_measure.log wrong_temperature.log cut_short.log unsettled_point.log ngspice_error.log} {
    check "$name fails" [point_fails $name]
}
check "a point log at the right temperature fails with a non-zero exit" [point_fails good_point.log 27.0 1]
check "a missing log fails" [point_fails no_such.log]
check "an empty log fails" [raises { gb::check_log "" 0 empty 27.0 }]
set conv [gb::parse_conversion [gb::slurp [file join $CASES good_conversion.log]]]
check "a good conversion log gives its result (19.01 us, N 2712, S 1984, 27.0 C)" \
    [expr {abs([dict get $conv time_us] - 19.01) < 1e-9 && [dict get $conv code_n] == 2712 && [dict get $conv code_s] == 1984 \
           && [dict get $conv reading_c] == 27.0}] $conv
foreach name {garbled_conversion.log timeout_conversion.log} {
    check "$name fails" [raises { gb::parse_conversion [gb::slurp [file join $CASES $name]] }]
}

# ---- a deck's parameters
set d [gb::deck point.sp {pt_temp -20 pt_vdd 1.08 ic_start 0 t_off 12.5 stop 99.0 wait 600}]
check "a point deck takes the run's values on its .param line" \
    [regexp -line {^\.param pt_temp=-20 pt_vdd=1.08 ic_start=0 t_off=12.5 stop=99.0 wait=600$} $d]
check "a deck asked for a parameter that it lacks fails" [raises { gb::deck point.sp {no_such 1} }]

# ---- staging beside the drawn core, extracted flat: no schematic core, the inner nodes renamed
set fscratch [file join $ROOT build bench_code_flat]
file delete -force $fscratch
file mkdir $fscratch
gb::spit [file join $fscratch flat.spice] ".subckt gadring_core VDD VSS EN_T EN_Z T_CLK Z_CLK T_OSC Z_OSC VBN\n.ends\n"
gb::stage [dict create header /dev/null netlist [file join $fscratch flat.spice]] [file join $fscratch stage]
set fd [gb::deck point.sp {pt_temp 27}]
check "beside a flat drawn core the staged schematic core is left out and the deck names xcore.xz_sa" \
    [expr {![regexp -nocase {\.subckt} [gb::slurp [file join $fscratch stage gadring_core.spice]]] \
           && [string first "xcore.xz_sa" $fd] >= 0 && [string first "xcore.xz.sa" $fd] < 0}]
gb::spit [file join $fscratch hier.spice] ".subckt gadring_tring VDD VSS EN OUT\n.ends\n"
gb::stage [dict create header /dev/null netlist [file join $fscratch hier.spice]] [file join $fscratch stage2]
set hd [gb::deck point.sp {pt_temp 27}]
check "beside leaf cells the schematic core is staged and the deck names xcore.xz.sa" \
    [expr {[regexp {\.subckt gadring_core} [gb::slurp [file join $fscratch stage2 gadring_core.spice]]] \
           && [string first "xcore.xz.sa" $hd] >= 0}]

# ---- the gradient bench's device table and netlist copies (benches/gradient.tcl)
set ::GRADIENT_PROCS_ONLY 1
source [file join $ROOT benches gradient.tcl]
set GCASES [file join $ROOT tests cases gradient]
set scratch [file join $ROOT build bench_code]
file delete -force $scratch
file mkdir $scratch
set gtable [grad::read_table [file join $GCASES devices.txt]]
set gcells [grad::subckts [gb::slurp [file join $GCASES cells.spice]]]
set gtops [dict create gadring_core.spice [gb::slurp [file join $GCASES core.spice]] \
               gadring_analog.spice [gb::slurp [file join $GCASES analog.spice]]]
set ginsts [grad::instances $gtops]
set gdrawn [grad::check_table $gtable $gcells $ginsts]
check "the gradient case's drawn instances are xt and xbt (xbz undrawn)" \
    [expr {$gdrawn eq {xt gadring_tring xbt gadring_buf} && [dict exists $ginsts xbz]}] $gdrawn
set goff [grad::offsets $gtable 1e-5 2e-5 {10.0 20.0}]
lassign [grad::gradient_netlist "" $gcells $gdrawn $goff] gtext gcopies
set got [grad::logical_lines $gtext]
dict for {top text} $gtops { lappend got {*}[grad::logical_lines [lindex [grad::rewrite_top $text $gcopies] 0]] }
set want [grad::logical_lines [gb::slurp [file join $GCASES expected.spice]]]
check "gradient copies and rewritten tops from a known case (tests/cases/gradient/expected.spice)" \
    [expr {[join $got \n] eq [join $want \n]}] [join $got " | "]
# centroid of xt's MOS, by gate area, without the dummy: (30 * 0.33 + 10 * 0.99) / 1.32, (20 * 0.33 + 70 * 0.99) / 1.32
lassign [grad::centroid $gtable xt] cx cy
check "gate-area centroid of a known case (15, 57.5), dummy and resistor left out" \
    [expr {abs($cx - 15.0) < 1e-9 && abs($cy - 57.5) < 1e-9}] "$cx $cy"
check "the reference point is the mean of xz's XFa and XMN" \
    [expr {[grad::reference {{inst xz device XFa x 10.0 y -3.0} {inst xz device XMN x 30.0 y -5.0}}] eq {20.0 -4.0}}]
# tables that must stop the bench: each a change to the good case
set good_table [gb::slurp [file join $GCASES devices.txt]]
proc table_fails {text} {
    set path [file join $::scratch devices.txt]
    gb::spit $path $text
    return [raises {
        grad::check_table [grad::read_table $path] $::gcells $::ginsts
    }]
}
foreach {label text} [list \
        "a table with a device that the netlist lacks" "$good_table\nxt gadring_tring XN9 sg13_lv_nmos 1 1 1\n" \
        "a table without a drawn instance's MOS" [string map {"xt gadring_tring XP1 sg13_lv_pmos 10.0 70.0 0.99\n" ""} $good_table] \
        "a table whose type differs from the netlist's" [string map {"XP1 sg13_lv_pmos" "XP1 sg13_lv_nmos"} $good_table] \
        "a table whose cell differs from the instance's" [string map {"xbt gadring_buf" "xbt gadring_tring"} $good_table] \
        "a table with an instance in neither top" "$good_table\nxq gadring_buf XN1 sg13_lv_nmos 1 1 1\n" \
        "a table line of 6 fields" "$good_table\nxbz gadring_buf XN1 sg13_lv_nmos 1 1\n" \
        "a table line with a position that is no number" [string map {"30.0 20.0" "30.0 2O.0"} $good_table] \
        "a device listed twice" "$good_table\nxbt gadring_buf XN1 sg13_lv_nmos 1 1 1\n" \
        "an empty table" "# nothing\n"] {
    check "$label fails" [table_fails $text]
}
check "the good case passes the same check" [expr {![table_fails $good_table]}]
check "a missing device table fails" [raises { grad::read_table [file join $scratch no_such.txt] }]
# the staged project tops name each instance's copy exactly once, wherever it is instantiated
set genv [dict create header /dev/null netlist /dev/null copies {xt gadring_tring__xt xb gadring_zbias__xb \
              xz gadring_zring__xz xbt gadring_buf__xbt xbz gadring_buf__xbz}]
if {[catch {gb::stage $genv [file join $scratch stage]} message]} {
    check "the project's staged tops are rewritten to name each copy once" 0 $message
} else {
    set staged [gb::slurp [file join $scratch stage gadring_core.spice]][gb::slurp [file join $scratch stage gadring_analog.spice]]
    check "the project's staged tops are rewritten to name each copy once" \
        [expr {[llength [regexp -all -inline {gadring_\w+__x\w+} $staged]] == 5}]
}
check "staging copies for an instance that no top has fails" \
    [raises { gb::stage [dict set genv copies {xq gadring_buf__xq}] [file join $scratch stage] }]

puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
