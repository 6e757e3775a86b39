* gadring_tring: the temperature ring (architecture, "Principle" and "Blocks and ports").
* Five stages of long-channel sg13_lv inverters; stage 1 is a NAND2 with EN. Long channels make the
* drive current mobility-dominated (f_T falls with temperature) and cut mismatch; the ring swings
* rail to rail. EN low: n1 is held high by XP1b and the foot XN1b is off, so the ring stops with
* n1 = 1, n2 = 0, OUT = 1, n4 = 0, n5 = 1 and draws only leakage. One instance per transistor (no m),
* so each stage mismatches on its own.
* OUT is node n3, the middle stage's output. It carries the buffer's input and the route to it
* (gadring_analog adds that route, 2 fF); every other node carries an equal load (dummy gates of the
* buffer's first stage and a 2 fF balance stub), so the five stages are alike.
* Measured (decks in /tmp/work_tring: char_tring.py, char_mismatch.py, char_misc.py; ring with
* gadring_buf, 2 fF at OUT and 20 fF on the buffer, as in gadring_analog):
*   typ (tt, 27 C, 1.2 V): f_T 129.3 MHz, 19.7 uW; d ln f_T/dT -0.278 %/C at 27 C, -0.241 %/C at
*   105 C; d ln f_T/dVDD 1.06 /V (curvature -1.76 /V2).
*   over tt/ss/ff, -20 to 105 C, 1.08 to 1.32 V: f_T 83.4 MHz (ss, 105 C, 1.08 V) to 178.5 MHz (ff,
*   -20 C, 1.32 V), power 9.7 to 35.5 uW; TC -0.22 to -0.25 %/C at 105 C, -0.26 to -0.29 %/C at 27 C.
*   mismatch (10 seeds, typ): period sigma 0.30 %, TC sigma 0.07 % of itself.
*   starts at the steady period from the first cycle after EN rises; EN low: 0.8 nA at typ.
.subckt gadring_tring VDD VSS EN OUT
* stage 1, NAND2. Feedback pair is the same as every other stage (L = 1.1 um: sets f_T; Wp/Wn = 3
* because the long PMOS is weak: trip point 0.54 V, rise and fall edges within 1.5x).
XP1a n1 n5 VDD VDD sg13_lv_pmos w=0.9u l=1.1u
XN1a n1 n5 m1 VSS sg13_lv_nmos w=0.3u l=1.1u
* EN devices: short channel so they are near-ideal switches: the foot XN1b (same width as the
* stage, 1/8 of its length: about 1/10 of its resistance) barely slows stage 1 and adds no
* temperature law of its own; XP1b is minimum size, it only holds n1 high when EN is low.
XP1b n1 EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XN1b m1 EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* stages 2 to 5: same pair as stage 1's feedback pair
XP2 n2 n1 VDD VDD sg13_lv_pmos w=0.9u l=1.1u
XN2 n2 n1 VSS VSS sg13_lv_nmos w=0.3u l=1.1u
XP3 OUT n2 VDD VDD sg13_lv_pmos w=0.9u l=1.1u
XN3 OUT n2 VSS VSS sg13_lv_nmos w=0.3u l=1.1u
XP4 n4 OUT VDD VDD sg13_lv_pmos w=0.9u l=1.1u
XN4 n4 OUT VSS VSS sg13_lv_nmos w=0.3u l=1.1u
XP5 n5 n4 VDD VDD sg13_lv_pmos w=0.9u l=1.1u
XN5 n5 n4 VSS VSS sg13_lv_nmos w=0.3u l=1.1u
* balance: on every node but OUT, dummy gates the size of gadring_buf's first stage (source, drain
* and bulk on their rail), standing in for the buffer's input that OUT carries
XDP1 VDD n1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XDN1 VSS n1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XDP2 VDD n2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XDN2 VSS n2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XDP4 VDD n4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XDN4 VSS n4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XDP5 VDD n5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XDN5 VSS n5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* estimated wire load, removed when drawn: stage to next stage in a folded row (stages placed
* 1 5 2 4 3 so that no link, the feedback included, spans more than two pitches), about 8 um of
* Metal1/Metal2 each
cw1 n1 VSS 1f
cw2 n2 VSS 1f
cw3 OUT VSS 1f
cw4 n4 VSS 1f
cw5 n5 VSS 1f
* estimated wire load, removed when drawn: balance stubs, drawn as dummy Metal2 stubs as long as the
* OUT route to the buffer (the 2 fF that gadring_analog puts on T_OSC)
cb1 n1 VSS 2f
cb2 n2 VSS 2f
cb4 n4 VSS 2f
cb5 n5 VSS 2f
.ends gadring_tring
