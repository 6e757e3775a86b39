.subckt gadring_analog VDD VSS EN_T EN_Z T_CLK Z_CLK
xcore VDD VSS EN_T EN_Z T_CLK Z_CLK t_osc z_osc vbn gadring_core
.ends gadring_analog
