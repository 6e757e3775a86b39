# supply_code_step: the record

Row: supply_code_step (the project's own), supply.s_step_c at most 0.3 C at every corner, 27 C,
1.2 V: how far the reading moves when the supply code S is one count higher (benches/supply.tcl
reads the 1.2 V point's counts again with S + 1). At 27 C the reading is 27 C + G g x with
x = (C27 - D) / N and D = N + k S + ..., so one count of S moves it by about G g |k| / N: G =
356.7 C, |k| about 1.7 counts of N per count of S, N about 2,000, and the process gain g (1.16 at
fast) multiplies it. The step is the supply code's quantisation seen through the slope trim; it
falls only if S gets finer, or if the supply is read through something other than S.

## Attempt 1: both z_clk edges in S (commit 7756108, before the row existed)

S counts both edges of the ZTC ring's clock in the 16 clk gate (a rising-edge and a falling-edge
counter, gadring_edge_count), which halved the step of a one-edge count. Measured: 0.266 C at typ,
0.234 C at slow and 0.305 C at fast in the full run of 58ef5b5 (schematic rings), and 0.289, 0.250
and 0.328 C in the CI run of 7c870ca (the drawn core extracted flat: the ZTC ring 7 % slower, so
fewer counts, and the gain 1.163 at fast).

## Attempt 2: the supply term (commits 070540a to 7c5e47d)

Not a lever for this row, recorded for what it did to it: the supply term is zero at S = S27 and
at x = 0, but its curvature and slope terms add to the derivative of the reading with respect to
S, and G was refitted (356.7 C) with the term in place. Measured in the full run of 7c5e47d (a
clean clone; `make test` without its datasheet check, whose data that run made; README, Results):
0.297 C at typ, 0.250 C at slow, 0.344 C at fast, as in the same run of 7d4c7dd before the supply
constants were refitted without tt: the fast corner's process gain is now 1.197 (1.163 before),
the gain law refitted with the supply term in place (doc/process.md).

## The lever left: a fractional S (analysed, not built)

The time between each end of the supply gate and the nearest counted z_clk edge, measured in t_clk
edges, gives S a fraction: at 27 C the temperature ring gives f_T / f_Z, about 2.2, of its edges
(both counted) per half period of the ZTC ring, so the fraction would cut the step to about a
third, some 0.12 C at fast. What it needs, against what is left:

- Counters of t_clk edges from each gate edge to the next z_clk edge, rising and falling as N's
  are, with the z_clk edge brought into t_clk's domain through a synchroniser: about 40 flops
  (49 um2 each at the slow library), some 2,000 um2 with their logic, against the 1,985 um2 that
  logic_area leaves (58,015 of 60,000 um2, flow bench of the same run).
- The fraction's weight is 2 W_Z / N counts of S per t_clk edge: one more multiplication in the
  reading (its constant per die, k 2 W_Z / N27, from production), three z_clk cycles, against
  the 0.153 us that the engine has left at the slowest ZTC ring the window allows (about 4.7
  cycles at 30.7 MHz; logic bench window_14us_valid).
- The temperature ring runs until the gate's end at 16.5 us instead of stopping once N is final
  (the window ends by 14 us), a few per cent more of its power.

The first item alone is over the area row; a build would first need area back elsewhere in the
logic (the engine is some 37,000 um2 of the 58,015). The row stays on the pending list with its figure.
