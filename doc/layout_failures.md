## Layout

Failures met while drawing gadring_tring and gadring_zbias in Magic (layout/core.tcl), with their
cause and fix; to be merged into the design failures under this heading. Newest last.

**The drawn cells' GDS held a top cell named by its folder path.** Saving the cell under a path
renamed it, and signoff found no cell gadring_tring in the GDS. Fix: the script runs in an empty
build folder, saves every cell there by name (writeall) and writes only the GDS elsewhere.

**Straps stood 5 nm off the devices' contacts (M1.b, 0.005 um notches).** Terminal positions came
from the centre of the box that findlabel draws round a point label, one grid unit up and right of
the label. Fix: take the box's lower-left corner, the label itself.

**Source and drain straps 0.26 um wide came within 0.08 um of the gate contacts (M1.b).** The
contacts' own Metal1 is 0.16 um across the device's width; the generator keeps its gate contact
clear of that, not of anything wider. Fix: straps 0.16 um wide on the contacts' axis.

**N-well ties as long as the well (NW.e).** The nSD tie ran to the well's edge. Fix: the tie stops
0.3 um inside the well at each end.

**The first drawn temperature ring ran at 93 MHz at typical, 79 MHz at slow, against 129 MHz with
the estimated wire loads.** The balance stubs (26 um of Metal2 each, sized for 2 fF alone) ran side
by side on neighbouring tracks 0.7 um apart, so consecutive stages coupled by 4.9 and 5.2 fF, which
switch against each other; and the drawn wiring itself held 3 to 4 fF a node, not 1 fF. Fix: tracks
1 um apart in an order where consecutive nodes overlap little, stubs leaving each node's span on the
side where no neighbour runs, and each stub's length set from extraction so that every node carries
what OUT carries with its 2 fF route to the buffer (4.9 to 5.0 fF a node; stubs of 1 to 15.5 um).
The extracted ring now runs at 120.8 MHz at typical (105.3 slow, 118.8 fast), inside the
architecture's 120 to 160 MHz, but close to its lower end.

**Drains of the replica diode came within 0.14 um of its gate contacts (M1.b).** Both are VBN, but
the spacing rule is geometric. Fix: each drain strap is merged with the gate contacts beside it
into one Metal1 piece up to the diode's gate bar.

**The resistor was no device in LVS: no EXTBlock (111/0) in Magic's GDS.** Magic's output rules
derive the layer from the resistor body but wrote nothing, and `property MASKHINTS_EXTBLOCK "x1 y1
x2 y2"` was stored empty without a word. Fix: `property dimension MASKHINTS_EXTBLOCK` with the
coordinates in um, one rectangle over all segments grown 0.18 um (Rppd.d, EXTB.b); signoff's LVS
then finds the rppd and its length.

**VBN and VSS shorted in the bias.** Via1s placed 0.6 um above the resistor's end contacts landed
on the Metal1 of the resistor's body tie, which runs just above the segment ends. Fix: the Via1 sits
on the end contact itself.

**A Via1 and Via2 stacked on one spot left a Metal2 pad of 0.09 um2 (M2.d, 0.144 um2).** Fix: a
0.4 um Metal2 pad at the stack.

**The bias first took 9,400 um2, most of it empty** (the cap beside a resistor column and a
replica row of half its height). Fix: the cap sits over the replica row beside the resistor, VDD
runs above it, and enb runs over the VDD rail to the EN inverter at the row's end: 6,540 um2.
Moving the resistor up under XPS then put its body tie 0.2 um inside the N-well (NW.f): the
resistor's place is now set from the well's edge.

**The planted fault's first comment claimed that design rules still held.** The Via1 that moves past
the end of its track leaves a lone Metal2 pad under the minimum area, which DRC reports as well as
LVS the open. Fix: the comment says so; the fault is declared on LVS.

**Magic's `plot pnm` drew a blank picture.** Under `-dnull` no display styles are loaded, and the
kit's pnm plot style takes its colours from them. Fix: layout/plot.tcl paints the flattened cells
itself (the rule script's reader) and ImageMagick writes the PNG.
