set root [pwd]
set data [file join $root doc data]
set work [file join $root build datasheet]
# where the datasheet and its plots go: doc/, or DATASHEET_OUT (make datasheet-check)
set outdir [file join $root [expr {[info exists ::env(DATASHEET_OUT)] ? $::env(DATASHEET_OUT) : "doc"}]]
file mkdir $work $outdir

package require csv

proc fail {what} {
    puts stderr "datasheet: $what"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} { fail "no file $path" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# a data file: its '#' header lines, and its rows as lists split on sep (first row: the names)
proc table {name sep} {
    set head {}
    set rows {}
    foreach line [split [string trim [slurp [file join $::data $name]]] \n] {
        if {[string index $line 0] eq "#"} { lappend head [string trim [string range $line 1 end]]; continue }
        lappend rows [expr {$sep eq "," ? [csv::split $line] : [split $line $sep]}]
    }
    if {[llength $rows] < 2} { fail "doc/data/$name holds no rows" }
    return [list $head $rows]
}

# the run that made a data file, from its first header line
proc run_of {head} {
    if {![regexp {(?:of|on) commit (\w+) \(([0-9-]+)\)} [join $head " "] -> commit when]} {
        fail "a data file names no commit: [lindex $head 0]"
    }
    return [list $commit $when]
}

# [[spec]] and [[corner]] blocks of a TOML file, as dicts of their raw values (strings unquoted)
proc blocks {path kind} {
    set out {}
    set inside 0
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[regexp {^\[} $line]} {
            if {$inside} { lappend out $cur }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set cur [dict create]
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} { fail "$path: unread line: $line" }
        regsub {\s+#[^"]*$} $value "" value
        if {[regexp {^"(.*)"$} $value -> s]} { set value $s }
        dict set cur $key $value
    }
    if {$inside} { lappend out $cur }
    return $out
}

proc num {x {digits 2}} { return [format %.${digits}f $x] }

# ---------------------------------------------------------------- inputs
lassign [table run_values.csv ,] values_head values
lassign [table run_table.tsv \t] table_head table_rows
lassign [table run_supply.csv ,] supply_head supply
lassign [table run_supply_fit.csv ,] - supply_fit
lassign [table curves.csv ,] curves_head curves
lassign [run_of $values_head] run_commit run_date
lassign [run_of $curves_head] curves_commit curves_date
set RUN "full run of $run_commit ($run_date)"
set CRUN "curves run of $curves_commit ($curves_date)"

set specs {}
foreach path {signoff/gadring.limits.toml signoff/gadring.toml signoff/gadring_flow.toml} {
    set specs [concat $specs [blocks $path spec]]
}
set corners [blocks signoff/gadring.limits.toml corner]
if {[llength $specs] < 10 || [llength $corners] != 3} { fail "the limits hold [llength $specs] rows and [llength $corners] corners" }

# values: row -> corner -> list of values
set by [dict create]
foreach r [lrange $values 1 end] {
    lassign $r row where value unit
    set corner [lindex [split $where] 0]
    set list [expr {[dict exists $by $row $corner] ? [dict get $by $row $corner] : {}}]
    dict set by $row $corner [linsert $list end $value]
}
proc vals {row {corner *}} {
    global by
    if {![dict exists $by $row]} { fail "doc/data/run_values.csv has no row $row" }
    set out {}
    dict for {c vs} [dict get $by $row] {
        if {[string match $corner $c]} { set out [concat $out $vs] }
    }
    if {$out eq ""} { fail "doc/data/run_values.csv has no $row at $corner" }
    return $out
}
proc has {row corner} {
    global by
    return [expr {[dict exists $by $row] && [dict exists $by $row $corner]}]
}
proc largest {vs} { return [tcl::mathfunc::max {*}[lmap v $vs { expr {abs($v)} }]] }
proc signed_worst {vs} {
    set w 0
    foreach v $vs { if {abs($v) > abs($w)} { set w $v } }
    return $w
}

# curves: corner -> temp -> dict
set cv [dict create]
set names [lindex $curves 0]
foreach r [lrange $curves 1 end] {
    set d [dict create]
    foreach n $names v $r { dict set d $n $v }
    dict set cv [dict get $d corner] [dict get $d temp] $d
}
proc curve {corner temp name} {
    global cv
    foreach t [dict keys [dict get $cv $corner]] {
        if {abs($t - $temp) < 1e-6} { return [dict get $cv $corner $t $name] }
    }
    fail "doc/data/curves.csv has no $name at $corner, $temp C"
}

# ---------------------------------------------------------------- tables
set CORNERS "| Corner | Devices | rppd, cap_cmim, HBT | Supply | Temperature |\n|---|---|---|---|---|\n"
foreach c $corners {
    set passive [expr {[dict exists $c res] ? [dict get $c res] : "typical"}]
    append CORNERS "| [dict get $c name] | [dict get $c process] | $passive | [dict get $c vdd] V | [dict get $c temp] C |\n"
}

proc limit_text {s} {
    set unit [expr {[dict exists $s unit] ? " [dict get $s unit]" : ""}]
    if {[dict exists $s min] && [dict exists $s max]} { return "[dict get $s min] to [dict get $s max]$unit" }
    if {[dict exists $s max]} { return "at most [dict get $s max]$unit" }
    if {[dict exists $s min]} { return "at least [dict get $s min]$unit" }
    if {[dict exists $s statistic]} { return "reported ([dict get $s statistic])" }
    return "reported"
}

proc source_of {s status} {
    set bench [lindex [split [dict get $s figure] .] 0]
    switch -- $bench {
        logic { return "RTL (behavioural rings, ring model)" }
        model { return "model against transistors" }
        flow  { return "routed logic (stock OpenROAD flow)" }
    }
    # signoff says "on the schematic" where a bench's netlist holds one; signoff/gadring.toml lists
    # the drawn core alone, with its layout
    if {[string match "*schematic*" $status]} { return "schematic" }
    return "drawn core, extracted"
}

# signoff's table, keyed by each row's about text
set judged [dict create]
foreach r [lrange $table_rows 1 end] { dict set judged [lindex $r 0] $r }

set ROWS "| Row | What | Limit | Figure | Margin | Where | Source | State | Run |\n|---|---|---|---|---|---|---|---|---|\n"
foreach s $specs {
    set name [dict get $s name]
    set about [dict get $s about]
    if {![dict exists $judged $about]} { fail "doc/data/run_table.tsv has no row for $name" }
    lassign [dict get $judged $about] - - worst unit where least greatest status
    set margin "-"
    if {[string is double -strict $least] && [string is double -strict $greatest]} {
        set m {}
        if {[dict exists $s max]} { lappend m [expr {[dict get $s max] - $greatest}] }
        if {[dict exists $s min]} { lappend m [expr {$least - [dict get $s min]}] }
        if {$m ne ""} { set margin "[num [tcl::mathfunc::min {*}$m] 3] $unit" }
    }
    set figure "$worst $unit"
    if {$least ne $greatest} { set figure "$worst $unit (from $least to $greatest)" }
    set kind [expr {[dict exists $s stretch] ? "$name (stretch)" : $name}]
    append ROWS "| $kind | $about | [limit_text $s] | $figure | $margin | $where | [source_of $s $status] | $status | $run_commit |\n"
}

# electrical characteristics, a column for each corner
set cnames {typ slow fast}
proc line {label cond cells} {
    return "| $label | $cond | [join $cells { | }] |\n"
}
proc per_corner {script} {
    set out {}
    foreach c $::cnames { lappend out [uplevel 1 [list apply [list {c} $script] $c]] }
    return $out
}
set E "| Figure | Conditions | typ | slow | fast |\n|---|---|---|---|---|\n"
append E [line "Devices, passives" "" [per_corner {
    foreach k $::corners { if {[dict get $k name] eq $c} { return "[dict get $k process], [expr {[dict exists $k res] ? [dict get $k res] : {typical}}]" } }
}]]
foreach t {-20 27 105} {
    append E [line "f_T, temperature ring" "$t C, 1.2 V" [per_corner "return \"\[num \[curve \$c $t f_t_mhz] 2] MHz\""]]
}
foreach t {-20 27 105} {
    append E [line "f_Z, ZTC ring" "$t C, 1.2 V" [per_corner "return \"\[num \[curve \$c $t f_z_mhz] 3] MHz\""]]
}
append E [line "f_Z chord, -20 to 105 C" "1.2 V" [per_corner {
    return "[num [expr {([curve $c 105 f_z_mhz] - [curve $c -20 f_z_mhz]) / [curve $c 27 f_z_mhz] / 125.0 * 1e6}] 1] ppm/C"
}]]
foreach t {-20 27 105} {
    append E [line "N, temperature code" "$t C, 1.2 V" [per_corner "return \[curve \$c $t code_n]"]]
}
append E [line "S, supply code" "27 C, 1.2 V" [per_corner {return [curve $c 27 code_s]}]]
foreach t {-20 105} {
    append E [line "Error after trim, one chip" "$t C, 1.2 V, trimmed at 27 C" [per_corner "return \"\[num \[curve \$c $t error_c] 2] C\""]]
}
append E [line "Error after trim, 30 mismatch samples (error_typ)" "-20, 27, 105 C, 1.2 V" [per_corner {
    if {[has error_typ $c]} { return "[num [signed_worst [vals error_typ $c]] 2] C" }
    return "-"
}]]
append E [line "Error after trim (error_corners)" "-20, 27, 105 C, 1.2 V" [per_corner {
    if {[has error_corners $c]} { return "[num [signed_worst [vals error_corners $c]] 2] C" }
    return "-"
}]]
append E [line "Reading change, supply (supply_change)" "27 C, 1.08, 1.2, 1.32 V" [per_corner {return "[num [largest [vals supply_change $c]] 2] C"}]]
append E [line "Reading span, supply (supply_span_27)" "27 C, 1.08 to 1.32 V" [per_corner {return "[num [largest [vals supply_span_27 $c]] 2] C"}]]
append E [line "Reading span, supply (supply_span_hot_cold)" "-20 and 105 C, 1.08 to 1.32 V" [per_corner {return "[num [largest [vals supply_span_hot_cold $c]] 2] C"}]]
append E [line "Reading shift, ripple (ripple_shift)" "60 mV pp, 17 MHz" [per_corner {
    if {[has ripple_shift $c]} { return "[num [largest [vals ripple_shift $c]] 3] C" }
    return "not run"
}]]
append E [line "One supply-code count in the reading" "27 C, 1.2 V" [per_corner {return "[num [largest [vals supply_code_step $c]] 3] C"}]]
append E [line "Resolution" "105 C" [per_corner {
    if {[has resolution $c]} { return "[num [largest [vals resolution $c]] 3] C/LSB" }
    return "not run"
}]]
append E [line "Conversion, start to valid" "1 MHz clk" [per_corner {return "[num [largest [vals conversion_time $c]] 2] us"}]]
append E [line "Analog and buffer power, converting" "27 C, 1.2 V" [per_corner {
    if {[has power $c]} { return "[num [largest [vals power $c]] 1] uW" }
    return "not run"
}]]
append E [line "Counted against measured counts" "conversion bench" [per_corner {return "[num [largest [vals count_agreement $c]] 0] LSB"}]]
set ELECTRICAL $E

# ---------------------------------------------------------------- supply
set sf [dict create]
set names [lindex $supply_fit 0]
foreach r [lrange $supply_fit 1 end] {
    set d [dict create]
    foreach n $names v $r { dict set d $n $v }
    dict set sf [dict get $d corner] [expr {round([dict get $d temp])}] $d
}
proc sfit {c t name} {
    if {![dict exists $::sf $c $t $name]} { fail "doc/data/run_supply_fit.csv has no $name at $c, $t C" }
    return [dict get $::sf $c $t $name]
}
set S "| Corner | Temperature | Slope, 1.08 to 1.32 V | Span | Change, 1.08 / 1.2 / 1.32 V | Bow | One S count |\n|---|---|---|---|---|---|---|\n"
foreach c $cnames {
    foreach t {-20 27 105} {
        append S "| $c | $t C | [num [sfit $c $t sens_c_per_v] 2] C/V | [num [sfit $c $t span_c] 2] C | [num [sfit $c $t change_c] 2] C | [num [sfit $c $t bow_c] 2] C | [num [sfit $c $t s_step_c] 3] C |\n"
    }
}
set SUPPLY $S

# ---------------------------------------------------------------- error budget
set q_n   [largest [vals resolution]]
set q_s   [largest [vals supply_code_step]]
set e_typ [largest [vals error_typ typ]]
set model [largest [vals model_agreement]]
set B "| Term | typ | slow | fast | From |\n|---|---|---|---|---|\n"
append B "| Quantisation of N, one count | [num $q_n 3] C | | | resolution (slow, 105 C: the fewest counts per C) |\n"
append B "| Quantisation of S, one count | [join [per_corner {return "[num [largest [vals supply_code_step $c]] 3] C"}] { | }] | supply_code_step |\n"
append B "| Residual process slope and mismatch after trim, worst | [num $e_typ 2] C (30 samples) | [num [largest [vals error_corners slow]] 2] C | [num [largest [vals error_corners fast]] 2] C | error_typ, error_corners (quantisation included) |\n"
set sup [per_corner {return [largest [vals supply_change $c]]}]
append B "| Supply, 1.08 to 1.32 V at 27 C | [join [lmap v $sup {format "%.2f C" $v}] { | }] | supply_change |\n"
set rip [per_corner {expr {[has ripple_shift $c] ? [largest [vals ripple_shift $c]] : ""}}]
append B "| Ripple, 60 mV pp at 17 MHz | [join [lmap v $rip {expr {$v eq "" ? "not run" : [format "%.3f C" $v]}}] { | }] | ripple_shift (the specification holds it at typ and slow) |\n"
append B "| Model against transistors (the model's readings only) | [num $model 2] C | | | model_agreement |\n"
set sums {}
foreach c $cnames p {0 1 2} {
    set e [expr {$c eq "typ" ? $e_typ : [largest [vals error_corners $c]]}]
    set r [lindex $rip $p]
    set s [expr {$e + [lindex $sup $p] + ($r eq "" ? 0 : $r)}]
    lappend sums [list $c $s [expr {$c eq "typ" ? 4 : 6}] [expr {$r eq ""}]]
}
append B "| Linear sum of process, supply and ripple | [join [lmap x $sums {
    lassign $x c s l noripple
    format "%.2f C against %d C%s" $s $l [expr {$noripple ? " (no ripple run)" : ""}]
}] { | }] | |\n"
set BUDGET $B
set verdicts {}
foreach x $sums {
    lassign $x c s l
    lappend verdicts "[expr {$s <= $l ? {within} : {over}}] the $l C limit at $c ([num $s 2] C)"
}
set BUDGET_SUM "The linear sum stacks each term's worst, found in separate runs, on one reading: it is [join $verdicts {, }]."

# ---------------------------------------------------------------- the logic through the flow
lassign [table run_flow.csv ,] - flow
set fl [dict create]
foreach r [lrange $flow 1 end] { dict set fl {*}$r }
proc flow {name} {
    if {![dict exists $::fl $name]} { fail "doc/data/run_flow.csv has no $name" }
    return [dict get $::fl $name]
}
set LOGIC "## Control logic\n\ngadring_ctrl through the kit's stock OpenROAD flow (flow/config.mk, flow/run.tcl: sg13g2_stdcell,\n"
append LOGIC "repaired at the slow and fast corners, judged one corner at a time on the routed layout's\n"
append LOGIC "parasitics with a 5 % derate), in the $RUN:\n\n"
append LOGIC "| Figure | Value |\n|---|---|\n"
append LOGIC "| Cells (fillers aside) | [flow cells] |\n"
append LOGIC "| Cell area (at most 60000 um2, own row logic_area) | [flow cell_area_um2] um2 |\n"
append LOGIC "| Die area | [flow die_area_um2] um2 |\n"
append LOGIC "| Worst setup slack, slow (1.08 V, 125 C) / fast (1.32 V, -40 C) | [num [flow setup_slow_ns] 3] / [num [flow setup_fast_ns] 3] ns |\n"
append LOGIC "| Worst hold slack, slow / fast | [num [flow hold_slow_ns] 3] / [num [flow hold_fast_ns] 3] ns |\n"
append LOGIC "| Routing DRC violations | [flow drc_violations] |\n"
append LOGIC "| Nets breaking the antenna rule | [flow antenna_nets] |\n"
append LOGIC "| Flow run time | [flow minutes] min |\n"
append LOGIC "\nClocks as constrained (flow/constraint.sdc): clk 1000 ns, t_clk 4 ns, z_clk 8.33 ns, asynchronous to\n"
append LOGIC "one another. The correction is sequential on z_clk (rtl/gadring_engine.sv, doc/engine.md): a 19 x 10\n"
append LOGIC "bit multiply step a cycle (Booth digits in a carry-save tree) and a radix-4 divider, 34 cycles for\n"
append LOGIC "the process gain while the rings count and 37 for the reading once both counts are final.\n"

# ---------------------------------------------------------------- plots
foreach c $cnames {
    set f [open [file join $work curves_$c.dat] w]
    foreach t [lsort -real [dict keys [dict get $cv $c]]] {
        puts $f "$t [curve $c $t f_t_mhz] [curve $c $t f_z_mhz] [curve $c $t error_c]"
    }
    close $f
}
set temps {}
foreach r [lrange $supply 1 end] {
    lassign $r c t v reading
    if {$t ni $temps} { lappend temps $t }
    dict lappend sup_by "$c $t" "$v $reading"
}
foreach t {-20 27 105} {
    foreach c $cnames {
        if {![dict exists $sup_by "$c $t"]} { fail "doc/data/run_supply.csv has no run at $c, $t C" }
        set f [open [file join $work supply_${c}_$t.dat] w]
        puts $f [join [dict get $sup_by "$c $t"] \n]
        close $f
    }
}
foreach plot {rings error supply} {
    set png [file join $outdir datasheet_$plot.png]
    if {[catch {exec gnuplot -e "dir='$work'; out='$png'" [file join $root datasheet $plot.gp] 2>@1} msg]} {
        fail "gnuplot $plot.gp: $msg"
    }
    if {![file exists $png] || [file size $png] == 0} { fail "gnuplot wrote no $png" }
}

# ---------------------------------------------------------------- the document
if {![regexp {localparam\s+int\s+W_Z\s*=\s*(\d+)} [slurp [file join $root rtl gadring_params.svh]] - W_Z]} {
    fail "rtl/gadring_params.svh: no W_Z"
}
set text [slurp [file join $root datasheet datasheet.md.in]]
foreach key {RUN CRUN CORNERS ELECTRICAL SUPPLY ROWS BUDGET BUDGET_SUM LOGIC W_Z} {
    set text [string map [list @$key@ [string trimright [set $key] \n]] $text]
}
if {[regexp {@[A-Z_]+@} $text left]} { fail "datasheet.md.in: no value for $left" }
set f [open [file join $outdir datasheet.md] w]
puts -nonewline $f $text
close $f
puts "datasheet: wrote [file tail $outdir]/datasheet.md and datasheet_{rings,error,supply}.png from the $RUN and the $CRUN"
