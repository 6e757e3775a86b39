Gadring ZTC ring: f_Z against temperature at 1.2 V
.option method=trap reltol=1e-4
* 1.2 V at every corner, as the trim bench reads -20, 27 and 105 C (the corner sets process only)
.param vz=1.2
vsb vddb 0 {vz}
vsz vddz 0 {vz}
vsf vddf 0 {vz}
vstep step 0 pwl(0 0 1n 1)
ez enz 0 vol='v(vddz)*v(step)'
xb vddb 0 vddb vbn gadring_zbias
xz vddz 0 enz vbn zosc gadring_zring
* wire between the cells, estimated
cwv vbn 0 6f
cwz zosc 0 2f
xbuf vddf 0 zosc zclk gadring_buf
cl zclk 0 20f
.save v(zclk) v(vbn) i(vsb) i(vsz) i(vsf)
.csparam vh={vz/2}
.csparam vsup={vz}
.control
option temp=-20
tran 50p 1500n 0 40p
meas tran a0_m20 when v(zclk)=vh rise=3
meas tran a1_m20 when v(zclk)=vh rise=23
meas tran a2_m20 when v(zclk)=vh rise=43
meas tran v0_m20 find v(vbn) at=0.9n
meas tran vhi_m20 max v(vbn) from=1n to=a2_m20
meas tran vlo_m20 min v(vbn) from=1n to=a2_m20
meas tran ib_m20 avg i(vsb) from=a1_m20 to=a2_m20
meas tran iz_m20 avg i(vsz) from=a1_m20 to=a2_m20
let f_m20 = 20/(a2_m20-a1_m20)
let s_m20 = 1e6*abs((a2_m20-a1_m20)/(a1_m20-a0_m20)-1)
let k_m20 = 1e3*abs(vhi_m20-v0_m20)
let kl_m20 = 1e3*abs(vlo_m20-v0_m20)
if kl_m20 > k_m20
  let k_m20 = kl_m20
end
* keep the figures past this plot: the next tran starts a new one
set f_m20 = "$&f_m20"
set s_m20 = "$&s_m20"
set k_m20 = "$&k_m20"
set ib_m20 = "$&ib_m20"
set iz_m20 = "$&iz_m20"
option temp=27
tran 50p 1500n 0 40p
meas tran a0_27 when v(zclk)=vh rise=3
meas tran a1_27 when v(zclk)=vh rise=23
meas tran a2_27 when v(zclk)=vh rise=43
meas tran v0_27 find v(vbn) at=0.9n
meas tran vhi_27 max v(vbn) from=1n to=a2_27
meas tran vlo_27 min v(vbn) from=1n to=a2_27
meas tran ib_27 avg i(vsb) from=a1_27 to=a2_27
meas tran iz_27 avg i(vsz) from=a1_27 to=a2_27
let f_27 = 20/(a2_27-a1_27)
let s_27 = 1e6*abs((a2_27-a1_27)/(a1_27-a0_27)-1)
let k_27 = 1e3*abs(vhi_27-v0_27)
let kl_27 = 1e3*abs(vlo_27-v0_27)
if kl_27 > k_27
  let k_27 = kl_27
end
* keep the figures past this plot: the next tran starts a new one
set f_27 = "$&f_27"
set s_27 = "$&s_27"
set k_27 = "$&k_27"
set ib_27 = "$&ib_27"
set iz_27 = "$&iz_27"
option temp=105
tran 50p 1500n 0 40p
meas tran a0_105 when v(zclk)=vh rise=3
meas tran a1_105 when v(zclk)=vh rise=23
meas tran a2_105 when v(zclk)=vh rise=43
meas tran v0_105 find v(vbn) at=0.9n
meas tran vhi_105 max v(vbn) from=1n to=a2_105
meas tran vlo_105 min v(vbn) from=1n to=a2_105
meas tran ib_105 avg i(vsb) from=a1_105 to=a2_105
meas tran iz_105 avg i(vsz) from=a1_105 to=a2_105
let f_105 = 20/(a2_105-a1_105)
let s_105 = 1e6*abs((a2_105-a1_105)/(a1_105-a0_105)-1)
let k_105 = 1e3*abs(vhi_105-v0_105)
let kl_105 = 1e3*abs(vlo_105-v0_105)
if kl_105 > k_105
  let k_105 = kl_105
end
* keep the figures past this plot: the next tran starts a new one
set f_105 = "$&f_105"
set s_105 = "$&s_105"
set k_105 = "$&k_105"
set ib_105 = "$&ib_105"
set iz_105 = "$&iz_105"
let f_z_m20_mhz =  $f_m20 /1e6
let f_z_27_mhz =  $f_27 /1e6
let f_z_105_mhz =  $f_105 /1e6
let chord_hot_ppm = 1e6*( $f_105 / $f_27 -1)/78
let chord_cold_ppm = 1e6*( $f_m20 / $f_27 -1)/(-47)
* best line through the three points: slope of f against T over the mean f, in ppm/C
let tm = (-20+27+105)/3
let fm = ( $f_m20 + $f_27 + $f_105 )/3
let sxy = (-20-tm)*( $f_m20 -fm)+(27-tm)*( $f_27 -fm)+(105-tm)*( $f_105 -fm)
let sxx = (-20-tm)^2+(27-tm)^2+(105-tm)^2
let slope_ppm = 1e6*sxy/sxx/fm
compose sv values  $s_m20   $s_27   $s_105 
let settle_ppm = vecmax(sv)
compose kv values  $k_m20   $k_27   $k_105 
let kick_mv = vecmax(kv)
let power_zring_uw = -1*( $iz_27 )*vsup*1e6
let power_zbias_uw = -1*( $ib_27 )*vsup*1e6
print f_z_m20_mhz f_z_27_mhz f_z_105_mhz chord_hot_ppm chord_cold_ppm slope_ppm settle_ppm kick_mv power_zring_uw power_zbias_uw
.endc
.end
