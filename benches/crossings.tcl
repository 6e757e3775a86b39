source [file join [file dirname [file normalize [info script]]] fit.tcl]

set CROSSINGS {
    ss_cold_1.05    {{mos mos_ss res res_wcs cap cap_wcs hbt hbt_wcs} -20.0 1.05}
    ff_hot_1.08     {{mos mos_ff res res_bcs cap cap_bcs hbt hbt_bcs} 105.0 1.08}
    tt_passives_wcs {{mos mos_tt res res_wcs cap cap_wcs hbt hbt_typ} 27.0 1.2}
    tt_passives_bcs {{mos mos_tt res res_bcs cap cap_bcs hbt hbt_typ} 27.0 1.2}
}

set jobs 3
if {[lindex $argv 0] eq "--jobs"} { set jobs [lindex $argv 1] }
set W_Z [dict get [gb::params] W_Z]
# the drawn cells' extraction, as the signoff benches use
set fit::DRAWN [fit::drawn_cells]
set points {}
dict for {name c} $CROSSINGS {
    lassign $c sections temp vdd
    lappend points [list $name $sections $temp $vdd $W_Z]
}
set results [fit::points crossings $points $jobs 1]
dict for {name c} $CROSSINGS {
    lassign $c sections temp vdd
    set pt [dict get $results "$name $temp $vdd"]
    set head "$name ([dict get $sections mos], [dict get $sections res], [dict get $sections cap], $vdd V, $temp C)"
    if {[lindex $pt 0] eq "failed"} {
        puts "$head: FAILED: [lindex $pt 1]"
        continue
    }
    puts [format "%s: f_T %.3f MHz, f_Z %.4f MHz, N %d, S %d, window %.3f us, proof %.1f ppm, start %s (wait %g ns), analog supply power in the ZTC windows %.1f uW" \
              $head [dict get $pt f_t_mhz] [dict get $pt f_z_mhz] [dict get $pt n] [dict get $pt s] [dict get $pt window_us] \
              [dict get $pt settle_ppm] [dict get $pt start] [dict get $pt wait_ns] [dict get $pt zring_power_uw]]
}
