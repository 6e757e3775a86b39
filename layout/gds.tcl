set cell $env(CELL)
if {![file exists $cell.mag]} {puts stderr "gds.tcl: no $cell.mag in [pwd]"; exit 1}
load $cell
gds write [file join .. gds $cell.gds]
quit -noprompt
