# error_corners: three recorded attempts

Row: error_corners, trim.error_c within -6 to 6 C at slow and fast (each run reads -20, 27 and
105 C at 1.2 V after its trims at 27 C). G and H are fixed from typical, so what moves the reading
at slow and fast is the difference between the two rings' temperature laws there and at typical.
The temperature ring's own part is small (its period change x at 105 C is 0.2225 at typ, 0.2202
at slow and 0.2257 at fast, the extracted cell's runs by benches/fit.py); the ZTC ring's chords
from 27 C carry the rest: a chord that differs from typical's by d ppm/C shifts the reading at
105 C by about d x 78 C / (x per C, about 2850 ppm/C) times 1 + |k_eff| S / N (about 2). The
architecture's budget asks for slow and fast chords within 15 ppm/C of typical's.

Every ZTC-ring figure below is printed by the committed deck benches/zring_temp.sp (f_Z at -20,
27 and 105 C at 1.2 V, the corner's process, 20-cycle windows after the first two), run on
2026-12-24 with `signoff sim` on a configuration like signoff/zring_decks.toml, schematics.
Chords in ppm/C (27 to 105 C, 27 to -20 C).

## Starting point: the first cut

Four starved inverter stages: f_Z's best-line slopes +227 ppm/C at slow and -157 ppm/C at fast
(1.2 V, first cut's block runs), typical near zero; the trim bench read slow +8.4 / -5.2 C and fast
-10.3 / +5.2 C (full signoff run of 2026-12-23).

## Attempt 1: two starved ramp stages closed through a latch (the committed ring)

Changed: the four starved stages became two cap_cmim ramps (one falling from VDD with an NMOS foot,
one rising from VSS with a PMOS head), each read by an inverter whose switching point cancels
between them, closed through a NOR latch; the starving currents are steered, never switched off.
The non-ramp share of the period (the reading inverter's overdrive past VM and the latch) falls
from 13 to 32 % on the first cut to about 7 %.

| corner | f_Z at 27 C | chord hot | chord cold | hot against typ | cold against typ |
|---|---|---|---|---|---|
| typ | 54.89 MHz | +5.7 | +59.1 | | |
| slow | 43.96 MHz | +127.2 | +180.8 | +121.5 | +121.7 |
| fast | 69.11 MHz | -107.9 | -54.7 | -113.6 | -113.8 |

The bias current alone (printed beside, ib) moves +0.56 % from -20 to 105 C at slow (+45 ppm/C)
and -0.45 % at fast (-36 ppm/C), against +0.04 % at typ: about 40 % of the corner spread sits in
the replica's distance from its ZTC density, which moves with process (Vth and rppd's sheet
resistance), the rest in the ring. Mismatch, 10 seeds at typ: slope sigma 12.3 ppm/C (first cut
19), f_Z sigma 0.79 %.

## Attempt 2: cascoded feet and four times the matched gate area

Changed: the feet and the NMOS of the PMOS chain cascoded with their drains held at VBN, so their
current copies the replica's without its drain-voltage dependence; replica, feet and mirror at
24/20 um (480 um2 each) for the slope's mismatch; ramp caps 7.5 x 7.5 um.

| corner | f_Z at 27 C | chord hot | chord cold | hot against typ | cold against typ |
|---|---|---|---|---|---|
| typ | 57.02 MHz | -41.1 | +32.6 | | |
| slow | 46.68 MHz | +65.6 | +133.5 | +106.7 | +100.9 |
| fast | 70.17 MHz | -143.8 | -60.1 | -102.7 | -92.7 |

The spread fell by about 12 % only, and the ring's supply law fell from 0.43 to 0.32 /V at typ
(zring_supply deck), which makes k_eff larger and one S count worth more (P1); the replica's new
size would also have meant redrawing gadring_zbias. Not kept.

## Attempt 3: reading inverters and latch twice as fast

Changed (on attempt 1): the reading inverters, the NOR latch, its NAND and the inverter ob all at
twice the width, to halve the gate delays in the period.

| corner | f_Z at 27 C | chord hot | chord cold | hot against typ | cold against typ |
|---|---|---|---|---|---|
| typ | 52.21 MHz | +0.4 | +52.5 | | |
| slow | 42.14 MHz | +115.8 | +168.6 | +115.4 | +116.1 |
| fast | 65.18 MHz | -109.3 | -54.8 | -109.7 | -107.3 |

Half the gate delay moved the spread by about 5 %: the gates are not where it sits. Not kept.

## Analysis

The spread is a slope offset of about +115 ppm/C at slow and -110 ppm/C at fast, the same on both
chords, so it is a process-dependent temperature coefficient, not curvature. Two parts are named
by the runs: the bias current's (about 40 %, the replica's distance from its ZTC density moves
with Vth and rppd's corner) and the ring's non-ramp share (the reading inverter's overdrive past
its switching point on the ramp, which is threshold-like: its temperature law turns sign between
ss and ff, as the temperature ring's own does). Neither gate speed nor cascodes reach it. Levers
left for a later design: a bias whose current does not pass through a Vgs (which needs a feedback
amplifier, excluded by the architecture's no-amplifier principle), a reading stage whose overdrive
is removed from the period (a charge-balanced ramp, not a reset to the rail), or a process-dependent
correction term, which the architecture excludes while S is the only process signal.

Trim bench with attempt 1, the committed ring: RESULT_ERROR_CORNERS
