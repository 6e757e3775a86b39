# The cells

One section a cell of spice/: what it does and why it is built so. The reason for each device's size
stays beside the device, in spice/CELL.spice; this page holds what the cells' opening comments said,
and how layout/core.tcl draws each cell (`make core`; the script itself: doc/benches.md).

Figures name their runs. "CI run of 7c870ca" is `bash .ci/run` in a clean clone of commit 7c870ca,
2026-12-25, the README's run of record, in which each drawn cell passed its own configuration
(`signoff run signoff/CELL.toml`: DRC, LVS, extraction, its row at typ, slow and fast). Figures
marked "computed" are worked out here from the figures that they name; nothing was simulated for
this page.

## gadring_analog

What the benches instantiate (`VDD VSS EN_T EN_Z T_CLK Z_CLK`): gadring_core alone, its probe nodes
(T_OSC, Z_OSC, VBN) left inside. T_CLK and Z_CLK are full-swing clocks for the counters of
gadring_ctrl; the benches load each with at least 20 fF, as the synthesised counters' clock pins
would. The cell adds no device and no wire: where a run's cells hold the drawn core extracted flat
(signoff/gadring.toml), every route is in that extraction; from the schematics, there are none.

## gadring_core

The drawn core (`VDD VSS EN_T EN_Z T_CLK Z_CLK T_OSC Z_OSC VBN`): the temperature ring, the ZTC
ring, the ZTC ring's bias and the rings' two level-restoring buffers. EN_T runs the temperature
ring; EN_Z runs the ZTC ring and its bias together. T_CLK and Z_CLK are full-swing clocks for the
counters of gadring_ctrl; T_OSC and Z_OSC are the rings' taps (slow edges on Z_OSC), and VBN the
bias node, brought out for probing and for the layout's labels. This level holds no device of its
own: four leaf cells, gadring_buf twice.

What is simulated. Every transistor bench of signoff/gadring.toml simulates gadring_core itself,
extracted flat from its layout (the configuration's `[[cell]] gadring_core` with
build/gds/gadring_core.gds): the leaf cells, the routes between them and the coupling across them,
buffers included. The leaf cells' own extractions are not enough: the temperature ring's links cross
the ZTC ring's current row, and in the core the ring runs at 108.6 MHz at typ, 27 C, 1.2 V against
112.3 MHz on its cell's own extraction (README, The drawn core; doc/failures.md). Where a run's
cells hold the core flat, benches/bench.tcl stages a note in place of spice/gadring_core.spice. The
file itself is what LVS compares the drawn core with (signoff/gadring_core.toml), and what runs
where the leaf cells come without the core's layout (the gradient run, signoff/gradient.toml).

Figures (signoff/gadring_core.toml, CI run of 7c870ca): 22,675 um2 (232.0 x 97.8 um); with both
rings running, f_T 108.6 / 93.9 / 107.8 MHz and f_Z 46.0 / 32.7 / 58.3 MHz at typ / slow / fast
(benches/core_alone.sp; rows 80 to 200 and 28 to 118 MHz).

Drawn (layout/core.tcl, section gadring_core). The three cells (both rings and the bias) sit about
one centre, the middle of the ZTC ring's current row (XFa left, XMN right). The bias's replica sits
on its vertical axis, mirrored across the shared VSS rail from the feet, so that XFa and XMN lie
either side of it at equal distance. The temperature ring's origin, its gate-area centroid, sits on
the centre itself: its lower row (stages 1 2 3) under the feet, its upper row (5 4) over the
replica, under the bias's cap_cmim, whose Metal5 bottom plate, on VSS, covers it. Top down:
gadring_zbias, its VSS rail abutting the ZTC ring's; gadring_zring, flipped upside down. VDD comes
down a Metal1 strap left of the cells; the temperature ring's rows reach the shared VSS rail through
a Metal2 strap and the ZTC ring's VDD rail through Metal1 straps. The enable of the ZTC ring and its
bias runs on Metal4 from the bias's inverter to the ring's EN track; VBN runs on Metal2 from the
bias's VBN line across the two VSS rails to the feet's gate bar, beside a source finger of XFa,
clear of every drain strap. The temperature ring's buffer, turned left for right (IN at its right),
sits left of the ring's upper row under the bias's cap, its VSS rail in line with that row's; the
ZTC ring's buffer sits right of that ring's columns, its IN in line with the ring's OUT track. The
centroids that this places, and the gradient run on them: README, The drawn core.

build/core/devices.txt, which `make core` writes: every device of the leaf cells where the core
places it (um), with its gate (or plate, or resistor body) area, what the README's centroids and the
gradient run read. Columns: the cell's instance in spice/gadring_core.spice, the cell, the device's
instance in the cell's schematic (- for a dummy that the schematic leaves out), its type, x, y,
area.

## gadring_tring

The temperature ring (`VDD VSS EN OUT`), whose frequency falls with temperature: five stages of
long-channel sg13_lv inverters, stage 1 a NAND2 with EN. Long channels make the drive current
mobility-dominated (f_T falls with temperature) and cut mismatch; the ring swings rail to rail. EN
low: n1 is held high by XP1b and the foot XN1b is off, so the ring stops with n1 = 1, n2 = 0,
OUT = 1, n4 = 0, n5 = 1 and draws only leakage. One instance a transistor (no m), so that each stage
mismatches on its own.

OUT is node n3, the middle stage's output. It carries the buffer's input and the core's drawn route
to it; every other node carries dummy gates the size of the buffer's first stage in its place.
benches/tring_freq.sp puts on the cell alone what the core puts on the tap: the buffer's first
stage, 1.6 fF of drawn route and 0.6 fF of the buffer's input wiring (the core's and the buffer's
extractions at typ). The nodes' own wiring is alike by drawing (below); layout/core.tcl keeps a
Metal2 stub a node for fine balance (T(stub)), 0 on every node.

Figures (signoff/gadring_tring.toml, CI run of 7c870ca): 827.8 um2; f_T 112.3 / 97.3 / 111.2 MHz at
typ / slow / fast on the cell's own extraction (row 80 to 200 MHz). In the core: gadring_core.

Drawn (layout/core.tcl, section gadring_tring). Two rows about the ZTC ring's current row (the
cell's origin, which the core puts on the centre of XFa and XMN): stages 1 2 3 in a lower row under
the feet, 5 and 4 in an upper row over the bias's replica, so that the ring's gate-area centroid
falls on the origin in x and y. Each node runs between the rows on a Metal4 link of one length (a
link for n5 and OUT, which join the rows; a stub for n1, n2 and n4), so that the five nodes carry
alike wiring; where the links cross the ZTC ring's feet tracks and the bias's VBN line they hop onto
Metal5 over Metal4 shields on VSS (doc/failures.md). Each row is drawn in row coordinates (u, v),
one column a stage: the inverter's PMOS under VDD, its NMOS over VSS, both turned so that the drains
face the channel between them and the gate contacts face +u. The channel holds one Metal2 track a
node; Metal1 straps (drain, gate, dummy gates) cross it and meet their node's track through a Via1.
The upper row stands as drawn (x = u, y = yt0 + v), the lower one is turned half round (x = -u,
y = yb0 - v), so that its PMOS face the ZTC ring's N-well and its VSS rail the feet.

## gadring_zbias

The bias of the ZTC ring (`VDD VSS EN VBN`). A diode-connected lv NMOS, a replica of the ZTC ring's
feet, fed from VDD through rppd sets VBN; the bias current is (VDD - VBN) / R. The replica sits just
below its ZTC point (L = 10 um, 2 um fingers), so that VBN falls with temperature and cancels rppd's
+170 ppm/C: what must be flat is the current (review finding DR8). cap_cmim filters VBN (DR9). EN
low opens the supply switch (the resistor's current is cut) and pulls VBN to VSS. The bias is fed
from the supply through rppd, so it has no zero-current state and needs no start-up circuit.

Figures: 6535.5 um2; bias current 7.23 / 5.50 / 9.22 uA at typ / slow / fast on the cell's own
extraction (signoff/gadring_zbias.toml, benches/zbias_op.sp, CI run of 7c870ca; row 5 to 10 uA).
With the drawn cells extracted, the current moves +0.22 % from -20 to 105 C, and from idle the ZTC
ring and its bias settle to 0.1 % in 0.71 / 0.98 / 0.69 us (benches/zring_temp.sp and
zring_settle.sp through signoff/zring_decks.toml, extracted, 2026-12-24; doc/design_review.rst, DR8
and DR9).

Drawn (layout/core.tcl, section gadring_zbias). Bottom: the VSS rail and the replica row (XD with a
shorted dummy of the same finger at each end); the ZTC ring's feet sit along it in the core. Left
column above it: rppd (Z(rnx) vertical segments in series), XPS under VDD. Right of the column: the
cap_cmim over the replica row, top plate to VBN through a via tower beside the resistor, bottom
plate to VSS through via stacks. Right end: the EN inverter (PMOS under VDD, NMOS in the replica
row) and the VBN pull-down.

## gadring_zring

The ZTC reference ring (`VDD VSS EN VBN OUT`): two starved ramp stages closed through a latch. Stage
a ramps its cap_cmim node sa down from VDD with the NMOS foot current Ia (foot at VBN); stage b
ramps sb up from VSS with the PMOS head current Ib (head mirrored from an NMOS at VBN). One reading
inverter a stage sees its ramp cross its switching point VM; the crossing flips a NOR latch (OUT,
pn), which hands the current to the other stage and resets this one to its rail. The reset runs
while the other stage ramps, so it is off the period:

    T = Ca (VDD - VM) / Ia + Cb VM / Ib + td_a + td_b  ~  C VDD / I + td    (Ca = Cb, Ia = Ib)

VM cancels between the two ramps, since both are read by identical inverters; td_a and td_b are the
delays from each crossing to the next ramp's start (the reading inverter past VM on a slow ramp,
then two or three gates), the only terms with a law of their own. Two crossings a period, and ramps
as long as the period allows, keep them a small share. The starving current is steered, never
switched off: a same-type pair moves it between the ramp node and a dump to the far rail, so the
foot (head) stays saturated and its drain stays put. EN low forces OUT low: stage a waits at VDD,
stage b is held at VSS, and the ring stops (its bias is off too, VBN at VSS). Every device is drawn
once (no m), so that each mismatches on its own.

The ramp caps. XCa and XCb are 8 x 8 um of cap_cmim, about 96 fF each at the kit's 1.5 fF/um2. Their
size has three reasons:

- They set the period with the bias current, C VDD / I. With the bias's 7.23 uA at typ
  (gadring_zbias above) and 1.2 V that is 15.9 ns (computed), about three quarters of the 21.7 ns
  period at f_Z = 46.0 MHz in the drawn core (gadring_core's row at typ, CI run of 7c870ca). The
  rest is td and the wiring that the extraction adds: 12 and 8 fF on sa and sb, 8 to 23 fF on the
  latch nodes (doc/failures.md, the first drawn ZTC ring). As a schematic, with none of that wiring,
  the ring ran at 54.9 MHz at typ (signoff/gadring_zring.toml, same note): 18.2 ns, of which the
  ramps' 15.9 ns with the same current are 87 % (computed).
- They swamp the node's other capacitance (the reading inverter's gate, the junctions, the wire),
  whose laws in temperature and supply differ from the MIM's; with too little node capacitance an
  early version ran at 243 MHz with a 0.5 to 1.1 V swing (doc/failures.md).
- A larger cap would lower f_Z further and shrink td's share, but the rows hold f_Z at 28 MHz or
  more at every corner (the least that the bench points allow for; signoff/gadring_zring.toml and
  signoff/gadring_core.toml), where the drawn core reads 32.7 MHz at slow (CI run of 7c870ca) and
  the drawn cells 31.56 MHz at ss, 1.05 V, -20 C (doc/crossings.md, 2026-12-25). When the drawn ring
  came out slower than its schematic, it kept these caps for both reasons: a lower f_Z keeps td's
  share smaller, and 28 MHz is allowed for (doc/failures.md).

Figures: 7083 um2; f_Z 46.4 / 33.0 / 58.9 MHz at typ / slow / fast on the cell's own extraction with
its bias and buffer from their schematics (signoff/gadring_zring.toml, benches/zring_alone.sp, CI
run of 7c870ca; row 28 to 118 MHz); 45.96 MHz in the drawn core at typ, 27 C, 1.2 V (row
zring_frequency, benches/zring_core.sp, same run). Its temperature chords, supply law, settling and
power against their budgets: README, The drawn core.

Drawn (layout/core.tcl, section gadring_zring). Bottom: the VSS rail; the current row (XFa and XMN,
L = 10 um, between shorted dummies of the same finger, as the bias's replica row), gates on a Metal1
bar (VBN); right of it the small NMOS row. Top: the VDD rail over the N-well; the PMOS current row
(XMPa, XHb, XMPb; gates on a bar, vbp) and, right of it, the small PMOS row. Between them a channel
of Metal3 tracks, one a net; every terminal that is not on a rail meets its track through a Metal2
strap and a Via2. Small devices take a column each, in the order of the signal's path (stage a, its
reading inverter, the latch, ob, the NAND, stage b) so that each net's track stays short, NMOS under
the channel and PMOS over it (the drain facing the channel, gate contacts to the right); a source
that is a signal leaves sideways to a strap of its own. The ramp caps sit over the channel at the
two ends of the small columns, top plates down to the sa and sb tracks through via towers, bottom
plates to the VSS rail. The diode XMP is drawn as two halves, XMPa and XMPb, either side of the head
XHb, so that the mirror's two devices share one centroid (the gradient run, README, The drawn core).

## gadring_buf

The level-restoring clock buffer (`VDD VSS IN OUT`). It turns a ring's slow or partial-swing edge
(the temperature ring's tap, or the starved ZTC ring's 1 to 2 ns edges) into a full-swing clock for
a counter. Four inverters, non-inverting, tapered 1 : 1 : 2 : 5.3 by NMOS width: the small first
stage keeps the load on the ring low and sits at mid-rail; the second, of the same size, gives gain
on a slow input edge before the larger stages; the last two drive the counter's clock pin (20 fF at
least) with a short edge. A first two-stage buffer passed a slow edge on to its output stage
(doc/failures.md).

Figures (signoff/gadring_buf.toml, benches/buf_edge.sp, CI run of 7c870ca): 55.3 um2 (7.9 x 7.0 um);
OUT's slew 0.103 / 0.149 / 0.081 ns at typ / slow / fast into 20 fF from 1.5 ns ramps (row: at most
0.3 ns); delay 0.36 / 0.64 / 0.26 ns.

Drawn (layout/core.tcl, section gadring_buf). One column a stage, IN from the left, OUT at the
right; the cell's lower left corner is its origin. Devices upright (gate poly vertical): each PMOS
under the VDD rail, its NMOS over the VSS rail, their gate contacts facing each other across the
N-well's edge and joined by a Metal1 strap. Each device's left diffusion (the generator's D) goes
straight to its rail; the right ones (S) are the stage's output, joined by a Metal1 strap B(ox)
right of the column's centre, whose link runs along the channel's middle to the next column's gate
strap. IN and OUT are on Metal2, on the channel's middle line at the cell's left and right edges.
