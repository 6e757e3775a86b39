# The reading across the supply when hot and cold: cause, candidates and the chosen correction

After the trim at 27 C the law before this study read the supply as heat away from 27 C: -78 C/V
at 105 C and +37 C/V at -20 C at typical, spans of 18.9 and 8.8 C from 1.08 to 1.32 V (design
review R19; rows supply_span_hot_cold and supply_span_27, stretch, at most 3 and 1 C). This page
holds the study that found the cause and chose the correction, and what the correction gives.

## What was run

- `tclsh benches/fit.tcl --jobs 6 --study`, 2026-12-26, on the drawn core extracted flat (as
  signoff/gadring.toml simulates it): 166 bench points (benches/point.sp through gb::measure) at the
  one-factor process points tt, ss and ff with typical rppd and cap_cmim, and tt with rppd and
  cap_cmim at wcs and at bcs (the points of doc/process.md), and at the rows' slow and fast devices
  and passives (ss_wcs, ff_bcs: checks, never fitted); at each, 27 C at 1.08 to 1.32 V in 40 mV
  steps and at the trim's 1.14 and 1.26 V, and -20 and 105 C at the seven supplies. That run stopped
  after 78 points on a point that failed its proof of settling (tt_passives_wcs, -20 C, 1.12 V: the
  rings' 3:1 crossing, doc/crossings.md); the 78 finished points were read from their logs (the
  bench's own parse and count procedures, in a script kept out of the tree) and the other 88
  simulated by `tclsh benches/fit.tcl --jobs 5 --study --reuse build/fit/points.txt` (24 min 12 s,
  97 core-minutes, with two other jobs on the machine). Every point's figures are in
  doc/data/supply_study.csv, which that command writes: f_T, f_Z, the unfloored counts N and S,
  VBN, the proof's disagreement, and the reading after the production trims by the law before this
  study and by the chosen law (both on unfloored counts).
- benches/zring_split.sp through `signoff sim signoff/process.toml zring_split --corner C --samples
  0`, 2026-12-26, at the same seven process points (about 11 min of one core each): the ZTC ring's
  supply law split into the bias's, the ramp's and the rest's.
- The candidates below were fitted and judged by the same command (fit::supply_study): each law's
  constants by least squares on the five one-factor points alone, the map's G and H on typical's
  -20 to 105 C at 1.2 V, and the process gain's law on the one-factor points' -20 and 105 C at 1.2 V,
  as benches/fit.tcl fits the design's; ss_wcs and ff_bcs were never fitted.

## The rings' supply laws

Least-squares slopes over the seven supplies (doc/data/supply_study.csv), 1/V: the temperature
ring's L_T = d ln f_T / d VDD, the ZTC ring's L_Z = d ln f_Z / d VDD, and their ratio; the reading's
sensitivity by the law before the study.

| Point | L_T -20 / 27 / 105 C | L_Z -20 / 27 / 105 C | L_Z / L_T | reading before, C/V -20 / 27 / 105 C |
|---|---|---|---|---|
| tt | 1.148 / 1.105 / 1.017 | 0.581 / 0.499 / 0.378 | 0.51 / 0.45 / 0.37 | +37.5 / -1.2 / -78.3 |
| ss | 1.311 / 1.261 / 1.155 | 0.798 / 0.676 / 0.512 | 0.61 / 0.54 / 0.44 | +34.1 / -1.9 / -71.0 |
| ff | 0.996 / 0.961 / 0.891 | 0.437 / 0.374 / 0.283 | 0.44 / 0.39 / 0.32 | +45.7 / -0.3 / -84.9 |
| tt, passives wcs | 1.148 / 1.105 / 1.017 | 0.561 / 0.480 / 0.361 | 0.49 / 0.43 / 0.36 | +38.7 / -1.6 / -80.0 |
| tt, passives bcs | 1.148 / 1.105 / 1.017 | 0.604 / 0.521 / 0.398 | 0.53 / 0.47 / 0.39 | +29.3 / -7.3 / -84.3 |
| ss, wcs (check) | 1.311 / 1.261 / 1.155 | 0.770 / 0.651 / 0.489 | 0.59 / 0.52 / 0.42 | +40.3 / -0.0 / -74.3 |
| ff, bcs (check) | 0.996 / 0.961 / 0.891 | 0.454 / 0.391 / 0.298 | 0.46 / 0.41 / 0.34 | +46.6 / -1.1 / -91.4 |

Both laws fall with temperature, the ZTC ring's by a third from -20 to 105 C, the temperature
ring's by an eighth; and both move with process: L_Z at 27 C is 0.65 at slow devices, 0.39 at fast.
The trim's k cancels N's supply law against S's at 27 C; away from it the ratio has moved. In x =
(C27 - D) / N the error has two parts (the reading is x times G): D's own (the fixed k against
the laws at the present temperature) and the divisor's (N carries its own supply law, L_T - L_Z,
about 0.6 /V, which multiplies x). Both are proportional to x, so the error is close to bilinear in
x and the supply, and its size per unit x follows 1 / L_Z27^2: measured as d x / d ln S over x, the
coefficient at 27 C's neighbourhood times L_Z27^2 is -0.16, -0.17, -0.17, -0.16, -0.16 at tt, ss,
ff and the two passive points, and -0.20 at both checks (study run above, the divisor carried to
S27).

## The cause in the ZTC ring

benches/zring_split.sp holds VBN at its own 1.2 V value (an ideal source through 10 ohm) and
measures the ring's law without its bias (L_fixed), and splits each half period into the ramp (from
the latch's edge to the ramp node's crossing of the reading inverter's switching point) and the
rest. Per corner, the fall of L_Z from -20 to 105 C (1/V) and its split:

| Point | L_Z -20 / 27 / 105 C | fall | bias | ramp (at fixed bias) | rest (at fixed bias) |
|---|---|---|---|---|---|
| tt | 0.573 / 0.493 / 0.374 | 0.198 | 0.052 (26 %) | 0.071 (36 %) | 0.076 (38 %) |
| ss | 0.780 / 0.665 / 0.505 | 0.275 | 0.058 (21 %) | 0.071 (26 %) | 0.146 (53 %) |
| ff | 0.432 / 0.370 / 0.280 | 0.152 | 0.047 (31 %) | 0.055 (36 %) | 0.050 (33 %) |
| tt, passives wcs | 0.554 / 0.475 / 0.358 | 0.196 | 0.054 (28 %) | 0.071 (36 %) | 0.071 (36 %) |
| tt, passives bcs | 0.595 / 0.514 / 0.394 | 0.201 | 0.050 (25 %) | 0.071 (35 %) | 0.080 (40 %) |
| ss, wcs | 0.753 / 0.640 / 0.484 | 0.269 | 0.060 (22 %) | 0.072 (27 %) | 0.138 (51 %) |
| ff, bcs | 0.449 / 0.386 / 0.295 | 0.154 | 0.045 (29 %) | 0.056 (36 %) | 0.054 (35 %) |

The bias carries the law itself (L_Z - L_fixed is 0.92 to 1.01 /V everywhere: the ring at fixed
bias slows as the supply rises, -0.23 to -0.64 /V), but only a quarter of its fall with
temperature: the bias current's law L_I = (1 - dVBN/dVDD) / (VDD - VBN) goes from 1.113 to 1.044 /V
at tt. The ramp at fixed bias carries about a third (its time's law goes from 0.731 to 0.804 /V at
tt, towards 1 / VDD: the ramp currents at fixed VBN grow less with the supply when hot), and the
rest (the reading inverters past their switching point and the latch, 10 to 15 % of the period)
a third to a half, the most at slow devices. The three parts add to the fall within 0.0002 /V.

So no one part of the ring carries the change: a circuit that made the rest's law flat would
leave half to two thirds of the fall at every corner, and the ramp's part belongs to the ramp law
T = C VDD / I itself. Design review R19's circuit lever (the non-ramp share) was therefore not
built; the correction is in the logic.

## Candidates

Spans (C) over the seven supplies at -20 / 27 / 105 C, and the reading's error at 1.2 V at -20 /
105 C, each law fitted as above. "nom": the curvature Q (S - S_NOM)^2 fixed at typical, as before
this study; "rel": the curvature relative to the die, 2 k (S - S27)^2 / S27, which scales with the
die's own slope and code. x: (C27 - D) / N; x_a: the divisor carried to S27 through D; x_e: also
the supply code expected at the present temperature (the ZTC ring's own drift, fitted in x and the
process codes) taken out; u = S / S27 - 1; un = (S - S27) / S_NOM; w = ln(S / S27) / L27; e = ln(S
/ S27) less the drift; L = L27, the ZTC ring's law at the trim from the production conversions at
1.14 and 1.26 V; Lam: 1 / L27^2 from the process codes (1, p_t, p_t^2, p_z).

| Law | Terms (each with a fitted constant) | typ span | slow (check) span | fast (check) span | worst span, fitted / checks | error at 1.2 V, slow / fast (check) |
|---|---|---|---|---|---|---|
| before (nom, x) | none | 8.82 / 0.45 / 18.88 | 9.78 / 0.91 / 17.86 | 10.84 / 1.00 / 22.10 | 20.58 / 22.10 | +1.28 +0.63 / -1.44 -0.95 |
| nom, x_a | none | 2.15 / 0.45 / 8.35 | 3.15 / 0.94 / 6.64 | 4.42 / 0.95 / 12.81 | 10.61 / 12.81 | +2.02 +1.06 / -2.47 -1.62 |
| nom, x (the review's) | x u, x u^2, x^2 u | 0.46 / 0.46 / 2.66 | 2.46 / 1.00 / 4.88 | 3.49 / 0.94 / 9.81 | 8.74 / 9.81 | +2.74 +1.44 / -2.73 -1.84 |
| nom, x, the die's law | x w, x w^2, x^2 w | 0.78 / 0.46 / 1.61 | 2.96 / 0.98 / 2.71 | 0.66 / 0.92 / 5.07 | 3.68 / 5.07 | +2.51 +1.31 / -3.24 -2.24 |
| nom, x_e | x e / L^2, x^2 e / L^2, x e^2 / L^3 | 0.55 / 0.46 / 1.00 | 2.56 / 0.99 / 1.75 | 0.63 / 0.89 / 3.47 | 2.87 / 3.47 | +1.23 +0.55 / -1.53 -1.20 |
| rel, x | none | 8.68 / 0.54 / 18.95 | 8.38 / 0.57 / 17.58 | 11.12 / 0.39 / 20.70 | 20.96 / 20.70 | +1.28 +0.70 / -1.44 -1.03 |
| rel, x (the review's) | x u, x u^2, x^2 u | 0.10 / 0.51 / 2.66 | 1.91 / 0.52 / 4.98 | 3.34 / 0.42 / 8.58 | 9.23 / 8.58 | +2.74 +1.51 / -2.73 -1.92 |
| rel, x | x u / L^2, x^2 u / L^2, x u un / L^2 | 0.53 / 0.51 / 1.39 | 2.40 / 0.54 / 2.34 | 2.60 / 0.45 / 2.08 | 3.28 / 2.60 | +2.20 +1.19 / -3.73 -2.66 |
| rel, x | x u Lam, x u, x u Lam (x + 2.874 un) | 0.88 / 0.51 / 1.30 | 0.76 / 0.53 / 1.28 | 1.97 / 0.45 / 1.63 | 2.05 / 1.97 | +2.45 +1.37 / -3.50 -2.53 |
| rel, x | x u / L^2, x u, x u / L^2 (x + 2.874 un) | 0.91 / 0.51 / 1.26 | 0.65 / 0.53 / 1.01 | 1.80 / 0.44 / 1.93 | 2.09 / 1.93 | +2.44 +1.32 / -3.49 -2.46 |
| chosen: rel, x | x u / L^2, x u, x u / L^2 (g x + 2.874 un) | 0.89 / 0.51 / 1.29 | 0.85 / 0.53 / 0.86 | 1.93 / 0.44 / 1.45 | 2.00 / 1.93 | +2.36 +1.27 / -3.59 -2.58 |

What the table shows:

- The divisor alone (x_a) halves the error at 105 C and leaves 8 to 13 C.
- Terms with one constant each, fitted at every process point, do well at typical and fail at
  slow and fast, because the error's size per unit x goes as 1 / L_Z27^2, which is twice as large
  at fast devices as at slow. The die's own law (L27, or 1 / L27^2 from the process codes, which
  predicts L27 within 2.5 % at the checks) is what makes one law serve every corner.
- The fixed curvature about S_NOM leaves 1 C at 27 C at the checks (and 3.6 C at tt with fast
  passives); the curvature relative to the die (2 k / S27 about S27, whose constant 1.95 the fit
  found and 2 serves) brings 27 C to 0.4 to 0.6 C at the checks and -20 C at slow to within 3 C.
- Taking out the ZTC ring's own drift (x_e) keeps the 1.2 V errors where they were; without it the
  supply term reads that drift as supply at 1.2 V and moves the slow and fast readings at -20 and
  105 C by up to 2.2 C, which the process gain's law cannot take back (it grows as x^2). The chosen
  law accepts that (error_corners' limit is 6 C; slow and fast read within 2.4 and 3.6 C at 1.2 V in
  the fit), since the expected code would cost a register and a multiplication step more.
- A fourth stored value (S(1.26 V) less S(1.14 V), or L27 from it) and 1 / L27^2 from the process
  codes give the same spans at the fitted points and within 0.3 C at the checks. The chosen law
  takes L27 from the production conversions, where it is measured for the die itself.

## The chosen correction

    D  = N + k S + QD (S - S27)^2                 QD = 2 k / S27: the die's own curvature
    x  = (C27 - D) / N,   m0 = g x                g: the process gain (doc/process.md)
    m  = m0 (1 + u (PA + PB (m0 + (S - S27) / 512)))     u = S / S27 - 1
    PA = c1 / L27^2 + c2,  PB = c3 / L27^2        L27 = ln(S(1.26 V) / S(1.14 V)) / 0.12 V
    T  = 27 C + G m

c1 = 0.3167, c2 = 0.7258, c3 = 0.6882 (SUP_C1_Q 1297, SUP_C2_Q 2973, SUP_C3_Q 2819 in LSB 2^-12),
fitted by benches/fit.tcl on the one-factor points other than tt (ss, ff, and tt with passives at
wcs and at bcs): tt is the typ corner's own process, where the supply rows read, so the typ rows
are checks too (the candidates above were compared with tt among the fitted points; without it
the chosen law's constants move by 0.6 % at most). G, the process gain's law and the terms are
fitted in turn four times over; G = 356.69 C (G_Q 91312), the map now linear: its residual at
typical over -20 to 105 C is 0.35 C at most (0.24 C with the quadratic term before).

Where it is computed. The per-die factors (QD, and A = PA / S27, B = PB / S27) are functions of the
three production conversions at 27 C alone, which production already makes; production computes
them and fuses them in three more pins, trim_curv, trim_sup_a and trim_sup_b (doc/engine.md, The
pins; benches/bench.tcl's gb::derive_trims derives them the same way for every bench). An engine
that computed them from the three old pins was built first and met the logic bench, but took
64,456 um2 in yosys' stock synthesis against 48,737 before (the per-die divisions by S27, the
polynomials and two registers), over logic_area's 60,000 um2 after the flow; with the factors as
pins the engine applies them in four multiplication steps and the stock synthesis gives 51,022 um2
(doc/failures.md). At x = 0 or at S = S27 the term is zero: the trims and every 27 C reading at
1.2 V are unchanged by it. Unfused curvature and supply pins (0) leave D linear and the term off.

The law's figures in the fit (unfloored counts, the float law; benches/fit.tcl of the design, run
with --reuse on the study's points, 2026-12-26):

| Point | span -20 / 27 / 105 C | error at 1.2 V, -20 / 105 C |
|---|---|---|
| tt (check) | 0.90 / 0.51 / 1.30 | +0.14 / -0.31 |
| ss | 0.81 / 0.38 / 0.64 | +1.83 / +1.05 |
| ff | 1.43 / 0.63 / 1.45 | -3.10 / -2.05 |
| tt, passives wcs | 1.14 / 0.99 / 1.71 | +0.56 / +0.11 |
| tt, passives bcs | 1.38 / 1.14 / 2.02 | -0.46 / -0.45 |
| ss, wcs (check) | 0.85 / 0.53 / 0.87 | +2.36 / +1.27 |
| ff, bcs (check) | 1.90 / 0.44 / 1.46 | -3.59 / -2.58 |

## The rows with the term

From the supply and trim benches, with floored counts, quantised pins and the RTL, on the drawn
core extracted flat: the full run of 7c5e47d (README, Results; `make -o datasheet-check test` in a
clean clone, 2026-12-26; the CI run of 903199a gave the same figures), beside the CI run of 7c870ca
before the term (five supplies then, seven now). In C.

| Row | typ | slow | fast | before: typ / slow / fast |
|---|---|---|---|---|
| supply_span_hot_cold, -20 C (at most 3) | 1.05 | 0.84 | 1.89 | 8.6 / 9.7 / 10.8 |
| supply_span_hot_cold, 105 C (at most 3) | 1.24 | 0.87 | 1.28 | 18.8 / 17.9 / 22.2 |
| supply_span_27 (at most 1) | 0.62 | 0.58 | 0.66 | 0.55 / 1.03 / 1.16 |
| supply_change (at most 3) | 0.62 | 0.58 | 0.52 | 0.55 / 1.03 / 1.16 |
| error_corners, -20 C at 1.2 V (-6 to 6) | | +2.36 | -3.55 | +1.27 / -1.43 (slow / fast) |
| error_corners, 105 C at 1.2 V | | +1.02 | -2.73 | +0.48 / -1.00 |
| error_typ, 30 samples (-4 to 4) | -2.78 to +2.22 | | | -2.18 to +2.00 |
| ripple_shift (at most 1.5) | 0.945 | 0.703 | | 0.938 / 0.859 |
| supply_code_step (at most 0.3) | 0.297 | 0.250 | 0.344 | 0.289 / 0.250 / 0.328 |

The reading at 27 C and 1.2 V is the trims' own and does not move (the term is zero there). The
rows' spans against the float law's in the fit (the table above, tt, ss with wcs and ff with bcs):
within 0.05 C at slow, 0.15 C at typ and 0.22 C at fast, the counts' and pins' quantisation.

What the term costs:

- At 1.2 V away from 27 C the slow and fast readings move by 1 to 2 C (error_corners), as the
  candidates' table says: the term reads the ZTC ring's drift from its 27 C code as supply. Within
  the 6 C row.
- Over mismatch the same holds die by die: a die whose ZTC ring falls from 27 to 105 C (the ring's
  slope mismatch, design review R15) counts a lower S at 105 C, which the term reads as a low rail.
  On the full run's 30 samples at typical the trim bench's counts and pins give at 105 C -2.78 to
  +2.22 C, and -2.23 to +1.94 C with the same counts and pins but trim_sup_a and trim_sup_b at 0
  (tb/corr_file_tb.sv through gb::readings, 2026-12-26): the term adds about a quarter to the
  worst die at 105 C (sample 18: S 1478 at 105 C against its S27 of 1482). error_typ holds (4 C),
  but the datasheet's linear error budget at typical, error_typ plus supply_change plus
  ripple_shift, is now 4.34 C against 4 C (3.66 C before the term): signoff/pending, error_budget.
  One trim temperature cannot tell the die's drift from its supply; the code expected at the
  present temperature (x_e above) takes out the drift that process sets, not the mismatch's.

