* gadring_analog: what the benches instantiate: the core (with its two level-restoring buffers)
* and the wiring of its own routes that the leaf cells' extractions leave out. T_CLK and Z_CLK are
* full-swing clocks for the counters of gadring_ctrl (the benches load each with at least 20 fF, as
* the synthesised counter's clock pins would).
.subckt gadring_analog VDD VSS EN_T EN_Z T_CLK Z_CLK
xcore VDD VSS EN_T EN_Z T_CLK Z_CLK t_osc z_osc vbn gadring_core
* the core's routes from each ring's tap to its buffer (layout/core.tcl): their capacitance in the
* drawn core's extraction less the leaf cells' own (signoff/gadring_core.toml, typ)
cw_t t_osc VSS 1.6f
cw_z z_osc VSS 0.1f
.ends gadring_analog
