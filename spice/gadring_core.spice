* gadring_core: the drawn core of Gadring: the temperature ring,
* the ZTC ring and the ZTC ring's bias. EN_T runs the temperature ring; EN_Z runs the ZTC ring and
* its bias together. T_OSC and Z_OSC are the rings' taps (slow edges on Z_OSC); VBN is the bias
* node, brought out for probing and for the layout's label.
* This level holds no device of its own. It is drawn (layout/core.tcl) as the three leaf cells
* placed and wired; its routes are in the extraction of signoff/gadring_core.toml, while the
* benches of signoff/gadring.toml read the leaf cells' extractions and this file.
.subckt gadring_core VDD VSS EN_T EN_Z T_OSC Z_OSC VBN
xt VDD VSS EN_T T_OSC gadring_tring
xb VDD VSS EN_Z VBN gadring_zbias
xz VDD VSS EN_Z VBN Z_OSC gadring_zring
.ends gadring_core
