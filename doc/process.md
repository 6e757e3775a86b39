# The process register: correlation study and the law of the process gain

After the trim at 27 C the fixed map T = 27 C + G x + H x^2 (G and H fitted at typical) reads slow
and fast too far from 27 C: +9.77 C at 105 C at slow and -11.24 C at fast (trim bench, 1.2 V,
without the process gain). The temperature ring's own process slope is small; the ZTC ring's
temperature coefficient moves with process, and the supply term k S multiplies that drift. The
rings also sense process: the production conversion at 27 C, 1.2 V stores its supply code S27 in
the process register (pin trim_code_s), and with the other two pins it gives the tring count N27
there. This study finds what gain each process point needs and which code of the register
predicts it.

## What was run

- `signoff sim signoff/process.toml trim --corner C --samples 0`, for C = tt, ss, ff,
  tt_passives_wcs, tt_passives_bcs (the one-factor points: tt, ss and ff devices with typical
  rppd and cap_cmim, and tt devices with rppd and cap_cmim at wcs and at bcs), and ss_wcs and
  ff_bcs (the rows' slow and fast devices and passives, at 1.2 V: checks, never fitted), with the
  trim bench of commit 12f5fda, 2026-12-25, on the extracted rings and bias and the buffer's
  schematic. Each run derives its trims at 27 C the production way, then reads the same chip at
  -20 and 105 C at 1.2 V; it prints f_T, f_Z, N and S at each temperature, the three pins, the
  process codes, the gain that the RTL gives and the gain that the chip needs. Each run took 3.4 to
  3.9 min of one core (seven at once).
- `tclsh benches/fit.tcl --jobs 7` on commit 12f5fda, 2026-12-25 (5 min 21 s, 26.3 core-minutes):
  the same one-factor points simulated by the generator of rtl/gadring_params.svh, which fits the
  law's constants on them alone and prints the candidate laws below. Its typical points fitted G
  and H (-20, 0, 27, 50, 80 and 105 C at 1.2 V) before, as always.

The gain that a point needs is the g for which 27 + G (g x) + H (g x)^2 reads its -20 and 105 C
points best (least squares over the two), with x = (C27 - D) / N from unfloored counts and the
production trims; G and H are typical's. A gain of 1 is what the map gives without the register.

## The points

f_T and f_Z in MHz at 1.2 V; N and S as the counters count them (trim bench):

| Point | f_T -20 / 27 / 105 C | f_Z -20 / 27 / 105 C | N -20 / 27 / 105 C | S -20 / 27 / 105 C |
|---|---|---|---|---|
| tt | 138.18 / 120.74 / 98.76 | 45.863 / 46.018 / 45.994 | 2591 / 2256 / 1846 | 1467 / 1472 / 1471 |
| ss | 125.12 / 109.28 / 89.56 | 42.329 / 42.769 / 43.229 | 2542 / 2197 / 1781 | 1354 / 1368 / 1383 |
| ff | 151.38 / 132.21 / 107.87 | 48.989 / 48.861 / 48.358 | 2657 / 2327 / 1918 | 1567 / 1563 / 1547 |
| tt, passives wcs | 138.19 / 120.74 / 98.76 | 39.582 / 39.750 / 39.797 | 3002 / 2612 / 2134 | 1266 / 1271 / 1273 |
| tt, passives bcs | 138.19 / 120.74 / 98.76 | 53.800 / 53.932 / 53.800 | 2208 / 1925 / 1578 | 1721 / 1725 / 1721 |
| ss, wcs (slow, check) | 125.12 / 109.28 / 89.56 | 36.609 / 37.016 / 37.472 | 2939 / 2538 / 2055 | 1171 / 1184 / 1199 |
| ff, bcs (fast, check) | 151.38 / 132.21 / 107.87 | 57.579 / 57.369 / 56.658 | 2261 / 1981 / 1637 | 1842 / 1835 / 1813 |

The temperature ring sees the MOS corner alone (f_T is the same at tt with either passives), and
its span from -20 to 105 C is nearly the same at every point. The ZTC ring's drift from -20 to
105 C is +2.1 % at ss and -1.3 % at ff with typical passives, +0.5 % and 0.0 % with the passives
moved: the MOS corner carries most of the need, the passives a little.

## Candidate process codes

- p_t = N27 S27 / (N_NOM S_NOM) - 1. N27 S27 goes as f_T at the trim (f_Z cancels): the MOS corner
  alone. -9.5 % at ss, +9.5 % at ff, 0.0 % at the passive points.
- p_z = S27 / S_NOM - 1: f_Z at the trim, which mixes the MOS corner (-7.1 % at ss, +6.1 % at ff)
  with rppd and cap_cmim (-13.7 % at wcs, +17.1 % at bcs). Alone it cannot tell a slow device from
  a high resistor, which need very different gains.

Each point's codes (from its own production pins), the gain it needs, the gain that the RTL gives
with the committed constants (process_gain, from the RTL itself, then rtl/gadring_proc.sv), and the error after
trim at -20 and 105 C with and without the gain:

| Point | p_t | p_z | gain needed | gain given | residual | error -20 / 105 C, with | without |
|---|---|---|---|---|---|---|---|
| tt | +0.0002 | -0.0007 | 1.0028 | 0.9999 | -0.29 % | +0.04 / -0.35 C | +0.03 / -0.34 C |
| ss | -0.0948 | -0.0713 | 0.9116 | 0.9113 | -0.03 % | +0.87 / +0.59 C | -3.64 / +8.20 C |
| ff | +0.0955 | +0.0611 | 1.1298 | 1.1293 | -0.04 % | -1.23 / -0.84 C | +4.30 / -9.64 C |
| tt, passives wcs | -0.0001 | -0.1371 | 0.9822 | 0.9814 | -0.08 % | +0.39 / +0.06 C | -0.50 / +1.54 C |
| tt, passives bcs | +0.0001 | +0.1711 | 1.0233 | 1.0227 | -0.06 % | -0.18 / -0.15 C | +0.88 / -1.87 C |
| ss, wcs (slow, check) | -0.0949 | -0.1962 | 0.8961 | 0.8946 | -0.17 % | +1.06 / +0.55 C | -4.37 / +9.77 C |
| ff, bcs (fast, check) | +0.0949 | +0.2458 | 1.1558 | 1.1527 | -0.27 % | -1.50 / -1.09 C | +4.94 / -11.24 C |

tt's own need, 1.0028, is the typical map's residual at -20 and 105 C (G and H are fitted over six
temperatures): the law is not asked to remove it.

## The laws tried

Each fitted by least squares on the five one-factor points alone (benches/fit.tcl, run above); the
residual is the gain given against the gain needed:

| Law | Coefficients | Largest residual | tt, ss, ff, passives wcs, bcs |
|---|---|---|---|
| 1 + a p_t | 1.148 | 2.26 % | -0.26, -2.23, -1.78, +1.81, -2.26 % |
| 1 + a p_z | 0.363 | 9.52 % | -0.30, +6.86, -9.52, -3.25, +3.80 % |
| 1 + a p_t + b p_t^2 | 1.146, 2.239 | 2.26 % | -0.26, 0.00, 0.00, +1.81, -2.26 % |
| 1 + a p_t + b p_z | 1.058, 0.128 | 2.31 % | -0.27, -2.31, -1.85, +0.02, -0.12 % |
| 1 / (1 + c p_t + d p_z) | -1.024, -0.130 | 1.03 % | -0.27, -0.84, -1.03, +0.03, -0.04 % |
| 1 + a p_t + b p_t^2 + c p_z (chosen) | 1.053, 2.318, 0.133 | 0.27 % | -0.27, 0.00, 0.00, -0.05, -0.04 % |

ss and ff need -8.8 % and +13.0 %, a gain curved in p_t: any law linear in p_t misses both by about
2 %, and the inverse law, which curves the right way, still leaves 1 %. The chosen law, quadratic in
p_t with a linear p_z term for the passives, leaves at most 0.27 % at the points it was fitted on (tt
alone, whose need is the map's own residual; the others within 0.05 %), against the budget of 1 %,
and 0.17 % and 0.27 % at the rows' slow and fast corners, which it was never fitted on (budget
2 %).

## The law in the logic

    gain = 1 + A_T p_t + A_TT p_t^2 + A_Z p_z     A_T = 1.0527, A_TT = 2.3177, A_Z = 0.1329
    T    = 27 C + G (gain x) + H (gain x)^2

The constants (A_T_Q 4312, A_TT_Q 9493 and A_Z_Q 545 in LSB 2^-12, and N_NOM 2254, typical's N27
S27 / S_NOM) are written into rtl/gadring_params.svh by benches/fit.tcl. rtl/gadring_engine.sv
(then rtl/gadring_proc.sv) computes the gain from the three pins alone while the rings count; a
trim_code_s under S's floor (an unfused die) gives a gain of exactly 1. The reading's error after
trim at slow and fast (the trim bench's error_c, row error_corners) falls from +9.77 and -11.24 C
to +1.06 and -1.50 C; what is left at -20 C and 105 C has the same sign at each corner, a
curvature that no gain removes.

Since the supply term (doc/supply.md) the fit takes the gain's law with that term in place and the
map linear (T = 27 C + G m): A_T_Q 5119, A_TT_Q 13018 and A_Z_Q 624, that is
gain = 1 + 1.2498 p_t + 3.1782 p_t^2 + 0.1523 p_z (rtl/gadring_params.svh, benches/fit.tcl of
2026-12-26 on the one-factor points). The gain and error_corners at slow and fast are in the README's
results; the supply term reads the ZTC ring's own drift from 27 C as supply there (doc/supply.md).
