Gadring: the project's review table
===================================

Each finding of the design review (Design review of the Gadring plan, DR1 to DR10; Review of the
first cut, R1 to R10; Review of the revised plan, P1 to P5; Review of the corners, the core, the
model and the flow, R11 to R18; Review of the process register, Q1 to Q5) and each case of the
second review of the plan, with the test or run that answers it and its state:

- **met**: the test ran and holds;
- **open**: the test runs and misses, or is not complete; the miss stands in signoff/pending;
- **not built yet**: the part that would answer it does not exist yet; its key stands in
  signoff/pending.

Figures name the run that made them. "Full run" is the full ``signoff run signoff/gadring.toml``
of commit 58ef5b5 (in a clean clone, 2026-12-25) named in the README's results; "fit run" is ``benches/fit.tcl`` (the header of
rtl/gadring_params.svh names its date); single-bench runs are ``signoff sim signoff/gadring.toml
BENCH --corner C``; "crossings" is ``benches/crossings.tcl`` (doc/crossings.md, 2026-12-25); zring block decks
are benches/zring_*.sp. Every figure is from the schematic unless it says "extracted".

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
     - met: W_Z = 430 (fit run, 2026-12-24); conversion_time 19.01 us at typ, slow and fast
       (full run); window 13.62 us at ss, 1.05 V, -20 C (crossings, extracted ZTC ring)
   * - DR2 a single supply slope leaves a bow
     - fixed term Q (S - S_NOM)^2 fitted at typical by benches/fit.tcl; the supply bench prints bow_c
       and span_c at every corner (supply_change, supply_span rows)
     - met on supply_change: 0.35 / 1.34 / 1.11 C at typ / slow / fast (full run);
       supply_span_27 (stretch) unmet at slow and fast (pending)
   * - DR3 the supply code overflows at fast
     - N and S 12-bit saturating with ovf and sovf (rtl/gadring_ctrl.sv, rtl/gadring_edge_count.sv);
       logic bench cases zring_fast_sovf, supply_code_128MHz and tring_fast_ovf; the benches'
       counts saturate as the RTL does (tests/bench_code.tcl, counts.txt)
     - met (logic bench, 32 cases; tests/bench_code.tcl)
   * - DR4 the gain normalised by a level that holds the supply term
     - x = (C27 - D)/N divides by the live count (rtl/gadring_engine.sv); error_corners at slow
       and fast
     - met: error_corners +1.06 / -1.50 C at slow / fast (full run), with the process gain
       (R11); +9.77 / -11.24 C without it (doc/process.md)
   * - DR5 a straight line through a frequency code
     - the period mapped with the fixed quadratic H x^2 (benches/fit.tcl prints the map's
       residual); the trim bench reads -20, 27 and 105 C in every run
     - met at typ: map residual 0.287 C (fit run); error_typ -2.96 to +3.02 C over 30
       samples (full run)
   * - DR6 resolution at slow, 105 C, and the floor's phase
     - both tring edges counted (logic bench normal_conversion); the resolution bench takes the
       unfloored slope from 100 to 110 C
     - met: 0.210 C/LSB at slow, 105 C (full run)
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
     - supply bench at -20 and 105 C at every corner (supply_span_hot_cold, stretch); first the
       ZTC ring's supply law made to track the tring's (R3), then any fixed term of the correction
     - open: supply_span_hot_cold 17.8 / 16.7 / 20.9 C at 105 C and 8.8 / 10.1 / 10.5 C at
       -20 C at typ / slow / fast (full run; pending, second_review_case1); R3 is not met yet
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
     - met: count_agreement 1 / 1 / 1 LSB at typ / slow / fast (full run); every bench prints settle_ppm
   * - R2 the zring's period is not 2 C VDD / I
     - zring block deck printing f_Z's chords from 27 to 105 C and from 27 to -20 C at typ, slow and
       fast; error_corners
     - met in the reading through the process register (R11): error_corners +1.06 / -1.50 C
       (full run). The ring itself is unchanged: f_Z's chords against typical's, drawn ring,
       +164 / +162 ppm/C at slow and -152 / -150 ppm/C at fast (zring_temp, extracted,
       2026-12-24); three attempts and three trials in doc/attempts/error_corners.md
   * - R3 the supply code's gain moves with temperature
     - zring block deck printing (d ln f_Z / d VDD) / (d ln f_T / d VDD) at -20, 27 and 105 C at typ;
       supply bench at -20 and 105 C (supply_span_hot_cold)
     - open: the ratio of supply laws moves +11.8 % at -20 C and -17.3 % at 105 C against 27 C
       on the drawn ring (zring_supply, extracted, typ, 2026-12-24; schematic +10.7 / -15.6 %),
       against 2.5 %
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
     - open: recorded in the README: a conversion at typ 13 min 19 s, make typ's cost; the full
       run 58 min 23 s and 343 core-minutes (pending, cost)
   * - R7 the supply code's LSB is worth 0.35 C
     - S counts both z_clk edges (rtl/gadring_ctrl.sv; logic bench supply_code cases); the
       supply bench prints s_step_c, the reading's step for one S count at 27 C, 1.2 V (own row
       supply_code_step, at most 0.3 C)
     - open at fast: s_step_c 0.266 / 0.234 / 0.305 C at typ / slow / fast (full run; own row
       supply_code_step): the process gain, 1.153 at fast, multiplies the step; a fractional S is
       not built yet (pending)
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
       one S count is worth 0.27 C (R7)
   * - P2 the supply target asked for flatness where tracking is needed
     - the ratio of the two rings' supply laws within 2.5 % of its 27 C value at -20 and 105 C
       (zring block deck, R3)
     - open (R3)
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
     - met: error_corners +1.06 C at slow and -1.50 C at fast (full run), against +9.77 and
       -11.24 C without the gain; the one-factor table made again by the study's runs
       (doc/process.md, trim bench at seven points, commit 12f5fda)
   * - R12 CI would not finish on a 2-core machine; its record was taken on a loaded one
     - each full run timed with nothing else running, its time and core-minutes and each bench's
       share in the README
     - open: the CI run of 7c870ca took 37 min 17 s and 253 core-minutes on a quiet 8-core
       machine (d698d9c's full run: 38 min 47 s, 273; 58ef5b5: 58 min 23 s, 343); each bench's
       core-minutes, from the core_s that every bench prints, in the README; the levers tried and
       the step-cap study that refused the largest in doc/cost.md; make typ 11 min 57 s on 01333d6
       (pending, cost)
   * - R13 the logic is five times the analog core
     - the flow bench's cell_area_um2 against 60,000 um2
     - met: 4,669 cells, 56,852 um2 of cells (own row logic_area, full run of d698d9c), against
       205,900 um2 before: the correction engine on z_clk (rtl/gadring_engine.sv), bit for bit the
       old law wherever |x| < 2 (logic bench corr_equals_57524d4); the conversion's plan moved
       half a clk cycle at both ends to give it time (README, Results; doc/failures.md)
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
       p_z -0.23); error_typ -2.18 to +2.00 C (CI run of 7c870ca, the drawn core; -2.96 to +3.02 C
       in the full run of d698d9c), within 4 C and the 3 C design target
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
       0.27 % at the rows' slow and fast corners, never fitted (doc/process.md)
   * - Q2 the live supply term reads the ZTC ring's own drift as supply
     - the optional live supply term; supply_span_hot_cold at every corner, with and without it
     - open: the live term is not built (optional); supply_span_hot_cold printed at every corner
       without it: 16.7 to 20.9 C at 105 C and 8.8 to 10.5 C at -20 C (full run; pending,
       supply_span_hot_cold and second_review_case1)
   * - Q3 the register's mismatch was budgeted on the wrong ring
     - the trim bench prints the process gain; own row process_gain_spread (sigma/mean over the 30
       samples at typ, at most 0.5 %)
     - met: 0.42 % (full run); p_t's own sigma 0.39 %, the tring's f_T 0.38 % (the same run)
   * - Q4 the cost budget was below its own floor
     - budgets rebuilt from measured rates; each full run's time and core-minutes, and each
       bench's, in the README
     - open: as R12 (the budget is rebuilt from measured rates in doc/cost.md: the points alone
       are about 260 of some 50 s each)
   * - Q5 the process register had no valid range
     - a trim_code_s under S's floor gives a gain of exactly 1 (rtl/gadring_engine.sv); logic bench
       cases trim_code_s_zero, trim_code_s_below_floor, trim_code_s_floor, trim_code_s_4095 and
       trim_code_s_changed; the reset test and the model's logic bench drive the pin
     - met (logic bench, 59 cases)
   * - Planted faults
     - replica_length_slip (circuit, tests/faults/replica_length_slip.patch, caught by
       zring_frequency), bias_rppd_length (circuit, tests/faults/bias_rppd_length.patch, caught by
       zring_frequency), process_sign (compensation, tests/faults/process_sign.patch, caught by
       error_corners) and short_supply_gate (logic, caught by logic_bench) in
       signoff/gadring.toml; tring_via_shifted (layout, caught by LVS) in signoff/gadring_tring.toml;
       core_vbn_open (layout, caught by LVS) in signoff/gadring_core.toml
     - met in the full run: replica_length_slip (circuit: the zbias replica drawn at L = 12 um,
       caught by zring_frequency) and short_supply_gate (logic, caught by logic_bench) in
       signoff/gadring.toml; tring_via_shifted (layout, caught by LVS) in
       signoff/gadring_tring.toml; core_vbn_open (layout: the core's VBN link without its Via1,
       caught by LVS) in signoff/gadring_core.toml, caught in that configuration's own run on
       commit 57b52cf and in the full run of 442ec56; bias_rppd_length (circuit: the zbias rppd
       drawn 264 um long, which moves the ring model's f_Z law; caught by zring_frequency,
       39.84 MHz) in signoff/gadring.toml, caught in the full run of 02cebf6; process_sign (the
       compensation: the process gain's p_t term subtracted, tests/faults/process_sign.patch) in
       signoff/gadring.toml, caught by error_corners in the full run (18.06 C at slow)
