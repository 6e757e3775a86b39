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
* stage 4: output: 0.8/1.6 um for a short edge into the counter's 20 fF at every corner (at most
* 0.3 ns; figures: doc/cells.md), with margin for a heavier synthesised clock pin; equal rise and
* fall within 5 %
XP4 OUT s3 VDD VDD sg13_lv_pmos w=1.6u l=0.13u
XN4 OUT s3 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
.ends gadring_buf
