Gadring ZTC ring: supply law against the temperature ring's, at -20, 27 and 105 C
.option method=trap reltol=1e-4
vs vdd 0 {vdd}
vstep step 0 pwl(0 0 1n 1)
ez en 0 vol='v(vdd)*v(step)'
xb vdd 0 vdd vbn gadring_zbias
xz vdd 0 en vbn zosc gadring_zring
xt vdd 0 en tosc gadring_tring
* wire between the cells, estimated
cwv vbn 0 6f
cwz zosc 0 2f
cwt tosc 0 2f
xbz vdd 0 zosc zclk gadring_buf
xbt vdd 0 tosc tclk gadring_buf
clz zclk 0 20f
clt tclk 0 20f
.save v(zclk) v(tclk)
.control
option temp=-20
alter vs dc=1.14
tran 50p 1200n 0 40p
meas tran za_m20lo when v(zclk)=0.57 rise=23
meas tran zb_m20lo when v(zclk)=0.57 rise=43
meas tran ta_m20lo when v(tclk)=0.57 rise=20
meas tran tb_m20lo when v(tclk)=0.57 rise=80
let fz_m20lo = 20/(zb_m20lo-za_m20lo)
let ft_m20lo = 60/(tb_m20lo-ta_m20lo)
set fz_m20lo = "$&fz_m20lo"
set ft_m20lo = "$&ft_m20lo"
alter vs dc=1.26
tran 50p 1200n 0 40p
meas tran za_m20hi when v(zclk)=0.63 rise=23
meas tran zb_m20hi when v(zclk)=0.63 rise=43
meas tran ta_m20hi when v(tclk)=0.63 rise=20
meas tran tb_m20hi when v(tclk)=0.63 rise=80
let fz_m20hi = 20/(zb_m20hi-za_m20hi)
let ft_m20hi = 60/(tb_m20hi-ta_m20hi)
set fz_m20hi = "$&fz_m20hi"
set ft_m20hi = "$&ft_m20hi"
option temp=27
alter vs dc=1.14
tran 50p 1200n 0 40p
meas tran za_27lo when v(zclk)=0.57 rise=23
meas tran zb_27lo when v(zclk)=0.57 rise=43
meas tran ta_27lo when v(tclk)=0.57 rise=20
meas tran tb_27lo when v(tclk)=0.57 rise=80
let fz_27lo = 20/(zb_27lo-za_27lo)
let ft_27lo = 60/(tb_27lo-ta_27lo)
set fz_27lo = "$&fz_27lo"
set ft_27lo = "$&ft_27lo"
alter vs dc=1.26
tran 50p 1200n 0 40p
meas tran za_27hi when v(zclk)=0.63 rise=23
meas tran zb_27hi when v(zclk)=0.63 rise=43
meas tran ta_27hi when v(tclk)=0.63 rise=20
meas tran tb_27hi when v(tclk)=0.63 rise=80
let fz_27hi = 20/(zb_27hi-za_27hi)
let ft_27hi = 60/(tb_27hi-ta_27hi)
set fz_27hi = "$&fz_27hi"
set ft_27hi = "$&ft_27hi"
option temp=105
alter vs dc=1.14
tran 50p 1200n 0 40p
meas tran za_105lo when v(zclk)=0.57 rise=23
meas tran zb_105lo when v(zclk)=0.57 rise=43
meas tran ta_105lo when v(tclk)=0.57 rise=20
meas tran tb_105lo when v(tclk)=0.57 rise=80
let fz_105lo = 20/(zb_105lo-za_105lo)
let ft_105lo = 60/(tb_105lo-ta_105lo)
set fz_105lo = "$&fz_105lo"
set ft_105lo = "$&ft_105lo"
alter vs dc=1.26
tran 50p 1200n 0 40p
meas tran za_105hi when v(zclk)=0.63 rise=23
meas tran zb_105hi when v(zclk)=0.63 rise=43
meas tran ta_105hi when v(tclk)=0.63 rise=20
meas tran tb_105hi when v(tclk)=0.63 rise=80
let fz_105hi = 20/(zb_105hi-za_105hi)
let ft_105hi = 60/(tb_105hi-ta_105hi)
set fz_105hi = "$&fz_105hi"
set ft_105hi = "$&ft_105hi"
let lz_m20 = ln( $fz_m20hi / $fz_m20lo )/0.12
let lt_m20 = ln( $ft_m20hi / $ft_m20lo )/0.12
let r_m20 = lz_m20/lt_m20
let lz_27 = ln( $fz_27hi / $fz_27lo )/0.12
let lt_27 = ln( $ft_27hi / $ft_27lo )/0.12
let r_27 = lz_27/lt_27
let lz_105 = ln( $fz_105hi / $fz_105lo )/0.12
let lt_105 = ln( $ft_105hi / $ft_105lo )/0.12
let r_105 = lz_105/lt_105
let track_cold_pct = 100*(r_m20/r_27-1)
let track_hot_pct = 100*(r_105/r_27-1)
print lz_m20 lz_27 lz_105 lt_m20 lt_27 lt_105 r_m20 r_27 r_105 track_cold_pct track_hot_pct
.endc
.end
