* gadring_core: the drawn core of Gadring: the temperature ring,
* the ZTC ring, the ZTC ring's bias and the rings' two level-restoring buffers. EN_T runs the
* temperature ring; EN_Z runs the ZTC ring and its bias together. T_CLK and Z_CLK are full-swing
* clocks for the counters of gadring_ctrl; T_OSC and Z_OSC are the rings' taps (slow edges on
* Z_OSC), and VBN the bias node, brought out for probing and for the layout's labels.
* This level holds no device of its own. It is drawn (layout/core.tcl) as the four leaf cells
* placed and wired; its routes are in the extraction of signoff/gadring_core.toml, while the
* benches of signoff/gadring.toml read the leaf cells' extractions, this file and gadring_analog.
.subckt gadring_core VDD VSS EN_T EN_Z T_CLK Z_CLK T_OSC Z_OSC VBN
xt VDD VSS EN_T T_OSC gadring_tring
xb VDD VSS EN_Z VBN gadring_zbias
xz VDD VSS EN_Z VBN Z_OSC gadring_zring
xbt VDD VSS T_OSC T_CLK gadring_buf
xbz VDD VSS Z_OSC Z_CLK gadring_buf
.ends gadring_core
