# build/gds/$CELL.gds from $CELL.mag in the current folder (build/core), in a Magic of its own:
# a second `gds write` in one session wrote the rppd's pSD as a frame round its body.
set cell $env(CELL)
if {![file exists $cell.mag]} {puts stderr "gds.tcl: no $cell.mag in [pwd]"; exit 1}
load $cell
gds write [file join .. gds $cell.gds]
quit -noprompt
