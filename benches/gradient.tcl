source [file join [file dirname [info script]] bench.tcl]

namespace eval grad {
    # 10 uV/um (10 mV/mm): a round, pessimistic figure, chosen so that the reading's shift stands
    # well clear of the points' numerical noise (tens of ppm in a period ratio, hundredths of a
    # degree) while the response stays linear (the even parts show it); a shift for any other
    # gradient follows by proportion.
    variable GRADIENT 10e-6
    # MOS device models, and the sign of the gate source for a device made weaker by dV
    variable MOS {sg13_lv_nmos -1 sg13_lv_pmos 1}
    # the four leaf cells, whose instances in the tops may take offsets
    variable LEAVES {gadring_tring gadring_zring gadring_zbias gadring_buf}
    # the staged tops whose instance lines are rewritten
    variable TOPS {gadring_core.spice gadring_analog.spice}
    # the gradients: tag and (gx, gy) in units of GRADIENT
    variable DIRECTIONS {px {1 0} mx {-1 0} py {0 1} my {0 -1}}
}

# The device table: a list of dicts {inst cell device type x y area}, inst in lower case. A missing
# file, a line of another shape or with a field that is no number, a repeated device, or no line at
# all stops the bench.
proc grad::read_table {path} {
    if {![file readable $path]} { gb::fail "no device table $path (make core writes build/core/devices.txt)" }
    set rows {}
    set seen [dict create]
    set number 0
    foreach line [split [gb::slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} n] || $n != 7} { gb::fail "$path:$number: not 7 fields: '$line'" }
        lassign $line inst cell device type x y area
        foreach v [list $x $y $area] {
            if {![string is double -strict $v]} { gb::fail "$path:$number: '$v' is no number" }
        }
        set inst [string tolower $inst]
        if {$device ne "-"} {
            set key [list $inst [string tolower $device]]
            if {[dict exists $seen $key]} { gb::fail "$path:$number: $inst $device listed twice" }
            dict set seen $key 1
        }
        lappend rows [dict create inst $inst cell $cell device $device type $type x [expr {double($x)}] \
                          y [expr {double($y)}] area [expr {double($area)}]]
    }
    if {$rows eq ""} { gb::fail "$path holds no device" }
    return $rows
}

# A netlist's logical lines: continuations ('+') joined, comments and blank lines dropped.
proc grad::logical_lines {text} {
    set out {}
    foreach line [split $text \n] {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        if {[string index $t 0] eq "+"} {
            if {$out eq ""} { gb::fail "a netlist starts with a continuation line" }
            lset out end "[lindex $out end] [string trim [string range $t 1 end]]"
        } else {
            lappend out $t
        }
    }
    return $out
}

# The subcircuits of a netlist: a dict name -> {ports P lines L} (names in lower case; lines as
# logical lines, between .subckt and .ends).
proc grad::subckts {text} {
    set result [dict create]
    set name ""
    foreach line [grad::logical_lines $text] {
        set head [string tolower [lindex $line 0]]
        if {$head eq ".subckt"} {
            if {$name ne ""} { gb::fail "nested .subckt in the netlist ($name)" }
            set name [string tolower [lindex $line 1]]
            if {[dict exists $result $name]} { gb::fail "subcircuit $name defined twice" }
            set body {}
            set ports [lrange $line 2 end]
        } elseif {$head eq ".ends"} {
            if {$name eq ""} { gb::fail "an .ends with no .subckt in the netlist" }
            dict set result $name [dict create ports $ports lines $body]
            set name ""
        } elseif {$name ne ""} {
            lappend body $line
        }
    }
    if {$name ne ""} { gb::fail "subcircuit $name has no .ends" }
    return $result
}

# The MOS and other devices of a subcircuit's lines: a dict device (lower case) -> model, for
# instance lines (X...) whose model is the last token that is no parameter.
proc grad::devices {lines} {
    set result [dict create]
    foreach line $lines {
        if {[string tolower [string index $line 0]] ne "x"} continue
        dict set result [string tolower [lindex $line 0]] [grad::instance_cell $line]
    }
    return $result
}

# The subcircuit an instance line (X...) names: its last token without '='.
proc grad::instance_cell {line} {
    set tokens [lsearch -all -inline -not $line *=*]
    if {[llength $tokens] < 2} { gb::fail "instance line with no subcircuit: '$line'" }
    return [string tolower [lindex $tokens end]]
}

# The instances of the leaf cells in the tops' texts (a dict file -> text): a dict inst -> {cell
# file}. An instance found twice stops the bench.
proc grad::instances {tops} {
    variable LEAVES
    set result [dict create]
    dict for {file text} $tops {
        foreach line [grad::logical_lines $text] {
            if {[string tolower [string index $line 0]] ne "x"} continue
            set cell [grad::instance_cell $line]
            if {$cell ni $LEAVES} continue
            set inst [string tolower [lindex $line 0]]
            if {[dict exists $result $inst]} { gb::fail "instance $inst is found twice in the tops" }
            dict set result $inst [list $cell $file]
        }
    }
    return $result
}

# Checks the table against the netlist (cells: grad::subckts of the leaf cells; insts:
# grad::instances of the tops) and returns the drawn instances: a dict inst -> cell. Each table
# instance must be instantiated with the table's cell, each named device must be in that cell with
# the table's type, and each MOS of a drawn instance's cell must have its line.
proc grad::check_table {table cells insts} {
    variable MOS
    set drawn [dict create]
    set listed [dict create]
    foreach row $table {
        set inst [dict get $row inst]
        set cell [string tolower [dict get $row cell]]
        if {![dict exists $insts $inst]} { gb::fail "the device table's instance $inst is in neither top" }
        if {[lindex [dict get $insts $inst] 0] ne $cell} {
            gb::fail "the device table has $inst as $cell, the netlist as [lindex [dict get $insts $inst] 0]"
        }
        if {![dict exists $cells $cell]} { gb::fail "the netlist has no subcircuit $cell" }
        dict set drawn $inst $cell
        if {[dict get $row device] eq "-"} continue
        set device [string tolower [dict get $row device]]
        set models [grad::devices [dict get $cells $cell lines]]
        if {![dict exists $models $device]} { gb::fail "the netlist's $cell has no device [dict get $row device] (table: $inst)" }
        if {[dict get $models $device] ne [string tolower [dict get $row type]]} {
            gb::fail "$inst [dict get $row device]: the table says [dict get $row type], the netlist [dict get $models $device]"
        }
        dict set listed [list $inst $device] 1
    }
    dict for {inst cell} $drawn {
        dict for {device model} [grad::devices [dict get $cells $cell lines]] {
            if {[dict exists $MOS $model] && ![dict exists $listed [list $inst $device]]} {
                gb::fail "MOS $device of the drawn instance $inst ($cell) has no line in the device table"
            }
        }
    }
    return $drawn
}

# The position {x y} of one named device of the table.
proc grad::position {table inst device} {
    foreach row $table {
        if {[dict get $row inst] eq $inst && [string equal -nocase [dict get $row device] $device]} {
            return [list [dict get $row x] [dict get $row y]]
        }
    }
    gb::fail "the device table has no $inst $device"
}

# The reference point: the mean of xz's XFa and XMN, the ZTC ring's current row.
proc grad::reference {table} {
    lassign [grad::position $table xz XFa] xa ya
    lassign [grad::position $table xz XMN] xb yb
    return [list [expr {($xa + $xb) / 2.0}] [expr {($ya + $yb) / 2.0}]]
}

# Gate-area-weighted centroid {x y} of the MOS of the instances named (dummies left out).
proc grad::centroid {table insts} {
    variable MOS
    set sx 0.0
    set sy 0.0
    set sa 0.0
    foreach row $table {
        if {[dict get $row inst] ni $insts || [dict get $row device] eq "-" || ![dict exists $MOS [dict get $row type]]} continue
        set a [dict get $row area]
        set sx [expr {$sx + $a * [dict get $row x]}]
        set sy [expr {$sy + $a * [dict get $row y]}]
        set sa [expr {$sa + $a}]
    }
    if {!($sa > 0)} { gb::fail "no MOS gate area in [join $insts {, }]" }
    return [list [expr {$sx / $sa}] [expr {$sy / $sa}]]
}

# Each MOS's offset: a dict inst -> dict device (lower case) -> dV in V, for the gradient
# (gx, gy) in V/um with its zero at ref {x0 y0}.
proc grad::offsets {table gx gy ref} {
    variable MOS
    lassign $ref x0 y0
    set result [dict create]
    foreach row $table {
        if {[dict get $row device] eq "-" || ![dict exists $MOS [dict get $row type]]} continue
        dict set result [dict get $row inst] [string tolower [dict get $row device]] \
            [expr {$gx * ([dict get $row x] - $x0) + $gy * ([dict get $row y] - $y0)}]
    }
    return $result
}

# The name of an instance's own copy of its cell.
proc grad::copy_name {cell inst} {
    return ${cell}__$inst
}

# A copy of subcircuit cell (grad::subckts entry sub) named copy, each MOS listed in offsets (a
# dict device -> dV) with a DC source in series with its gate: gate inside = g - dV (NMOS) or
# g + dV (PMOS).
proc grad::copy_cell {cell sub copy offsets} {
    variable MOS
    set nodes [dict create]
    set names [dict create]
    foreach line [dict get $sub lines] {
        dict set names [string tolower [lindex $line 0]] 1
        foreach t [lrange $line 1 end] { if {[string first = $t] < 0} { dict set nodes [string tolower $t] 1 } }
    }
    set out [list ".subckt $copy [join [dict get $sub ports]]"]
    set done 0
    foreach line [dict get $sub lines] {
        set device [string tolower [lindex $line 0]]
        if {![dict exists $offsets $device]} {
            lappend out $line
            continue
        }
        set model [grad::instance_cell $line]
        if {[string index $device 0] ne "x" || ![dict exists $MOS $model] || [string tolower [lindex $line 5]] ne $model} {
            gb::fail "$cell: $device is no MOS instance (d g s b model): '$line'"
        }
        set inner dvt_$device
        set source vdvt_$device
        if {[dict exists $nodes $inner] || [dict exists $names $source]} { gb::fail "$cell already has $inner or $source" }
        set gate [lindex $line 2]
        lappend out [join [lreplace $line 2 2 $inner]]
        lappend out [format "%s %s %s %.9g" $source $inner $gate [expr {[dict get $MOS $model] * [dict get $offsets $device]}]]
        incr done
    }
    if {$done != [dict size $offsets]} { gb::fail "$cell: some offsets' devices are not in the subcircuit" }
    lappend out ".ends $copy"
    return [join $out \n]
}

# A top's text with the instance lines named in copies (a dict inst -> copy's name) rewritten to
# name the copies; returns {text found}, found the instances rewritten. The text is returned as
# logical lines (comments dropped).
proc grad::rewrite_top {text copies} {
    set out {}
    set found {}
    foreach line [grad::logical_lines $text] {
        set inst [string tolower [lindex $line 0]]
        if {[string index $inst 0] eq "x" && [dict exists $copies $inst]} {
            set tokens $line
            set i [lindex [lsearch -all -not $tokens *=*] end]
            lset tokens $i [dict get $copies $inst]
            set line [join $tokens]
            lappend found $inst
        }
        lappend out $line
    }
    return [list "[join $out \n]\n" $found]
}

# The netlist text with per-instance copies for the gradient (a grad::offsets result), and the
# instances' copies (a dict inst -> copy's name).
proc grad::gradient_netlist {netlist cells drawn offsets} {
    set text "$netlist\n* per-instance copies with the gradient's gate offsets (benches/gradient.tcl)\n"
    set copies [dict create]
    dict for {inst cell} $drawn {
        set copy [grad::copy_name $cell $inst]
        set mine [expr {[dict exists $offsets $inst] ? [dict get $offsets $inst] : {}}]
        append text [grad::copy_cell $cell [dict get $cells $cell] $copy $mine] \n
        dict set copies $inst $copy
    }
    return [list $text $copies]
}

# gb::measure stages the project's gadring_core.spice and gadring_analog.spice in its folder at
# every point: a gradient point's env carries its copies (key copies), and its staged tops are
# rewritten to name them; each copy's instance must be rewritten exactly once.
if {[info procs gb::stage_project] eq ""} { rename gb::stage gb::stage_project }
proc gb::stage {env folder} {
    gb::stage_project $env $folder
    if {![dict exists $env copies]} return
    set found {}
    foreach top $grad::TOPS {
        set path [file join $folder $top]
        lassign [grad::rewrite_top [gb::slurp $path] [dict get $env copies]] text seen
        gb::spit $path $text
        lappend found {*}$seen
    }
    foreach inst [dict keys [dict get $env copies]] {
        set n [llength [lsearch -all -exact $found $inst]]
        if {$n != 1} { gb::fail "instance $inst rewritten $n times in the staged tops" }
    }
}

if {![info exists ::GRADIENT_PROCS_ONLY]} {
gb::main {
    set run [gb::environment]
    if {abs([dict get $run temp] - $gb::T_TRIM) > 1e-9 || abs([dict get $run vdd] - $gb::V_OFFSET) > 1e-9} {
        gb::fail "the gradient bench runs at 27 C, 1.2 V (asked: [dict get $run temp] C, [dict get $run vdd] V)"
    }
    set p [gb::params]
    # the table and the netlist, checked against each other before any simulation
    set table_path [expr {[info exists ::env(GRADIENT_DEVICES)] ? $::env(GRADIENT_DEVICES)
                          : [file join $gb::ROOT build core devices.txt]}]
    set table [grad::read_table $table_path]
    set netlist [gb::slurp [dict get $run netlist]]
    set cells [grad::subckts $netlist]
    set tops [dict create]
    foreach top $grad::TOPS { dict set tops $top [gb::slurp [file join $gb::ROOT spice $top]] }
    set insts [grad::instances $tops]
    set drawn [grad::check_table $table $cells $insts]
    foreach need {xt xz xb} {
        if {![dict exists $drawn $need]} { gb::fail "the device table has no line of $need" }
    }
    set undrawn {}
    foreach inst [lsort [dict keys $insts]] { if {![dict exists $drawn $inst]} { lappend undrawn $inst } }
    if {$undrawn ne ""} { puts "undrawn, no offset: [join $undrawn {, }]" }

    set ref [grad::reference $table]
    lassign [grad::centroid $table xt] tx ty
    lassign [grad::centroid $table xz] zx zy
    lassign [grad::centroid $table {xz xb}] cx cy
    puts [format "gradient_uv_per_um = %g" [expr {$grad::GRADIENT * 1e6}]]
    puts [format "ref_x_um = %.3f" [lindex $ref 0]]
    puts [format "ref_y_um = %.3f" [lindex $ref 1]]
    puts [format "tring_x_um = %.3f" $tx]
    puts [format "tring_y_um = %.3f" $ty]
    puts [format "zring_x_um = %.3f" $zx]
    puts [format "zring_y_um = %.3f" $zy]
    puts [format "ztc_x_um = %.3f" $cx]
    puts [format "ztc_y_um = %.3f" $cy]
    puts [format "tring_zring_um = %.3f" [expr {hypot($tx - $zx, $ty - $zy)}]]
    puts [format "tring_ztc_um = %.3f" [expr {hypot($tx - $cx, $ty - $cy)}]]
    puts "undrawn_instances = [llength $undrawn]"

    # the production trims, on the die without gradient
    lassign [gb::trim_points $run $p] low high mid
    set trims [gb::derive_trims $low $high $mid $p]

    # the gradient points, each in a folder of its own, as long as the no-gradient 1.2 V point
    set points [dict create]
    foreach {tag dir} $grad::DIRECTIONS {
        lassign $dir ux uy
        set folder [file join [dict get $run dir] grad_$tag]
        file mkdir $folder
        set offsets [grad::offsets $table [expr {$ux * $grad::GRADIENT}] [expr {$uy * $grad::GRADIENT}] $ref]
        lassign [grad::gradient_netlist $netlist $cells $drawn $offsets] text copies
        set cells_path [file join $folder cells.spice]
        gb::spit $cells_path $text
        set point_env [dict merge $run [dict create dir $folder netlist $cells_path copies $copies]]
        set pt [gb::measure $point_env $gb::T_TRIM $gb::V_OFFSET $p grad_$tag]
        foreach key {start wait_ns} {
            if {[dict get $pt $key] ne [dict get $mid $key]} {
                gb::fail "the $tag point ran with $key [dict get $pt $key], the no-gradient point with [dict get $mid $key]"
            }
        }
        dict set points $tag $pt
    }
    gb::check_window [list $low $high $mid {*}[dict values $points]]

    # readings: the RTL on floored counts, and the continuous figure on unfloored counts
    set vectors [list [gb::vector [dict get $mid n] [dict get $mid s] $trims]]
    dict for {tag pt} $points { lappend vectors [gb::vector [dict get $pt n] [dict get $pt s] $trims] }
    set results [gb::correct $vectors [dict get $run dir]]
    set gain [lindex $results 0 1]
    set base_floored [lindex $results 0 0]
    set base [gb::reading_real [dict get $mid n_real] [dict get $mid s_real] $trims $p $gain]
    puts [format "f_t_mhz = %.5f" [dict get $mid f_t_mhz]]
    puts [format "f_z_mhz = %.5f" [dict get $mid f_z_mhz]]
    set shift [dict create]
    set floored [dict create]
    foreach {tag -} $grad::DIRECTIONS r [lrange $results 1 end] {
        set pt [dict get $points $tag]
        dict set shift $tag [expr {[gb::reading_real [dict get $pt n_real] [dict get $pt s_real] $trims $p $gain] - $base}]
        dict set floored $tag [expr {[lindex $r 0] - $base_floored}]
        puts [format "f_t_mhz_%s = %.5f" $tag [dict get $pt f_t_mhz]]
        puts [format "f_z_mhz_%s = %.5f" $tag [dict get $pt f_z_mhz]]
        puts [format "shift_%s_c = %.5f" $tag [dict get $shift $tag]]
        puts [format "shift_%s_floored_c = %.4f" $tag [dict get $floored $tag]]
    }
    foreach axis {x y} {
        set plus [dict get $shift p$axis]
        set minus [dict get $shift m$axis]
        puts [format "shift_%s_c = %.5f" $axis [expr {($plus - $minus) / 2.0}]]
        puts [format "even_%s_c = %.5f" $axis [expr {($plus + $minus) / 2.0}]]
        puts [format "shift_%s_floored_c = %.4f" $axis [expr {([dict get $floored p$axis] - [dict get $floored m$axis]) / 2.0}]]
    }
}
}
