# The control logic: gadring_ctrl and its correction engine

What rtl/gadring_ctrl.sv and rtl/gadring_engine.sv compute and how, at the length that the files'
own headers no longer carry. The logic bench (tb/gadring_ctrl_tb.sv) checks the engine against an
independent integer reference written from the law below (its functions ref_gain and ref_corr).

## Clock domains and crossings (gadring_ctrl)

Clock domains: clk (bench clock, 1 MHz), z_clk (the ZTC ring, up to 120 MHz), t_clk (the
temperature ring, up to 250 MHz). Both edges of both rings are counted: N = t_clk edges in the
window, S = z_clk edges in the supply gate, each from a rising-edge and a falling-edge counter
(gadring_edge_count, the falling one on the inverted clock), each counter with its own clear and
gate synchronisers. The engine runs on z_clk: the process gain from the pins while the rings count,
the reading once both counts are final.

- clk to the rings: clr_n, a clk register, clears every ring-domain register of the counts
  asynchronously (so a dead ring is cleared too) and is released through a two-flop reset
  synchroniser in each ring domain (each counter and the window); gate and win_req are levels from
  clk registers, taken in through three-flop synchronisers, one flop more than the reset
  synchroniser, so the counters are out of reset before a gate or window edge can reach them.
  eng_clr_n clears the engine's control and is released the same way, a clk cycle later.
- pins to z_clk: the trim pins are static (fuses). The engine reads trim_offset, trim_slope and
  trim_code_s while it computes the gain (cycles 1 and 2, from the engine's release: 34 z_clk
  cycles, about 1.1 us at the slowest ZTC ring) and parks what the reading needs of them (the
  offset and the slope); the reading (cycles 16 and 17) reads trim_code_s again (the die's code S27
  in ds = S - S27) and trim_curv, trim_sup_a and trim_sup_b. A pin that changes between the two
  spoils that one conversion's reading (logic bench case trim_code_s_changed shows the spoiled
  reading exactly: the old code's gain, the new code's S27).
- t_clk to z_clk: win_z, a z_clk register, through the t_clk counters' three-flop synchronisers;
  the t_clk counters' gate-closing acknowledgements (each set once a conversion) through two-flop
  synchronisers in z_clk: then N is final. The falling-edge S counter is on the inverted z_clk, the
  same clock: its count and its done flag are read at the next rising edge (a half-period path), as
  the window's end is.
- z_clk to clk: done, the engine's result flag (set once a conversion), sampled at the clk edge
  that ends cycle 17 and used half a cycle later, when the result (the engine's registers, still
  since done rose) is taken into the outputs.

Cycles (1 MHz clk; r: rising edge, f: the falling edge in the middle of the cycle): -1 rings on
(from idle only); 0f counters released, supply gate and window requested, engine cleared; 1f engine
released: the process gain; 1 the window opens in z_clk and lasts W_Z z_clk cycles; 16f the supply
gate closes (open exactly 16 clk); once N and S are final (about 5 z_clk cycles later) the engine
reads them (37 z_clk cycles); 17f counters cleared; 17r (the end of cycle 17) done sampled, next
conversion or idle; 0f of the next (18.5 us after cycle 0 began) the result with valid, or timeout,
for one clk cycle. The temperature ring (en_t) runs from the start of cycle -1 or 0 until N is
final.

## The pins

| Pin | Width | LSB | What production fuses |
|---|---|---|---|
| trim_offset | 20, signed | 2^-6 count | C27 = 64 N + k S27 at 27 C, 1.2 V: D at the trim |
| trim_slope | 16, signed | 2^-12 count per S LSB | k, so that D(1.14 V) = D(1.26 V) |
| trim_code_s | 12 | 1 | S27, the supply code at 27 C, 1.2 V (the process register) |
| trim_curv | 16, signed | 2^-20 count per S LSB^2 | QD = 2 k / S27: the supply curvature about the die's own code |
| trim_sup_a | 16, signed | 2^-22 per S LSB | A = (c1 / L27^2 + c2) / S27 |
| trim_sup_b | 16, signed | 2^-22 per S LSB per unit of z | B = c3 / L27^2 / S27 |

D = N + k S + QD (S - S27)^2 is the supply-compensated count; L27 = ln(S(1.26 V) / S(1.14 V)) /
0.12 V is the ZTC ring's own supply law at the trim, from the two slope conversions that production
makes anyway; c1, c2 and c3 are design constants (rtl/gadring_params.svh, SUP_C*_Q, fitted by
benches/fit.tcl on the one-factor process points other than tt, the typ corner's own: doc/supply.md). benches/bench.tcl's
gb::derive_trims derives all six pins from the three production conversions the same way for every
bench. A trim_code_s under S_FLOOR (512) is an unfused register: the gain is then exactly 1 and the
die's code in ds is S_NOM; unfused curvature and supply-term pins (0) leave D linear and the supply
term off; the reading is then uncompensated, never unknown.

## The integer law

All shifts are arithmetic (floor); widths are those of the law, and the engine's registers hold
them (the logic bench's reference computes in 128 bits).

The process gain, from the pins alone, while the rings count (trim_code_s < S_FLOOR: gain = 2^14,
exactly 1; otherwise, with S27 = trim_code_s):

    n27  = trim_offset - ((trim_slope * S27) >>> 6)
    nq   = n27 clamped to 0 .. 2^18 - 1, >> 2
    p_t  = (((nq * S27) >> 11) * PT_Q) >>> 18) - 2^12, clamped to +-2^10     LSB 2^-12
    p_z  = ((S27 * PZ_Q) >>> 14) - 2^12, clamped to +-2^10                   LSB 2^-12
    g    = 2^14 + ((A_T * p_t) >>> 10) + ((A_TT * (p_t^2 >> 6)) >>> 16) + ((A_Z * p_z) >>> 10)
    gain = g clamped to 2^13 .. 2^15 - 1                                     LSB 2^-14 (0.5 to 2)

with PT_Q = 2^41 / (16 N_NOM S_NOM) and PZ_Q = 2^26 / S_NOM, rounded.

The reading, from the counts n and s (S27: trim_code_s, or S_NOM if unfused; ds = s - S27):

    num  = trim_offset - (n << 6) - ((trim_slope * s) >>> 6) - ((trim_curv * ds^2) >>> 14)   LSB 2^-6 count
    n == 0: temp = 3456 (27 C) if num == 0, else +32767 or -32768 by num's sign
    |num| >> 7 >= n (|x| >= 2): temp = +32767 or -32768 by num's sign
    else q   = (|num| << 10) / n                       LSB 2^-16: |x|
         m0  = (q * gain) >> 14                        LSB 2^-16: the gain applied
         z   = (ds << 7) + m0, or (ds << 7) - m0 if num < 0          (x g + ds / 512)
         W   = trim_sup_a +- ((trim_sup_b * |z|) >>> 16), - if z < 0, its low 19 bits, signed
         f   = (W * |ds|) >>> 6, its low 19 bits, signed                         LSB 2^-16
         m   = m0 +- ((f * m0) >>> 16), - if ds < 0, its low 20 bits (unsigned)
         t   = 3456 + ((+-G_Q * m) >>> 17), - if num < 0
         temp = t saturated to signed 16 bits (LSB 2^-7 C)

In reals: x = (C27 - D) / N, and the reading is 27 C + G g x (1 + u (PA + PB (g x + ds / 512)))
with u = ds / S27, PA = c1 / L27^2 + c2 and PB = c3 / L27^2 (doc/supply.md). At 27 C (x = 0) and
at the trim's code (ds = 0) the supply term is zero, so the trims and the 27 C readings do not
move with it. The map T = 27 C + G m is linear: the quadratic H m^2 of earlier laws went with the
cycles that the supply term needed (its residual at typical, 0.35 C at most over -20 to 105 C in
the fit run of doc/supply.md, is in the datasheet's error budget).

## The machine

a = the multiplicand (signed, 19 bits), {ph, pl} = the product register (20 + 40 bits); each
multiply step adds a * (the low D = 10 bits of pl) to ph and shifts {ph, pl} right by D, so after c
steps {ph, pl} holds the whole product of a and the c low digits of the value loaded into pl, and
every floor above is a fixed slice of it: a product P of c digits is p >>> (40 - 10 c). Each
operation takes a load cycle (which also takes the previous product's result into x, the
accumulator, through its one adder) and c multiply steps; signs are carried by the multiplicand
(a negated constant) or by the accumulator's subtraction, never by a negated register. The divider
takes two quotient bits a step (multiples n, 2n, 3n), shifting the dividend out of pl's top and
the quotient in at its bottom; while it runs, ph holds its remainder and a holds 3 n.

The multiply step is written out rather than left to the synthesiser's multiplier: the digit
{0, dig} as six radix-4 Booth digits, their six partial products (each digit's negation as a bit
at its weight in the next one's empty low bits) and ph in a carry-save tree of five 3:2 stages
into two 30-bit vectors. An adder of their low 10 bits writes pl's new top digit and a carry, cin;
an adder of their high 20 bits (its upper half for either carry of its lower half) writes ph. So
ph + cin is the step's true high part: the next step takes cin into the tree (at bit 0 of its
third partial product), and where the load cycles read p (the slices, pm, m0) they read
{ph + cin, pl}. Each load cycle and divider step clears cin. With `a * dig` and one 30-bit sum,
the flow's synthesis (ABC's area script) made a product adder and the sum each a ripple chain in
series, and the routed logic missed z_clk's 8.33 ns at the slow corner by 0.054 ns (doc/failures.md);
with the two short adders the latest of ph's inputs settles at 5.86 ns after the clock edge in
place of 7.33 ns, and the cells take 308 um2 less (yosys with the flow's ABC area script, OpenSTA
on the slow library, before placement, ideal clocks).

gr holds the gain from the end of the constants (const_ok) until the reading's m0 replaces it: the
benches' harness takes the gain at const_ok.

| Phase | Load states (run steps) | z_clk cycles |
|---|---|---|
| the gain, from the engine's release | P1 (2), P2, P4 (2), P5 (4), P6, P8 (2), P9 (3), P10 (2), P11 (2), P12, P13 (2), PE, PG, PK | 34 |
| wait for the counts | WAIT | |
| the reading, once counts_ok | WAIT (2), C2 (2), C3 (3), C4, DV (9), C6 (2), C7, C8 (2), C9 (2), C11 (2), C12 (2), CE | 37 |

With the counts final at once (the benches' harness), reset to done takes 71 cycles at most
(logic bench case engine_cycles). In a conversion the reading has from the supply gate's end
(16.5 us) to the sampling of done (18.0 us), the counts' own 5 cycles included: at the slowest ZTC
ring that the window allows (30.7 MHz: a 14 us window), the logic bench's case window_14us_valid
prints the margin left (0.153 us, logic bench of this commit).
