Gadring ZTC ring on its own configuration: f_Z at the corner
.include spice/gadring_zbias.spice
.include spice/gadring_buf.spice
.option method=trap
vs vdd 0 {vdd}
vstep step 0 pwl(0 0 1n 1)
ez en 0 vol='v(vdd)*v(step)'
xb vdd 0 vdd vbn gadring_zbias
xz vdd 0 en vbn zosc gadring_zring
* wire: VBN estimated; the tap the drawn route's 0.1 fF and the buffer's input wiring 0.6 fF
* (extractions, typ)
cwv vbn 0 6f
cwz zosc 0 0.7f
xbuf vdd 0 zosc zclk gadring_buf
cl zclk 0 20f
.save v(zclk)
.csparam vh={vdd/2}
.control
tran 50p 1100n 0 50p
meas tran a1 when v(zclk)=vh rise=11
meas tran a2 when v(zclk)=vh rise=31
let f_z_mhz = 20/(a2-a1)/1e6
print f_z_mhz
.endc
.end
