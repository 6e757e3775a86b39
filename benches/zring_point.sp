Gadring ZTC ring: f_Z and power at the corner's temperature and supply
.option method=trap
vsb vddb 0 {vdd}
vsz vddz 0 {vdd}
vsf vddf 0 {vdd}
vstep step 0 pwl(0 0 1n 1)
ez enz 0 vol='v(vddz)*v(step)'
xb vddb 0 vddb vbn gadring_zbias
xz vddz 0 enz vbn zosc gadring_zring
* wire between the cells: VBN estimated, the tap the drawn route's (the core's extraction less
* the cells')
cwv vbn 0 6f
cwz zosc 0 0.1f
xbuf vddf 0 zosc zclk gadring_buf
cl zclk 0 20f
.save v(zclk) v(vbn) i(vsb) i(vsz) i(vsf)
.csparam vh={vdd/2}
.csparam vsup={vdd}
.control
tran 50p 1200n 0 50p
rusage totcputime
meas tran a0 when v(zclk)=vh rise=3
meas tran a1 when v(zclk)=vh rise=23
meas tran a2 when v(zclk)=vh rise=43
meas tran v0 find v(vbn) at=0.9n
meas tran vhi max v(vbn) from=1n to=a2
meas tran vlo min v(vbn) from=1n to=a2
meas tran ib avg i(vsb) from=a1 to=a2
meas tran iz avg i(vsz) from=a1 to=a2
meas tran if avg i(vsf) from=a1 to=a2
let f_z_mhz = 20/(a2-a1)/1e6
let settle_ppm = 1e6*abs((a2-a1)/(a1-a0)-1)
let khi = 1e3*abs(vhi-v0)
let klo = 1e3*abs(vlo-v0)
compose kv values $&khi $&klo
let kick_mv = vecmax(kv)
let power_zring_uw = -iz*vsup*1e6
let power_zbias_uw = -ib*vsup*1e6
let power_buf_uw = -if*vsup*1e6
print f_z_mhz settle_ppm kick_mv power_zring_uw power_zbias_uw power_buf_uw
.endc
.end
