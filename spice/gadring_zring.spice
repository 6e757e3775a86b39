* gadring_zring: ZTC reference ring oscillator, starved on both edges from VBN.
* Measured with gadring_zbias driving VBN, 5 fF estimated buffer load on OUT, 40 periods after
* 20 (decks ch_<corner>_<T>_<V>.sp from run.py; mismatch mc_tt_mismatch_<T>_1.2_s<N>.sp):
*   typ (tt, 27 C, 1.2 V): f_Z 61.95 MHz; zring 23.3 uA, 28.0 uW (zbias 7.3 uA more)
*   tt, 1.2 V: 61.750 / 61.948 / 61.956 / 61.785 MHz at -20 / 27 / 60 / 105 C: best-line slope
*     +4.8 ppm/C, end to end +4.5 ppm/C; curvature -0.82 ppm/C2 (peak near 45 C, 0.33 % p-p)
*   tt, 27 C: 56.04 / 57.40 / 59.83 / 61.95 / 63.80 / 65.44 MHz at 1.05 / 1.08 / 1.14 / 1.2 /
*     1.26 / 1.32 V: d ln f / d VDD = 0.54 /V at 1.2 V, d2 ln f / d VDD2 = -1.5 /V2
*   slowest: ss, 1.05 V, -20 C: 41.32 MHz, 0.667 of typ; fastest: ff, 1.32 V, -20 C: 81.59 MHz
*   mismatch (10 seeds, tt 27 C): f_Z sigma 0.86 %, temperature coefficient sigma 19 ppm/C
*   open: the temperature coefficient moves with corner: +780 ppm/C at ss 1.05 V, -270 ppm/C at
*     ff 1.32 V, while the bias current moves only +160 / -90 ppm/C there (the gate that reads
*     each slow ramp is near its threshold sum at ss, cold, 1.05 V)
*   OUT full swing; 10-90 % rise 0.11 ns, fall 0.26 ns into 5 fF at typ (0.17 / 0.37 ns at ss)
.subckt gadring_zring VDD VSS EN VBN OUT
* PMOS bias: one NMOS at VBN (a copy of one foot) feeds the diode PMOS; vbp drives the heads 1:1
XMN vbp VBN VSS VSS sg13_lv_nmos w=6u l=10u ng=3
XMP vbp vbp VDD VDD sg13_lv_pmos w=18u l=5u ng=3
* vbp pulled to VDD while EN is low (heads off)
XPU vbp EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* Four timing stages in the loop a1 -> b1 -> a2 -> b2. Each stage charges its own cmim node s
* with a constant starved current, steered (never switched off: the starving device stays in
* saturation and its drain node stays put, so no charge is shared), and is reset fast to the rail.
* An a-stage ramps down from VDD with a foot current, a b-stage ramps up from VSS with a head
* current; each ramp ends at the switching point VM of the next gate, so a period is
* C (VDD - VM)/In + C VM/Ip twice over, 2 C VDD / I: VM and its temperature dependence cancel.
* feet: 6u/10u, 2 um fingers as the replica; two feet, 60 um2 each, 120 um2 averaged over the
* stages against the replica's 120 um2 (DR10: about 0.35 mV sigma each side)
* heads: 18u/5u, 6 um fingers as the diode PMOS XMP
* a1: NMOS-starved ramp down while pa1 is high (current dumped to VDD through XDa1 while low)
XFa1 xa1 VBN VSS VSS sg13_lv_nmos w=6u l=10u ng=3
XSa1 sa1 pa1 xa1 VSS sg13_lv_nmos w=0.5u l=0.13u
XDa1 VDD u xa1 VSS sg13_lv_nmos w=0.5u l=0.13u
XRa1 sa1 pa1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XCa1 sa1 VSS cap_cmim w=3.5u l=3.5u
Cwa1 sa1 VSS 1f $ estimated wire load, removed when drawn
* b1: PMOS-starved ramp up while pb1 is low (head current dumped to VSS through XDb1 while high)
XHb1 yb1 vbp VDD VDD sg13_lv_pmos w=18u l=5u ng=3
XSb1 sb1 pb1 yb1 VDD sg13_lv_pmos w=1u l=0.13u
XDb1 VSS ta1 yb1 VDD sg13_lv_pmos w=1u l=0.13u
XRb1 sb1 pb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCb1 sb1 VSS cap_cmim w=3.5u l=3.5u
Cwb1 sb1 VSS 1f $ estimated wire load, removed when drawn
* a2
XFa2 xa2 VBN VSS VSS sg13_lv_nmos w=6u l=10u ng=3
XSa2 sa2 pa2 xa2 VSS sg13_lv_nmos w=0.5u l=0.13u
XDa2 VDD tb1 xa2 VSS sg13_lv_nmos w=0.5u l=0.13u
XRa2 sa2 pa2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XCa2 sa2 VSS cap_cmim w=3.5u l=3.5u
Cwa2 sa2 VSS 1f $ estimated wire load, removed when drawn
* b2
XHb2 yb2 vbp VDD VDD sg13_lv_pmos w=18u l=5u ng=3
XSb2 sb2 pb2 yb2 VDD sg13_lv_pmos w=1u l=0.13u
XDb2 VSS ta2 yb2 VDD sg13_lv_pmos w=1u l=0.13u
XRb2 sb2 pb2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCb2 sb2 VSS cap_cmim w=3.5u l=3.5u
Cwb2 sb2 VSS 1f $ estimated wire load, removed when drawn
* gates between stages: the first sees the slow ramp (minimum size, short crowbar), the second
* gives the drive's complement (t is the complement of p for the steering pair)
* sa1 -> ta1 -> pb1 (non-inverting: sa1 falling starts b1's ramp up)
XI1P ta1 sa1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI1N ta1 sa1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI2P pb1 ta1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI2N pb1 ta1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* sb1 -> tb1 -> pa2 (non-inverting)
XI3P tb1 sb1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI3N tb1 sb1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI4P pa2 tb1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI4N pa2 tb1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* sa2 -> ta2 -> pb2 (non-inverting)
XI5P ta2 sa2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI5N ta2 sa2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XI6P pb2 ta2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI6N pb2 ta2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* sb2 -> tb2 -> u = NAND(tb2, EN) -> pa1 (inverting, closes the loop); EN low holds pa1 low:
* every stage then sits reset (sa high, sb low) and the ring stops
XI7P tb2 sb2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI7N tb2 sb2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XGP1 u tb2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XGP2 u EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XGN1 u tb2 g1 VSS sg13_lv_nmos w=0.5u l=0.13u
XGN2 g1 EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI8P pa1 u VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XI8N pa1 u VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Cwta1 ta1 VSS 0.5f $ estimated wire load, removed when drawn
Cwpb1 pb1 VSS 0.5f $ estimated wire load, removed when drawn
Cwtb1 tb1 VSS 0.5f $ estimated wire load, removed when drawn
Cwpa2 pa2 VSS 0.5f $ estimated wire load, removed when drawn
Cwta2 ta2 VSS 0.5f $ estimated wire load, removed when drawn
Cwpb2 pb2 VSS 0.5f $ estimated wire load, removed when drawn
Cwtb2 tb2 VSS 0.5f $ estimated wire load, removed when drawn
Cwu u VSS 0.5f $ estimated wire load, removed when drawn
Cwpa1 pa1 VSS 0.5f $ estimated wire load, removed when drawn
* output: pb1, a full-swing gate output (low while b1 ramps up)
R_out pb1 OUT 1
.ends gadring_zring
