source [file join [file dirname [info script]] bench.tcl]

gb::main {
    lassign $argv run temp vdd tag guess
    puts "point: [gb::measure $run $temp $vdd [gb::params] $tag $guess]"
}
