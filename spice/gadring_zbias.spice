* gadring_zbias: bias of the ZTC reference ring (zring).
* A diode-connected lv NMOS (replica of the zring feet) fed from VDD through rppd sets VBN; the
* bias current is (VDD - VBN)/R. The replica sits just below its ZTC point (L = 10 um, 2 um
* fingers: ZTC near 0.40 V and 9 uA per square, found by simulation; here 0.383 V and 6.1 uA per
* square at typ), so VBN falls about 150 uV/C and cancels rppd's +170 ppm/C: the bias current is
* flat within 0.1 % from -20 to 105 C (DR8). cap_cmim filters VBN (DR9). EN low opens the supply
* switch (the resistor's current is cut) and pulls VBN to VSS.
* Measured with the zring it drives (decks in the zring run folder: ch_<corner>_<T>_<V>.sp made by
* run.py, zbias_pole.sp, zbias_settle.sp, off_state.sp; ZTC search ztc.sp):
*   bias current at typ 7.30 uA, 8.8 uW; 7.292 / 7.299 / 7.299 / 7.296 uA at -20 / 27 / 60 / 105 C
*   VBN at typ 0.3830 V; 0.3896 / 0.3782 / 0.3707 V at -20 / 60 / 105 C (about -150 uV/C)
*   VBN pole 2.5 MHz (R || 1/gm = 12.3 kohm, 4.5 pF); EN switch drop 0.6 mV
*   from idle at slow (ss, wcs, -20 C, 1.08 V): VBN within 1 % 507 ns and 0.1 % 610 ns after EN,
*   ring period 1 us after EN within 112 ppm of its final value (zbias_settle.sp)
*   EN low: VBN 2 uV, zbias + zring 2.7 nA (off_state.sp)
.subckt gadring_zbias VDD VSS EN VBN
* EN inverter: enb drives the supply switch and the VBN pull-down
XPI enb EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNI enb EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* supply switch, big so that its drop (about 0.4 mV at 7.3 uA) and that drop's temperature
* dependence are negligible against VDD - VBN = 0.82 V
XPS ntop enb VDD VDD sg13_lv_pmos w=40u l=0.13u
* rppd 440 squares, about 114 kohm at typ (260 ohm/sq): sets 7.3 uA, places the replica below ZTC
XR ntop VBN VSS rppd w=0.5u l=220u
* replica diode: same L and finger width (2 um) as the zring feet and mirror, 120 um2 of gate
* (DR10: A_VT 3.9 mV um gives 0.36 mV sigma); density 6.1 uA/sq, just below ZTC
XD VBN VBN VSS VSS sg13_lv_nmos w=12u l=10u ng=6
* VBN pull-down while EN is low; L = 1 um keeps its off leakage negligible at 105 C
XPD VBN enb VSS VSS sg13_lv_nmos w=0.3u l=1u
* filter: 55 x 55 um = 3025 um2 of cmim, 4.5 pF; with R || 1/gm = 12.3 kohm the pole is 2.5 MHz
XC VBN VSS cap_cmim w=55u l=55u
.ends gadring_zbias
