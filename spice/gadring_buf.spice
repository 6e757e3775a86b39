* gadring_buf: level-restoring clock buffer. Turns a ring's
* slow or partial-swing edge (the temperature ring's tap, or the starved ZTC ring's 1-2 ns edges)
* into a full-swing clock for a counter. Four inverters, non-inverting, tapered 1 : 1 : 2 : 5.3
* (by NMOS width). The small first stage keeps the load on the ring low and sits at mid-rail; the
* second, same size, gives gain on a slow input edge before the larger stages; the last two drive
* the counter's clock pin (20 fF at least) with a short edge.
.subckt gadring_buf VDD VSS IN OUT
* stage 1: the smallest practical pair (0.15 um NMOS is the kit's minimum width); PMOS 2x so the
* trip point sits near mid-rail (0.58 V at typ), for duty cycle near 50 % on a partial swing; short
* channel for gain and low input capacitance
XP1 s1 IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN1 s1 IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* stage 2: same size as stage 1: sharpens the slow edge while its load is still small, so stage 1
* swings fast and its shoot-through stays short
XP2 s2 s1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XN2 s2 s1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* stage 3: 2x, taper step toward the output stage
XP3 s3 s2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XN3 s3 s2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* stage 4: output: 0.8/1.6 um gives 0.16 ns slew into 20 fF at ss, 1.08 V, 105 C (limit 0.3 ns),
* with margin for a heavier synthesised clock pin; equal rise and fall within 5 %
XP4 OUT s3 VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XN4 OUT s3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ends gadring_buf
