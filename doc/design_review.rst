Gadring: the project's review table
===================================

Each finding of the design review (Design review of the Gadring plan, DR1 to DR10; Review of the
first cut, R1 to R10; Review of the revised plan, P1 to P5; Review of the corners, the core, the
model and the flow, R11 to R18; Review of the process register, Q1 to Q5; Review of the process
register, the cost work and the redrawn core, R19 to R25) and each case of the second review of the
plan, with the test or run that answers it and its state:

- **met**: the test ran and holds;
- **open**: the test runs and misses, or is not complete; the miss stands in signoff/pending;
- **not built yet**: the part that would answer it does not exist yet; its key stands in
  signoff/pending.

Figures name the run that made them. "Full run" is ``make -o datasheet-check test`` of commit
7c5e47d (``signoff run`` of signoff/gadring.toml and signoff/gadring_flow.toml, in a clean clone,
2026-12-26) named in the README's results; other figures name their own runs. "Fit run" is ``benches/fit.tcl`` (the header of rtl/gadring_params.svh names its
date); single-bench runs are ``signoff sim signoff/gadring.toml
BENCH --corner C``; "crossings" is ``benches/crossings.tcl`` (doc/crossings.md, 2026-12-25); zring block decks
are benches/zring_*.sp. The full run, the CI runs since 7c870ca and the fit run simulate the drawn
core extracted flat; the other figures say whether they are from the schematic or extracted.

Start-up: the design has no feedback amplifier and no self-biased block. The bias is fed from the
supply through rppd, so it has no zero-current state; both rings start from EN alone. The run that
shows start-up from idle at every corner is the conversion bench (one conversion from idle at typ,
slow and fast: rows conversion_time and count_agreement), and the crossings show it at ss, 1.05 V,
-20 C and ff, 1.08 V, 105 C.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Finding
     - Test or run that answers it
     - State
   * - DR1 the window overruns the frame at slow
     - W_Z set by benches/fit.tcl from the slowest ZTC ring (ss, 1.05 V, -20 and 105 C) less 3
       sigma; every frequency bench prints window_us and fails a point past 14 us; conversion_time
       at slow; the ripple bench at slow; logic bench cases window_14us_valid and
       window_15p5us_timeout
     - met: W_Z = 429 (fit run, 2026-12-26); conversion_time 19.51 us at typ, slow and fast
       (full run); window 13.62 us at ss, 1.05 V, -20 C (crossings, extracted ZTC ring)
   * - DR2 a single supply slope leaves a bow
     - the die's own curvature QD (S - S27)^2, QD = 2 k / S27 (pin trim_curv), in place of the fixed
       Q (S - S_NOM)^2 (doc/supply.md); the supply bench prints bow_c and span_c at every corner over
       seven supplies (supply_change, supply_span rows)
     - met: supply_change 0.62 / 0.58 / 0.52 C and supply_span_27 0.62 / 0.58 / 0.66 C at typ /
       slow / fast, bow_c at 27 C +0.07 / +0.05 / -0.35 C (full run)
   * - DR3 the supply code overflows at fast
     - N and S 12-bit saturating with ovf and sovf (rtl/gadring_ctrl.sv, rtl/gadring_edge_count.sv);
       logic bench cases zring_fast_sovf, supply_code_128MHz and tring_fast_ovf; the benches'
       counts saturate as the RTL does (tests/bench_code.tcl, counts.txt)
     - met (logic bench, 32 cases; tests/bench_code.tcl)
   * - DR4 the gain normalised by a level that holds the supply term
     - x = (C27 - D)/N divides by the live count (rtl/gadring_engine.sv); error_corners at slow
       and fast
     - met: error_corners +2.36 / -3.55 C at slow / fast (full run), with the process gain
       (R11) and the supply term; +9.77 / -11.24 C without the gain (doc/process.md)
   * - DR5 a straight line through a frequency code
     - the map T = 27 C + G m (benches/fit.tcl prints its residual; the quadratic term H fits to
       nothing once the supply term and the gain's law are in place, doc/supply.md); the trim bench
       reads -20, 27 and 105 C in every run
     - met at typ: map residual 0.35 C at most over -20 to 105 C (fit run); error_typ -2.78 to
       +2.22 C over 30 samples (full run)
   * - DR6 resolution at slow, 105 C, and the floor's phase
     - both tring edges counted (logic bench normal_conversion); the resolution bench takes the
       unfloored slope from 100 to 110 C
     - met: 0.238 C/LSB at slow, 105 C (full run)
   * - DR7 a dead ring leaves a stale reading
     - asynchronous clears, toggle acknowledgements, floors; the supply gate's closing
       acknowledged by both S counters (rtl/gadring_ctrl.sv, rtl/gadring_edge_count.sv); logic
       bench cases with each ring stuck high, stuck low, stopping mid-window and stopping inside
       the supply gate
     - met (logic bench)
   * - DR8 the ZTC ring is not flat at exact ZTC
     - replica biased below its ZTC density (spice/gadring_zbias.spice); f_Z at -20, 27 and 105 C
       printed by the trim bench (f_z_mhz_*) and by the zring block deck
     - met at typ: on the drawn core the bias current moves +0.22 % from -20 to 105 C and f_Z's
       best-line slope is +20 ppm/C (zring_temp, signoff/zring_decks.toml, extracted,
       2026-12-24); at slow and fast open (R2)
   * - DR9 the bias filter cap and its settling
     - cmim at most 6000 um2, pole at most 5 MHz (spice/gadring_zbias.spice); conversion bench
       from idle at every corner (conversion_time, count_agreement); ripple bench at typ and slow
     - met: 3025 um2 of cmim; from idle the drawn ZTC ring and its bias settle to 0.1 % in
       0.71 / 0.98 / 0.69 us at typ / slow / fast (zring_settle, extracted, 2026-12-24);
       conversion from idle at every corner counts what the points give (count_agreement)
   * - DR10 matching of diode and feet
     - gate areas of the replica and the feet (spice/gadring_zbias.spice, spice/gadring_zring.spice);
       30-sample mismatch run (error_typ), untrimmed_spread reported; zring slope sigma over 10
       seeds (zring block deck)
     - open: replica, feet and mirror NMOS 120 um2 each; f_Z's slope sigma 12.3 ppm/C over 10
       seeds (zring_temp --samples 10, schematics, 2026-12-24) against the 6 ppm/C target; four
       times the area (doc/attempts/error_corners.md, attempt 2) was not kept
   * - Second review, case 1: a fixed G reads supply as heat at 105 C
     - supply bench at -20 and 105 C at every corner over seven supplies (supply_span_hot_cold,
       stretch); the cause measured and the corrections compared in doc/supply.md (R19); the
       chosen supply term in rtl/gadring_engine.sv
     - met: supply_span_hot_cold 1.24 / 0.87 / 1.28 C at 105 C and 1.05 / 0.84 / 1.89 C at
       -20 C at typ / slow / fast (full run), against 18.8 / 17.9 / 22.2 and 8.6 / 9.7 / 10.8 C
       before (CI run of 7c870ca)
   * - Second review, case 2: single or continuous conversion undefined
     - start defined as a level, sampled in idle and at the end of cycle 17 (README, Ports); logic
       bench cases pulsed_start and held_start
     - met (logic bench)
   * - Second review, case 3: temp has no defined LSB
     - temp signed 16 bits, LSB 2^-7 C; the trim pins' formats in README, Ports; the resolution
       bench prints the coarser of the count step and temp's LSB
     - met (resolution bench)
   * - R1 bench points count the ZTC ring before it settles
     - every bench point proves itself: two successive windows of 20 zring cycles (and 40 tring
       cycles) agree within 1e-4, or the point runs once more with twice the wait and then fails
       (benches/bench.tcl, gb::measure; tests/bench_code.tcl, unsettled_point.log); every bench
       prints settle_ppm; count_agreement at every corner
     - met: count_agreement 1 / 1 / 0 LSB at typ / slow / fast (full run); every bench prints settle_ppm
   * - R2 the zring's period is not 2 C VDD / I
     - zring block deck printing f_Z's chords from 27 to 105 C and from 27 to -20 C at typ, slow and
       fast; error_corners
     - met in the reading through the process register (R11): error_corners +2.36 / -3.55 C
       (full run). The ring itself is unchanged: f_Z's chords against typical's, drawn ring,
       +164 / +162 ppm/C at slow and -152 / -150 ppm/C at fast (zring_temp, extracted,
       2026-12-24); three attempts and three trials in doc/attempts/error_corners.md
   * - R3 the supply code's gain moves with temperature
     - zring block deck printing (d ln f_Z / d VDD) / (d ln f_T / d VDD) at -20, 27 and 105 C at typ;
       supply bench at -20 and 105 C (supply_span_hot_cold)
     - met in the reading through the supply term (second review, case 1: supply_span_hot_cold
       within 3 C at every corner, full run). The ring's own ratio is unchanged: +11.8 % at -20 C
       and -17.3 % at 105 C against 27 C on the drawn ring (zring_supply, extracted, typ,
       2026-12-24), against 2.5 %; doc/supply.md (The cause in the ZTC ring) finds the change in
       the part of the period that is not ramp and leaves the circuit as it is
   * - R4 an ideal resistor inside the IP
     - R_out removed from spice/gadring_zring.spice; LVS of the drawn core
     - met: no ideal resistor in spice/gadring_zring.spice; LVS of the drawn ring matches
       (signoff/gadring_zring.toml)
   * - R5 the cells' headers report figures from decks outside the project
     - the cells state only what the netlist does, with the reason for each size; figures are in
       the README's results, each naming its bench or deck
     - met: no cell cites a deck or carries measured figures; the cells' figures are in the
       README's results with the bench or deck that made them
   * - R6 the cost of a conversion
     - the times of ``make typ``, of one bench point and of one co-simulated conversion, and of the
       full run, recorded in doc/failures.md and the README
     - open: recorded in the README (Results, Cost): each full run's time, core-minutes and each
       bench's share (the CI run of 903199a: 37 min 43 s, 274 core-minutes), and make typ's
       (11 min 57 s on 01333d6); pending, cost
   * - R7 the supply code's LSB is worth 0.35 C
     - S counts both z_clk edges (rtl/gadring_ctrl.sv; logic bench supply_code cases); the
       supply bench prints s_step_c, the reading's step for one S count at 27 C, 1.2 V (own row
       supply_code_step, at most 0.3 C)
     - open at fast: s_step_c 0.297 / 0.250 / 0.344 C at typ / slow / fast (full run; own row
       supply_code_step): the process gain, 1.197 at fast, multiplies the step; the fractional S
       analysed and not built, over logic_area (doc/attempts/supply_code_step.md; pending)
   * - R8 the own measurement code has no tests
     - tests/bench_code.tcl with inputs in tests/cases/bench/ (counts from known periods, trims from
       known counts with a factor of 2 and swapped signs caught, worsts in both orders, missing,
       garbled, cut-short, unsettled and wrong-temperature logs); ``make test`` runs it before
       ``signoff run``
     - met (38 passed, 0 failed, with the process codes and the gain a chip needs); dry runs of
       the bench scripts with a synthetic ring law (tests/bench_dry_run.tcl, 5 passed)
   * - R9 the review table is not where the specification puts it
     - this file, doc/design_review.rst (docs/ is now doc/)
     - met
   * - R10 correction to DR8 and to the tool notes
     - VBN's temperature slope printed by the zring block deck; junction areas left to the IHP
       wrappers (no as/ad/ps/pd in the cells)
     - met: zring_temp prints VBN at -20, 27 and 105 C (v0_*: 0.3896, 0.3831, 0.3708 V at typ,
       schematics, about -150 uV/C); no as/ad/ps/pd in the cells
   * - P1 five per cent of non-ramp share and 0.2 C per S count exclude each other
     - the non-ramp share is a lever, not a target; one S count at most 0.3 C (R7)
     - open as R2: the non-ramp share is about 7 % on the schematic and more on the drawn ring;
       one S count is worth 0.297 C at typ and 0.344 C at fast (R7)
   * - P2 the supply target asked for flatness where tracking is needed
     - the ratio of the two rings' supply laws within 2.5 % of its 27 C value at -20 and 105 C
       (zring block deck, R3); the spans at -20 and 105 C (supply_span_hot_cold)
     - met in the reading as R3; the ratio itself is not within 2.5 %
   * - P3 the settling rule and the cost budget do not fit together
     - the trim bench covers -20, 27 and 105 C in one run; the two-window proof on every point;
       costs recorded (R6)
     - open: the trim bench covers -20, 27 and 105 C in one run and every point proves itself,
       but the cost budgets are missed (R6)
   * - P4 a best-line slope of 50 ppm/C is several times what the corners allow
     - chords from 27 C at slow and fast within 15 ppm/C of typical's (zring block deck, R2)
     - met in the reading as R2 (the process gain); the chords themselves unchanged
   * - P5 the mismatch share was a quarter of what the matching gives
     - zring slope sigma over 10 seeds at most 6 ppm/C (zring block deck); error_typ over 30
       samples
     - open (DR10)
   * - R11 the residual process slope is the ZTC ring's process coefficient times L_T / L_Z
     - the process register and the compensated gain (rtl/gadring_engine.sv, trim_code_s); the
       correlation study on one-factor process points (signoff/process.toml, doc/process.md);
       error_corners at slow and fast; error_typ over mismatch
     - met: error_corners +2.36 C at slow and -3.55 C at fast (full run), against +9.77 and
       -11.24 C without the gain; the one-factor table made again by the study's runs
       (doc/process.md, trim bench at seven points, commit 12f5fda)
   * - R12 CI would not finish on a 2-core machine; its record was taken on a loaded one
     - each full run timed with nothing else running, its time and core-minutes and each bench's
       share in the README
     - open: the CI runs of 903199a and 710f05d took 37 min 43 s and 274 core-minutes, and
       41 min 49 s and 286, on a quiet 8-core machine (the full run of 7c5e47d 48 min 55 s and 269, not quiet; the same command on
       7d4c7dd 65 min 50 s and 369 on the session machine before; the CI run of 7c870ca 37 min
       17 s and 253 with five supplies); each bench's core-minutes, from the core_s that every bench prints, in the
       README; the levers tried and the step-cap study that refused the largest in doc/cost.md;
       make typ 11 min 57 s on 01333d6 (pending, cost)
   * - R13 the logic is five times the analog core
     - the flow bench's cell_area_um2 against 60,000 um2
     - met: 4,870 cells, 58,015 um2 of cells with the supply term (own row logic_area, full run),
       against 205,900 um2 before the engine: the correction engine on z_clk
       (rtl/gadring_engine.sv), checked against a plain integer reference of the law (logic bench
       corr_reference_*); the conversion's plan moved half a clk cycle at both ends to give it
       time (README, Results; doc/failures.md)
   * - R14 every figure reads "schematic" although three of four leaf cells are extracted
     - gadring_buf drawn, every transistor row then reads extracted
     - met: gadring_buf drawn (layout/core.tcl, 55.3 um2) and checked by its own configuration
       (``signoff run signoff/gadring_buf.toml`` in the CI run of 7c870ca: DRC, LVS, extraction,
       OUT's slew 0.149 ns at slow against 0.3); both copies drawn in the core; signoff/gadring.toml
       simulates the drawn core extracted flat, so no bench of the analog part runs from a
       schematic and signoff names no row "on the schematic" (the same run); the leaf cells'
       extractions alone read f_T 3.3 % high (README, The drawn core)
   * - R15 the ZTC ring's slope mismatch is twice its budget
     - zring_temp over 10 seeds; error_typ over 30 samples; the ZTC ring's chord from -20 to
       105 C over the trim bench's 30 samples
     - open: f_Z's chord from -20 to 105 C spreads 18.5 ppm/C (one sigma, 30 samples, trim
       bench, ``signoff sim signoff/gadring.toml trim --corner typ --samples 30`` on commit
       12f5fda), correlated with the error at 105 C (0.99) and with no process code (p_t 0.14,
       p_z -0.23); error_typ -2.78 to +2.22 C (full run; -2.18 to +2.00 C in the CI run of
       7c870ca, before the supply term), within 4 C and the 3 C design target
   * - R16 the ZTC ring's ramps overshoot their switching point
     - no change now that the gain is compensated; the first lever of the next ZTC-ring change
     - open, as the review says: not worked on
   * - R17 small things
     - the cells say what the netlist does without citing the plan; ``make typ`` prints the
       conversion's figures without the core's file listing; the README's results open with the
       table
     - met: no cell cites the plan (spice/, layout/core.tcl, benches/*.sp read); ``make core`` lists
       no files; the README's results table comes first
   * - R18 the rings share one axis, not one centroid
     - centroids of both rings from the drawn devices (build/core/devices.txt); the gradient run
       (``make gradient``: a threshold offset growing 10 uV/um across the core, by each
       transistor's place) before and after the redraw
     - met for the centroids: the temperature ring in two rows about the centre of the ZTC ring's
       current row, its centroid 0.11 um from it in x and on it in y (README, The drawn core). The
       gradient run: along x -1.46 C before, -0.26 C after (commit ecac574) (the ZTC ring's PMOS mirror drawn
       about one centroid as well); along y +0.34 C before, +0.62 C after: what is left is the
       ZTC ring's own replica-to-feet offset (6.2 um), which the old ring's offset partly
       cancelled; open as a lever (doc/failures.md)
   * - Q1 a gain linear in the process terms cannot fit slow and fast together
     - the correlation study's table of the gain needed and given at each one-factor point, and the
       candidate laws (doc/process.md, benches/fit.tcl); error_corners at slow and fast
     - met: the laws linear in p_t leave 2.3 % and the inverse law 1.03 %; the chosen law,
       quadratic in p_t with a p_z term, leaves at most 0.27 % on its fit points and 0.17 % and
       0.27 % at the rows' slow and fast corners, never fitted (doc/process.md); refitted with the
       supply term in place, it gives 0.877 and 1.197 at slow and fast where 0.878 and 1.199 are
       needed (0.09 and 0.20 %; trim bench, full run)
   * - Q2 the live supply term reads the ZTC ring's own drift as supply
     - the supply term (doc/supply.md, The chosen correction) and the candidate that takes the
       drift out (x_e, the code expected at the present temperature); supply_span_hot_cold at
       every corner with the term, against the CI run of 7c870ca without it; error_corners
     - met for the spans: 0.84 to 1.89 C at every corner and temperature (full run), against
       8.6 to 22.2 C without the term. The drift is read as supply, as the finding says: at 1.2 V
       it moves the slow and fast readings at -20 and 105 C by 1 to 2 C (error_corners +2.36 /
       -3.55 C, against +1.27 / -1.43 C), within 6 C; taking it out (x_e) kept them but needs a
       register and a multiplication step more, and was not built (doc/supply.md, Candidates)
   * - Q3 the register's mismatch was budgeted on the wrong ring
     - the trim bench prints the process gain; own row process_gain_spread (sigma/mean over the 30
       samples at typ, at most 0.5 %)
     - met: 0.45 % (full run); p_t's own sigma 0.35 %, the tring's f_T 0.35 % (the same run's 30
       samples, sample standard deviation)
   * - Q4 the cost budget was below its own floor
     - budgets rebuilt from measured rates; each full run's time and core-minutes, and each
       bench's, in the README
     - open: as R12 (the budget is rebuilt from measured rates in doc/cost.md)
   * - Q5 the process register had no valid range
     - a trim_code_s under S's floor gives a gain of exactly 1 (rtl/gadring_engine.sv); logic bench
       cases trim_code_s_zero, trim_code_s_below_floor, trim_code_s_floor, trim_code_s_4095 and
       trim_code_s_changed; the reset test and the model's logic bench drive the pin
     - met (logic bench, 59 cases)
   * - R19 a hot die on a drooping rail reads supply as heat
     - the study in doc/supply.md: each ring's supply law at -20, 27 and 105 C at the one-factor
       process points, the ZTC ring's law split into its bias's, its ramp's and the rest's
       (benches/zring_split.sp), the candidate corrections with their spans at every point; the
       chosen supply term built in rtl/gadring_engine.sv with constants from benches/fit.tcl
       (fitted on ss, ff and tt with wcs and bcs passives; typ, slow and fast are checks);
       supply_span_hot_cold and supply_span_27 at every corner over seven supplies;
       error_corners and the 27 C rows beside the run before; the planted fault
       supply_term_sign
     - met: supply_span_hot_cold 1.05 / 0.84 / 1.89 C at -20 C and 1.24 / 0.87 / 1.28 C at
       105 C at typ / slow / fast, supply_span_27 0.62 / 0.58 / 0.66 C (full run), against
       8.6 to 22.2 C and 0.55 / 1.03 / 1.16 C in the CI run of 7c870ca. At 1.2 V the term moves
       error_corners to +2.36 / -3.55 C (from +1.27 / -1.43 C; R19's and Q2's drift, within 6 C);
       error_typ -2.78 to +2.22 C, supply_change 0.62 / 0.58 / 0.52 C, ripple_shift 0.945 /
       0.703 C, every 27 C, 1.2 V reading unchanged (the term is zero there); logic_area
       58,015 um2; conversion_time 19.51 us; the engine's margin at the slowest ZTC ring
       0.153 us (logic bench window_14us_valid). No circuit change: doc/supply.md (The cause in
       the ZTC ring) finds a ramp-only ring keeping most of the change
   * - R20 the span rows sample the range at five supplies
     - the supply bench at seven supplies, 1.08 to 1.32 V in 40 mV steps, change_c at its three
       (benches/supply.tcl); its points printed (reading_*, code_n_*, code_s_*) and in the
       datasheet's supply table and plot
     - met: 9 runs of seven supplies in the full run (doc/data/run_supply.csv)
   * - R21 a pending row without its attempts
     - doc/attempts/supply_code_step.md: each attempt with its run and figure, and the fractional
       supply code analysed against the area and the engine's time
     - open: the record exists; supply_code_step 0.297 / 0.250 / 0.344 C at typ / slow / fast
       (full run), unmet at fast; the fractional S needs about 2,000 um2 against the 1,985 um2
       that logic_area leaves, and three engine cycles against the 4.7 left, so it was not built
       (pending, gadring:spec:supply_code_step)
   * - R22 the rings' frequencies cross inside the range
     - the 1 C conversion sweep across the fast corner's crossing (``signoff sim
       signoff/gadring.toml conversion --corner fast --at temp=68,...,73``), recorded in
       doc/crossings.md with the review's typical sweep
     - met: at fast, 1.32 V the rings cross at 70.4 C (the review's 46 C is fast's crossing at
       1.2 V, 43.7 C by the datasheet's curves); from 68 to
       73 C every conversion reads N within 1 LSB of its frequency-derived count and steps as N
       does, the settling proof's disagreement at most 43.6 ppm: no pulling (doc/crossings.md)
   * - R23 comments that no longer say what the design does
     - spice/gadring_core.spice names what the benches simulate (gadring_core extracted flat);
       spice/gadring_zring.spice gives the ramp caps' size its reason; the map T = 27 C + G m once,
       in gb::map_c (benches/bench.tcl); the core was not redrawn, so layout/core.tcl's via
       procedures stand
     - met (commit f1b77c6 and the supply term's commit 070540a); to be read at the next review
   * - R24 CI's last twelve minutes run one bench
     - the flow's rows and bench in signoff/gadring_flow.toml, run by ``make test`` beside
       signoff/gadring.toml; each full run's wall time, core-minutes and the flow's start and end
       in the README; a run's points after its first measured at once (gb::measure_each,
       doc/cost.md)
     - met for the flow: in the full run it ran from 1.9 to 15.4 min of a 48 min 55 s run.
       The runs that ended it since, the supply bench's at -20 and 105 C, now measure their points
       at once: the CI run of 903199a took 37 min 43 s, the flow from 8.2 to 31.0 min beside the
       specification's 37.7 (README, Results, Cost)
   * - R25 files open with essays
     - the engine's law and machine and the control's crossings in doc/engine.md (the logic
       bench's reference cites it); cells, decks, bench and flow scripts, tests and the
       datasheet's scripts with no header, their text in doc/cells.md and doc/benches.md; RTL files
       and benches open with one short sentence
     - met for the files that the issue touched (commit f1b77c6, the supply term's commit and
       this one's: rtl/, tb/, benches/, tests/, datasheet/, flow/, signoff/*.toml, the Makefile,
       .ci/run); the specification itself has no Style paragraph, so the house style is the
       developers' guide's; to be read at the next review
   * - The supply figures and the 4 C headline
     - README and datasheet wording
     - met: supply figures named one trim's, supply_span_27 failing for other trims; 4 C named
       the 30-sample run's; a typical die beyond -4 C noted
   * - Planted faults
     - replica_length_slip (circuit, tests/faults/replica_length_slip.patch, caught by
       zring_frequency), bias_rppd_length (circuit, tests/faults/bias_rppd_length.patch, caught by
       zring_frequency), process_sign (compensation, tests/faults/process_sign.patch, caught by
       error_corners), short_supply_gate (logic, caught by logic_bench) and supply_term_sign (the
       supply term, tests/faults/supply_term_sign.patch, caught by logic_bench) in
       signoff/gadring.toml; tring_via_shifted (layout, caught by LVS) in signoff/gadring_tring.toml;
       core_vbn_open (layout, caught by LVS) in signoff/gadring_core.toml
     - met in the full run, each caught by its row: replica_length_slip (the zbias replica drawn
       at L = 12 um: zring_frequency 51.94 MHz), bias_rppd_length (the zbias rppd drawn 264 um
       long: 39.79 MHz), process_sign (the process gain's p_t term subtracted: error_corners
       23.63 C at slow and -18.51 C at fast), short_supply_gate (logic_bench, 14 failures) and
       supply_term_sign (the sign of the supply term's supply-code distance swapped in the engine:
       logic_bench, 8 failures) in signoff/gadring.toml, 283 s; tring_via_shifted and
       core_vbn_open (LVS) in their cells' configurations of the same run
