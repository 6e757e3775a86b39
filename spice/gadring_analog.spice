* gadring_analog: what the benches instantiate: the core, with its two level-restoring buffers.
* T_CLK and Z_CLK are full-swing clocks for the counters of gadring_ctrl (the benches load each
* with at least 20 fF, as the synthesised counter's clock pins would). The core's routes are in its
* extraction (signoff/gadring.toml simulates the drawn core); on the schematic they are left out.
.subckt gadring_analog VDD VSS EN_T EN_Z T_CLK Z_CLK
xcore VDD VSS EN_T EN_Z T_CLK Z_CLK t_osc z_osc vbn gadring_core
.ends gadring_analog
