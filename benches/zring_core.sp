Gadring ZTC ring in the drawn core: f_Z at the corner's temperature and supply
.option method=trap
vs vdd 0 {vdd}
vstep step 0 pwl(0 0 1n 1)
ez enz 0 vol='v(vdd)*v(step)'
xc vdd 0 0 enz tclk zclk tosc zosc vbn gadring_core
clt tclk 0 20f
clz zclk 0 20f
.save v(zclk) i(vs)
.csparam vh={vdd/2}
.csparam vsup={vdd}
.control
tran 50p 2500n 0 50p
* two windows of 20 cycles after the first 42 (the bias settles about 1 us from idle at slow)
meas tran a0 when v(zclk)=vh rise=43
meas tran a1 when v(zclk)=vh rise=63
meas tran a2 when v(zclk)=vh rise=83
meas tran is avg i(vs) from=a1 to=a2
let f_z_mhz = 20/(a2-a1)/1e6
let settle_ppm = 1e6*abs((a2-a1)/(a1-a0)-1)
let power_uw = -is*vsup*1e6
print f_z_mhz settle_ppm power_uw
.endc
.end
