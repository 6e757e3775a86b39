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
