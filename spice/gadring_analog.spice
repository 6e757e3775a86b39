* gadring_analog: the core and its two level-restoring buffers; what the benches instantiate.
* T_CLK and Z_CLK are full-swing clocks for the counters of gadring_ctrl (the benches load each
* with at least 20 fF, as the synthesised counter's clock pins would).
.subckt gadring_analog VDD VSS EN_T EN_Z T_CLK Z_CLK
xcore VDD VSS EN_T EN_Z t_osc z_osc vbn gadring_core
xbt VDD VSS t_osc T_CLK gadring_buf
xbz VDD VSS z_osc Z_CLK gadring_buf
* estimated wire loads, removed when drawn: core to buffers, about 20 um of Metal2 each
cw_t t_osc VSS 2f
cw_z z_osc VSS 2f
.ends gadring_analog
