# What a full run costs, and the levers tried

CI's budgets (architecture, "Benches"): the whole of `make test` within 30 minutes on 8 cores and
200 core-minutes in all, so that a 2-core machine still finishes inside CI's 120 minutes; `make typ`
within 10 minutes. Each lever below was measured before and after on one bench at one corner; the
full runs' figures are in the README (Results), with each bench's share.

## Where a bench point's time goes

A bench point (benches/point.sp) simulates about 1.28 us of the whole gadring_analog: a 300 ns wait
and two windows of 20 ZTC-ring cycles each, the least that the settling proof allows (design
review R1). With trapezoidal steps of at most 50 ps, a point costs about 50 s of one core; a trim
run holds five points (27 C at 1.14, 1.2 and 1.26 V for the trims, -20 and 105 C for the rows):
`signoff sim signoff/gadring.toml trim --corner typ --samples 0` of commit 9df3f8d took 183 s on
one core (2026-12-25, one other light job beside it). The 30 mismatch samples at typical that the
specification asks for are 30 such runs, over a third of a full run.

## Levers

**The step cap: refused by its study.** The trim bench at typ, slow and fast (no mismatch) with
point.sp's cap at 25, 50 (today's) and 100 ps, each run deriving its own trims (worktrees of commit
57524d4 with only the `tran` line changed; `signoff sim signoff/gadring.toml trim --corner C
--samples 0`, the nine runs at once on 8 cores, 2026-12-25; rings and bias extracted, buffers
schematic: on the schematic, as signoff names it). Readings after trim, in C:

| Corner | 25 ps: -20 C / 105 C | 50 ps | 100 ps | wall time 25 / 50 / 100 ps |
|---|---|---|---|---|
| typ | -19.961 / 104.64 | -19.961 / 104.65 | -19.844 / 104.29 | 455 / 253 / 144 s |
| slow | -18.930 / 105.39 | -18.938 / 105.55 | -18.773 / 105.09 | 526 / 278 / 163 s |
| fast | -21.547 / 103.96 | -21.500 / 103.91 | -21.219 / 103.43 | 394 / 222 / 169 s |

Against the 25 ps run, 100 ps moves the readings by up to 0.53 C (fast, 105 C), ten times the
0.05 C that the lever allows, for 35 to 43 % less time; the cap stays at 50 ps. 50 ps itself reads
within 0.05 C except at slow, 105 C (0.16 C): there the 27 C trim point counts N = 2538 against
2539 at 25 ps, one count that moves the trims.

**The temperature ring stopped once its count is final (en_t).** The co-simulated conversion at
typ (`signoff sim signoff/gadring.toml conversion --corner typ --samples 0`, both runs at once on
the same machine, 2026-12-25, on the schematic as above): 851 s wall and 968 s of one core before (commit 57524d4, the ring
on through cycle 17), 793 s and 916 s after (commit 9df3f8d, the ring off from about 10 us,
although the run simulates 0.5 us more to the later valid): 7 % of a conversion's time. The same
counts within 1 LSB (count_agreement), time_us 19.01 before and 19.51 after.

**The ripple bench's clean reading from bench points and the RTL correction:** in place since
commit 079f48d (one rippled conversion a run, not two); the bench now prints what one count of N
and of S is worth beside the shift (n_count_c, s_count_c).

**The model's grid: already its fit's least.** The model bench fits nine terms of each ring's law
on nine points (three temperatures by three supplies); a law of six terms left 1,300 to 1,700 ppm
and read up to 0.77 C off (benches/model.tcl). Its six comparison temperatures are the row's own
least, and the transistor trims need the 1.14 and 1.26 V points. No point can go.

**A smaller correction: the flow's time follows the cell count.** The flow bench (`tclsh
flow/run.tcl`, four threads) took 21.0 min in the CI run of 757557c (19,281 cells) and 7.4 min,
1,218 s of user time, on commit 9df3f8d (4,669 cells; two conversions running beside it).

**Five supplies, not the specification's seven:** in place since commit 12f5fda (supply bench);
undone by the issue of the supply when hot and cold (review R20): the span rows need the seven,
and the supply bench now runs 9 runs of 7 supplies (63 points, 24 more).

**The flow beside the transistor benches (review R24).** signoff runs a configuration's benches in
the order that its rows need them, the locked rows first: the flow's rows are the project's own,
so in signoff/gadring.toml the flow bench started after every transistor bench that a locked row
needs (at 32.7 min of the CI run of 5752ab4) and ran alone to its end (45.1 min). Its rows and
bench now stand in a configuration of their own, signoff/gadring_flow.toml, which `make test`
runs at the same time as signoff/gadring.toml (the flow's output first, then signoff/gadring.toml's
log, whose last line stays the verdict; `make test` fails if either fails).

**A run's points at once, and the cells' configurations beside the specification.** A full run's
core-minutes are its points' and conversions', but its wall time is set by the runs that end it:
signoff starts the runs in the order that the locked rows need them, so the supply bench's six runs
at -20 and 105 C (ten points each, one after another) started late and ended the run (in the run
of 7d4c7dd, slow at -20 C alone for its last 18 minutes, one point there taking windows of whole
beats). A run now measures its first point (27 C, 1.2 V, every other point's guess) and then all its
other points at once, at most four at a time, each in a folder of its own (gb::measure_each,
doc/benches.md): the same decks, so the same figures (the supply bench at typ, `signoff sim
signoff/gadring.toml supply --corner typ --samples 0` on the working tree of 2026-12-26 beside a
full run: every code and reading of the three runs as in the run of 7d4c7dd; 6 min 15 s wall, 18.9
core-minutes). A trim run then takes two points' time and a supply run about four, against five and
ten. `make test` also starts signoff/gadring.toml first and runs the drawn cells' configurations
and then the flow's beside it, where they ran before it (1 min 45 s in the full run of 7c5e47d).
The core-minutes do not change. `make curves` on 5774a87: 3 min 26 s against 7 min 9 s on 7c870ca,
the same points and figures. The CI run of 903199a, with both: 37 min 43 s and 274 core-minutes,
every figure of signoff/gadring.toml as in the full run of 7c5e47d (48 min 55 s and 269, not
quiet, without them); the specification's configuration ended last, its rows at 35.5 min, the flow
at 31.0 min beside it. The CI run of 710f05d, the same points: 41 min 49 s and 286 core-minutes,
the spread between two quiet runs on one machine.

## What is left

The points themselves: some 290 bench points (the supply bench's 87 among them) and five
co-simulated conversions. On this session's machine a point costs 33 to 40 s of one core (a trim run of five
points, 166 s; full run of 7c5e47d), and the whole run about 270 core-minutes (274 in the CI run of 903199a), under the
issue's 300 but over CI's 200; the same points cost a third more on the machine of the session before
(the full run of 7d4c7dd: 369 core-minutes), so the figure moves with the machine. `make typ` is
the co-simulated conversion at typ: 12 min 3 s and 13.8 core-minutes in a clean clone of commit
02cc8f7 (2026-12-25, nothing else running), 22.8 us of both rings at 50 ps steps. Both stay on the
pending list (cost), with the figures of the runs of record (README, Results).
