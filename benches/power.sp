Gadring power: analog blocks and buffers converting continuously
.include spice/gadring_analog.spice
.option method=trap
vsup vdd 0 {vdd}
ven_t en_t 0 pwl(0 0 1n {vdd})
ven_z en_z 0 {vdd}
ehalf half 0 vol='vdd/2'
xdut vdd 0 en_t en_z t_clk z_clk gadring_analog
cl_t t_clk 0 20f
cl_z z_clk 0 20f
.save v(t_clk) v(z_clk) v(half) i(vsup)
.csparam vsupply={vdd}
.control
tran 50p 900n 0 50p
meas tran t_from when v(z_clk)=v(half) rise=8
meas tran t_to when v(z_clk)=v(half) rise=28
meas tran iavg avg i(vsup) from=t_from to=t_to
let power_uw = -iavg * vsupply * 1e6
print power_uw
.endc
.end
