* the core: one drawn ring, one drawn buffer
.subckt gadring_core VDD VSS A Y
xt VDD VSS A a1 gadring_tring
xbt VDD VSS a1 Y gadring_buf
.ends gadring_core
