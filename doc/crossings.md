# Crossings

Each analog block's shortest bench where process, supply and temperature cross the corners' usual
pairings, run once outside CI: `tclsh benches/crossings.tcl --jobs 2`, 2026-12-25 (5 min 22 s of
wall time on a loaded machine, 7 min of CPU). The shortest bench of the rings, the bias and the
buffers is one settled bench point of the whole gadring_analog (benches/point.sp through
benches/bench.tcl, gb::measure): both rings start (from idle or from their operating point),
settle within the two-window proof (1e-4) and drive full-swing clocks through the buffers, or the
point fails.

Netlists of this run: gadring_tring, gadring_zbias and gadring_zring extracted from their drawn
layout (build/extracted, as the signoff benches simulate them), gadring_buf as a schematic with its
estimated wire loads.

| Crossing | Models | Supply, temperature | f_T | f_Z | N | S | Window | Proof | Start | Analog power |
|---|---|---|---|---|---|---|---|---|---|---|
| slow and cold | ss, rppd and cmim wcs | 1.05 V, -20 C | 100.19 MHz | 31.56 MHz | 2729 | 1009 | 13.62 us | 3.9 ppm | op, 300 ns | 35.5 uW |
| fast and hot at low supply | ff, rppd and cmim bcs | 1.08 V, 105 C | 96.18 MHz | 54.36 MHz | 1521 | 1739 | 7.91 us | 25.8 ppm | op, 300 ns | 70.1 uW |
| passives slow | tt, rppd and cmim wcs | 1.2 V, 27 C | 120.74 MHz | 39.75 MHz | 2612 | 1271 | 10.82 us | 14.9 ppm | op, 300 ns | 65.0 uW |
| passives fast | tt, rppd and cmim bcs | 1.2 V, 27 C | 120.74 MHz | 53.93 MHz | 1925 | 1725 | 7.97 us | 16.6 ppm | op, 300 ns | 80.6 uW |

N is the count in the window of W_Z = 430 ZTC-ring cycles (rtl/gadring_params.svh); S the supply
code (both z_clk edges in 16 us). Power is the analog supply's during the ZTC ring's windows (rings,
bias and buffers).

What the run shows:

- Every block starts and settles at each crossing, each from its operating point; no block stops
  working, so no crossing became a row of its own.
- The window stays inside the 14 us budget at the slowest crossing (13.62 us: W_Z is fitted on
  ss, 1.05 V), and the fast crossings leave it at 8 us.
- The passives move f_Z by -14 % and +17 % against typical (46.02 MHz at 27 C, 1.2 V): f_Z follows
  rppd and cap_cmim, as the ramp law T = C VDD / I with I = (VDD - VBN) / R says. N falls to 1521
  at ff, 1.08 V, 105 C and to 1925 with fast passives, under the architecture's design target of
  2000 for N everywhere in range (a target, not a limit: the limit is the 12-bit 4095). The count's
  slope there is still about N x 0.29 %/C = 4.4 LSB/C (0.23 C/LSB), inside the 0.5 C/LSB of the
  resolution row, which the specification sets at slow, 105 C.
- S stays between 1009 and 1739, inside its 500 to 3800 target.

The run before this one (`python3 benches/crossings.py --jobs 2`, 2026-12-24) simulated the ZTC ring
from its schematic, before it was drawn (f_Z 38.29 and 65.38 MHz at the two process crossings).

## The rings' crossing, f_T = 2 f_Z

The temperature ring and the ZTC ring run from one substrate and one rail. Where f_T = 2 f_Z, that
is N = 4 W_Z = 1716 (f_T / f_Z = N / (2 W_Z), W_Z = 429 in rtl/gadring_params.svh), the temperature
ring's edges could pull the ZTC ring, as they did on the flat core before its links were shielded
(doc/failures.md). The design review's finding R22 asks whether they do. Each sweep below is the
conversion bench (benches/conversion.tcl) in 1 C steps across the crossing: one co-simulated
conversion a temperature (gadring_ctrl in Icarus against gadring_analog, the drawn core extracted
flat), beside the three trim points at 27 C and one settled bench point at the conversion's own
temperature and supply, whose frequencies give n_freq and s_freq.

Where the rings cross:

- Typical, 1.2 V: 91.6 C. The datasheet's curves (doc/data/curves.csv, `make curves` on commit
  7c870ca) give f_T / f_Z = 2.008 at 90 C and 1.938 at 105 C: 91.7 C between the two, 91.6 C on a
  cubic through all eight temperatures.
- Fast (ff, rppd and cap_cmim bcs), 1.32 V: 70.4 C. The curves are made at 1.2 V at every corner,
  and there fast crosses at 43.7 C (2.089 at 27 C, 1.993 at 45 C); they say nothing of 1.32 V. Three
  bench points at fast and 1.32 V (gb::measure through fit::setup and fit::points of
  benches/fit.tcl, as benches/crossings.tcl runs its points, called from a few lines of Tcl outside
  the project; a clean clone of commit 5752ab4, 2026-12-26; 44 C alone, then 66 and 72 C side by
  side: 2 min 13 s of wall time, 3.3 core-minutes) give:

| Temperature | f_T | f_Z | f_T / f_Z | N from frequencies | Proof |
|---|---|---|---|---|---|
| 44 C | 126.560 MHz | 59.3312 MHz | 2.1331 | 1830.2 | 10.9 ppm |
| 66 C | 119.201 MHz | 58.9756 MHz | 2.0212 | 1734.2 | 31.6 ppm |
| 72 C | 117.315 MHz | 58.8758 MHz | 1.9926 | 1709.6 | 32.6 ppm |

At 1.32 V f_T is 11.2 % above its value at 1.2 V and f_Z 3.9 % (44 C against the curves' 45 C), so
the crossing moves up 27 C. Linear between 66 and 72 C, and on a parabola through all three, it
lies at 70.4 C; the fast sweep's own points at 70 and 71 C (2.0020 and 1.9973) put it there too.

### Typical, 1.2 V: the review's run on commit 5752ab4

`make sweep T="89 90 91 92 93 94" VDD=1.2` (signoff sim of the conversion bench at typ), the
review's run for finding R22 on commit 5752ab4: 11 min 21 s of wall time, 71 core-minutes. Its
figures as the review gives them; that run is not made again here, and its code_n, n_freq, code_s,
s_freq and count_diff_lsb at each temperature are not recorded here.

| Temperature | Reading | Less temperature | N's fall from the row above | settle_ppm |
|---|---|---|---|---|
| 89 C | 89.156 C | +0.156 C | | 14 to 24 |
| 90 C | 90.125 C | +0.125 C | 4 | 14 to 24 |
| 91 C | 90.859 C | -0.141 C | 3 | 14 to 24 |
| 92 C | 91.844 C | -0.156 C | 4 | 42 |
| 93 C | 93.086 C | +0.086 C | 5 | 14 to 24 |
| 94 C | 94.070 C | +0.070 C | 4 | 14 to 24 |

Counted and frequency-derived N within 1 LSB at every temperature (the review). settle_ppm is what
the bench prints, the largest disagreement of its four bench points' two proof windows: 42 ppm at
92 C, 14 to 24 ppm at the other five (the review gives them as that range).

### Fast, 1.32 V: run of 2026-12-26 on commit 5752ab4

`signoff sim signoff/gadring.toml conversion --corner fast --samples 0 --at
temp=68,69,70,71,72,73 --out build/cross_fast -j 1`, in a clean clone of commit 5752ab4 after `make
core`, 2026-12-26: 1 h 28 min 58 s of wall time, 102.8 core-minutes by the benches' core_s lines
(1017.5, 998.2, 1010.0, 1033.0, 1053.5 and 1055.2 s; the whole command's user and system time 103.0
core-minutes). One temperature at a time (-j 1): a run holds two ngspice at once while its bench
points run beside its conversion. Other runs loaded the machine up to 10 on 8 cores meanwhile. Every
conversion took 19.51 us; the trims, from the same three points at 27 C in every run, were
trim_offset 112257, trim_slope 562 and trim_code_s 1832.

| Temperature | Reading | Less temperature | Reading of n_freq, s_freq | code_n | n_freq (unfloored) | code_s | s_freq (unfloored) | count_diff_lsb | settle_ppm | Point at the temperature: ZTC ring, temperature ring |
|---|---|---|---|---|---|---|---|---|---|---|
| 68 C | 63.648 C | -4.352 C | 63.648 C | 1725 | 1725 (1725.92) | 1886 | 1886 (1886.17) | 0 | 26.91 | 23.0, 25.7 ppm |
| 69 C | 64.695 C | -4.305 C | 64.289 C | 1721 | 1721 (1721.86) | 1886 | 1885 (1885.60) | 1 | 31.37 | 30.3, 31.4 ppm |
| 70 C | 65.078 C | -4.922 C | 65.336 C | 1718 | 1717 (1717.69) | 1885 | 1885 (1885.17) | 1 | 43.60 | 43.6, 0.4 ppm |
| 71 C | 65.719 C | -5.281 C | 65.992 C | 1714 | 1713 (1713.68) | 1884 | 1884 (1884.55) | 1 | 26.91 | 22.4, 2.2 ppm |
| 72 C | 66.789 C | -5.211 C | 67.055 C | 1710 | 1709 (1709.63) | 1884 | 1884 (1884.03) | 1 | 32.64 | 12.1, 32.6 ppm |
| 73 C | 68.117 C | -4.883 C | 67.695 C | 1705 | 1705 (1705.61) | 1884 | 1883 (1883.48) | 1 | 40.80 | 1.8, 40.8 ppm |

settle_ppm is what the bench prints (the largest of its four points; the trim points at 27 C give
18.2, 26.9 and 21.2 ppm in every run). The last column and the unfloored counts are the point at the
conversion's temperature alone, each ring's two proof windows, from that point's log in the run's
folder. The reading of n_freq and s_freq is the correction harness's (gb::readings of that commit:
rtl/gadring_engine.sv in Icarus) on those counts with the same trims, run afterwards on the sweep's
figures. With the nominal pins (typical's trims) the co-simulation reads 255.99 C, the saturated
top, at all six: the fast corner's counts against typical's trims; the bench checks that the
correction harness gives the same.

### What the sweeps show

- The readings follow the counts. Typical: 0.24 to 0.25 C a count of N at every step. Fast: 1.047 C
  for 4 counts of N (68 to 69 C), 1.070 C for 4 (71 to 72 C), 1.328 C for 5 (72 to 73 C), 0.26 to
  0.27 C a count; where S also falls one count (69 to 70 and 70 to 71 C) the step is about 0.41 C
  smaller (0.383 and 0.641 C). The correction harness gives one count of N 0.258 C (at 70 C, 1717
  against 1718) and one count of S 0.406 C (at 69 C, 1885 against 1886), and the five steps lie
  within 0.04 C of what those make of the counts' steps. The fast readings lie 4.3 to 5.3 C under
  the temperature: that is the supply of 1.32 V, the fast corner's supply span before the supply
  term (row supply_span_hot_cold, unmet then; the supply bench read 94.16 C at fast, 105 C, 1.32 V
  in the CI run of 7c870ca, and reads within 1.3 C of its 1.2 V reading since, doc/supply.md), and
  not pulling; their wander from one temperature to the next (up to 0.62 C) is the
  counts' quantisation, S's count above all. The readings come from the control logic of commit
  5752ab4 (its correction and constants); the counts are what show pulling.
- Counted and frequency-derived counts agree within 1 LSB across the crossing at both corners. At
  fast every counted code is its unfloored frequency-derived count rounded down or up (a count's
  own quantisation, the window's phase against the other ring) on both sides of 70.4 C:
  count_diff_lsb 0 or 1, against row count_agreement's 1.
- The frequency-derived N runs through the crossing without a step or a flat: 1725.92, 1721.86,
  1717.69, 1713.68, 1709.63 and 1705.61, 4.01 to 4.17 counts a degree. Rings locked at 2 : 1 would
  hold it at 1716.0; at 70 C f_T is 0.10 % above 2 f_Z and at 71 C 0.14 % below, and neither is
  locked. A pull that moves N by one count must move a ring by 1/1716, 580 ppm.
- The proof's disagreement is largest next to the crossing at both corners: 42 ppm at 92 C at
  typical (crossing 91.6 C), and the ZTC ring's 43.6 ppm at 70 C at fast (crossing 70.4 C), against
  1.8 to 30.3 ppm for that ring at the other five; the temperature ring's own windows reach 40.8 ppm
  at 73 C, away from it. The rings' beat there (f_T - 2 f_Z = 0.12 MHz at 70 C, a period of 8.6 us,
  long against a 0.34 us proof window) can set two windows apart by that much. It is under the
  proof's 100 ppm and under the 105 to 132 ppm of the e8f0dce samples that failed at 105 C before
  the links were shielded, and 44 ppm moves N by 0.08 count.

What was not run: the typical sweep is the review's, not run again here; no sweep at slow, whose
f_T / f_Z stays at 2.145 or more from -20 to 105 C at 1.2 V (the curves; at slow's own 1.08 V it
should lie higher still, f_T falling faster with the supply than f_Z as at fast, not simulated); no
mismatch sample; and each corner at one supply. From fast's 43.7 C at 1.2 V and 70.4 C at 1.32 V the
crossing moves some 22 C a 0.1 V, so across the rail's 1.08 to 1.32 V each corner crosses over a
band of some 50 C (an estimate from these two supplies; not simulated), of which each sweep tests
one supply. Steps of 1 C sample f_T / f_Z 0.23 % apart: a lock narrower than the 0.10 % by which the
70 C point misses the crossing would lie between the points.

## The rings' 3:1 crossing: f_T = 3 f_Z, cold and slow

The supply study of doc/supply.md (benches/fit.tcl --study, 2026-12-26) sampled the supply at seven
steps for the first time and found a second crossing, f_T = 3 f_Z, inside the range where the ZTC
ring runs slowest: at -20 C, with rppd and cap_cmim at wcs (f_Z about 37 to 40 MHz). Two of its
166 points failed the bench point's proof of settling twice (first window, and again with twice the
wait), the only two in the study:

| Point | f_T / f_Z | f_T, f_Z | The proof's windows (20 ZTC-ring cycles each) |
|---|---|---|---|
| tt, passives wcs, -20 C, 1.12 V | 2.9931 | 112.63, 37.63 MHz | 231 ppm apart, then 145 ppm |
| ss, passives wcs (the slow corner's devices), -20 C, 1.16 V | 2.9921 | 105.98, 35.42 MHz | 137 ppm apart after the second wait |

Next to them the disagreement falls away (ss_wcs at 1.12, 1.2 and 1.28 V: 48, 21 and 43 ppm; ratios
2.93, 3.06, 3.20). The beat of f_T against 3 f_Z there is 0.0079 f_Z, a period of 127 ZTC-ring
cycles (3.4 us), against 20-cycle windows of 0.56 us: successive windows sample different phases of
the pull. The same point measured with windows of whole beats (a scratch script running
gb::measure with the window set to 127 cycles, 2026-12-26) set them 1.0 ppm apart, and with 40
cycles 72 ppm apart; its mean f_Z moved 81 ppm between the two, 0.15 count of N. So the rings pull
each other near 3:1 as near 2:1, by a modulation of order 100 ppm that a conversion's window of
hundreds of cycles averages, and no lock appears (f_T / f_Z of the neighbouring points runs smoothly
through 3).

The slow corner's supply bench at -20 C now reads 1.16 V (seven supplies), where its point would
fail the proof. The bench point (benches/bench.tcl, gb::measure) therefore has a third attempt:
where the second is still unsettled and f_T / f_Z lies within 0.02 of a whole number m, it measures
two windows of whole beats of f_T against m f_Z (at least the usual 20 cycles; at most 400), with the
same 1e-4 proof. In `signoff sim signoff/gadring.toml supply --corner slow --at temp=-20`
(2026-12-26) that point took the third attempt, windows of 127 ZTC-ring cycles, and passed. The
crossing itself moves with the supply and the passives: at typical devices and passives the ratio
at -20 C, 1.2 V is 2.71, and 3:1 falls below -20 C.
