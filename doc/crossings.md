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
