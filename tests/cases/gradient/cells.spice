* Known-answer case of benches/gradient.tcl's netlist copies: two tiny leaf cells under the
* project's names (what signoff's netlist gives: comments, a continuation line, a resistor)
.subckt gadring_tring VDD VSS IN OUT
XN1 OUT IN VSS VSS sg13_lv_nmos w=0.3u l=1.1u
XP1 OUT IN VDD VDD
+ sg13_lv_pmos w=0.9u l=1.1u
XR OUT mid VSS rppd w=0.5u l=2u
.ends gadring_tring
.subckt gadring_buf VDD VSS IN OUT
XN1 OUT IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends gadring_buf
