* Gadring bench point: both rings' periods in two successive windows each, at one temperature and supply
.param pt_temp=27 pt_vdd=1.2 ic_start=1 t_off=934.333 stop=1278.7 wait=300
* windows: kt temperature-ring cycles each after skip_t cycles, kz ZTC-ring cycles each
.param skip_t=2 kt=40 kz=20
.csparam stop={stop*1e-9} wait={wait*1e-9} half={pt_vdd/2}
.csparam r_t0={skip_t} r_t1={skip_t+kt} r_t2={skip_t+2*kt} r_z1={1+kz} r_z2={1+2*kz}

* the run's models and leaf cells (signoff's header and netlist), then the analog top
.include header.spice
.temp {pt_temp}
.include cells.spice
.include gadring_core.spice
.include gadring_analog.spice
.option method=trap

vsup vdd 0 {pt_vdd}
ven_t en_t 0 pwl(0 0 1n {pt_vdd} {t_off*1e-9} {pt_vdd} {(t_off+1)*1e-9} 0)
.if (ic_start == 1)
ven_z en_z 0 {pt_vdd}
* the ZTC ring's parked state: ramp a at VDD, ramp b and the latch output at VSS, the latch's other node high
.ic v(xdut.xcore.xz.sa)={pt_vdd} v(xdut.xcore.xz.sb)=0 v(xdut.z_osc)=0 v(xdut.xcore.xz.pn)={pt_vdd}
.else
ven_z en_z 0 pwl(0 0 1n {pt_vdd})
.endif
xdut vdd 0 en_t en_z t_clk z_clk gadring_analog
* counter clock pin loads: at least 20 fF each, as the synthesised counters load them
cl_t t_clk 0 20f
cl_z z_clk 0 20f
.save v(t_clk) v(z_clk) i(vsup) v(xdut.xcore.xz.sa) v(xdut.vbn)

.control
* trapezoidal steps of at most 50 ps (benches/bench.tcl says why)
tran 50p $&stop 0 50p
* the parked state held at the operating point (an .ic on a missing node is silent)
meas tran sa_start find v(xdut.xcore.xz.sa) at=0
meas tran tt0 when v(t_clk)=$&half rise=$&r_t0
meas tran tt1 when v(t_clk)=$&half rise=$&r_t1
meas tran tt2 when v(t_clk)=$&half rise=$&r_t2
meas tran tz0 when v(z_clk)=$&half td=$&wait rise=1
meas tran tz1 when v(z_clk)=$&half td=$&wait rise=$&r_z1
meas tran tz2 when v(z_clk)=$&half td=$&wait rise=$&r_z2
meas tran iavg avg i(vsup) from=tz0 to=tz2
meas tran vbn avg v(xdut.vbn) from=tz0 to=tz2
echo point_done
.endc
.end
