* gadring_core: the drawn core of Gadring (architecture, "Blocks and ports"): the temperature ring,
* the ZTC ring and the ZTC ring's bias. EN_T runs the temperature ring; EN_Z runs the ZTC ring and
* its bias together. T_OSC and Z_OSC are the rings' taps (slow edges on Z_OSC); VBN is the bias
* node, brought out for probing and for the layout's label.
* This level holds no device of its own; the leaf cells are listed in signoff/gadring.toml.
.subckt gadring_core VDD VSS EN_T EN_Z T_OSC Z_OSC VBN
xt VDD VSS EN_T T_OSC gadring_tring
xb VDD VSS EN_Z VBN gadring_zbias
xz VDD VSS EN_Z VBN Z_OSC gadring_zring
* estimated wire load, removed when drawn: VBN runs the length of the ring row (about 60 um of Metal2)
cw_vbn VBN VSS 6f
.ends gadring_core
