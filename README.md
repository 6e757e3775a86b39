# Gadring: on-die temperature sensor IP for IHP SG13G2

Gadring is an on-die temperature sensor for a 100G optical-link transceiver on IHP SG13G2. It runs
from the noisy 1.2 V core rail that it shares with the SerDes logic, converts at 50 kS/s (18 bench
clocks a conversion at 1 MHz, 19.5 from idle), reads within 4 C after one trim at 27 C over the
30-sample mismatch run at typical, and gives a supply code with every reading. A
zero-temperature-coefficient (ZTC) reference ring gates the count of a temperature ring; its own
count against the bench clock is the supply code; and a trimmed linear correction removes what
supply dependence is left. The rings are also the process sensor: the supply code of the production
conversion at 27 C is stored (the process register, pin trim_code_s), and the reading's gain is
compensated with it (doc/process.md). The supply that the slope trim leaves away from 27 C is taken
out by a term in the reading and the supply code's distance from the die's own, scaled by the ZTC
ring's own supply law measured at the trim (doc/supply.md): three more fused pins, computed by
production from its three conversions.

```
              VDD (1.08 to 1.32 V, noisy core rail)
               |
   +-----------+------------------ gadring_analog ------------------+
   |  +------ gadring_core (the drawn core) ------+                   |
   |  | gadring_tring  long-channel ring, NAND EN |-- T_OSC -> buf ---|--> t_clk --+
   |  | gadring_zbias  rppd + ZTC replica + cmim  |-- VBN             |            |
   |  | gadring_zring  ring starved at VBN        |-- Z_OSC -> buf ---|--> z_clk --+
   |  +-------------------------------------------+                   |            |
   +---------------------------------------------- EN_T  EN_Z ------+            |
                                                     ^     ^                      v
   +------------------------------ gadring_ctrl (SystemVerilog, sg13g2_stdcell) --------------+
   |  FSM (18 clk, 19.5 from idle)  N = t_clk edges (both) in W_Z z_clk cycles, 12 bit sat    |
   |  S = z_clk edges (both) in 16 clk, 12 bit sat.  D = N + k S + QD (S - S27)^2             |
   |  engine on z_clk: a 19 x 10 bit multiply step (Booth, carry-save) and a radix-4 divider  |
   |  process gain g = 1 + A_T p_t + A_TT p_t^2 + A_Z p_z, from the pins alone (cycle 1-2)    |
   |    p_t = N27 S27 / (N_NOM S_NOM) - 1, p_z = S27 / S_NOM - 1, N27 from D(N27, S27) = C27  |
   |  x = (C27 - D) / N    m = g x (1 + u (PA + PB (g x + (S - S27) / 512)))  T = 27 C + G m  |
   |  u = (S - S27) / S27;  k, C27, S27 (the process register), QD, PA / S27, PB / S27: pins  |
   +------------------------------------------------------------------------------------------+
        clk (1 MHz)  rst_n  en  start  trim_offset  trim_slope  trim_code_s  trim_curv  trim_sup_a  trim_sup_b
                                                                  ->  temp  code_n  code_s  valid ...
```

## Results

Run of record for the figures: `make -o datasheet-check test` (the tests of the measurement code,
the drawn cells' configurations, `signoff run signoff/gadring.toml` and `signoff run
signoff/gadring_flow.toml`; the datasheet check left out, whose data this run made) in a clean clone
of commit 7c5e47d under the project's folder, 2026-12-26, empty HOME: exit 0, last line SIGNOFF OPEN
(supply_code_step at fast the one row that fails, on the pending list), the flow's SIGNOFF PASS, the
lock compared (PASS). Every transistor bench simulates the drawn core, extracted flat: both rings,
the bias and both buffers with their routes (The drawn core, below). In parentheses: the CI run of
7c870ca, before the supply term (issue of the supply when hot and cold, doc/supply.md). The supply
rows are one production trim's, with one conversion at each supply.

| Row | Limit | Figure | Where | State |
|---|---|---|---|---|
| error_typ | -4 to 4 C | -2.78 to +2.22 C (-2.18 to +2.00) | typ, 30 mismatch samples, worst of -20, 27, 105 C | met |
| error_corners | -6 to 6 C | slow +2.36 C, fast -3.55 C at -20 C; +1.02 and -2.73 C at 105 C (+1.27 and -1.43 C at -20 C; +0.48 and -1.00 C at 105 C) | slow and fast, 1.2 V | met |
| untrimmed_spread (stretch) | sigma | 6.17 C (6.23) | typ, 30 samples, 27 C | reported |
| supply_change | at most 3 C | 0.62 typ, 0.58 slow, 0.52 fast (0.55, 1.03, 1.16) | 27 C | met |
| ripple_shift | at most 1.5 C | 0.945 typ, 0.703 slow (0.938, 0.859) | corner supply and temperature | met |
| conversion_time | at most 20 us | 19.51 us (19.51) | typ, slow and fast | met |
| resolution | at most 0.5 C/LSB | 0.238 C/LSB (0.238) | slow, 105 C | met |
| power | at most 200 uW | 78.4 uW (78.4) | typ, 27 C | met |
| model_agreement | at most 1 C | 0.297 C (0.289; largest of -10, 5, 15, 45, 70, 90 C) | typ, 1.2 V | met |
| supply_span_27 (stretch) | at most 1 C | 0.62 typ, 0.58 slow, 0.66 fast (0.55, 1.03, 1.16 over five supplies) | 27 C, seven supplies 1.08 to 1.32 V | met by this trim; failing for other trims of the same die, whose one-count quantisation in the trim conversions takes it over 1 C (trims of the nominal die at other ring phases, extracted core: not a run of this project) |
| supply_span_hot_cold (stretch) | at most 3 C | -20 C: 1.05 typ, 0.84 slow, 1.89 fast; 105 C: 1.24, 0.87, 1.28 (-20 C: 8.6, 9.7, 10.8; 105 C: 18.8, 17.9, 22.2 over five supplies) | -20, 105 C, seven supplies | met |
| logic_bench (own) | 0 failures | 0 of 59 cases | RTL benches (behavioural rings; ring model) | met |
| count_agreement (own) | at most 1 LSB | 1 typ, 1 slow, 0 fast (1, 1, 0) | every corner | met |
| zring_frequency (own) | 43.7 to 48.3 MHz | 45.96 MHz (45.96) | typ, 27 C, 1.2 V | met |
| process_gain_spread (own) | sigma/mean at most 0.5 % | 0.45 % (0.38) | typ, 30 samples | met |
| supply_code_step (own) | at most 0.3 C | 0.297 typ, 0.250 slow, 0.344 fast (0.289, 0.250, 0.328) | 27 C, 1.2 V | unmet at fast (pending) |
| flow_setup, flow_hold (own) | at least 0 ns | setup 0.487 ns (slow), hold 0.095 ns (fast) (0.421, 0.094) | stock flow, slow and fast libraries | met |
| flow_drc, flow_antenna (own) | 0 | 0 and 0 | routed gadring_ctrl | met |
| logic_area (own) | at most 60,000 um2 | 58,015 um2 (56,490) | routed gadring_ctrl, cells less fillers | met |

The reading against the supply after the trims, from the same run's supply bench (C/V, the
least-squares slope over the seven supplies; doc/datasheet.md has each point):

| Corner | -20 C | 27 C | 105 C |
|---|---|---|---|
| typ | -2.6 | -1.8 | -3.0 |
| slow | -2.9 | -1.7 | -0.2 |
| fast | +0.6 (bow -1.65 C: the span is the curve's) | +0.1 | -4.1 |

Before the supply term the reading moved -78 C/V at 105 C and +36 C/V at -20 C at typ (the CI run
of 5752ab4, as the design review's R19 records). What the term costs at 1.2 V: the slow and fast readings at -20 and 105 C moved by 1 to 2 C
(error_corners), within the 6 C row; the supply term reads the ZTC ring's own drift from 27 C as
supply (doc/supply.md, Candidates).

That run: 48 min 55 s and 269 core-minutes (user plus system; not quiet: a supply bench at typ, a
conversion at slow and the bench and logic tests of the next commit ran beside its first 35
minutes, some 33 core-minutes of their own), the five planted faults of signoff/gadring.toml caught
(283 s) and those of the cells' configurations (tring_via_shifted and core_vbn_open, LVS), every
drawn cell's configuration SIGNOFF PASS. Each bench's core-minutes (the `core_s` that every bench
and the flow print: their own and their children's processor time, summed over the bench's runs):
trim 94.9 (32 runs), supply 55.8 (9 runs of seven supplies), conversion 39.7 (3), ripple 26.9 (2),
flow 23.4 (four threads), model 9.7, resolution 3.5; the rest (the cells' configurations, `make
core`, the tests, the power, zring and logic benches) about 16. The flow ran beside the transistor
benches, from 1.9 to 15.4 min (R24). Before it, on the way: the same command on commit 7d4c7dd
(quiet, but on the session machine before this one: 65 min 50 s and 369 core-minutes, each bench
about a third dearer than here for the same points; supply slow at -20 C alone for its last 18
minutes). The CI run of record for the cost is under Cost, below.

The process register (doc/process.md): the trim conversion at 1.2 V stores its supply code S27;
with the other pins it gives N27, and p_t = N27 S27 / (N_NOM S_NOM) - 1 (the temperature ring's
f_T at the trim: the MOS corner) and p_z = S27 / S_NOM - 1 (f_Z: MOS and passives) set the gain
1 + 1.2498 p_t + 3.1782 p_t^2 + 0.1523 p_z on x (benches/fit.tcl, refitted with the supply term in
place on the study's points; rtl/gadring_params.svh). Fitted on five one-factor process points
alone, the gain is 0.877 at slow and 1.197 at fast (trim bench, run of record; 0.878 and 1.199
needed there), corners that it never saw. Over the 30 mismatch samples the gain spreads 0.45 %.
The gain also multiplies the step that one S count makes in the reading: 0.344 C at fast against
the own row's 0.3 C (pending; doc/attempts/supply_code_step.md).

The logic through the kit's stock OpenROAD flow (flow bench of the same run): gadring_ctrl in
sg13g2_stdcell, 4,870 cells (fillers aside), 58,015 um2 of cells (own row logic_area, at most
60,000) on a die of 143,031 um2, routed with no DRC and no antenna violation, positive setup and
hold slack at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5 % derate and the
clocks of flow/constraint.sdc (z_clk 8.33 ns), judged one corner at a time on the routed
parasitics. The flow's own `make lvs` is not used (it fails as installed); no LVS of the routed
logic is run.

The correction engine (rtl/gadring_engine.sv, doc/engine.md): one multiply step a z_clk cycle (a
19-bit operand times a 10-bit digit of the other, radix-4 Booth partial products in a carry-save
tree) and a radix-4 divider compute the process gain from the pins while the rings count (34 z_clk
cycles) and the reading with its supply term once both counts are final (37 cycles). The logic
bench checks it against a plain integer reference of the law (cases corr_reference_*, the
project's constants and five more sets, with the term at the ends of x and of S and an unfused
die). To give it the time, the conversion's plan moves half a clk cycle at both ends against the
architecture's table: the supply gate opens and closes at the falling clk edges of cycles 0 and 16
(the rings settle 1.5 us from idle, not 2; zring_settle on the extracted core measured 0.98 us at
slow, 2026-12-24), and the result comes at the falling edge after cycle 17 (19.5 us from idle,
19.51 measured against the 20 us row; back to back still 18 clk). The engine then has 1.5 us after
the gate closes: at a 30.7 MHz zring (a 14 us window, slower than any corner's) it finishes 0.153 us
early (logic bench window_14us_valid), and a zring that stops before it finishes gives timeout.
The temperature ring stops once N is final (en_t), and the trim pins, static fuses, are read by
the engine in cycles 1 and 2 and in the reading rather than registered at cycle 0 (Ports). The
design failures on the way are in doc/failures.md.

Cost: CI's budgets are 30 minutes on 8 cores and 200 core-minutes (the issue of the supply when
hot and cold set a ceiling of 45 minutes and 300 core-minutes for its seven supplies). The full run
of record above took 48 min 55 s and 269 core-minutes, not quiet. Since it, a run's points after
its first are measured at once and the cells' configurations run beside the specification
(doc/cost.md; the same decks, so the same figures). The CI run of commit 903199a (`bash .ci/run`
with CI=true in a clean clone under the project's folder, empty HOME, nothing else running, 8
cores, 2026-12-26): exit 0, SIGNOFF OPEN as above, every figure of signoff/gadring.toml the same
as the run of record's (values.csv compared), in 37 min 43 s and 274 core-minutes: within the
issue's ceiling, over CI's budgets (pending, cost). signoff/gadring.toml ran from 0.1 to 37.7 min
(its rows 35.5 min, the five faults 2.1 min); beside it the cells' configurations to 8.2 min and
the flow from 8.2 to 31.0 min. Each bench's core-minutes there: trim 97.4, supply 57.5,
conversion 38.7, ripple 25.4, flow 23.1, model 9.7, resolution 3.9; the rest about 18. The CI run
of 710f05d (the review's comment and script mends after it, the same conditions): exit 0, the
same figures again, 41 min 49 s and 286 core-minutes (trim 107.7, supply 58.2, conversion 38.8,
ripple 26.0, flow 22.6, model 10.5, resolution 3.9): the same points, a tenth dearer; the machine's
own spread between two quiet runs.

`make typ` in a clean clone of commit 01333d6 (empty HOME, nothing else running, 2026-12-25): 11 min
57 s and 14.4 core-minutes, `make core` and the co-simulated conversion on the drawn core at typ
(19.51 us, reading 27.0 C at the nominal pins), against the 10 min budget (pending, cost).
`tclsh benches/fit.tcl --jobs 6` on commit bbacce3: 5 min 48 s and 25.5 core-minutes, and with
`--reuse build/fit/points.txt` (the study's points, no simulation) about 2 s; `make curves` on 5774a87 (the datasheet's curves, a run's points at once): 3 min 26 s and 19.2
core-minutes (7 min 9 s and 18.6 on 7c870ca, one point after another);
the model bench at typ alone on c56ff6c: 11 min 37 s.

### The drawn core

signoff/gadring.toml simulates the drawn core itself, gadring_core extracted flat (its four leaf
cells, their routes and the coupling between them), at every bench; no block of the analog part
runs from its schematic and no wire load is estimated. The leaf cells' own extractions are not
enough: the temperature ring's links cross the ZTC ring's current row, and in the core each of
its nodes carries about 1 fF more than in the cell alone (f_T 108.6 MHz at typ, 27 C, 1.2 V in the
core against 112.3 MHz on the cell's own extraction, 3.3 % lower), which the process register
would read as process; and the ring's edges couple into the ZTC ring, which the links now cross on
Metal5 over Metal4 shields on VSS (doc/failures.md).

The drawn cells, each through its own configuration (`signoff run signoff/CELL.toml` in the CI
run of commit 7c870ca, 2026-12-25, SIGNOFF PASS each: DRC, LVS, extraction, its row at typ, slow
and fast, and its planted fault where it has one):

| Cell | Area | Own row on the extracted cell (typ / slow / fast) |
|---|---|---|
| gadring_tring | 827.8 um2 (two rows, 20.3 x 40.9 um with the gap between them) | f_T 112.3 / 97.3 / 111.2 MHz (80 to 200), the buffer's input and its drawn route on the tap |
| gadring_zbias | 6535.5 um2 | bias 7.23 / 5.50 / 9.22 uA (5 to 10) |
| gadring_zring | 7083 um2 | f_Z 46.4 / 33.0 / 58.9 MHz (28 to 118), bias and buffer from their schematics |
| gadring_buf | 55.3 um2 (7.9 x 7.0 um) | OUT's slew 0.103 / 0.149 / 0.081 ns into 20 fF from 1.5 ns ramps (at most 0.3); delay 0.36 / 0.64 / 0.26 ns |
| gadring_core | 22,675 um2 (232.0 x 97.8 um) | f_T 108.6 / 93.9 / 107.8 MHz and f_Z 46.0 / 32.7 / 58.3 MHz, both rings running (the rings' ranges) |

The core (layout/core.tcl; doc/core_layout.png from `make layout-png`) holds the four cells and
both buffers in 22,675 um2, against 26,581 um2 before this redraw with no buffer drawn: the
temperature ring's two rows and both buffers sit in space that the bias and the ZTC ring left
free. Its rule script (`make rules`: LU.b, and the spacing beside wide Metal1 to Metal5 and
TopMetal2 lines) passes on it: the farthest N+ point 4.39 um from a substrate tie. The planted
layout faults tring_via_shifted (the cell) and core_vbn_open (the core) fail LVS.

Where each centroid lies (gate-area weighted, um in the core's coordinates; build/core/devices.txt,
which `make core` writes from the devices as layout/core.tcl places them):

```
   y                                       x = 75.97: the axis through the bias's replica and the
                                           centre of the ZTC ring's current row
 +66.9  -- top of the core ----------------------------------------------------------------------
        bias: rppd (x 39.6), XPS, cap_cmim 55 x 55 um over the axis (x 50 to 105, y 7.6 to 62.6)
 +15.4  temperature ring, upper row: stages 4 5, under the cap        (76.09, 15.39)    2.8 um2
  +3.1  bias replica XD, 6 fingers between dummies                    (75.97,  3.10)  120   um2
   0.0  shared VSS rail
  -3.1  ZTC ring's current row: XFa (x 44.33) | XMN (x 107.61)        (75.97, -3.10)  240   um2
        == temperature ring, both rows (stages 1 5 2 4 3 in x):       (76.08, -3.10)    6.9 um2
 -15.4  temperature ring, lower row: stages 3 2 1                     (76.07, -15.43)   4.1 um2
 -26.2  ZTC ring's PMOS mirror: XMPa (12.38) XHb (36.02) XMPb (59.66) (36.02, -26.20) 224   um2
 -30.9  -- bottom of the core -------------------------------------------------------------------
        buffers: the temperature ring's at (61.7, 10.1), the ZTC ring's at (221.4, -18.3)
```

The temperature ring's gate-area centroid lies on the centre of the ZTC ring's current row, 0.11
um off in x (its enable pair and unequal dummies) and on it in y; the rows hold 3 and 2 stages at
distances in the ratio 2 : 3 (12.3 and 18.5 um), so that the folded order 1 5 2 4 3 stands in x and
every node runs between the rows on a Metal4 link or stub of one length. The upper row lies under
the bias's cap_cmim, whose Metal5 bottom plate on VSS covers it (the architecture has the caps
beside the rings; no rule of the kit bars devices under MIM, and the core keeps its area so). The
bias's replica sits
on the same axis, 6.2 um above the feet. The ZTC ring's devices taken whole have their centroid at
(57.3, -14.3), because its PMOS mirror, 224 um2, sits left of the axis; the mirror is drawn about
its own centroid (the diode XMP in two halves either side of the head XHb).

The gradient run (`make gradient`: benches/gradient.tcl through signoff/gradient.toml, typ, 27 C,
1.2 V, the schematics with a threshold offset on every transistor from its place in
build/core/devices.txt, as a source in series with its gate; the offset grows 10 uV/um, i.e.
10 mV/mm, from the centre of the ZTC ring's current row; production trims taken without it): the
reading's shift, the odd part of each +/- pair (the even part, under 0.025 C, is the run's noise):

| Core | Gradient along x | Gradient along y | Run |
|---|---|---|---|
| before the redraw (temperature ring one row, 33 um below the current row; XMP 31 um left of XHb) | -1.46 C | +0.34 C | layout of commit 4d1ec31, bench of bf26a52, 2 min 47 s |
| redrawn (two rows about the current row's centre; XMP either side of XHb) | -0.26 C | +0.62 C | commit ecac574, 2 min 55 s |

The shift scales with the gradient (at 1 uV/um, 0.03 and 0.06 C). The run reads the devices'
places alone; the later commits moved wires (the links' Metal5 hop, bbacce3), no device. Along x the old core's error was
the ZTC ring's PMOS mirror (offsets on XMP and XHb alone gave 78 % of f_Z's move); along y the
temperature ring no longer moves (f_T -0.005 %), and what is left is the ZTC ring's own term: its
replica sits 6.2 um above the feet, so a y gradient skews the bias's copy into the feet (f_Z
+0.05 %); on the old core the temperature ring's own 33 um offset happened to cancel half of it.
The replica on the feet's centroid is the lever left (doc/failures.md).

The ZTC ring against its budgets (benches/zring_*.sp through signoff/zring_decks.toml, drawn cells
extracted, 2026-12-24, unless marked schematic):

| Figure | Budget | Typ | Slow | Fast |
|---|---|---|---|---|
| f_Z at 27 C, 1.2 V | | 46.02 MHz | 37.02 MHz | 57.37 MHz |
| chord 27 to 105 C / 27 to -20 C | slow and fast within 15 ppm/C of typ | -6.5 / +72.2 ppm/C | +157.8 / +234.1 | -158.6 / -77.8 |
| best-line slope over mismatch | sigma at most 6 ppm/C | 12.3 ppm/C (10 seeds, schematic) | | |
| supply-law ratio at -20 / 105 C against 27 C | within 2.5 % | +11.8 / -17.3 % | | |
| settled (0.1 %) from idle, zring_settle | 2 us | 0.71 us | 0.98 us | 0.69 us |
| zring, zbias and buffer power (zring deck, gadring.toml) | | 42.5, 8.7, 2.2 uW | | |

What is not met, or not built yet, stands in signoff/pending with its best figure and reason; CI
prints that list before it runs the tests.

## Set-up

    make typ      # one conversion at 27 C and 1.2 V with a 1 MHz bench clock: prints the code and the reading
    make test     # the tests of the benches' measurement code and of the rule script, the drawn cells
                  # built, then the whole specification (signoff/gadring.toml) with the drawn cells'
                  # configurations and the flow's (signoff/gadring_flow.toml) beside it: only a last
                  # line of SIGNOFF PASS, with the cells' and the flow's SIGNOFF PASS above it, is
                  # signed off

Also: `make sweep T="-20 27 105" VDD="1.08 1.2 1.32"` (the same conversion at each listed point),
`make ripple` (60 mV peak-to-peak, 17 MHz square ripple with 200 ps edges through 1 ohm),
`make logic-bench` (the control logic with behavioural rings and with the ring model), `make model`
(the ring model fitted on a grid of bench points at typical and compared with the transistors'
readings at six other temperatures; about 13 min of one core), `make synth` (gadring_ctrl in
sg13g2_stdcell with yosys), `make flow` (gadring_ctrl through the kit's stock OpenROAD flow,
routed and judged at the slow and fast corners: flow/run.tcl), `make core` (the drawn cells from
layout/core.tcl, into build/gds), `make drc`, `make lvs`, `make pex` (the drawn cells' checks and
extraction through signoff), `make rules` and `make rule-tests` (the own rule script, LU.b and
wide-line spacing, on the drawn core, its leaf cells flattened into it, and on its known-answer
layouts), `make bench-tests` (known-answer tests of the benches' measurement code, and dry runs of the bench scripts with a synthetic ring law), `make
layout-png` (doc/core_layout.png), `make gradient` (the gradient run of The drawn core, about 3 min of
one core), `make curves` (the datasheet's curves at typ, slow and fast into
doc/data/curves.csv, about 10 min of three cores), `make run-data RUN=DIR` (a finished full run's
figures, in the clean clone DIR, into doc/data/), `make datasheet` (doc/datasheet.md and its plots
from doc/data/) and `make datasheet-check` (the same into build/datasheet_check, compared with
doc/datasheet.md; `make test` runs it). `tclsh benches/fit.tcl` regenerates rtl/gadring_params.svh;
`tclsh benches/crossings.tcl` runs the crossings (doc/crossings.md). `bash .ci/run` is what CI runs:
it installs what is missing of make, rsync and gnuplot-nox (apt), checks every other tool, the kit
and ngspice's Icarus bridge (a missing one fails with its name), prints signoff/pending, and runs
`make test`; it passes with an empty HOME.

## Tools

- **signoff** (the project's sign-off, on PATH): `signoff run signoff/gadring.toml` judges every
  row of the specification's locked limits (signoff/gadring.limits.toml) and the project's own
  rows but the flow's; `signoff run signoff/gadring_flow.toml` judges the flow's rows (flow_setup,
  flow_hold, flow_drc, flow_antenna, logic_area), and `make test` runs the two at once (doc/cost.md,
  R24); `signoff run signoff/gadring_tring.toml`, `signoff/gadring_zbias.toml`,
  `signoff/gadring_zring.toml`, `signoff/gadring_buf.toml` and `signoff/gadring_core.toml` judge
  each drawn cell's (and the assembled core's) DRC, LVS, extraction and rows on the cell alone. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that
  all that failed is listed in signoff/pending. signoff/zring_decks.toml serves `signoff sim` alone:
  the ZTC ring's design decks (benches/zring_*.sp) with the kit's corners and mismatch seeds. signoff/process.toml likewise serves
  `signoff sim` alone: the trim bench at the one-factor process points of the process register's
  study (doc/process.md); signoff/gradient.toml serves `make gradient` (the leaf cells'
  schematics, which the gradient's per-device offsets are keyed by).
- **ngspice** 45 with XSPICE d_cosim and its Icarus bridge (ivlng), and the IHP SG13G2 kit under
  `$PDK_ROOT` (sg13_lv devices, rppd, cap_cmim; PSP and r3_cmc OSDI models).
- **Magic** with the kit's device generators (layout/core.tcl), **netgen** and **KLayout** (used by
  signoff's LVS and DRC).
- **Icarus Verilog** 13 (iverilog, vvp): the logic bench, the correction run by the benches, and the
  co-simulated conversions.
- **yosys** with read_slang built in, for `make synth`; **OpenROAD-flow-scripts** in `$FLOW_HOME`
  (yosys, OpenROAD, the sg13g2 platform) for `make flow` and the flow bench.
- **tclsh** 8.6 with **tcllib** (math::linearalgebra for the fits): the benches, their tests, the
  generator of the design constants, the flow's driver and the datasheet's scripts; **gnuplot**
  (Debian package gnuplot-nox) for the datasheet's plots.

## Ports

gadring_analog (what the benches instantiate): `VDD VSS EN_T EN_Z T_CLK Z_CLK`. gadring_core (the
drawn core, buffers inside): `VDD VSS EN_T EN_Z T_CLK Z_CLK T_OSC Z_OSC VBN` (T_OSC, Z_OSC and VBN
for probing). Leaf cells: gadring_tring `VDD VSS EN OUT`, gadring_zring
`VDD VSS EN VBN OUT`, gadring_zbias `VDD VSS EN VBN`, gadring_buf `VDD VSS IN OUT`.

gadring_ctrl:

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | bench clock, 1 MHz |
| rst_n | in | 1 | low aborts at once (asynchronous), rings and bias off; released through a two-flop synchroniser, so at power-up hold it low across at least one clk rising edge |
| en | in | 1 | low: stop after the current conversion; rings and bias off |
| start | in | 1 | a level, synchronous to clk, sampled in idle and at the end of cycle 17: high begins a conversion (held high: back-to-back conversions, 18 clk apart; one-cycle pulse: one conversion, its result 19.5 clk after the edge that saw start, then idle with rings off) |
| t_clk | in | 1 | temperature-ring clock from gadring_analog (up to 250 MHz); both edges counted |
| z_clk | in | 1 | ZTC-ring clock from gadring_analog (up to 120 MHz); both edges counted in S, rising edges time the window |
| trim_offset | in | 20 | signed, C27: D at 27 C and 1.2 V, LSB 2^-6 count (plus or minus 8192 counts); static (fuses): read by the correction engine in cycles 1 and 2 of each conversion (34 z_clk cycles after the middle of cycle 1), so a change there spoils that one reading |
| trim_slope | in | 16 | signed, k: LSB 2^-12 count per supply-code LSB (plus or minus 8); static, read as trim_offset |
| trim_code_s | in | 12 | unsigned, S27: the process register, code_s of the production conversion at 27 C, 1.2 V; static, read as trim_offset and again in the reading (cycles 16 and 17); a code under S's floor (512, an unfused die) gives a process gain of exactly 1 and S_NOM as the die's code |
| trim_curv | in | 16 | signed, QD = 2 k / S27: the supply curvature about the die's code, LSB 2^-20 count per supply-code LSB squared; static, read in the reading; 0 (unfused): none |
| trim_sup_a | in | 16 | signed, A = PA / S27 = (c1 / L27^2 + c2) / S27, LSB 2^-22 per supply-code LSB; static, read in the reading; 0 with trim_sup_b 0 (unfused): no supply term |
| trim_sup_b | in | 16 | signed, B = PB / S27 = c3 / L27^2 / S27, LSB 2^-22 per supply-code LSB per unit of reading; static, read in the reading |
| en_t, en_z | out | 1 | ring enables (en_z also runs the bias); en_t falls once N is final (at 10 to 15 us of a conversion) and rises with the next cycle 0 |
| code_n | out | 12 | unsigned: t_clk edges (both polarities) in W_Z z_clk cycles; saturates at 4095 with ovf |
| code_s | out | 12 | unsigned supply code: z_clk edges (both polarities) in 16 clk, about 1470 at typical (S_NOM); saturates at 4095 with sovf |
| temp | out | 16 | signed reading, LSB 2^-7 C (0.0078125 C), -256 to +255.99 C, saturating |
| valid | out | 1 | high for one clk with a new result (code_n, code_s, temp, ovf, sovf held until the next); valid and the outputs change at the falling clk edge in the middle of the next conversion's cycle 0 (18.5 clk after cycle 0 began), so they are still at the rising edges |
| ovf, sovf | out | 1 | code_n, code_s saturated (true count above 4095) |
| timeout | out | 1 | high for one clk (with valid's timing) when a conversion ended without a result: the engine not done by the end of cycle 17 (a window or an acknowledgement missing, or a zring that stops before the reading is computed on its clock), or N or S under its floor (a dead ring never leaves a stale or short reading) |

Production trim, at 27 C alone: conversions at 1.14 and 1.26 V give k so that D(1.14) = D(1.26),
the die's own curvature QD = 2 k / S27 included, and L27 = ln(S(1.26) / S(1.14)) / 0.12 V from
their supply codes (the ZTC ring's own supply law); a conversion at 1.2 V then gives C27 = D with
that k, and its code_s is stored as S27. From these production computes QD, A and B (c1, c2 and c3
are design constants) and fuses the six pins trim_slope, trim_offset, trim_code_s, trim_curv,
trim_sup_a and trim_sup_b (each quantised to its pin's LSB, S27 as counted); nothing else is
measured (doc/engine.md, The pins; benches/bench.tcl's gb::derive_trims does the same for every
bench). The fixed design constants (W_Z, S_NOM, G, the process gain's N_NOM, A_T, A_TT and A_Z,
the supply term's c1, c2 and c3, the floors and the pins' nominal values) are in
rtl/gadring_params.svh, generated by benches/fit.tcl.

Fitted constants, the points that fitted them, and where they are judged (benches/fit.tcl; each
row's own corner and readings are never fitted on):

| Constants | Fitted on | Judged on |
|---|---|---|
| W_Z | slow devices and passives, 1.05 V, -20 and 105 C, less 3 sigma of the ZTC ring | window_us of every bench (at most 14 us), conversion_time at every corner, logic bench window cases |
| S_NOM | typical, 27 C, 1.2 V (no mismatch): the unfused die's code and p_z's reference | the process gain's rows below |
| G | typical, 1.2 V, -20, 0, 27, 50, 80 and 105 C (no mismatch), with the supply term and gain law in place | error_typ over 30 mismatch samples (other chips), the model bench's six temperatures, error_corners |
| c1, c2, c3 (SUP_C*_Q, the supply term) | the one-factor process points other than tt: ss and ff devices with typical passives, tt devices with rppd and cap_cmim at wcs and at bcs; -20, 27 and 105 C at 1.08 to 1.32 V in 40 mV steps, each against its 1.2 V reading after its own 27 C trims (doc/supply.md) | supply_span_27 and supply_span_hot_cold at typ (tt, never fitted), slow (ss with wcs passives) and fast (ff with bcs), supply_change at every corner, error_typ over mismatch |
| N_NOM, A_T, A_TT, A_Z | the one-factor process points: tt, ss and ff devices with typical passives, tt devices with rppd and cap_cmim at wcs and at bcs; 27 C trims, -20 and 105 C at 1.2 V (doc/process.md) | error_corners at slow (ss with wcs passives) and fast (ff with bcs), and process_gain_spread and error_typ over mismatch |
| nominal pins | typical's own production trims | untrimmed_c; the pins of the co-simulated conversions (then re-trimmed) |

## Files

    spice/    one cell a file (leaf cells, gadring_core, gadring_analog)
    rtl/      gadring_ctrl, its edge counter, the correction engine (gadring_engine: the process
              gain and the reading with its supply term; doc/engine.md), the generated design
              constants
    model/    gadring_rings.sv, the real-number model of both rings (ln f quadratic in supply, its
              coefficients quadratic in temperature)
    tb/       the logic benches (behavioural rings; the ring model: reset test and readings), the
              model bench's harness, the correction harness and the co-simulation's top for the
              benches, synthesis
    benches/  command benches in Tcl (trim, supply, resolution, conversion, ripple, model, curves, gradient)
              with their shared code bench.tcl (point.tcl: one point, for the points that a run
              measures at once) and the two decks that they run with each point's
              values (point.sp: a bench point; conversion.sp: a co-simulated conversion); the power
              deck, the block decks (tring_freq, zbias_op, zring_*, core_alone); fit.tcl, crossings.tcl
    flow/     config.mk, constraint.sdc and the flow's driver run.tcl and report.tcl (OpenROAD)
    datasheet/  datasheet.md.in, make.tcl, collect.tcl and the gnuplot scripts
    layout/   core.tcl (the drawn cells and the core in Magic Tcl), gds.tcl (each GDS in a Magic of its
              own), rules.tcl (LU.b, wide-line spacing), plot.tcl
    signoff/  gadring.toml, gadring_flow.toml (the flow's rows), curves.toml (the datasheet's curves), process.toml (the process
              register's correlation study), zring_decks.toml (the ZTC ring's design decks), one
              configuration a drawn cell, the locked limits, pending
    tests/    bench_code.tcl and run_rule_tests.tcl with their inputs in cases/; faults/: deliberate
              test bugs that signoff plants in a copy of the project
    doc/      the datasheet (datasheet.md, generated, with its plots), review table
              (design_review.rst), design failures (failures.md), the process register's study
              (process.md), the supply study (supply.md), the engine's law, pins and machine
              (engine.md), the cells' and benches' notes (cells.md, benches.md), cost (cost.md),
              crossings, attempts/, the layout's picture; data/: the figures that the datasheet is
              made from, and the supply study's points (generated)
