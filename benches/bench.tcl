namespace eval gb {
    variable ROOT [file dirname [file dirname [file normalize [info script]]]]
    variable PARAMS [file join $ROOT rtl gadring_params.svh]

    variable COUNT_MAX 4095       ;# 12-bit saturating counters (DR3)
    variable S_GATE_S 16e-6       ;# supply gate: exactly 16 bench clocks of 1 MHz
    variable S_EDGES 2            ;# z_clk edges counted in S per zring cycle: both, as the RTL counts
    variable WINDOW_MAX_US 14.0   ;# DR1: the window may last at most 14 us anywhere
    variable T_TRIM 27.0          ;# production trims at 27 C alone
    variable V_TRIM {1.14 1.26}   ;# slope trim from these two supplies
    variable V_OFFSET 1.2         ;# offset trim at this supply
    variable KZ 20                ;# zring cycles in each of the two proof windows (the least allowed)
    variable KT 40                ;# tring cycles in each of the two proof windows
    variable SKIP_T 2             ;# tring cycles after its enable before the first window
    variable SETTLE_TOL 1e-4      ;# the two windows' periods must agree to this (R1)
    variable BEAT_NEAR 0.02       ;# f_T / f_Z this close to a whole number: the rings may pull
    variable BEAT_KZ_MAX 400      ;# the longest windows of whole beats, in ZTC-ring cycles
    # zring wait before its first window, by start: from the .ic start it settles to about 0.01 %
    # within 200 ns; from parked, in about 1100 ns at slow, cold (the bias charges its cap)
    variable WAIT_NS {ic 300.0 parked 1300.0}
    # a run's first point (27 C, 1.2 V) lasts for rings this slow, by corner (the drawn ZTC ring
    # runs at 46, 37 and 57 MHz there; 5 % more for mismatch); a run that proves too short is run
    # again for the slowest rings allowed for
    variable F_Z_FIRST {typ 43e6 slow 35e6 fast 53e6}
    variable F_T_FIRST 90e6
    variable F_Z_LEAST 28e6       ;# the drawn ZTC ring runs at about 31 MHz at ss, 1.05 V, -20 C
    variable GUESS_T 1.50         ;# later points: the tring's period at most this many times the
                                  ;# first point's (1.23 at 105 C, about 1.4 at slow, 1.08 V, 100 C)
    variable F_T_LEAST 60e6       ;# and the slowest temperature ring
    # Integration (benches/point.sp, benches/conversion.sp): trapezoidal, ngspice's default
    # tolerances, steps of at most 50 ps. On one typical mismatch sample's points (-20, 27 and
    # 105 C) this reads N 0.6 to 1.3 counts below steps of at most 10 ps with reltol 1e-4, a bias
    # that moves 0.7 count from -20 to 105 C (0.1 C), at a quarter of that cost; 20-cycle ZTC
    # windows scatter by at most 40 ppm between neighbours. Steps of up to 70 ps doubled both;
    # left to the truncation-error control alone, the rings' periods moved by 1 to 2 %.
    # Temperature code: signed 16 bits, LSB 2^-7 C. Trim pins: trim_offset signed 20 bits, LSB
    # 2^-6 count; trim_slope signed 16 bits, LSB 2^-12 count per supply-code LSB.
    variable TEMP_LSB_C [expr {2.0 ** -7}]
    variable OFFSET_BITS 20
    variable OFFSET_FRAC 6
    variable SLOPE_BITS 16
    variable SLOPE_FRAC 12
    variable POINT_MEASURES {tt0 tt1 tt2 tz0 tz1 tz2 iavg vbn}
    variable JOBS 4               ;# gb::measure_each: bench points of one run at once
    variable POINT_CMD [list tclsh [file join $ROOT benches point.tcl]]
    variable CORE_FLAT 0          ;# set by gb::stage: the run's cells hold the drawn core, flat
    # benches/fit.tcl alone: a point still unsettled after its second attempt is taken with the
    # two windows' mean, and its settle_ppm says so (the signoff benches fail it)
    variable ACCEPT_UNSETTLED 0
}

# Errors: a bench error is thrown with -errorcode {GB KIND}; KIND is BENCH, NOSTART (no operating
# point with the ZTC ring held parked), UNSETTLED (the proof windows disagree) or SHORT (the run
# ended before its last window).
proc gb::fail {message {kind BENCH}} {
    return -code error -errorcode [list GB $kind] $message
}

# Runs script; a bench error stops the bench with its message and exit code 1.
proc gb::main {script} {
    if {[catch {uplevel #0 $script} message options]} {
        puts stderr "bench error: $message"
        if {[lindex [dict get $options -errorcode] 0] ne "GB"} { puts stderr [dict get $options -errorinfo] }
        exit 1
    }
    puts [format "core_s = %.1f" [gb::core_seconds]]
}

# This process's processor time and that of the children it waited for (ngspice, Icarus), user
# plus system, in seconds (Linux /proc/self/stat, clock ticks of 1/100 s): what the run cost.
proc gb::core_seconds {} {
    set f [open /proc/self/stat]
    set stat [read $f]
    close $f
    set fields [string range $stat [expr {[string last ")" $stat] + 2}] end]
    lassign [lrange $fields 11 14] utime stime cutime cstime
    return [expr {($utime + $stime + $cutime + $cstime) / 100.0}]
}

proc gb::slurp {path} {
    if {[catch {open $path} f]} { gb::fail "cannot read $path" }
    set text [read $f]
    close $f
    return $text
}

proc gb::spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Rounds half to even, as the trims have always been quantised (the Python benches' round())
proc gb::round_even {x} {
    set f [expr {floor($x)}]
    set d [expr {$x - $f}]
    if {$d > 0.5 || ($d == 0.5 && fmod($f, 2.0) != 0.0)} { set f [expr {$f + 1.0}] }
    return [expr {wide($f)}]
}

# The design constants of rtl/gadring_params.svh, by name (integers).
proc gb::params {} {
    variable PARAMS
    set found [dict create]
    foreach {- name value} [regexp -all -inline {localparam\s+(?:(?:int|integer|logic|bit|signed|unsigned|\[[^\]]*\])\s+)*(\w+)\s*=\s*(-?\d+)} [slurp $PARAMS]] {
        if {![dict exists $found $name]} { dict set found $name $value }
    }
    set p [dict create]
    set missing {}
    foreach name {W_Z S_NOM G_Q N_FLOOR S_FLOOR N_NOM A_T_Q A_TT_Q A_Z_Q SUP_C1_Q SUP_C2_Q SUP_C3_Q TRIM_OFFSET_NOM TRIM_SLOPE_NOM TRIM_CODE_S_NOM TRIM_CURV_NOM TRIM_SUP_A_NOM TRIM_SUP_B_NOM} {
        if {[dict exists $found $name]} { dict set p $name [dict get $found $name] } else { lappend missing $name }
    }
    if {$missing ne ""} { gb::fail "$PARAMS lacks [join $missing {, }]" }
    return $p
}

# The corner and sample this run simulates, from signoff's variables.
proc gb::environment {} {
    set env [dict create]
    foreach {key var} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR vdd SIGNOFF_VDD temp SIGNOFF_TEMP} {
        if {![info exists ::env($var)]} { gb::fail "signoff variable '$var' is not set: run this bench through signoff" }
        dict set env $key $::env($var)
    }
    dict set env corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "?"}]
    return $env
}

# Places a bench deck in the run's folder (or a folder of its own) beside what it includes: the
# run's header and cells as header.spice and cells.spice, and the project's core and analog top.
# Where the run's cells hold gadring_core itself (the drawn core, extracted flat), the staged
# gadring_core.spice holds only a note, and CORE_FLAT tells gb::deck to name the core's inner nodes
# as the extraction does (xcore.xz_sa, not xcore.xz.sa).
proc gb::stage {env folder} {
    variable ROOT
    variable CORE_FLAT
    file mkdir $folder
    foreach {from to} [list [dict get $env header] header.spice [dict get $env netlist] cells.spice \
                           [file join $ROOT spice gadring_analog.spice] gadring_analog.spice] {
        set target [file join $folder $to]
        if {[file normalize $from] ne [file normalize $target]} { file copy -force $from $target }
    }
    set CORE_FLAT [regexp -nocase -line {^\s*\.subckt\s+gadring_core\s} [slurp [file join $folder cells.spice]]]
    set core [file join $folder gadring_core.spice]
    if {$CORE_FLAT} {
        spit $core "* gadring_core comes with the run's cells (cells.spice): the drawn core, extracted\n"
    } elseif {[file normalize [file join $ROOT spice gadring_core.spice]] ne [file normalize $core]} {
        file copy -force [file join $ROOT spice gadring_core.spice] $core
    }
}

# A deck of benches/ with values set on its .param lines; values: a dict name -> value, each name
# a parameter that the deck sets to a plain value.
proc gb::deck {name values} {
    variable ROOT
    set lines [split [slurp [file join $ROOT benches $name]] \n]
    foreach {k v} $values {
        set found 0
        set i 0
        foreach line $lines {
            if {[string match ".param *" $line] && [regsub "(\[ \]$k=)\[^ \{\}\]+(\[ \]|$)" $line "\\1$v\\2" line]} {
                lset lines $i $line
                incr found
            }
            incr i
        }
        if {$found != 1} { gb::fail "benches/$name sets no plain parameter $k, or more than one" }
    }
    variable CORE_FLAT
    if {$CORE_FLAT} { return [string map {xcore.xz. xcore.xz_} [join $lines \n]] }
    return [join $lines \n]
}

# Stops the bench on a failed run: an exit code, an error or failed measure in the log, a run at
# another temperature than asked, or one that did not reach its end.
proc gb::check_log {text code deck temp} {
    if {$code != 0 || [string first point_done $text] < 0} {
        gb::fail "$deck: ngspice exited $code before the end"
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)|error:|Timestep too small|simulation\(s\) aborted|failed!} $line]} {
            gb::fail "$deck: [string trim $line]"
        }
    }
    set seen [regexp -all -inline {Doing analysis at TEMP = ([-\d.]+)} $text]
    if {$seen eq ""} { gb::fail "$deck: ran at no temperature, not $temp C" }
    foreach {- t} $seen {
        if {abs($t - $temp) > 1e-6} { gb::fail "$deck: ran at $t C, not $temp C" }
    }
}

# The values that a log prints as "name = number", for the names asked; a name missing, or
# printed with no number, stops the bench.
proc gb::parse_measures {text names} {
    set values [dict create]
    foreach {- key value} [regexp -all -line -inline {^\s*(\w+)\s*=\s*(\S+)} $text] {
        set key [string tolower $key]
        if {![dict exists $values $key]} { dict set values $key $value }
    }
    set found [dict create]
    foreach name $names {
        if {![dict exists $values $name]} { gb::fail "the log has no value for $name" }
        set v [dict get $values $name]
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            gb::fail "the log's value for $name is not a finite number: '$v'"
        }
        dict set found $name [expr {double($v)}]
    }
    return $found
}

# Runs ngspice on deck (a file in folder) to log; returns {text code}.
proc gb::ngspice {folder deck log} {
    set here [pwd]
    cd $folder
    set code 0
    if {[catch {exec ngspice -b $deck >& $log} message options]} {
        set ec [dict get $options -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    cd $here
    return [list [slurp [file join $folder $log]] $code]
}

# Runs one point deck in the run's folder; returns the measures named. Any error, failed or missing
# measure, or wrong temperature stops the bench; but an "ic" start whose operating point failed
# throws NOSTART, and a run that printed everything except its last measures throws SHORT.
proc gb::run_point_deck {text name folder temp names start last} {
    set deck $name.sp
    gb::spit [file join $folder $deck] $text
    lassign [gb::ngspice $folder $deck $name.log] log code
    if {$start eq "ic" && [regexp {Transient op|operating point could not|DC solution failed} $log]} {
        gb::fail "[file join $folder $deck]: no operating point with the ZTC ring held parked" NOSTART
    }
    set failed {}
    foreach {- m} [regexp -all -line -nocase -inline {^\s*\.?meas\w*\s+tran\s+(\w+)\s.*failed!} $log] { lappend failed $m }
    foreach {- m} [regexp -all -nocase -inline {measure\s+(\w+)\s[^\n]*out of interval} $log] { lappend failed $m }
    set failed [lsort -unique $failed]
    if {$code == 0 && [string first point_done $log] >= 0 && $failed ne ""} {
        set short 1
        foreach m $failed { if {$m ni $last} { set short 0 } }
        if {$short} { gb::fail "[file join $folder $deck]: [join $failed {, }] not reached before the run's end" SHORT }
    }
    gb::check_log $log $code [file join $folder $deck] $temp
    return [gb::parse_measures $log $names]
}

# The two rings' periods from the proof windows' crossing times: each ring's two windows must agree
# within SETTLE_TOL; returns the mean periods t_z, t_t and the larger disagreement settle_ppm.
proc gb::settled_periods {values {name point} {check 1} {KZ {}} {KT {}}} {
    if {$KZ eq ""} { set KZ $gb::KZ }
    if {$KT eq ""} { set KT $gb::KT }
    variable SETTLE_TOL
    set result [dict create]
    set worst 0.0
    foreach {ring cycles} [list z $KZ t $KT] {
        set t0 [dict get $values t${ring}0]
        set t1 [dict get $values t${ring}1]
        set t2 [dict get $values t${ring}2]
        set first [expr {($t1 - $t0) / $cycles}]
        set second [expr {($t2 - $t1) / $cycles}]
        if {!($first > 0 && $second > 0)} { gb::fail "$name: no ${ring}ring period measured" }
        set gap [expr {abs($second - $first) / $second}]
        if {$check && $gap > $SETTLE_TOL} {
            gb::fail [format "%s: the %sring's two windows differ by %.1f ppm (at most %.0f)" \
                          $name $ring [expr {$gap * 1e6}] [expr {$SETTLE_TOL * 1e6}]] UNSETTLED
        }
        dict set result t_$ring [expr {($t2 - $t0) / (2 * $cycles)}]
        set worst [expr {max($worst, $gap)}]
    }
    dict set result settle_ppm [expr {$worst * 1e6}]
    return $result
}

# Counts as gadring_ctrl forms them: N = tring edges (both) in W_Z zring cycles, S = zring edges
# counted in the 16 us gate; unfloored values too.
proc gb::counts {t_z t_t p} {
    variable S_EDGES
    variable S_GATE_S
    variable COUNT_MAX
    set w_z [dict get $p W_Z]
    set n_real [expr {2.0 * $w_z * $t_z / $t_t}]
    set s_real [expr {$S_EDGES * $S_GATE_S / $t_z}]
    return [dict create n_real $n_real s_real $s_real \
                n [expr {min(wide(floor($n_real)), $COUNT_MAX)}] \
                s [expr {min(wide(floor($s_real)), $COUNT_MAX)}] \
                window_us [expr {$w_z * $t_z * 1e6}]]
}

# The ZTC ring's period at later points, at most this many times the first point's (1.2 V, 27 C):
# 5 % for temperature, and 1 more for each volt below 1.2 V.
proc gb::guess_z {vdd} {
    variable V_OFFSET
    return [expr {1.05 + max(0.0, $V_OFFSET - $vdd)}]
}

# A temperature as the benches name their figures: m20 for -20 C, 105 for 105 C ("%g").
proc gb::temp_tag {temp} {
    if {$temp < 0} { return "m[format %g [expr {-$temp}]]" }
    return [format %g $temp]
}

# One bench point: settled periods, frequencies, counts, window and supply current. The run lasts
# each ring's windows at guess_z (GUESS_T) times its period at a point of the same run measured
# before (guess), or for F_Z_FIRST (F_T_FIRST) rings at a run's first point; a run that proves too
# short is run again for the slowest rings allowed for. An unsettled point is run once more with
# twice the wait.
proc gb::measure {env temp vdd p tag {guess {}}} {
    variable F_Z_FIRST
    variable F_Z_LEAST
    variable F_T_FIRST
    variable F_T_LEAST
    variable GUESS_T
    variable WAIT_NS
    variable SKIP_T
    variable KT
    variable KZ
    variable BEAT_NEAR
    variable BEAT_KZ_MAX
    variable POINT_MEASURES
    set folder [dict get $env dir]
    gb::stage $env $folder
    set name [string map {- m} [format "pt_%s_%sC_%.3fV" $tag [format %g $temp] $vdd]]
    set corner [dict get $env corner]
    if {$guess ne ""} {
        set t_z [expr {[gb::guess_z $vdd] * [dict get $guess t_z]}]
        set t_t [expr {$GUESS_T * [dict get $guess t_t]}]
    } else {
        set t_z [expr {1.0 / ([dict exists $F_Z_FIRST $corner] ? [dict get $F_Z_FIRST $corner] : $F_Z_LEAST)}]
        set t_t [expr {1.0 / $F_T_FIRST}]
    }
    set start ic
    set wait [dict get $WAIT_NS ic]
    set suffix ""
    set last {tt1 tt2 tz1 tz2 iavg vbn}
    set kz $KZ
    set kt $KT
    for {set attempt 1} {$attempt <= 3} {incr attempt} {
        set run {
            # the temperature ring runs through both rings' windows: in the drawn core it pulls the
            # ZTC ring by some 200 ppm, as it does while a conversion counts N, and a ring parked
            # in the middle of the ZTC ring's windows set them apart by that much
            set t_off_ns [expr {max(1.0 + ($SKIP_T + 2 * $kt + 2) * $t_t * 1e9, $wait + (2 * $kz + 2) * $t_z * 1e9)}]
            set stop_ns [expr {$t_off_ns + 2.0}]
            set text [gb::deck point.sp [list pt_temp [format %g $temp] pt_vdd [format %g $vdd] \
                          ic_start [expr {$start eq "ic"}] t_off [format %.3f $t_off_ns] \
                          stop [format %.1f $stop_ns] wait [format %g $wait] skip_t $SKIP_T kt $kt kz $kz]]
            set names $POINT_MEASURES
            if {$start eq "ic"} { lappend names sa_start }
            gb::run_point_deck $text ${name}_$start$suffix $folder $temp $names $start $last
        }
        try {
            try {
                set values [eval $run]
            } trap {GB NOSTART} {} {
                # no operating point with the ring held: start it as a conversion does, from
                # parked, and wait for the bias too
                set start parked
                set wait [expr {[dict get $WAIT_NS parked] * $attempt}]
                set values [eval $run]
            }
        } trap {GB SHORT} {} {
            set t_z [expr {max($t_z, 1.0 / $F_Z_LEAST)}]
            set t_t [expr {max($t_t, 1.0 / $F_T_LEAST)}]
            append suffix _slow
            set values [eval $run]
        }
        if {$start eq "ic" && !([dict get $values sa_start] > 0.9 * $vdd)} {
            gb::fail [format "%s: the ZTC ring's parked state did not hold at the operating point (ramp a at %.3f V)" \
                          $name [dict get $values sa_start]]
        }
        try {
            set periods [gb::settled_periods $values ${name}_$start$suffix \
                             [expr {$attempt == 1 || !$gb::ACCEPT_UNSETTLED}] $kz $kt]
            break
        } trap {GB UNSETTLED} {message} {
            if {$attempt == 1} {
                set wait [expr {$wait * 2}]
                append suffix _long
                continue
            }
            # beside a crossing of the rings (f_T near m f_Z) they pull each other and their
            # periods swing at the beat of f_T and m f_Z: windows of whole beats measure the mean
            # that a conversion's window counts, with the same proof
            set r [expr {([dict get $values tz2] - [dict get $values tz0]) / (2.0 * $kz) / \
                         (([dict get $values tt2] - [dict get $values tt0]) / (2.0 * $kt))}]
            set d [expr {abs($r - round($r))}]
            if {$attempt == 3 || $d >= $BEAT_NEAR || $d == 0} { gb::fail $message UNSETTLED }
            set beat [expr {1.0 / $d}]
            set kz [expr {int(round(ceil($KZ / $beat) * $beat))}]
            if {$kz > $BEAT_KZ_MAX} { gb::fail "$message; the rings' beat lasts $kz ZTC-ring cycles" UNSETTLED }
            set kt [expr {int(round($kz * $r))}]
            append suffix _beat
        }
    }
    set point [gb::counts [dict get $periods t_z] [dict get $periods t_t] $p]
    dict set point temp $temp
    dict set point vdd $vdd
    dict set point f_t_mhz [expr {1e-6 / [dict get $periods t_t]}]
    dict set point f_z_mhz [expr {1e-6 / [dict get $periods t_z]}]
    dict set point t_z [dict get $periods t_z]
    dict set point t_t [dict get $periods t_t]
    dict set point settle_ppm [dict get $periods settle_ppm]
    dict set point start $start
    dict set point wait_ns $wait
    dict set point zring_power_uw [expr {-[dict get $values iavg] * $vdd * 1e6}]
    dict set point vbn_mv [expr {[dict get $values vbn] * 1e3}]
    return $point
}

# DR1: a point whose window exceeds 14 us fails the bench. Also prints the largest disagreement of
# any point's two proof windows (R1).
proc gb::check_window {points} {
    variable WINDOW_MAX_US
    set worst [tcl::mathfunc::max {*}[lmap pt $points { dict get $pt window_us }]]
    puts [format "window_us = %.4f" $worst]
    puts [format "settle_ppm = %.2f" [tcl::mathfunc::max {*}[lmap pt $points { dict get $pt settle_ppm }]]]
    if {$worst > $WINDOW_MAX_US} { gb::fail [format "window of %.3f us exceeds %g us" $worst $WINDOW_MAX_US] }
}

# gadring_ctrl and its parts, as every Icarus run of the benches compiles them.
proc gb::rtl_sources {} {
    variable ROOT
    return [lsort [glob [file join $ROOT rtl *.sv]]]
}

# The value of largest magnitude (its sign kept); the first of equal magnitudes.
proc gb::largest_magnitude {values} {
    if {$values eq ""} { gb::fail "no values to pick the largest from" }
    set best [lindex $values 0]
    foreach v $values { if {abs($v) > abs($best)} { set best $v } }
    return $best
}

# Max minus min.
proc gb::spread {values} {
    if {$values eq ""} { gb::fail "no values to take a spread of" }
    return [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
}

# ---- the correction's law, for the trims and the figures beside the RTL's readings

proc gb::clamp_signed {value bits} {
    set high [expr {(1 << ($bits - 1)) - 1}]
    return [expr {max(-$high - 1, min($high, $value))}]
}

# Production trims at 27 C (doc/engine.md), from the conversions at 1.14, 1.2 and 1.26 V (low,
# high, mid: points, dicts with n and s): with D = N + k S + 2 k (S - S27)^2 / S27, the slope k so
# that D(1.14 V) = D(1.26 V); the offset C27 = D at 1.2 V with that quantised slope, 64 N + k S27 in
# the pin's LSB; the process register S27, the supply code at 1.2 V; the curvature QD = 2 k / S27;
# and the supply term's A = (c1 Lam + c2) / S27 and B = c3 Lam / S27, Lam = 1 / L27^2 with the ZTC
# ring's law at the trim L27 = ln(S(1.26) / S(1.14)) / 0.12 V.
proc gb::derive_trims {low high mid p} {
    variable SLOPE_FRAC
    variable SLOPE_BITS
    variable OFFSET_BITS
    set ls [dict get $low s]
    set hs [dict get $high s]
    set s27 [dict get $mid s]
    if {$hs == $ls || $ls <= 0} { gb::fail "the supply code did not move between the slope-trim supplies" }
    set k [expr {-([dict get $high n] - [dict get $low n]) / (($hs - $ls) + 2.0 * (($hs - $s27) ** 2 - ($ls - $s27) ** 2) / $s27)}]
    set slope [gb::clamp_signed [gb::round_even [expr {$k * 2 ** $SLOPE_FRAC}]] $SLOPE_BITS]
    set offset [gb::clamp_signed [expr {([dict get $mid n] << 6) + (($slope * $s27) >> 6)}] $OFFSET_BITS]
    set curv [gb::clamp_signed [gb::round_even [expr {2.0 * $slope / 4096.0 / $s27 * 2 ** 20}]] 16]
    set l27 [expr {log(double($hs) / $ls) / ([lindex $gb::V_TRIM 1] - [lindex $gb::V_TRIM 0])}]
    set lam [expr {1.0 / ($l27 * $l27)}]
    set c1 [expr {[dict get $p SUP_C1_Q] / 4096.0}]
    set c2 [expr {[dict get $p SUP_C2_Q] / 4096.0}]
    set c3 [expr {[dict get $p SUP_C3_Q] / 4096.0}]
    set sup_a [gb::clamp_signed [gb::round_even [expr {($c1 * $lam + $c2) / $s27 * 2 ** 22}]] 16]
    set sup_b [gb::clamp_signed [gb::round_even [expr {$c3 * $lam / $s27 * 2 ** 22}]] 16]
    return [dict create trim_offset $offset trim_slope $slope trim_code_s $s27 trim_curv $curv \
                trim_sup_a $sup_a trim_sup_b $sup_b k $k l27 $l27]
}

# The pins at their nominal, typical-corner values.
proc gb::nominal_trims {p} {
    return [dict create trim_offset [dict get $p TRIM_OFFSET_NOM] trim_slope [dict get $p TRIM_SLOPE_NOM] \
                trim_code_s [dict get $p TRIM_CODE_S_NOM] trim_curv [dict get $p TRIM_CURV_NOM] \
                trim_sup_a [dict get $p TRIM_SUP_A_NOM] trim_sup_b [dict get $p TRIM_SUP_B_NOM]]
}

# The pins as the RTL correction and the co-simulation take them, in order.
namespace eval gb {
    variable PINS {trim_offset trim_slope trim_code_s trim_curv trim_sup_a trim_sup_b}
}

# One input of the RTL correction: counts n and s (a point's, or a conversion's code_n and code_s
# as n and s) and the pins.
proc gb::vector {n s trims} {
    return [list $n $s {*}[lmap pin $gb::PINS { dict get $trims $pin }]]
}

# The process codes of the pins, unquantised: N27 = C27 - k S27, p_t = N27 S27 / (N_NOM S_NOM) - 1,
# p_z = S27 / S_NOM - 1; and the process gain 1 + A_T p_t + A_TT p_t^2 + A_Z p_z.
proc gb::process_codes {trims p} {
    set s27 [dict get $trims trim_code_s]
    set k [expr {[dict get $trims trim_slope] / 2.0 ** 12}]
    set n27 [expr {[dict get $trims trim_offset] / 64.0 - $k * $s27}]
    set p_t [expr {$n27 * $s27 / (double([dict get $p N_NOM]) * [dict get $p S_NOM]) - 1.0}]
    set p_z [expr {double($s27) / [dict get $p S_NOM] - 1.0}]
    set gain [expr {1.0 + ([dict get $p A_T_Q] * $p_t + [dict get $p A_TT_Q] * $p_t * $p_t + [dict get $p A_Z_Q] * $p_z) / 4096.0}]
    return [dict create n27 $n27 p_t $p_t p_z $p_z gain $gain]
}

# The gain of x that reads temps best with the map T = 27 + G x + H x^2 (G, H in C): least
# squares over the points, x at each (a few Newton steps from 1).
proc gb::gain_needed {xs temps g h} {
    set gain 1.0
    for {set i 0} {$i < 8} {incr i} {
        set num 0.0
        set den 0.0
        foreach x $xs t $temps {
            set e [expr {$g * $gain * $x + $h * ($gain * $x) ** 2 - ($t - 27.0)}]
            set d [expr {$g * $x + 2.0 * $h * $gain * $x * $x}]
            set num [expr {$num + $e * $d}]
            set den [expr {$den + $d * $d}]
        }
        if {$den == 0} { gb::fail "no point away from 27 C to take a gain from" }
        set gain [expr {$gain - $num / $den}]
    }
    return $gain
}

# x of the law on unfloored counts with the quantised pins, its supply term included and the
# process gain left out (T = 27 + G gain x): x0 = (C27 - N - k S - QD (S - S27)^2) / N; m0 = gain x0;
# x = x0 (1 + (S - S27) (A + B (m0 + (S - S27) / 512))).
proc gb::x_real {n s trims p} {
    set codes [gb::process_codes $trims $p]
    set ds [expr {$s - [dict get $trims trim_code_s]}]
    set num [expr {[dict get $trims trim_offset] / 64.0 - $n - [dict get $trims trim_slope] / 4096.0 * $s \
                       - [dict get $trims trim_curv] / 2.0 ** 20 * $ds * $ds}]
    set x0 [expr {$num / $n}]
    set m0 [expr {[dict get $codes gain] * $x0}]
    set w [expr {([dict get $trims trim_sup_a] + [dict get $trims trim_sup_b] * ($m0 + $ds / 512.0)) / 2.0 ** 22}]
    return [expr {$x0 * (1.0 + $ds * $w)}]
}

# The map: T = 27 C + G m, m = gain x (G in C).
proc gb::map_c {m p} {
    return [expr {27.0 + [dict get $p G_Q] / 256.0 * $m}]
}

# The reading from unfloored counts with the process gain given: the map of gain x_real.
proc gb::reading_real {n s trims p gain} {
    return [gb::map_c [expr {$gain * [gb::x_real $n $s $trims $p]}] $p]
}

# Runs the RTL correction (gadring_engine in Icarus, tb/corr_file_tb.sv) on
# vectors {n s offset slope code_s} (gb::vector); returns a list of {reading_c gain}: the reading
# in C and the process gain.
proc gb::correct {vectors folder {tag corr}} {
    variable ROOT
    variable TEMP_LSB_C
    set in [file join $folder ${tag}_in.txt]
    set out [file join $folder ${tag}_out.txt]
    set vvp [file join $folder ${tag}.vvp]
    gb::spit $in [join [lmap v $vectors { join $v " " }] \n]\n
    file delete $out
    if {[catch {exec iverilog -g2012 -I [file join $ROOT rtl] -o $vvp [file join $ROOT rtl gadring_engine.sv] \
                    [file join $ROOT tb corr_file_tb.sv] 2>@1} message]} {
        gb::fail "the RTL correction did not compile: $message"
    }
    if {[catch {exec vvp -n $vvp +in=$in +out=$out 2>@1} log] || ![regexp -line {^corr_file_tb: [0-9]+ lines} $log]} {
        gb::fail "the RTL correction did not run: [string range $log end-400 end]"
    }
    set results {}
    foreach line [split [slurp $out] \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(-?\d+) (\d+)$} [string trim $line] - temp gain]} { gb::fail "the RTL correction wrote '$line'" }
        lappend results [list [expr {$temp * $TEMP_LSB_C}] [expr {$gain / 2.0 ** 14}]]
    }
    if {[llength $results] != [llength $vectors]} {
        gb::fail "the RTL correction gave [llength $results] readings for [llength $vectors] vectors"
    }
    return $results
}

# The readings alone (gb::correct), in C.
proc gb::readings {vectors folder {tag corr}} {
    return [lmap r [gb::correct $vectors $folder $tag] { lindex $r 0 }]
}

# The three production trim conversions at 27 C as bench points, and the run's other points of specs
# ({temp vdd tag} each) beside the 1.14 and 1.26 V ones: {low high mid points}.
proc gb::trim_points {env p {specs {}}} {
    variable T_TRIM
    variable V_TRIM
    variable V_OFFSET
    set mid [gb::measure $env $T_TRIM $V_OFFSET $p trim]
    set specs [linsert $specs 0 [list $T_TRIM [lindex $V_TRIM 0] trim] [list $T_TRIM [lindex $V_TRIM 1] trim]]
    set points [gb::measure_each $env $mid $specs]
    return [list [lindex $points 0] [lindex $points 1] $mid [lrange $points 2 end]]
}

# Bench points at once, as gb::measure would take them one after another from the guess: each
# {temp vdd tag} of specs by a tclsh of its own (POINT_CMD) in a folder of its own, at most JOBS at
# a time. Returns the points in the order of specs; any point's failure stops the bench.
proc gb::measure_each {env guess specs} {
    variable POINT_CMD
    variable JOBS
    variable EACH_DONE {}
    set guess [dict create t_z [dict get $guess t_z] t_t [dict get $guess t_t]]
    set points [lrepeat [llength $specs] {}]
    set failures {}
    set next 0
    set live 0
    while {$live > 0 || ($failures eq "" && $next < [llength $specs])} {
        if {$failures eq "" && $next < [llength $specs] && $live < $JOBS} {
            lassign [lindex $specs $next] temp vdd tag
            set folder [file join [dict get $env dir] [string map {- m} [format "each_%s_%sC_%.3fV" $tag [format %g $temp] $vdd]]]
            set child [dict replace $env dir $folder]
            set chan [open "|[list {*}$POINT_CMD $child $temp $vdd $tag $guess] 2>@1" r]
            fconfigure $chan -blocking 0
            fileevent $chan readable [list gb::each_read $chan $next {}]
            incr next
            incr live
            continue
        }
        vwait ::gb::EACH_DONE
        foreach done $EACH_DONE {
            lassign $done i text code
            incr live -1
            if {$code == 0 && [regexp -line {^point: (.*)$} $text - point]} {
                lset points $i $point
            } else {
                set why [regexp -inline -line {^bench error: .*$} $text]
                lappend failures [expr {$why ne "" ? [string range [lindex $why 0] 13 end] : "point [lindex $specs $i]: [string range $text end-400 end]"}]
            }
        }
        set EACH_DONE {}
    }
    if {$failures ne ""} { gb::fail [join $failures "; "] }
    return $points
}

proc gb::each_read {chan i text} {
    append text [read $chan]
    if {![eof $chan]} {
        fileevent $chan readable [list gb::each_read $chan $i $text]
        return
    }
    fconfigure $chan -blocking 1
    set code [catch {close $chan}]
    lappend ::gb::EACH_DONE [list $i $text $code]
}

# ---- one full conversion: gadring_ctrl in Icarus (ngspice d_cosim) against the transistors

# Compiles tb/gadring_cosim_top.sv with the trims on its pins into folder/gadring_cosim.vvp.
proc gb::compile_cosim {folder trims} {
    variable ROOT
    if {[catch {exec iverilog -g2012 -I [file join $ROOT rtl] -s gadring_cosim_top \
                    -P gadring_cosim_top.TRIM_OFFSET=[dict get $trims trim_offset] \
                    -P gadring_cosim_top.TRIM_SLOPE=[dict get $trims trim_slope] \
                    -P gadring_cosim_top.TRIM_CODE_S=[dict get $trims trim_code_s] \
                    -P gadring_cosim_top.TRIM_CURV=[dict get $trims trim_curv] \
                    -P gadring_cosim_top.TRIM_SUP_A=[dict get $trims trim_sup_a] \
                    -P gadring_cosim_top.TRIM_SUP_B=[dict get $trims trim_sup_b] \
                    -o [file join $folder gadring_cosim.vvp] [file join $ROOT tb gadring_cosim_top.sv] \
                    {*}[gb::rtl_sources] 2>@1} message]} {
        gb::fail "iverilog failed: [string range $message end-600 end]"
    }
}

# Starts one co-simulated conversion (benches/conversion.sp) in a folder of its own; returns a
# handle for gb::conversion_result. The run is one single-threaded ngspice beside the caller.
proc gb::conversion_start {env temp vdd trims ripple tag} {
    set folder [file join [dict get $env dir] conv_$tag]
    gb::stage $env $folder
    gb::compile_cosim $folder $trims
    set name conv_$tag
    gb::spit [file join $folder $name.sp] [gb::deck conversion.sp \
        [list cv_temp [format %g $temp] cv_vdd [format %g $vdd] ripple [expr {$ripple ? 1 : 0}]]]
    set here [pwd]
    cd $folder
    set chan [open "|ngspice -b $name.sp >& $name.log" w]
    cd $here
    return [list $chan $folder $name $temp]
}

# Waits for a conversion; returns its time, codes and reading.
proc gb::conversion_result {handle} {
    lassign $handle chan folder name temp
    set code 0
    if {[catch {close $chan} message options]} {
        set ec [dict get $options -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    set text [slurp [file join $folder $name.log]]
    gb::check_log $text $code [file join $folder $name.sp] $temp
    return [gb::parse_conversion $text [file join $folder $name.sp]]
}

# The co-simulated conversion's start and result lines: time from start to valid, codes and
# reading. A timeout, or a missing or garbled line, stops the bench.
proc gb::parse_conversion {text {where conversion}} {
    variable TEMP_LSB_C
    if {[string first cosim_timeout $text] >= 0} { gb::fail "$where: the conversion ended in timeout" }
    set start [regexp -line {cosim_start t_ns=([\d.]+)\s*$} $text - t_start]
    set valid [regexp -line {cosim_valid t_ns=([\d.]+) code_n=(\d+) code_s=(\d+) temp=(-?\d+) ovf=([01]) sovf=([01])\s*$} \
                   $text - t_valid n s temp ovf sovf]
    if {!$start || !$valid} { gb::fail "$where: no [expr {$start ? {valid result} : {start}}] seen" }
    if {[regexp -all cosim_valid $text] != 1} { gb::fail "$where: more than one result, or a garbled one, in one conversion" }
    return [dict create time_us [expr {($t_valid - $t_start) / 1000.0}] code_n $n code_s $s \
                reading_c [expr {$temp * $TEMP_LSB_C}] ovf $ovf sovf $sovf]
}

# The larger disagreement, in LSB, of N and S counted by the RTL against those formed from
# measured frequencies.
proc gb::count_diff {counted freq} {
    return [expr {max(abs([dict get $counted code_n] - [dict get $freq n]), abs([dict get $counted code_s] - [dict get $freq s]))}]
}

# One co-simulated conversion at the run's temperature and supply with the trim pins at their
# nominal values, run beside the trim points and a settled point at the same temperature and supply
# (the mid trim point where they coincide). Returns {nominal trims point result}: the nominal pins,
# the trims derived from the points (at 27 C, the production way), the settled point and the
# conversion's result.
proc gb::conversion_beside_points {env p ripple tag point_tag} {
    variable T_TRIM
    variable V_OFFSET
    set nominal [gb::nominal_trims $p]
    set handle [gb::conversion_start $env [dict get $env temp] [dict get $env vdd] $nominal $ripple $tag]
    if {[catch {
        if {abs([dict get $env temp] - $T_TRIM) < 1e-9 && abs([dict get $env vdd] - $V_OFFSET) < 1e-9} {
            lassign [gb::trim_points $env $p] low high mid
            set here $mid
        } else {
            lassign [gb::trim_points $env $p [list [list [dict get $env temp] [dict get $env vdd] $point_tag]]] low high mid here
            set here [lindex $here 0]
        }
    } message options]} {
        catch {close [lindex $handle 0]}
        return -options $options $message
    }
    set result [gb::conversion_result $handle]
    gb::check_window [list $low $high $mid $here]
    return [list $nominal [gb::derive_trims $low $high $mid $p] $here $result]
}
