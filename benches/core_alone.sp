Gadring core on its own configuration: both rings running together, f_T and f_Z at the corner
.option method=trap
vs vdd 0 {vdd}
vstep step 0 pwl(0 0 1n 1)
ee en 0 vol='v(vdd)*v(step)'
xa vdd 0 en en tclk zclk tosc zosc vbn gadring_core
clt tclk 0 20f
clz zclk 0 20f
.save v(tclk) v(zclk)
.csparam vh={vdd/2}
.control
tran 50p 3300n 0 50p
meas tran t1 when v(tclk)=vh rise=23
meas tran t2 when v(tclk)=vh rise=43
* f_Z after the first 42 cycles: the bias settles about 1 us from idle at slow
meas tran z1 when v(zclk)=vh rise=43
meas tran z2 when v(zclk)=vh rise=63
let f_t_mhz = 20/(t2-t1)/1e6
let f_z_mhz = 20/(z2-z1)/1e6
print f_t_mhz
print f_z_mhz
.endc
.end
