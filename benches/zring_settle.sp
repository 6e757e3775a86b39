Gadring ZTC ring: start-up from idle
.option method=trap reltol=1e-4
vs vdd 0 {vdd}
vstep step 0 pwl(0 0 1n 1)
ez en 0 vol='v(vdd)*v(step)'
xb vdd 0 en vbn gadring_zbias
xz vdd 0 en vbn zosc gadring_zring
* wire between the cells, estimated
cwv vbn 0 6f
cwz zosc 0 2f
xbuf vdd 0 zosc zclk gadring_buf
cl zclk 0 20f
.save v(zclk) v(vbn)
.csparam vh={vdd/2}
.control
tran 50p 3200n 0 40p
meas tran tf0 when v(zclk)=vh rise=1 td=2400n
meas tran tf1 when v(zclk)=vh rise=21 td=2400n
let pfin = (tf1-tf0)/20
let f_final_mhz = 1e-6/pfin
* 5-cycle windows from 0.2 to 2.2 us against the final period; settle_us: the last one 0.1 % off
let settle_us = 0
meas tran s1 when v(zclk)=vh rise=1 td=200n
meas tran e1 when v(zclk)=vh rise=6 td=200n
let d1 = abs((e1-s1)/5/pfin-1)
if d1 > 1e-3
  let settle_us = e1*1e6
end
meas tran s2 when v(zclk)=vh rise=1 td=400n
meas tran e2 when v(zclk)=vh rise=6 td=400n
let d2 = abs((e2-s2)/5/pfin-1)
if d2 > 1e-3
  let settle_us = e2*1e6
end
meas tran s3 when v(zclk)=vh rise=1 td=600n
meas tran e3 when v(zclk)=vh rise=6 td=600n
let d3 = abs((e3-s3)/5/pfin-1)
if d3 > 1e-3
  let settle_us = e3*1e6
end
meas tran s4 when v(zclk)=vh rise=1 td=800n
meas tran e4 when v(zclk)=vh rise=6 td=800n
let d4 = abs((e4-s4)/5/pfin-1)
if d4 > 1e-3
  let settle_us = e4*1e6
end
meas tran s5 when v(zclk)=vh rise=1 td=1000n
meas tran e5 when v(zclk)=vh rise=6 td=1000n
let d5 = abs((e5-s5)/5/pfin-1)
if d5 > 1e-3
  let settle_us = e5*1e6
end
meas tran s6 when v(zclk)=vh rise=1 td=1200n
meas tran e6 when v(zclk)=vh rise=6 td=1200n
let d6 = abs((e6-s6)/5/pfin-1)
if d6 > 1e-3
  let settle_us = e6*1e6
end
meas tran s7 when v(zclk)=vh rise=1 td=1400n
meas tran e7 when v(zclk)=vh rise=6 td=1400n
let d7 = abs((e7-s7)/5/pfin-1)
if d7 > 1e-3
  let settle_us = e7*1e6
end
meas tran s8 when v(zclk)=vh rise=1 td=1600n
meas tran e8 when v(zclk)=vh rise=6 td=1600n
let d8 = abs((e8-s8)/5/pfin-1)
if d8 > 1e-3
  let settle_us = e8*1e6
end
meas tran s9 when v(zclk)=vh rise=1 td=1800n
meas tran e9 when v(zclk)=vh rise=6 td=1800n
let d9 = abs((e9-s9)/5/pfin-1)
if d9 > 1e-3
  let settle_us = e9*1e6
end
meas tran s10 when v(zclk)=vh rise=1 td=2000n
meas tran e10 when v(zclk)=vh rise=6 td=2000n
let d10 = abs((e10-s10)/5/pfin-1)
if d10 > 1e-3
  let settle_us = e10*1e6
end
meas tran s11 when v(zclk)=vh rise=1 td=2200n
meas tran e11 when v(zclk)=vh rise=6 td=2200n
let d11 = abs((e11-s11)/5/pfin-1)
if d11 > 1e-3
  let settle_us = e11*1e6
end
let dev_2us_ppm = 1e6*d10
let dev_1us_ppm = 1e6*d5
print f_final_mhz settle_us dev_1us_ppm dev_2us_ppm
.endc
.end
