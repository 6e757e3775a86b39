Gadring buf alone: output edge into the counter's clock load at the corner
.include spice/gadring_buf.spice
.option method=trap reltol=1e-4
vsup vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 2n 1.5n 1.5n 8.5n 20n)
xdut vdd 0 in out gadring_buf
cl out 0 20f
.save v(in) v(out) i(vsup)
.csparam vsupply={vdd}
.csparam vlo={0.1*vdd}
.csparam vmid={0.5*vdd}
.csparam vhi={0.9*vdd}
.control
tran 5p 42n 0 5p
meas tran r_lo when v(out)=vlo rise=2
meas tran r_hi when v(out)=vhi rise=2
meas tran f_hi when v(out)=vhi fall=2
meas tran f_lo when v(out)=vlo fall=2
meas tran in_r when v(in)=vmid rise=2
meas tran in_f when v(in)=vmid fall=2
meas tran out_r when v(out)=vmid rise=2
meas tran out_f when v(out)=vmid fall=2
meas tran iavg avg i(vsup) from=22n to=42n
let rise_ns = (r_hi - r_lo) * 1e9
let fall_ns = (f_lo - f_hi) * 1e9
let slew_ns = max(rise_ns, fall_ns)
let delay_ns = max(out_r - in_r, out_f - in_f) * 1e9
let power_uw = -iavg * vsupply * 1e6
print rise_ns fall_ns slew_ns delay_ns power_uw
.endc
.end
