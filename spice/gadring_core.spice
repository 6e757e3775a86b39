.subckt gadring_core VDD VSS EN_T EN_Z T_CLK Z_CLK T_OSC Z_OSC VBN
xt VDD VSS EN_T T_OSC gadring_tring
xb VDD VSS EN_Z VBN gadring_zbias
xz VDD VSS EN_Z VBN Z_OSC gadring_zring
xbt VDD VSS T_OSC T_CLK gadring_buf
xbz VDD VSS Z_OSC Z_CLK gadring_buf
.ends gadring_core
