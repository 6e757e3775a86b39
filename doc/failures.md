# Design failures

Each failure met while designing Gadring, with its cause and its fix. Newest last.

## Benches

**Ring periods moved with the integration step.** A test ring's period measured 0.58 % longer with
ngspice's gear method and steps left to truncation-error control than with 2 ps steps; trapezoidal
integration left alone was 0.3 % long. At -0.25 %/C that is one to two degrees, and it differs from
point to point. Cause: gear's numerical damping and large steps across the ring's edges. Fix: every
bench integrates trapezoidally with a step cap, first 20 ps (4e-4 against 2 ps steps on the test
ring), now 40 ps, where the first-cut temperature ring's period is 1.7e-4 longer than at 10 ps and
the cap is the same for every point and conversion of a run. (Test ring of 11 inverters, L = 1 um,
and a 4-stage starved ring, typical corner, decks kept out of the tree.)

**A bench point cost two minutes.** The first point deck asked for 10 ps output steps, which made
ngspice cap its internal step at 10 ps: 30,000 time points for 300 ns, almost all of it spent
evaluating the PSP models. Fix: output step 50 ps with an explicit step cap (now 40 ps), and far fewer
cycles measured (3 ZTC-ring cycles skipped, 5 measured): a period from interpolated crossings 75 ns
apart is precise to about 1e-6, so long runs bought nothing.

**The operating point failed with initial conditions on the rings' taps.** Holding the ZTC ring's
tap low made the operating point fail at typical, -20 C; holding it high (where the ring parks it)
still failed at the slow corner, -20 C, 1.2 V; ngspice then fell back to its transient operating
point, which took minutes for one point or failed with 'timestep too small'. Fix: no initial
conditions. The ZTC ring and its bias start from their operating point with en_z high (the bias is
settled, and the ZTC ring leaves its DC point by itself); the temperature ring starts parked and is
enabled at 1 ns.

**The ZTC ring's period drifts for about 100 ns after it starts** (0.5 % over its first ten cycles
at typical). Cause: its start kicks the bias and mirror nodes. Fix: the bench points skip six ZTC
cycles before the five they measure.

**The first co-simulated conversion never gave a result.** The bench clock's rising edges came at
whole microseconds instead of 0.5 us past them, so start (set up 10 ns before the edge meant to
sample it) was sampled a cycle late and the run ended before valid rose. Fix: the clock source's
delay is the first edge itself.

**The co-simulated controller never left its unknown state.** The bench released rst_n at 100 ns,
before the first clk edge, and the co-simulation gave the reset synchroniser no falling edge to act
on, so the controller's state stayed unknown and start was ignored (the same showed in a plain
Icarus run of the bench's wrapper). Fix: the bench holds rst_n low across the first clk edge, as a
power-on reset does, and raises start at the fourth edge, after the synchroniser has released.

**The power deck did not parse.** A netlist `.meas` took `from=t_from`, a measured value, which
ngspice reads as an undefined parameter. Fix: the measures run in the deck's control section, with
the supply passed in by `.csparam`.

**The full run took about 70 minutes on 8 cores, over the 60-minute target.** Causes: in about 60
of the trim bench's 96 runs a point's operating point with the ZTC ring on failed under mismatch, and
the point reran from parked rings with a 1 us bias settle (about 75 s against 20 s); and each
co-simulated 19 us conversion takes 25 to 35 minutes of one core. Not yet fixed: a ZTC ring whose
operating point converges, or a start that needs none, is the next step.

**The slow conversion disagrees with the bench points** (open). At slow, -20 C, 1.08 V, the
co-simulated conversion counted N = 3031 and S = 690 where the bench points' frequencies give 2983
and 700, and it reads -39.4 C; at typical both agree exactly. Cause not yet found; the suspects are
the bias and the ZTC ring after a single settling cycle from idle at the cold slow corner (DR9),
against the bench points' start from the operating point. Listed in signoff/pending.

**Bench points counted the ZTC ring before it settled** (design review R1). A point started from
the operating point counted zring cycles 6 to 11, while the ring's start still moved its bias; at
slow, -20 C, 1.08 V that read f_Z 1.6 % fast and gave the 48-LSB count disagreement. Fix: every
point measures each ring in two successive windows (24 ZTC-ring cycles, after a wait, and 40
temperature-ring cycles) that must agree within 1e-4, or the point is run once more with twice the
wait and then fails; the period is the mean of the two windows. The first-cut zring did not pass at
typical with a 600 ns wait (two 32-cycle windows 149 ppm apart; 60 ppm at 1200 ns) nor at slow,
105 C, 1.05 V with 1200 ns (134 ppm): its redesign settles within 600 ns (windows 4 to 7 ppm apart at
typical). Runs: `signoff sim signoff/gadring.toml trim --corner typ --samples 0` and
`python3 benches/fit.py`, 2026-12-24.

**A larger step cap would have cut a point's cost but biases the ZTC ring's period.** Every point
and conversion runs at the 40 ps step cap, and the cap binds: a point of 2.12 us had 55,285 time
points (38 ps on average) and took 108 s of one core, about 2 ms a time point for the whole
gadring_analog (89 devices). With the cap at 80 and 120 ps the same point took 69 and 56 s, but the
zring's period moved by -783 and -2041 ppm and N's ratio by -0.12 and -0.30 %, and the two proof
windows disagreed by 67 ppm at 80 ps against 4 ppm at 40 ps: the latch's fast edges are under-
sampled. Kept at 40 ps. (Decks: a bench point of benches/gadring_bench.py at typical, 27 C, 1.14 V,
run by hand with the cap changed, 2026-12-24.)

**A trim run at one corner took over 17 minutes and did not finish.** `signoff sim ... trim
--corner slow` ran mismatch samples by default (8 at slow and fast, 30 at typical, each a full trim
and three temperatures), 25 ngspice runs at once on 8 cores. Fix: single-bench runs while working
pass --samples 0; only the full run simulates the samples that the rows ask for.

**Bench points at slow, 1.08 V failed to measure after the ZTC ring was drawn** (conversion, ripple
and resolution at slow in the full run of 2026-12-24: "meas tran tz2 ... rise=49 failed"). Cause:
a later point's run lasts its rings' windows at GUESS_Z (GUESS_T) times the periods of the run's
first point (27 C, 1.2 V); the drawn ring's period is 1.13 times longer at slow, 1.08 V, -20 C
(its supply law rose to 0.49 /V with the drawn latch), against the 1.08 allowed, and the
temperature ring's about 1.4 times at slow, 1.08 V, 100 C, against 1.35. Fix: GUESS_Z 1.20,
GUESS_T 1.50.

**The full run costs 80 min and 527 core-minutes against 30 min and 200** (bash .ci/run in a clean
clone of commit 05bc17a, 2026-12-24; the run before it 84 min and 592 core-minutes). Cause: every
trim run simulates six settled points (three trims at 27 C, then -20 and 105 C), 32 such runs (30
mismatch samples at typical) took about 260 core-minutes, a co-simulated conversion takes 21.9 min
of one core at typical, and a point about 50 s of one core per simulated microsecond with the
40 ps step cap. Not fixed: it stands in signoff/pending under cost.

**Bench points ran nearly twice as long as their windows, and twice over at slow.** A point's run
lasted for the slowest rings allowed for (its first point 2.39 us where 1.64 us was used), and the
ZTC ring started from its own operating point, the metastable middle of the ring, which kicked its
bias by 2 % and took a 600 ns wait. At slow that operating point failed outright (every node NaN
through gmin and source stepping), ngspice fell back to a transient operating point, the bench ran
the whole point, threw it away and ran it again from parked with a 1300 ns wait: in the full run of
the last submitted commit (e02016c), run by the project's CI, a slow supply run (ten points) passed
signoff's 30 minute time-out and the run ended SIGNOFF FAIL. Fix (benches/gadring_bench.py): the
operating point holds the ZTC ring in its parked state by .ic with the bias on, and the transient
releases it, which is how the ring starts when EN rises on a settled bias (its park keeps both ramp
currents in their running paths): the operating point converges at once at every corner, and the
20-cycle windows agree within 0.01 % from about 100 ns (300 ns wait). Runs last for the expected
rings (by corner for a run's first point, by supply for the later ones), and one that proves too
short runs again for the slowest rings. Two windows of 20 ZTC-ring cycles, the least allowed.
Integration at ngspice's default tolerances with steps of at most 50 ps (the bench's comment: a third
cheaper than 40 ps at reltol 1e-4, N 0.6 to 1.3 counts below steps of 10 ps at -20 to 105 C). A
typical point now lasts about 1.2 to 1.5 us and takes 37 to 48 s of one core (`signoff sim
signoff/gadring.toml conversion --corner typ --samples 0`, 2026-12-24). Runs that showed it: single
points of a typical mismatch sample and of slow, 27 C, rerun by hand from the full run's decks with
the start and the step changed.

**A co-simulated conversion costs 16 minutes, so `make typ` misses its 10.** The conversion bench at
typ took 16 min 9 s (`signoff sim signoff/gadring.toml conversion --corner typ --samples 0`,
2026-12-24, after the change above): 22.8 us of gadring_analog with gadring_ctrl in Icarus, 490,400
time points at the 50 ps cap, about 2 ms each (the extracted cells keep every finger a device of its
own). Left to the truncation-error control the rings' periods move by 1 to 2 %; a cap of 70 ps
doubles the bias that the step leaves in N. Not fixed: it stands in signoff/pending under cost.

**A six-term ring model read 0.77 C off the transistors.** The first model law, ln f = a0 + a1 dT
+ a2 dT^2 + b1 dV + b2 dV^2 + c dT dV, fitted by least squares on nine bench points (-20, 27 and
105 C by 1.08, 1.2 and 1.32 V) at typical, left residuals of 1348 ppm (f_T) and 1658 ppm (f_Z),
and the model's readings at -10 to 90 C differed from the transistors' by -0.59 to +0.77 C (`make
model`, 2026-12-24; the row's limit is 1 C, its budget 0.5 C). Cause: both rings' supply laws
change with temperature by more than one cross term holds (the ZTC ring's by 10 to 30 % over the
range, second_review_case1). Fix: ln f quadratic in supply with each coefficient quadratic in
temperature, nine terms through the nine points: the readings then differ by at most 0.20 C
(full run of commit 02cebf6, 2026-12-24).

**The process study's first seven runs stopped in the trim bench's script** after 3.5 min of
simulation each (bad index "2*3-1": Tcl's list indices take integer plus or minus integer only,
not an expression). Cause: the script's new lines were first run with the simulations. Fix: the
index through expr, and tests/bench_dry_run.tcl (`make bench-tests`), which runs the trim, supply,
resolution, curves and model scripts whole with a synthetic ring law in place of ngspice in under a
second, so that such a slip fails before any simulation.

## Analog blocks

**A classic starved-inverter ZTC ring drifted +1230 ppm/C with a flat bias current.** Its delay is
C (Vtn + |Vtp|) / I, and the thresholds do not cancel. Fix: stages that ramp from a rail to the next
gate's switching point, with both ramp polarities, so that the switching point cancels and the
period is 2 C VDD / I.

**The ZTC ring ran at 243 MHz with a 0.5 to 1.1 V swing.** Cause: too little node capacitance. Fix:
an explicit cap_cmim load on each slow node.

**Charge sharing and extreme slowing from the large starving devices.** With 40 to 120 um2 of gate,
their drains carried the channel charge when they left saturation. Fix: the starving current is
steered, never switched off, so the device stays saturated and its drain stays put.

**Dead time at each ramp's start** (about 2 ns, temperature-dependent) with a one-type switch and an
opposite-type dump. Fix: complementary same-type steering switches, so the drain node does not move.

**The replica did not match the feet** (foot-to-diode current 15 % off, drifting with temperature).
Cause: different finger widths (12 um against 2 um) and the model's narrow-width effect. Fix: the
same L and finger width for the diode, the feet and the mirror NMOS, and likewise for the PMOS diode
and heads.

**The first two-stage buffer reached 0.27 ns fall slew at ss, 105 C, 1.08 V** on a starved-ring edge,
against 0.3 ns. Cause: its small first stage passes a slow edge on, so the output stage switches
slowly. Fix: a four-stage taper 1 : 1 : 2 : 5.3 (0.16 ns there, 1.3 uW more at typical).

**Balance loads cost the temperature ring frequency** (144 to 129 MHz, about 1 uW more): kept, so that
all five stages carry the same load as the tapped one; f_T stays inside 120 to 160 MHz.

**The latch ring's temperature coefficient still moves with process: about +120 ppm/C at slow and
-114 ppm/C at fast against typical** (f_Z chords from 27 C at 1.2 V; benches/zring_temp.sp through
signoff/zring_decks.toml, schematics, 2026-12-24). Cause: the bias current's own drift (the
replica's distance from its ZTC density moves with Vth and rppd's corner: +45 ppm/C at slow, -36
ppm/C at fast) and the ring's non-ramp share (the reading inverter's overdrive past its switching
point, threshold-like). Cascoded feet with four times the gate area moved it by 12 %, gates twice
as fast by 5 %; neither was kept. Not fixed: doc/attempts/error_corners.md holds the three
attempts and the analysis.

**The first zring deck ran at the corner's supply** (1.08 V at slow, 1.32 V at fast), so its
chords mixed supply into temperature (+412 ppm/C at slow). Fix: the deck runs at 1.2 V at every
corner, as the trim bench reads.

## Control logic

**The supply code read two counts low** (1017 against 1018.98 in the logic bench). Cause: the gate
synchroniser's flops were held in the z-domain reset, which releases two z_clk edges after the
clear ends, so the gate's opening reached the counter two edges late while its closing did not.
Fix: the gate and window synchronisers are cleared by the clear line itself, not by the domain
reset, and are one flop longer than the reset synchroniser.

**Synthesis failed `check -assert` ("wire used but has no driver" on every flop).** Cause: dfflibmap
placed liberty cells whose pin directions yosys did not know. Fix: `read_liberty -lib` before
synthesis (tb/run_synth.sh).

**The t_clk acknowledgements alone did not catch a stale count.** A copy that cleared only the
rising-edge counter through t_clk still passed, because the other polarity's flags caught it; the
logic bench fails once both polarities lose the asynchronous clear, which is what DR7 relies on.

**A zring that stopped after its window gave a short supply code marked valid.** In a logic bench
case where the zring stops 15 us or 17.8 us after the clk edge that saw start (its window closed at
about 11 us, the supply gate runs to 18 us), the first-cut control still raised valid with S short
by up to a fifth, since done_z was the only zring flag and S stayed above its floor. Cause: nothing
showed that the S counter had seen the gate close. Fix: each S edge counter (rising and falling)
acknowledges the gate's closing, and the two acknowledgements are captured with the counts at the
falling clk edge of cycle 17, 0.5 us after the gate closes; either missing gives timeout (logic
bench cases zring_stops_in_gate_15us and zring_stops_in_gate_17p8us).

**The logic bench's case tring_fast_ovf stopped overflowing after the refit** (full run of
2026-12-24: N 3376, no ovf). Cause: the case's window was the typical one, W_Z cycles of the bench's
behavioural zring, and W_Z fell from 522 to 430 with the drawn ring, so 250 MHz no longer filled
4095 counts. Fix: the case sets a 12 us window from W_Z itself (true N 6000 at any W_Z).

**The process stage, first written as one combinational function of the pins, synthesised to 8,317
cells and 86,800 um2** (yosys on the typical library, 2026-12-25), nearly the size of the whole
correction before it, for terms that change once a die. Cause: 48-bit products, a squarer and
constant multiplies, each its own circuit. Fix: rtl/gadring_proc.sv runs ten steps, one product a
step on one 18 x 18 multiplier, in cycles 2 to 11 while the rings count: 2,987 cells and 34,600 um2
alone. The logic as a whole still grew in the flow, from 12,558 cells and 134,725 um2 to 19,281
cells and 205,900 um2 (the gain's multiplier in the correction and its wider polynomial besides the
stage), against the architecture's 60,000 um2 (signoff/pending, logic_area).

## Layout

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

**The drawn ZTC ring's ramp-cap strap missed its plate (LVS: 19 nets against 18).** The tower's
TopMetal1 strap ran along its track, and with the sb track moved above the cap it ended beside the
plate. Fix: the strap turns onto the plate's centre line wherever the track runs.

**Gate straps 0.16 um tall between 0.3 um Via1 pads left notches of 0.12 um (M1.b).** Fix: the
gate's Metal1 jog is as tall as the Via1 pad.

**The first drawn ZTC ring ran 20 % slower than its schematic** (43.8 against 54.9 MHz at typical;
signoff/gadring_zring.toml). Cause: small NMOS and PMOS in two separate column ranges made every
latch net's track 40 to 70 um long: 10 to 27 fF on the latch nodes and 15 fF on the ramp nodes,
against 0.5 and 1 fF estimated. Fix: one column a device in the order of the signal's path, NMOS
under the channel and PMOS over it, the ramp caps over the two ends, sa and sb one pitch from their
neighbours: 46.4 MHz at typical (12 and 8 fF on sa and sb, 8 to 23 fF on the latch nodes). The ring
keeps its 8 x 8 um caps: a lower f_Z keeps the non-ramp share of the period smaller, and the bench
points' first run allows for 28 MHz.

**The assembled core failed DRC on the bias's resistor (EXTB.c, EXTBlock 0.2 um from pSD), where the
bias alone passed.** Cause: layout/core.tcl wrote every cell's GDS in one Magic session, and the
second `gds write` that held the rppd (the core's, after the bias's own) wrote its pSD as a frame
round the body instead of one rectangle over it; a fresh Magic that loads the saved .mag writes it
whole. Fix: core.tcl writes the .mag files only, and layout/gds.tcl writes each cell's GDS in a
Magic of its own (`make core`).

**The core's own bench gave no f_Z at slow, and the full run of commit a86a691 stopped there
(SIGNOFF FAIL).** Cause: benches/core_alone.sp took f_Z over rises 23 to 43 of a 1.6 us run, as the
ZTC ring's own deck does, but with the drawn bias the ring starts slower while VBN settles (about
1 us from idle at slow): the 23rd rise came at 1.10 us and the 43rd not within the run. The bench
was run at one corner only before the full run. Fix: f_Z over rises 43 to 63 of a 3.3 us run
(commit 57b52cf; 32.74 MHz at slow).

**The stock flow's synthesis of gadring_ctrl ran past 10 min in ABC.** Cause: the sg13g2
platform maps adders to Kogge-Stone carry trees (lcu_kogge_stone.v), and yosys' generic ABC pass
(fraig, scorr, dc2, dch) on the correction's divider and multipliers built from them did not end
within 5 min; ABC's speed script with t_clk's 4 ns as its target ran over 11 min. Skipping the
generic pass gave 16,528 cells in 25 s. Fix (flow/config.mk): yosys' own adders
(SYNTH_OPERATIONS_ARGS set, which drops the platform's map), ABC's area script against clk's
1000 ns: 11,427 cells in 52 s of synthesis (`make flow`, 2026-12-24).

**The design constants were older than the benches' integration settings.** rtl/gadring_params.svh
had been fitted with 40 ps steps at reltol 1e-4; the benches then moved to trapezoidal 50 ps steps
at the default tolerances and the generator was not run again. A fresh fit (benches/fit.py and its
Tcl port benches/fit.tcl, one run each, 2026-12-24) gave Q_Q -2422, G_Q 90303 and H_Q -1687
against the committed -2432, 90252 and -1006 (W_Z, S_NOM and the nominal trims unchanged). Fix: the
file regenerated by benches/fit.tcl (commit 079f48d), and the full run repeated on it.

**The first drawn buffer failed DRC on Metal1 spacing (M1.b, 23 then 3 places).** Cause: its gate
straps, drawn as 0.26 um wires, ran 0.05 um past the gate contacts' Metal1 with their square ends,
0.16 um from the source and drain contacts; and the output straps, 0.6 um right of each column's
centre, left 0.135 um notches beside the contact strips of the 0.6 to 1.6 um devices. Fix: each gate
strap is one rectangle from contact to contact, and the output strap stands 0.7 um from the centre
(B(ox) in layout/core.tcl).

## Process register

**The plan's law for the process gain, in the divisor of x, missed its own expectation.** The
architecture expected 1 / (1 + c_T p_t + c_Z p_z) to fit the one-factor points within 0.5 %; fitted
on them (benches/fit.tcl, 2026-12-25) it leaves 1.03 % at ff and 0.84 % at ss, and any law linear
in p_t leaves 2.3 %. Cause: ss and ff need -8.8 % and +13.0 % of gain for nearly symmetric p_t
(-9.5 % and +9.5 %): the need curves more than the inverse does. Fix: a gain quadratic in p_t with
a linear p_z term for the passives, 0.27 % at most on the fit points and 0.17 % and 0.27 % at the
rows' slow and fast corners (doc/process.md).

## The correction within 60,000 um2 (issue of cost and area)

**The combinational correction could not be made small enough.** Narrowing its widths to what the
reading needs still left about 1,000 full adders in cycle 17 (k S, (S - S_NOM)^2, Q times it, the
divider, the gain and both polynomial terms: about 50,000 um2 before any register). Cause: every
product and the divider stood side by side in one clk cycle. Fix: rtl/gadring_engine.sv, one
sequential multiplier (19 by 10 bits a step) and one radix-4 divider on z_clk, bit for bit the old
law wherever |x| < 2 (logic bench corr_equals_57524d4).

**The engine on z_clk had too little time at the slowest zring.** With the supply gate closing at
the end of cycle 16 and the result registered at the end of cycle 17, the engine had 0.37 us after
S was final before a clk sampling of its done: 11 z_clk cycles at 31 MHz, against about 35 that
the bit-exact reading needs. Fix: the gate opens and closes on falling clk edges (0.5 us earlier:
the rings settle 1.5 us from idle instead of 2, against 0.98 us at slow in zring_settle on the
extracted core, 2026-12-24), and the result
is taken at the falling edge after cycle 17 (valid 19.5 us after start from idle, against the
20 us row); the engine then has 1.5 us (46 cycles at 30.7 MHz, a 14 us window), and finishes
0.229 us early there (logic bench window_14us_valid).

**The first engine held 40,000 um2 alone.** Cause: each state of its accumulator wrote its own sum
(off - t, x - t, x + t, 2^14 + t, ...), and yosys shares no adder between them: about ten 27-bit
adders. Fix: one adder with multiplexed operands; the remainder and 3 n kept in the multiplier's
idle registers; the gain's register holding p_t and p_z before the gain; 35,000 um2, then 33,000
with a digit of 10 bits instead of 12.

**The flow added 11 % to the synthesised cells.** Cause: clock-tree synthesis built every tree of
drive-16 buffers (45 um2 each) for clusters of 8 flops, and every flop without a reset got its own
tie cell (192 of them, 1,400 um2). Fix (flow/config.mk, rtl): clock buffers of drive 4 and 8, and
the chip's reset on the engine's datapath registers; 63,270 um2 became 56,852 with the pins read
by the engine (below).

**The clk registers of the three trim pins were 4,100 um2 of the last 7,000.** Fix: the pins are
static (fuses, set once in production); the engine reads them while it computes the gain (40 z_clk
cycles from its release) and keeps the offset and the slope in its own registers; the
architecture's "sampled at cycle 0" becomes "read in cycles 1 and 2" (README, Ports).

**Parking the offset made the wait accumulate.** With the offset kept in x, the wait for the
counts subtracted n << 6 from x on every cycle, not once. The benches' correction harness raises
counts_ok at once, so its readings were right; the logic bench's whole conversions (the counts come
microseconds after the gain) read 32767. Fix: x is written in the wait only on the cycle that sees
counts_ok.

## The rings about one centroid, and the buffers drawn (issue of the core's redraw)

**The fit read the processor time as a point.** Cause: benches/fit.tcl takes a point's figures
from the last line that its point process prints, and gb::main has printed `core_s = ...` after
them since the cost issue; the fit was not run again until this redraw, which found it ("missing
value to go with key"). Fix: the fit takes the last line that is not core_s.

**The first two-row core moved the reading 1.46 C for a gradient along x.** The gradient run
(benches/gradient.tcl, 10 uV/um, before any buffer was drawn) read -1.46 C for +x and +0.34 C for
+y on the old core, and the two-row ring alone changed neither much. Cause: the ZTC ring's PMOS
mirror, the diode XMP 31 um left of the head XHb: a gradient along the row skews the copy of
stage b's current; offsets on those two devices alone made 0.100 % of the 0.127 % that f_Z moved
(diagnostic decks on the +x point). f_Z counts twice, through N and through the supply code S,
which the slope trim reads as supply. Fix: XMP drawn as two halves of two fingers either side of
XHb (XMPa, XMPb, one centroid with XHb): the x shift became -0.26 C (the run of commit ecac574).

**With the temperature ring on the centre, a gradient along y moves the reading more, not less.**
The same run after the redraw (commit ecac574) reads +0.62 C for +y (0.34 C on the old core). Cause: on the old
core the temperature ring, 33 um below the ZTC ring's current row, moved f_T up by about as much
as the ZTC ring's own y term moved f_Z, and the two partly cancelled; on the centre f_T does not
move (-0.005 %), and what is left is the ZTC ring's own term, f_Z +0.052 %: the bias's replica XD
sits 6.2 um above the feet XFa and XMN, mirrored across the shared VSS rail, so a y gradient skews
the mirror from replica to feet. Not fixed: the replica on the feet's centroid (its fingers
between the feet's, or halves of it above and below their row) is the lever, a redraw of both
cells' current rows.

**Simulated as one flat extraction, the temperature ring ran 3.8 % slow and pulled the ZTC ring.**
The leaf cells' own extractions, which signoff/gadring.toml simulated, leave out what the core adds
between cells: the temperature ring's Metal4 links cross the ZTC ring's current row and pick up 1.0
to 1.3 fF a node there (f_T 111.5 MHz at typ, 27 C, 1.2 V in the core against 115.8 MHz on the
cell alone, which the process register would have read as a slow process). Fix: the benches
simulate the drawn core extracted flat (signoff/gadring.toml lists gadring_core with its layout).
The first CI run on it (commit 01333d6) then failed two bench points' proof of settling (the ZTC
ring's two windows 157 and 185 ppm apart): the ring's edges pull f_Z by some 200 ppm, and the points
parked the temperature ring inside the ZTC ring's windows; the points now keep it running through
them. The second (commit e8f0dce) failed three mismatch samples at 105 C (105 to 132 ppm), where
f_T came within 0.5 % of 2 f_Z and the pull beat slowly against the windows. Cause: the links ran
over the ZTC ring's feet tracks (xa, vbp, yb, 0.24 to 0.30 fF each from the ring's nodes) and the
bias's VBN line. Fix: the links hop onto Metal5 over Metal4 shields on VSS where they cross those
lines: 0.05 fF on xa, 0.7 fF into VBN (1.0 before), and f_T 2.5 % lower again (the shields' own
capacitance; 89.0 MHz at typ, 105 C, its two windows 6 ppm apart).

## The supply when hot and cold (issue of the two-dimensional correction)

**The fit's study stopped at the 3:1 crossing.** The first run of benches/fit.tcl --study
(2026-12-26) stopped after 18 min 32 s and 87 core-minutes at the point tt with passives at wcs,
-20 C, 1.12 V: f_T within 0.7 % of 3 f_Z, the rings pulled each other, and the ZTC ring's two
windows differed by 145 ppm (at most 100); the collect had kept nothing of the points before it.
Fix: the collect writes build/fit/points.txt point by point and `--reuse` takes it back; the fit
may take such a point unsettled (it fits on many), and the bench point (gb::measure) got a third
attempt with windows of whole beats where the rings sit near a whole ratio (127-cycle windows at
ss_wcs, -20 C, 1.16 V, which then passed). The crossing itself: doc/crossings.md.

**Computing the supply factors on chip made the logic 64,456 um2.** The first engine of the
supply law computed QD = 2 k / S27 and the two supply coefficients from a fused L27 itself (a
second division and three products while the gain is computed): yosys reported 64,456 um2 for
gadring_ctrl against 48,737 before, over the 60,000 um2 row. Cause: a second divider and the
registers to hold its three results. Fix: production computes the three factors from its own
three conversions and fuses them (trim_curv, trim_sup_a, trim_sup_b); the engine only applies
them: 51,022 um2 in yosys.

**The routed logic missed z_clk at the slow corner by 0.054 ns.** With the supply term the engine
was 37,032 um2 and its multiply step the worst path: the flow's synthesis (ABC's area script) made
the product's adder and the sum with ph two ripple chains in series, and after placement the step
took 8.06 ns of z_clk's 8.33 (flow_setup -0.054 ns, the same in two runs). A setup margin for the
repair (SETUP_SLACK_MARGIN 0.3) made it -0.67 ns and 60,244 um2. Fix: the multiply step written out
(Booth digits in a carry-save tree, then a 10-bit adder into pl and a carry, and ph's 20-bit adder
by carry select; doc/engine.md): ph's latest input 5.86 ns instead of 7.33 before placement, and
308 um2 less.
