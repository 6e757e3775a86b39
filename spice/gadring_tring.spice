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
.ends gadring_tring
