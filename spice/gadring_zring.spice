.subckt gadring_zring VDD VSS EN VBN OUT
* --- currents ---
* foot, stage a: same L and finger width (2 um) as the zbias replica and the same size, so Ia
* equals the bias current; 120 um2 of gate against the replica's 120 um2 (0.36 mV sigma each)
XFa xa VBN VSS VSS sg13_lv_nmos w=12u l=10u ng=6
* PMOS chain for stage b: an NMOS copy of the foot feeds the diode PMOS; the head copies it 1:1.
* NMOS as the foot (120 um2); PMOS L = 7 um and 4 um fingers, 112 um2 each, W/L 2.3 for about
* 0.3 V of overdrive at the bias current: the head stays saturated up to VM at 1.05 V
XMN vbp VBN VSS VSS sg13_lv_nmos w=12u l=10u ng=6
* the diode in two halves of two fingers, XMPa and XMPb, drawn either side of the head XHb so that
* the mirror's two devices share one centroid (a gradient along the row would skew the copy)
XMPa vbp vbp VDD VDD sg13_lv_pmos w=8u l=7u ng=2
XMPb vbp vbp VDD VDD sg13_lv_pmos w=8u l=7u ng=2
XHb yb vbp VDD VDD sg13_lv_pmos w=16u l=7u ng=4
* --- stage a: ramps down while OUT is low ---
* steering pair (same type, so xa does not move when the current changes path): XSa into sa while
* OUT is low (ob high), XDa dumps to VDD while OUT is high; small, they pass only Ia
XSa sa ob xa VSS sg13_lv_nmos w=0.5u l=0.13u
XDa VDD OUT xa VSS sg13_lv_nmos w=0.5u l=0.13u
* reset to VDD while OUT is high (ob low); 1 um brings sa back from VM well inside stage b's ramp
XRa sa ob VDD VDD sg13_lv_pmos w=1u l=0.13u
* park: holds sa at VDD while EN is low, so that the ring waits at the start of stage a's ramp
* with both currents already in their running paths (no kick to VBN when EN rises); minimum size
XPa sa EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* ramp cap: 8 x 8 um of cmim, about 96 fF (the kit's 1.5 fF/um2): C VDD / I with the bias current
* is most of T, so the latch's delays stay a small share; it swamps the gate, junction and wire
* capacitance on sa (whose laws differ); larger would slow f_Z at slow, 1.05 V, where W_Z's 14 us
* window is set, and lengthen every bench point
XCa sa VSS cap_cmim w=8u l=8u
* --- stage b: ramps up while OUT is high ---
* steering pair: XSb into sb while OUT is high (ob low), XDb dumps to VSS while OUT is low
XSb sb ob yb VDD sg13_lv_pmos w=1u l=0.13u
XDb VSS OUT yb VDD sg13_lv_pmos w=1u l=0.13u
* reset to VSS while OUT is low (ob high)
XRb sb ob VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* ramp cap: as stage a's, so that VM cancels
XCb sb VSS cap_cmim w=8u l=8u
* --- reading inverters: identical, so the same VM ends both ramps. Wide for gain at ss, -20 C,
* 1.05 V (where Vtn + |Vtp| nears VDD); their gate capacitance is a few per cent of the ramp cap
XIaP ra sa VDD VDD sg13_lv_pmos w=2u l=0.13u
XIaN ra sa VSS VSS sg13_lv_nmos w=1u l=0.13u
XIbP rb sb VDD VDD sg13_lv_pmos w=2u l=0.13u
XIbN rb sb VSS VSS sg13_lv_nmos w=1u l=0.13u
* --- latch: pn = NOR(ra, OUT); OUT = NOR(c, pn); c = NAND(rb, EN) ---
* ra high (sa crossed) sets OUT; c high (sb crossed, or EN low) clears it. Minimum lengths; NOR
* PMOS 2x for their series stack
XL1P1 l1 ra VDD VDD sg13_lv_pmos w=1u l=0.13u
XL1P2 pn OUT l1 VDD sg13_lv_pmos w=1u l=0.13u
XL1N1 pn ra VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XL1N2 pn OUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XL2P1 l2 c VDD VDD sg13_lv_pmos w=1u l=0.13u
XL2P2 OUT pn l2 VDD sg13_lv_pmos w=1u l=0.13u
XL2N1 OUT c VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XL2N2 OUT pn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XCP1 c rb VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCP2 c EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCN1 c rb g1 VSS sg13_lv_nmos w=0.5u l=0.13u
XCN2 g1 EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* ob = NOT OUT drives the steering and reset switches, so that a stage is reset only after the
* latch has flipped (a reset driven from pn raced the latch: the reset pulled the ramp back across
* VM before OUT held pn). Twice the minimum, it drives four small gates
XOP ob OUT VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XON ob OUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends gadring_zring
