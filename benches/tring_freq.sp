Gadring tring alone: ring frequency and supply current at the corner
.include spice/gadring_tring.spice
.option method=trap reltol=1e-4
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 1n {vdd})
ehalf half 0 vol='vdd/2'
xdut vdd 0 en out gadring_tring
* the tap's load in the core: gadring_buf's first stage, the drawn route (1.6 fF) and the
* buffer's input wiring (0.6 fF; the core's and the buffer's extractions, typ)
xlp s1 out vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xln s1 out 0 0 sg13_lv_nmos w=0.15u l=0.13u
cw out 0 2.2f
.save v(out) v(half) i(vsup)
.csparam vsupply={vdd}
.control
tran 20p 200n 0 20p
meas tran t_a when v(out)=v(half) rise=5
meas tran t_b when v(out)=v(half) rise=15
meas tran iavg avg i(vsup) from=t_a to=t_b
let f_t_mhz = 10 / (t_b - t_a) / 1e6
let power_uw = -iavg * vsupply * 1e6
print f_t_mhz
print power_uw
.endc
.end
