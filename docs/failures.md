# Design failures

Each failure met while designing Gadring, with its cause and its fix. Newest last.

## Benches

**Ring periods moved with the integration step.** A test ring's period measured 0.58 % longer with
ngspice's gear method and steps left to truncation-error control than with 2 ps steps; trapezoidal
integration left alone was 0.3 % long. At -0.25 %/C that is one to two degrees, and it differs from
point to point. Cause: gear's numerical damping and large steps across the ring's edges. Fix: every
bench integrates trapezoidally with steps of at most 20 ps (4e-4 against 2 ps steps, the same at
every point of a run); 10 ps gave 9e-5 at twice the cost. (Test ring of 11 inverters, L = 1 um,
and a 4-stage starved ring, typical corner, decks kept out of the tree.)

**A bench point cost two minutes.** The first point deck asked for 10 ps output steps, which made
ngspice cap its internal step at 10 ps: 30,000 time points for 300 ns, almost all of it spent
evaluating the PSP models. Fix: output step 50 ps with an explicit 20 ps step cap, and far fewer
cycles measured (3 ZTC-ring cycles skipped, 5 measured): a period from interpolated crossings 75 ns
apart is precise to about 1e-6, so long runs bought nothing.

## Control logic

**The supply code read two counts low** (1017 against 1018.98 in the logic bench). Cause: the gate
synchroniser's flops were held in the z-domain reset, which releases two z_clk edges after the
clear ends, so the gate's opening reached the counter two edges late while its closing did not.
Fix: the gate and window synchronisers are cleared by the clear line itself, not by the domain
reset, and are one flop longer than the reset synchroniser.

**Synthesis failed `check -assert` ("wire used but has no driver" on every flop).** Cause: dfflibmap
placed liberty cells whose pin directions yosys did not know. Fix: `read_liberty -lib` before
synthesis (tb/run_synth.sh).

**The t_clk acknowledgements alone did not catch a stale count.** A copy that cleared only the
rising-edge counter through t_clk still passed, because the other polarity's flags caught it; the
logic bench fails once both polarities lose the asynchronous clear, which is what DR7 relies on.
