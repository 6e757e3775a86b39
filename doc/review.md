# Gadring: the project's review table

Each finding of the plan's design review (Design review of the Gadring plan, DR1 to DR10) and each
case of the second review (issue "Cases from a second review of the plan", cases 1 to 3), with the
test or run that answers it and its state: **met** (the test ran and holds), **open** (the test
runs and misses, or is not complete; the miss stands in signoff/pending), **not yet built** (the part
that would answer it does not exist yet; its key stands in signoff/pending). Figures name the run
that made them: "fit run" is benches/fit.py of 2026-12-23 (header of rtl/gadring_params.svh);
single-bench runs are `signoff sim signoff/gadring.toml BENCH --corner C --samples 0` of
2026-12-23; README's table is the full run named above it.

| Finding | Test or run that answers it | State |
|---|---|---|
| DR1 window overruns the frame at slow | W_Z = 572 set by benches/fit.py from the slowest ZTC ring (41.98 MHz at ss, 1.05 V) less 3 sigma; every frequency bench prints window_us and fails a point past 14 us; conversion_time row at slow; ripple bench at slow; logic bench cases window_14us_valid and window_15p5us_timeout | met: longest window 12.6 us (supply bench, slow, 1.08 V); the ripple bench at slow converted with the ripple's dip (window 11.96 us) |
| DR2 a single supply slope leaves a bow | fixed term Q (S - S_NOM)^2 fitted at typical by benches/fit.py; supply bench prints bow_c and span_c at every corner (supply_change, supply_span rows) | supply_change met at every corner (1.63 C slow, 27 C); stretch span open at slow and fast, where Q, fitted at typical, does not fit the bow (signoff/pending) |
| DR3 supply code overflows at fast | N and S 12-bit saturating with ovf and sovf (rtl/gadring_ctrl.sv); logic bench cases zring_fast_sovf, supply_code_128MHz (S's two edge counts summed past 4095) and tring_fast_ovf; the benches' counts saturate as the RTL does (benches/gadring_bench.py, counts) | met (logic bench) |
| DR4 gain normalised by a level that holds the supply term | x = (C27 - D)/N divides by the live count (rtl/gadring_corr_core.sv); error_corners row at slow and fast | open: the division is built; error_corners misses at fast (-9.5 C at 105 C) and slow, from the ZTC ring's process-dependent TC; the gain error is not yet printed beside error_c |
| DR5 a straight line through a frequency code | period mapped with the fixed quadratic H x^2 (benches/fit.py prints the map's residual); error rows at -20, 27, 105 C | met at typical: map residual 0.072 C over six temperatures (fit run); the 7-temperature plot belongs to the datasheet, not built |
| DR6 resolution at slow, 105 C, and the floor's phase | both tring edges counted (logic bench normal_conversion); resolution bench takes the unfloored slope from 100 to 110 C | met: see the resolution row in README's table |
| DR7 a dead ring leaves a stale reading | asynchronous clears, toggle acknowledgements, floors (rtl/gadring_ctrl.sv, rtl/gadring_edge_count.sv); logic bench cases tring/zring stuck high, stuck low, stopping mid-window, zring stopping inside the supply gate after its window | met (logic bench) |
| DR8 the ZTC ring is not flat at exact ZTC | replica biased below its ZTC density (spice/gadring_zbias.spice); f_Z over temperature at typ printed by the trim bench (f_z_mhz at -20, 27, 105 C) and the fit run | met at typical: 61.84, 62.02, 61.85 MHz at -20, 27, 105 C (fit run), bowed 0.3 %, within 50 ppm/C on average; open at the corners (+780 and -270 ppm/C in the block's runs) |
| DR9 bias filter cap and settling | 3025 um2 cmim, pole 2.5 MHz (spice/gadring_zbias.spice); conversion bench from idle at slow (conversion_time); ripple bench at typ and slow | open: conversion from idle at slow takes 19.01 us, but its counts differ from the bench points' by 48 LSB (count_agreement, pending); ripple open at slow (1.547 C) |
| DR10 matching of diode and feet | 120 um2 each for the replica and the feet (spice/gadring_zbias.spice, spice/gadring_zring.spice); 30-sample mismatch run (error_typ), untrimmed_spread reported | see the error_typ and untrimmed_spread rows in README's table |
| Case 1: fixed G reads supply as heat at 105 C | supply bench at -20 and 105 C (supply_span_hot_cold, stretch); the suggested S and N27 terms in G are not built | open (signoff/pending: second_review_case1) |
| Case 2: single or continuous conversion undefined | start defined as a level, sampled in idle and at the end of cycle 17 (README, Ports); logic bench cases pulsed_start and held_start | met (logic bench) |
| Case 3: temp has no defined LSB | temp signed 16 bits, LSB 2^-7 C; trim pins' formats in README, Ports; resolution bench prints the coarser of the count step and temp's LSB | met (resolution bench) |
