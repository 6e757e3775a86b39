# Crossings

Each analog block's shortest bench where process, supply and temperature cross the corners' usual
pairings, run once outside CI: `python3 benches/crossings.py --jobs 2`, 2026-12-24 (14 min 43 s of
wall time on a loaded machine, 8 min of CPU). The shortest bench of the rings, the bias and the
buffers is one settled bench point of the whole gadring_analog (benches/gadring_bench.py,
measure): both rings start (from idle or from their operating point), settle within the
two-window proof (1e-4) and drive full-swing clocks through the buffers, or the point fails.

Netlists of this run: gadring_tring and gadring_zbias extracted from their drawn layout,
gadring_zring (the latch ring) and gadring_buf as schematics with their estimated wire loads. The
ZTC ring was drawn after this run; its extracted layout runs slower than its schematic (see the
README's results), and the crossings were not run again on it.

| Crossing | Models | Supply, temperature | f_T | f_Z | N | S | Window | Proof | Start | Analog power |
|---|---|---|---|---|---|---|---|---|---|---|
| slow and cold | ss, rppd and cmim wcs | 1.05 V, -20 C | 100.19 MHz | 38.29 MHz | 2732 | 1225 | 13.63 us | 9.6 ppm | parked (op failed), 1300 ns | 26.4 uW |
| fast and hot at low supply | ff, rppd and cmim bcs | 1.08 V, 105 C | 96.19 MHz | 65.38 MHz | 1535 | 2092 | 7.98 us | 10.1 ppm | op, 600 ns | 66.0 uW |
| passives slow | tt, rppd and cmim wcs | 1.2 V, 27 C | 120.75 MHz | 46.38 MHz | 2718 | 1484 | 11.26 us | 3.5 ppm | op, 600 ns | 63.1 uW |
| passives fast | tt, rppd and cmim bcs | 1.2 V, 27 C | 120.75 MHz | 65.45 MHz | 1926 | 2094 | 7.98 us | 18.8 ppm | op, 600 ns | 77.4 uW |

N is the count in the window of W_Z = 522 ZTC-ring cycles (rtl/gadring_params.svh of the same
day); S the supply code (both z_clk edges in 16 us). Power is the analog supply's during the ZTC
ring's windows (rings, bias and buffers).

What the run shows:

- Every block starts and settles at each crossing; no block stops working, so no crossing became
  a row of its own.
- The window stays inside the 14 us budget at the slowest crossing (13.63 us: W_Z is fitted on
  ss, 1.05 V), and the fast crossings leave it at 8 us.
- The passives move f_Z by -15 % and +20 % against typical (54.4 MHz at the fit's 27 C point):
  f_Z follows rppd and cap_cmim, as the ramp law T = C VDD / I with I = (VDD - VBN) / R says.
  N falls to 1535 at ff, 1.08 V, 105 C and to 1926 with fast passives, under the architecture's
  design target of 2000 for N everywhere in range (a target, not a limit: the limit is the 12-bit
  4095). The count's slope there is still about N x 0.29 %/C = 4.4 LSB/C (0.23 C/LSB), inside the
  0.5 C/LSB of the resolution row, which the specification sets at slow, 105 C.
- S stays between 1225 and 2094, inside its 500 to 3800 target.
