# The benches and scripts

One section a deck or script: what it simulates, what it prints and what fails it. The rows that
judge the printed figures are in signoff/*.toml (the specification's locked limits in
signoff/gadring.limits.toml); a deck's figures are judged only where a row names them. Under
signoff, any ngspice error voids a run, as does a failed measure that other lines use. This page
holds what the files' opening comments said; it was written from the files and their configurations,
and nothing was run for it. Figures are in the README's results, with their runs.

The decks are plain ngspice decks with a title line. signoff supplies the kit's models, the corner's
temperature and `vdd`, and the cells (from their extraction where the configuration gives a layout);
it drops the decks' own copies of the library's cells. Unless a section says otherwise, a deck
integrates with the trapezoidal method, ngspice's default tolerances and steps of at most 50 ps, as
the project's benches do.

## The command benches' shared code and the bench point

### benches/bench.tcl

The shared parts of the command benches (sourced; procedures in namespace gb).

A bench point is one ngspice run of benches/point.sp: the whole gadring_analog (both rings, the bias
and both buffers, counter clock pins loaded with 20 fF) at one temperature and supply. It proves that
it counts settled rings (review finding R1): each ring's period is measured in two successive windows
(ZTC ring: KZ cycles each, after a wait; temperature ring: KT cycles each, from its enable), and the
two windows must agree within SETTLE_TOL (1e-4), or the point is run once more with twice the wait
and then fails. The period is the mean of the two windows. The temperature ring runs through both
rings' windows (in the drawn core its edges pull the ZTC ring, as while a conversion counts N); both
rings are fed from one ideal supply. The point also prints the bias node VBN's mean over the ZTC
ring's windows (vbn_mv in the point's figures).

The ZTC ring starts as it does when EN rises on a settled bias: en_z is high from the operating
point, whose ring nodes are held by .ic at the parked state, so that the bias settles with both ramp
currents in their running paths; released at t = 0, the ring starts without kicking its bias (a
0.01 % settle within about 200 ns, against 2 % and 500 ns from the ring's own metastable operating
point). Where that start fails, the point starts parked, as a conversion does (bias and ring enabled
at 1 ns), with the bias's longer wait.

Periods become the counts that gadring_ctrl's counters would give (N: both tring edges in W_Z zring
cycles; S: zring edges counted as the RTL counts them in the 16 us gate; floor, saturation at 4095).
Readings come from the RTL correction itself (rtl/gadring_engine.sv in Icarus through
tb/corr_file_tb.sv, one line of counts and pins a reading); the pins are derived here the production
way (gb::derive_trims: doc/engine.md, The pins), and gb::x_real and gb::reading_real give the same
law on unfloored counts, for figures beside the RTL's readings.

signoff supplies, for each corner and sample: SIGNOFF_HEADER (models, seed, .temp, .param vdd),
SIGNOFF_NETLIST (the drawn core, extracted), SIGNOFF_DIR (this run's folder), SIGNOFF_VDD and
SIGNOFF_TEMP. benches/fit.tcl alone sets gb::ACCEPT_UNSETTLED: there a point still unsettled after
its second attempt is taken with the mean of its windows and its settle_ppm printed (a point beside
the rings' 3:1 crossing, doc/crossings.md); the signoff benches fail it.

A run's points after the first (27 C, 1.2 V, which every other point takes as its guess of the
periods) are measured at once by gb::measure_each: each point is a tclsh of its own,
benches/point.tcl, which runs gb::measure in a folder of its own under the run's (each_TAG_TEMPC_VDDV)
and prints the point as a Tcl dict; at most JOBS (4) run at a time, each one ngspice of one thread.
The decks and the guess are those that the points would have one after another, so each point is
the same ngspice run as before; the run's core_s counts the children's processor time, since it waits for them. A
point that fails stops the bench with its message, once the points already running have ended.
gb::trim_points takes the run's other points ({temp vdd tag} each) and measures them beside the
1.14 and 1.26 V trim points.

### benches/point.tcl

One bench point for gb::measure_each: its arguments are the run (the dict of gb::environment, with
the point's own folder), the temperature, the supply, the tag and the guess (the first point's
periods t_z and t_t); it prints `point: DICT` and the core_s line.

### benches/point.sp

The bench point's deck; benches/bench.tcl runs a copy in the run's folder with each point's values on
its .param lines. pt_temp, pt_vdd: the point's temperature (C) and supply (V). ic_start 1: en_z high
throughout, the ZTC ring held parked by .ic at the operating point and released at t = 0; 0: ring and
bias enabled at 1 ns, as in a conversion. t_off: the temperature ring is parked again there (ns), once
both rings' windows are over. stop: the run's end (ns). wait: the ZTC ring's first window starts after
it (ns). kt, kz, skip_t: the windows' lengths in cycles and the temperature ring's cycles skipped.

### benches/trim.tcl

Reading error after the production trim, at -20, 27 and 105 C, 1.2 V, in one run. The pins are
derived in the run at 27 C (gb::derive_trims: slope from 1.14 and 1.26 V, offset, register and
curvature at 1.2 V, the supply term's pins from the ZTC ring's law between 1.14 and 1.26 V); the
same chip is then read at -20 and 105 C, 1.2 V. Prints error_c (the error of largest magnitude of
the three temperatures, sign kept), each temperature's error beside it (error_m20_c, error_27_c,
error_105_c) and its error uncompensated (error_T_uncomp_c: the register, the curvature and the
supply term's pins at 0, so the gain is 1), untrimmed_c (27 C, 1.2 V, with the pins at their
nominal, typical-corner values), f_t_mhz, f_z_mhz, code_n and code_s at each temperature, the six
pins, the process codes (p_t, p_z), the process gain that the RTL gives for these pins
(process_gain), the gain that this chip's -20 and 105 C points need with G fixed (gain_needed, from
unfloored counts by gb::x_real) and the one against the other (gain_residual_pct), and window_us
(the longest window of every point simulated). Its rows run it at 27 C, 1.2 V; any other
temperature or supply fails the bench rather than be read as something it is not.
signoff/process.toml runs it at one-factor process points as well (doc/process.md).

### benches/supply.tcl

Reading change after trim across the supply, at the row's temperature, with pins derived in the run
at 27 C. Seven supplies, 1.08 to 1.32 V in 40 mV steps (design review R20: five in 60 mV steps
missed a bow between them); at 27 C the 1.2 V trim point serves as the 1.2 V reading, so the run
simulates the three trim points and six more, at -20 and 105 C the trim points and seven. Prints
reading_T_c, code_n_T and code_s_T at each supply (T: 108 to 132), the six pins, sens_c_per_v (the
readings' least-squares slope against the supply, C/V), change_c (max minus min at 1.08, 1.2 and
1.32 V: row supply_change), span_c (max minus min of the seven: rows supply_span_27 and
supply_span_hot_cold), bow_c (the mean of the 1.08 and 1.32 V readings against 1.2 V) and s_step_c
(how far the 1.2 V reading moves for one supply-code count more: row supply_code_step), with
window_us and settle_ppm.

### benches/gradient.tcl

What a linear threshold-voltage gradient across the core does to the reading, for the
common-centroid placement of the two rings (temperature ring gadring_tring; ZTC ring gadring_zring
with its bias gadring_zbias). Run only through signoff/gradient.toml (`make gradient`), on the leaf
cells' schematics: the offsets are keyed by the schematic's device names.

Positions: the drawn core's device table (build/core/devices.txt from `make core`, or the file that
GRADIENT_DEVICES names): core_instance cell device type x_um y_um area_um2, in the core's
coordinates. Devices named '-' are the layout's dummies, which the schematic lacks: they get no
offset and count in no centroid. A missing or unparsable table, a device of the table that the
netlist lacks, or a MOS of a drawn instance with no line in the table stops the bench.

The gradient (gx, gy), in V/um, is zero at the reference point (x0, y0): the centre of the ZTC
ring's current row, the mean of the positions of xz's XFa and XMN (one physical place however the
core is drawn). Each MOS gets dV = gx (x - x0) + gy (y - y0), as a DC source in series with its gate,
since the kit's sg13_lv subcircuits fix the model's delvto at 0: an NMOS's gate inside is g - dV, a
PMOS's g + dV; for dV > 0 each device's |Vth| is in effect dV higher, so both types are weaker. It
is done on per-instance copies of each drawn cell (gadring_tring__xt and so on), added to the run
folder's cells.spice, and on the instance lines of the staged gadring_core.spice and
gadring_analog.spice, which then name those copies (the buffers xbt and xbz are handled wherever
they are instantiated; an instance with no line in the table gets no offset, and the run names it
as undrawn).

Run, at 27 C, 1.2 V only: the production trims on the die without gradient (gb::trim_points,
gb::derive_trims); then one point each with the gradient along +x, -x, +y and -y, each an ngspice
run in a folder of its own (grad_px, grad_mx, grad_py, grad_my), sequential, with the same run
length as the no-gradient 1.2 V point, so that the decks differ by the offsets alone. Prints:

| Figure | What |
|---|---|
| gradient_uv_per_um | the gradient's magnitude |
| ref_x_um, ref_y_um | the reference point |
| tring_x_um, tring_y_um | gate-area-weighted centroid of xt's MOS (dummies left out) |
| zring_x_um, zring_y_um | the same of xz's MOS |
| ztc_x_um, ztc_y_um | the same of xz's and xb's MOS together |
| tring_zring_um, tring_ztc_um | distances between those centroids |
| undrawn_instances | instances of the leaf cells with no line in the table |
| f_t_mhz, f_z_mhz | the no-gradient 1.2 V point's rings |
| f_t_mhz_TAG, f_z_mhz_TAG | each gradient point's rings (TAG px mx py my) |
| shift_TAG_c | its reading less the no-gradient point's, same trims, from unfloored counts (gb::reading_real with the RTL's process gain for these pins) |
| shift_TAG_floored_c | the same by the RTL correction on floored counts (quantised at about 0.1 C: the unfloored figure is the main one) |
| shift_x_c, shift_y_c | odd part of each +- pair, (shift_p - shift_m) / 2: the gradient's effect; the main figures |
| even_x_c, even_y_c | even part, (shift_p + shift_m) / 2: what is not linear in the gradient, i.e. the points' numerical noise and curvature |
| shift_x_floored_c, shift_y_floored_c | odd parts on floored counts |
| window_us, settle_ppm | as every bench prints them |

### benches/fit.tcl

The generator of rtl/gadring_params.svh, the fixed design constants, from transistor runs:
`tclsh benches/fit.tcl [--jobs N] [--study] [--reuse build/fit/points.txt]`. It runs the bench
points of benches/bench.tcl outside signoff, with the kit's models at the process points named in
it (no mismatch), in build/fit/, on the netlist that the signoff benches simulate (the drawn core,
extracted by `signoff extract` from the GDS that `make core` builds). Every point goes into
build/fit/points.txt as it finishes; --reuse takes the points of such a file and simulates only
what it lacks (a fit made again on the same netlist). --study adds the rows' slow and fast devices
and passives as checks, never fitted, prints the supply study's candidate laws (doc/supply.md) and
writes its constants into build/fit/, never over rtl/. It derives:

- W_Z, the window in ZTC-ring cycles: the window lasts at most 14 us at the slowest point (ss with
  res and cap wcs, 1.05 V = 1.08 V less the ripple's dip, -20 and 105 C), less three sigma of the
  ZTC ring's mismatch spread (design review DR1).
- S_NOM, the supply code at typical, 27 C, 1.2 V; N_NOM, with S_NOM the process register's
  reference: typical's N27 S27 / S_NOM.
- G, the map T = 27 C + G m, on typical's -20, 0, 27, 50, 80 and 105 C at 1.2 V.
- A_T, A_TT, A_Z, the process gain 1 + A_T p_t + A_TT p_t^2 + A_Z p_z, least squares over the
  one-factor process points alone (tt, ss and ff with typical passives, tt with rppd and cap_cmim at
  wcs and at bcs): each point's gain is the one that reads its -20 and 105 C at 1.2 V best with G
  fixed (doc/process.md).
- c1, c2, c3 (SUP_C*_Q), the supply term's constants, least squares of each point's readings at the
  seven supplies against its 1.2 V reading, at -20, 27 and 105 C, over the same one-factor points
  (doc/supply.md). G, the gain's law and the terms are fitted in turn, four times over.
- The pins' nominal values: typical's own production pins.

It writes the file with a header naming this generator and the run; the file is committed.
benches/crossings.tcl uses its corner set-up (fit::setup, fit::points). Three environment variables
serve the study alone and are unset for the design's fit: FIT_POINTS names the file that the
points go into (build/fit/points.txt); FIT_NO_H=1 fits the candidates' map without its quadratic
term H; FIT_LAM_MEASURED=0 takes the design law's 1 / L27^2 from the process codes in place of the
die's measured L27 (the candidate "Lam from the codes" of doc/supply.md).

### benches/zring_split.sp

The ZTC ring's supply law split into its parts (doc/supply.md, The cause): the drawn core extracted
flat, the temperature ring parked, each buffer's clock loaded with 20 fF, the ZTC ring started
parked by .ic as the bench point starts it. At -20, 27 and 105 C (set in .control, 15 successive
transients in one run): f_Z and VBN at 1.14, 1.2 and 1.26 V with the bias live, and f_Z at 1.14
and 1.26 V with VBN held at its live 1.2 V value through 10 ohm (a source that the switch resistor
ties on; 1 Tohm while live). Each half period is split into the ramp (from the latch output's
crossing of VDD / 2 to the ramp node's crossing of the reading inverter's switching point, taken
from a self-biased copy of that inverter in the deck) and the rest. Prints the laws lz_T (live),
lfix_T (at fixed bias), li_T (the bias current's, from VBN), lbias_T, each part's share of the
period and its law, and the fall of each from -20 to 105 C (fall_lz, fall_bias, fall_ramp,
fall_rest), with the windows' disagreement (settle_*, splitchk_ppm) and out-of-order edges
(order_bad). Run through signoff/process.toml at the one-factor process points.

## Decks of the cells' and the core's configurations

### benches/tring_freq.sp

The temperature ring alone (signoff/gadring_tring.toml: the cell's extraction), with the load that
the core puts on its tap: the buffer's first stage (0.3/0.13 um PMOS, 0.15/0.13 um NMOS, as in
gadring_buf), the drawn route to it (1.6 fF) and the buffer's own input wiring (0.6 fF; the core's
and the buffer's extractions, typ). EN rises at 1 ns; the period is the mean over 10 cycles after 5
cycles of start-up. reltol 1e-4, steps of at most 20 ps. Prints f_t_mhz and power_uw (the supply's
mean power over those cycles). Row tring_frequency: f_T 80 to 200 MHz at typ, slow and fast. Planted
fault tring_via_shifted (Via1s of node n4 off their straps) must fail LVS.

### benches/zbias_op.sp

The ZTC ring's bias alone (signoff/gadring_zbias.toml: the cell's extraction) with EN high and no
ring on VBN, from the operating point: vbn_mv, and ibias_ua, the current that the supply gives (the
resistor's current, which the ZTC ring's feet mirror, and the EN inverter's leakage). Row
zbias_current: 5 to 10 uA.

### benches/zring_alone.sp

The ZTC ring on its own configuration (signoff/gadring_zring.toml, whose library holds the ZTC ring
alone, from its extracted layout): the bias and the buffer come in as their schematics.
gadring_zbias feeds VBN through 6 fF of estimated wire; the ring's tap goes through 0.7 fF (the
drawn route's 0.1 fF and the drawn buffer's own input wiring, 0.6 fF: extractions, typ) to
gadring_buf's schematic with a 20 fF counter clock load. The ring is enabled at 1 ns from its parked
state; f_Z over 20 cycles after the first 10. Prints f_z_mhz. Row zring_frequency_range: 28 to
118 MHz (at least what the bench points allow for, at most S = 3800).

### benches/buf_edge.sp

The buffer alone (signoff/gadring_buf.toml: the cell's extraction), driven by the ZTC ring's slow
edge, a 0-to-VDD ramp of 1.5 ns each way at 50 MHz (20 ns period, half high), into the counter's
clock pin (20 fF). slew_ns is the worse of OUT's 10-90 % rise and fall times, delay_ns the worse of
IN's 50 % to OUT's 50 % on either edge, both on the second period; power_uw is the supply's mean
power over that period; rise_ns and fall_ns are printed too. reltol 1e-4, steps of at most 5 ps. Row
buf_slew: at most 0.3 ns.

### benches/core_alone.sp

The drawn core on its own configuration (signoff/gadring_core.toml, whose library holds the core's
extracted layout: the four leaf cells with the core's routes, the rings' buffers among them); each
buffer's clock drives a 20 fF counter clock load. Both enables rise at 1 ns from the parked state;
f_T over 20 cycles after the first 22, f_Z over 20 cycles after the first 42, once the bias has
settled (about 1 us from idle at slow; doc/failures.md). Prints f_t_mhz and f_z_mhz. Rows
core_tring_frequency (80 to 200 MHz) and core_zring_frequency (28 to 118 MHz), the ranges of the
rings' own rows. Planted fault core_vbn_open (the Via1 of the core's VBN link left out) must fail
LVS.

## signoff/process.toml

The correlation study of the process register (doc/process.md), for `signoff sim
signoff/process.toml trim --corner C` only: the trim bench (benches/trim.tcl) at one-factor process
points at 1.2 V, 27 C (its trims there, then -20 and 105 C at 1.2 V), with the drawn core extracted
as in signoff/gadring.toml (make core first). The one-factor points are those that benches/fit.tcl
fits the process gain on; ss_wcs and ff_bcs are the rows' slow and fast devices and passives at
1.2 V, checks that are never fitted. It names no row, so it is never given to `signoff run`.

## Decks of the full configuration (signoff/gadring.toml)

Both simulate gadring_core extracted flat (doc/cells.md, gadring_core).

### benches/power.sp

gadring_analog converting continuously: both rings, the bias and both buffers run, as during a
conversion (en_t and en_z high, which continuous mode keeps); each counter clock pin is loaded with
20 fF. The ZTC ring and its bias start from their operating point with en_z high (the bias settled),
the temperature ring is enabled at 1 ns, and the mean supply current is taken over 20 whole ZTC-ring
periods after 8 periods of start-up. Prints power_uw. Row power: at most 200 uW at typ.

### benches/zring_core.sp

The ZTC ring in the drawn core at the corner's temperature and supply: its bias, the ring, their
routes and the ring's buffer as drawn, the temperature ring parked (EN_T low), each buffer's clock
loaded with 20 fF as the counters load it. The bias and the ring are enabled together at 1 ns from
idle, as a conversion enables them. Two successive windows of 20 ZTC-ring cycles after the first 42
(the bias settles within about 1 us from idle at slow): f_z_mhz from the second, settle_ppm their
difference (at most 100 for a settled point; printed, judged by no row). power_uw: the whole core's
supply over the second window (the ZTC ring, its bias and its buffer; the parked temperature ring
leaks); the split by block is benches/zring_point.sp's. Row zring_frequency: f_Z at typ within 5 %
of the 46.0 MHz that benches/fit.tcl fitted the constants on (43.7 to 48.3 MHz). The planted faults
replica_length_slip and bias_rppd_length must fail it.

## The ZTC ring's design decks (signoff/zring_decks.toml)

Run by `signoff sim signoff/zring_decks.toml DECK --corner C [--samples 10]` alone; no row judges
them. The leaf cells come from their own extractions, which leave out the wire between them: the
decks add 6 fF on VBN and 2 fF on each ring's tap, estimated (zring_point: the drawn route's 0.1 fF
on the tap). Their figures, with dates, are in the README (The drawn core: the ZTC ring against its
budgets) and doc/design_review.rst.

### benches/zring_point.sp

gadring_zbias and gadring_zring joined with 6 fF on VBN (estimated), the ring's tap through 0.1 fF
(the drawn route's wiring: the core's extraction less the cells') to gadring_buf, whose output
carries a 20 fF counter clock load. Separate supplies measure the bias, the ring and the buffer. The
bias is on from the operating point; the ring is enabled at 1 ns from its parked state. Two
successive windows of 20 ZTC-ring cycles after the first two: f_z_mhz from the second, settle_ppm
their difference (at most 100 for a settled point). kick_mv: the largest move of VBN after the ring
starts. Also prints power_zring_uw, power_zbias_uw and power_buf_uw.

### benches/zring_settle.sp

Start-up from idle. gadring_zbias and gadring_zring joined with 6 fF on VBN, the ring's tap through
2 fF of estimated wire to gadring_buf with a 20 fF counter clock load. Everything starts off (EN
low: VBN at VSS, the ring parked); EN rises at 1 ns for both, as en_z does. f_final_mhz is the mean
over the last 20 ZTC-ring cycles of a 3.2 us run (after 2.4 us). The period over 5 cycles is taken
after every 200 ns from 0.2 to 2.2 us; settle_us is the end of the last such window more than 0.1 %
off the final period (the budget is 2 us); dev_1us_ppm and dev_2us_ppm are the windows' differences
at 1 and 2 us. reltol 1e-4, steps of at most 40 ps.

### benches/zring_supply.sp

The ZTC ring's supply law against the temperature ring's, at -20, 27 and 105 C. gadring_zbias,
gadring_zring and gadring_tring joined with 6 fF on VBN, each ring's tap through 2 fF of estimated
wire to a gadring_buf whose output carries a 20 fF counter clock load. The bias is on from the
operating point; both rings are enabled at 1 ns (the ZTC ring from its parked state). At each
temperature (set in .control; the log's "Doing analysis at TEMP" lines show which ran) the supply is
set to 1.14 and 1.26 V by alter; d ln f / d VDD at 1.2 V is the central difference of both rings'
frequencies (f_Z over 20 ZTC-ring cycles after 22, f_T over 60 temperature-ring cycles after 20).
Prints both laws at each temperature (lz_*, lt_*), their ratio r = (d ln f_Z / d VDD) / (d ln f_T /
d VDD) (r_*), and track_cold_pct and track_hot_pct: r at -20 and 105 C against r at 27 C, in per
cent. reltol 1e-4, steps of at most 40 ps.

### benches/zring_temp.sp

f_Z against temperature at 1.2 V, the trim bench's supply, at the corner's process (the corner sets
the process alone). gadring_zbias and gadring_zring joined with 6 fF on VBN, the ring's tap through
2 fF of estimated wire to gadring_buf, whose output carries a 20 fF counter clock load. Separate
supplies measure the bias, the ring and the buffer. The bias is on from the operating point; the
ring is enabled at 1 ns from its parked state (as it waits behind EN), so each point starts settled
except for the ring's own start. At -20, 27 and 105 C (set in .control; the log's "Doing analysis at
TEMP" lines show which ran): two successive windows of 20 ZTC-ring cycles after the first two, f_Z
from the second window. Prints f_z_m20_mhz, f_z_27_mhz, f_z_105_mhz; the chords from 27 C in ppm/C
(chord_hot_ppm, chord_cold_ppm); slope_ppm, the best-line slope through the three points;
settle_ppm, the largest difference between the windows; kick_mv, the ring's start kick on VBN; and
power_zring_uw and power_zbias_uw at 27 C. reltol 1e-4, steps of at most 40 ps.

## The co-simulated conversion

### benches/conversion.sp

One conversion from idle: gadring_ctrl in Icarus (XSPICE d_cosim) against the transistor
gadring_analog. benches/bench.tcl runs a copy in a folder of its own with the run's values on its
.param lines (cv_temp and cv_vdd: temperature in C and supply in V; ripple 1: 60 mV peak-to-peak
square ripple at 17 MHz with 200 ps edges on the source, 0: a clean source; either way through
1 ohm), beside gadring_cosim.vvp (tb/gadring_cosim_top.sv with the run's trim pins). clk runs at
1 MHz, its first rising edge at 0.5 us; start rises 10 ns before edge 3 (the reset synchroniser has
released two edges before); valid comes at the falling edge after edge 3 + 19, and the run ends
0.3 us after that. The power-on reset is low across the first clk edge and released 0.2 us later.
Each counter clock pin carries 20 fF. The co-simulation's top prints the start and the result
(codes, reading); the deck echoes point_done at its end. The bench fails when ngspice stops early or
reports an error, when it ran at another temperature, when the conversion ends in timeout, or when a
start or exactly one result is not seen (benches/bench.tcl).

## Command benches

Each but crossings.tcl runs under signoff with the run's corner, temperature, supply and netlist,
prints "name = value" lines and its core_s (its own and its children's processor time), and exits 1
with "bench error: ..." on any failure of its points (a point that does not settle, a window past
14 us, a failed simulation: benches/bench.tcl).

### benches/conversion.tcl

Rows conversion_time (at most 20 us) and count_agreement (at most 1 LSB), at typ, slow and fast. One
full conversion from idle (benches/conversion.sp) at the run's corner, temperature and supply, with
the trim pins at their nominal values, run side by side with the bench points: the three production
trim points at 27 C, and one settled point at the conversion's own temperature and supply. The trims
derived from those points are then applied to the counted codes by the RTL correction itself; the
bench checks that the correction, given the nominal pins, reads what the co-simulation read, and
fails otherwise. Prints time_us (start's rise to valid's rise), code_n, code_s, reading_c (trimmed),
reading_nominal_c, the trims, the counts formed from frequencies at the same point (n_freq, s_freq)
and count_diff_lsb, the larger disagreement of counting and frequencies.

### benches/ripple.tcl

Row ripple_shift (at most 1.5 C, at typ and slow). The reading under supply ripple against a clean
supply, at the run's corner, temperature and supply. The rippled reading comes from one full
conversion (benches/conversion.sp with ripple 1: 60 mV peak-to-peak square ripple at 17 MHz, 200 ps
edges, through a 1 ohm source). The clean reading comes from a settled bench point at the same
temperature and supply: the conversion bench shows at every corner that a clean conversion counts
what the bench points give, within 1 LSB (count_agreement). The conversion runs with the trim pins
at their nominal values, side by side with the points; the trims derived from the points (at 27 C,
the production way) are then applied to both readings by the RTL correction itself. Prints shift_c =
|rippled - clean|, reading_clean_c, reading_ripple_c, the codes of both, time_ripple_us, and beside
the shift what one count of N and of S is worth in the reading at the clean point (n_count_c,
s_count_c).

### benches/resolution.tcl

Row resolution (at most 0.5 C/LSB, at slow, 105 C). Degrees per count LSB at the run's temperature:
the slope of the unfloored count N from 5 C below to 5 C above (review finding DR6: floored counts
1 C apart measure the floor's phase, not the slope) gives count_c_per_lsb = 1 / |dN/dT|. The
temperature output's own LSB is 2^-7 C (temp_lsb_c); c_per_lsb is the coarser of the two, since the
user sees whichever step is larger. Also prints count_slope_lsb_per_c and reading_step_c: how far
the RTL's reading moves for one count there, from the correction itself with trims derived in this
run. Fails when the count does not move with temperature.

### benches/model.tcl

Row model_agreement (at most 1 C, at typ). The real-number ring model (model/gadring_rings.sv)
against the transistors, on the reading, from -20 to 105 C; it runs at 27 C, 1.2 V alone and fails
elsewhere. Bench points of the whole gadring_analog on a grid of three temperatures (-20, 27, 105 C)
and three supplies (1.08, 1.2, 1.32 V) give f_T and f_Z; each ring's law

    ln f = A(dT) + B(dT) dV + C(dT) dV^2,  A, B, C quadratic in dT   (dT = T - 27 C, dV = V - 1.2 V)

is fitted to them: nine terms on nine points, so it passes through them. A law of six terms, with
one cross term dT dV, left residuals of 1348 and 1658 ppm and read up to 0.77 C off (`make model`,
2026-12-24; doc/failures.md). The model then runs with gadring_ctrl in Icarus
(tb/gadring_model_tb.sv, the fitted parameters in the run's gadring_model_fit.svh): conversions from
idle at the production trim points (27 C; 1.14, 1.2 and 1.26 V), whose counts give the model's trims
the production way, and at six temperatures at 1.2 V that are no fit point (-10, 5, 15, 45, 70,
90 C). The transistors' readings at those six temperatures come from bench points there, with trims
from transistor points at the same trim points. Both readings come from the RTL correction itself.
Prints max_diff_c (the largest |model - transistor| of the six), each temperature's two readings and
their difference, the fitted parameters, each ring's largest fit residual in ppm, both sets of trims
and window_us. Fails when the model run does not compile or finish, gives too few results, answers
for another point, or saturates a count.

### benches/curves.tcl

The datasheet's curves at the run's corner, one chip, no row (signoff/curves.toml; `make curves`
runs it at each corner and keeps its figures for `make datasheet`). Trims at 27 C as in production
(slope from 1.14 and 1.26 V, offset at 1.2 V), then reads the same chip at 1.2 V at each temperature
of TEMPS (-20, 0, 15, 27, 45, 70, 90, 105 C). Prints, for each temperature, f_t_mhz_T, f_z_mhz_T,
code_n_T, code_s_T, reading_T_c and error_T_c (reading less temperature), and window_us.

### benches/crossings.tcl

    tclsh benches/crossings.tcl [--jobs 3]

Each analog block's shortest bench where process, supply and temperature cross the corners' usual
pairings, run once outside signoff (not in CI). The shortest bench of the rings, their bias and the
buffers is one settled bench point of the whole gadring_analog (benches/bench.tcl, gb::measure),
with the drawn cells extracted as in benches/fit.tcl: both rings must start from idle or from their
operating point, settle within the two-window proof, and drive full-swing clocks through the
buffers. Crossings: slow and cold (ss devices with res and cap wcs, 1.05 V, -20 C); fast and hot at
low supply (ff with res and cap bcs, 1.08 V, 105 C); and passives against transistors (tt devices
with rppd and cap_cmim at wcs, then at bcs; 1.2 V, 27 C). Each prints f_T, f_Z, N, S, the window,
the proof's disagreement, the start used and the supply power during the ZTC-ring windows, and a
point that fails prints FAILED and why. The results are recorded in doc/crossings.md, with the
command and its date.

## Layout scripts

### layout/core.tcl

The drawn cells: gadring_tring, gadring_zbias, gadring_zring and gadring_buf, each its own cell, and
gadring_core, which places and wires them (doc/cells.md says how each is drawn). Drawn from the
kit's Magic device generators, placed and wired by hand. Run in an empty folder:

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc core.tcl

(`make core` does so in build/core). It writes each cell's .mag, and its devices', in that folder,
and devices.txt (doc/cells.md, gadring_core); layout/gds.tcl then writes build/gds/CELL.gds from
them, one Magic a cell. Lengths are um. Devices keep the sizes of spice/CELL.spice; every size is a
variable at the top of the file. `make core` fails, with the end of magic.log, when Magic does.

### layout/gds.tcl

build/gds/$CELL.gds from $CELL.mag in the current folder (build/core), in a Magic of its own: a
second `gds write` in one session wrote the rppd's pSD as a frame round its body (doc/failures.md).
Exits 1 when there is no $CELL.mag.

### layout/rules.tcl

    tclsh layout/rules.tcl CELL.mag [CELL.mag ...]

Two of the kit's layout rules, measured on Magic layouts (.mag, flattened through their "use" lines;
subcells are read from the parent's folder). Written for the drawn Gadring core; the kit's own decks
stay the sign-off (signoff run), this is a second look at two rules that matter here (`make rules`;
its known-answer tests: `make rule-tests`).

- LU.b: every point of N+ diffusion outside an N-well lies within 20 um of a substrate tie
  (contacted p+ substrate diffusion outside an N-well). Points are taken on a 0.25 um grid over each
  N+ rectangle, its edges included, so a distance is read within 0.18 um.
- Wide-line spacing, between two separate shapes of one metal where one is a wide line, over a
  parallel run (the overlap of the two shapes' sides that face each other): Metal1 wider than
  0.3 um, run above 1 um: 0.22 um (M1.e); Metal2 to Metal5 wider than 0.39 um, run above 1 um:
  0.24 um (Mn.e); Metal1 to Metal5 wider than 10 um, run above 10 um: 0.6 um (M1.f, Mn.f); TopMetal2
  wider than 5 um, run above 50 um: 5 um (TM2.bR). A line's width is taken on the layer's maximal
  horizontal and vertical strips (Magic's own tiling of a merged shape); a notch inside one shape is
  not judged here.

Prints its findings; exits 0 when both rules hold, 1 on a violation, 2 when a layout is missing,
unreadable, or holds nothing that these rules can judge.

### layout/plot.tcl

    tclsh layout/plot.tcl OUT.png WIDTH_PX CELL.mag [CELL.mag ...]

A picture of drawn cells (`make layout-png`: doc/core_layout.png): each .mag flattened
(layout/rules.tcl's reader), its layers painted bottom up in translucent colours, the cells stacked
top to bottom on one scale, written as a PNG through ImageMagick (Debian package imagemagick:
magick). Prints the picture's size and scale; fails when a cell holds no shapes or magick cannot
write the file.

## Flow scripts

### flow/run.tcl

gadring_ctrl through the kit's stock OpenROAD flow (flow/config.mk, into build/flow), then judged at
the slow and fast corners. Run from the project's root: `tclsh flow/run.tcl` (`make flow`, and the
flow bench of signoff/gadring.toml; FLOW_CORES threads, 4 unless set). Prints "name = value" lines:
each corner's setup and hold slack, cells, cell and die area, antenna nets, setup_ns and hold_ns
(the worse of the corners), drc_violations (the larger of the detailed router's last count and its
report's entries), failures, minutes and core_s. Exits non-zero when a step fails or a figure cannot
be read. Rows flow_setup, flow_hold, flow_drc, flow_antenna and logic_area.

### flow/report.tcl

The routed gadring_ctrl judged one corner at a time, as sign-off does: extracted parasitics
(6_final.spef), propagated clocks, the flow's SDC with its 5 % derate. flow/run.tcl runs it in
OpenROAD with FLOW_RESULTS, FLOW_CORNER and FLOW_LIB set; it prints the worst setup and hold slack
in ns, and at the slow corner the cells (fillers aside), their area, the die's area and the count of
antenna nets.

### flow/make_tracks.tcl and flow/fastroute.tcl

Read by the flow through flow/config.mk (MAKE_TRACKS, FASTROUTE_TCL): the routing tracks, Metal1 to
Metal5 at 0.48 um in x and 0.42 um in y, TopMetal1 at 2.28 um and TopMetal2 at 4.0 um; global
routing on MIN_ROUTING_LAYER to MAX_ROUTING_LAYER with a layer adjustment of 0.3.

## datasheet/collect.tcl and datasheet/make.tcl

`tclsh datasheet/collect.tcl run ROOT` (make run-data RUN=ROOT) copies the figures that the
datasheet uses out of a full run's folders, ROOT being a clone where `bash .ci/run` finished, into
doc/data/, each file headed by the run that made it: run_values.csv and run_table.tsv (the
values.csv and table.md of build/signoff/gadring/spec and build/signoff/gadring_flow/spec, one
header each), run_supply.csv (the supply bench's readings and supply codes at its seven supplies,
one run per corner and temperature), run_supply_fit.csv (its slope, span, change, bow and
one-count step per run) and run_flow.csv (the flow bench's figures). `tclsh datasheet/collect.tcl
curves` (make curves) takes the curves bench at typ, slow and fast into curves.csv. Run from the
project's root; a missing folder, log or figure stops it with an error.

`tclsh datasheet/make.tcl` (make datasheet) writes doc/datasheet.md from datasheet/datasheet.md.in,
the figures in doc/data/ and the limits of signoff/gadring.limits.toml, signoff/gadring.toml and
signoff/gadring_flow.toml, and the plots doc/datasheet_*.png through gnuplot (datasheet/*.gp);
with DATASHEET_OUT set it writes them there instead (make datasheet-check, which compares the
result with doc/datasheet.md). A missing file, figure or row stops it with an error.

## Tests of the benches' code

### tests/bench_dry_run.tcl

Dry runs of the command benches' scripts: each of trim, supply, resolution, curves, model and
gradient runs whole, with gb::measure answering from a synthetic ring law in place of ngspice (no
transistor is simulated; the RTL correction and the ring model still run in Icarus). The points
that gb::measure_each takes at once go through the same law: its children are this script again
(`--point`), so the launching, the collecting and the order of the points are run too. The gradient
bench reads the leaf cells' schematics as its netlist and a device table made up here (each MOS of
gadring_core's instances on a grid), so its table checks and netlist copies run too. It catches a
script that stops or prints a figure that is not a number before a full run spends minutes of
simulation on it; the figures themselves are not judged. The conversion and ripple benches
co-simulate and are left out. Prints a line a bench and "N passed, M failed"; exits non-zero on any
failure (`tclsh tests/bench_dry_run.tcl`).

### tests/bench_code.tcl

Known-answer tests of the benches' own measurement code (benches/bench.tcl), `tclsh
tests/bench_code.tcl`: counts from known periods, trims from known counts, the worst picked from
unequal values in both orders, and logs that are missing, garbled, cut short, at the wrong
temperature or unsettled, which must fail. The trim and count answers must also be sharp enough that
a factor of 2 or a swapped sign in the code under test fails them: each such variant is run against
the same answers and must be caught. Inputs are in tests/cases/bench/ and tests/cases/gradient/ (the
gradient bench's device table and netlist copies). Prints a line a test and "N passed, M failed";
exits non-zero on any failure.

### tests/run_rule_tests.tcl

Known-answer tests of layout/rules.tcl on the small layouts in tests/cases/ (Magic lambda, 10 nm),
`make rule-tests`. Each case: layout, expected exit code (0 pass, 1 violation, 2 missing or
unreadable), and a pattern that the output must hold. Exits non-zero when any answer is wrong.

## The logic benches

### tb/gadring_ctrl_tb.sv

Logic bench of gadring_ctrl with behavioural rings (clock generators with set half periods that can
be stopped or stuck), and a check of the correction engine (the process gain and the reading)
against a plain integer reference, with the project's constants and five more sets. Expected counts:
N = t_clk edges (both) in W_Z z_clk cycles, 2 W_Z t_z / t_t, within 2; S = z_clk edges (both) in the
16 clk supply gate, 16 us / (t_z / 2), within 1. Prints one line per case (PASS/FAIL and why), then
"failures = M", then "N passed, M failed".

### tb/gadring_model_logic_tb.sv

Logic bench of gadring_ctrl driven by the real-number ring model at its typical defaults. Reset test:
every output is sampled at every clk edge, from reset through two conversions, a reset
mid-conversion and the conversion after it; any x or z fails. Readings: conversions from idle at
-20, 27, 60 and 105 C, 1.2 V, with the trim pins at their nominal (typical) values, must read the
model's own temperature within the 4 C of error_typ. Prints one line per case (PASS/FAIL and why),
then "failures = M", then "N passed, M failed".

### tb/gadring_model_tb.sv

The model bench's harness: gadring_ctrl against the real-number ring model, one conversion from idle
for each line of model_in.txt ("temp_c vdd trim_offset trim_slope trim_code_s trim_curv trim_sup_a
trim_sup_b"). benches/model.tcl writes that file and gadring_model_fit.svh (the ring model with its
fitted parameters) in its run folder, compiles this with both and reads the "model_result" lines.
