* Gadring conversion: one conversion from idle, gadring_ctrl co-simulated
* cv_temp (C), cv_vdd (V); ripple 1: 60 mV peak-to-peak square ripple at 17 MHz, 200 ps edges, 0:
* a clean source; either way through 1 ohm
.param cv_temp=27 cv_vdd=1.2 ripple=0
* clk at 1 MHz from 0.5 us; start 10 ns before edge 3 (the reset synchroniser released by then);
* the run ends 0.3 us after valid (the falling edge after edge 3 + 19)
.param period=1u first=0.5u start_rise={first+3*period-10n} stop={first+22.5*period+0.3u}
.param rpp=0.06 rhz=17meg redge=200p
.csparam stop={stop}

.include header.spice
.temp {cv_temp}
.include cells.spice
.include gadring_core.spice
.include gadring_analog.spice
.option method=trap

.if (ripple == 1)
vsrc vsrc 0 pulse({cv_vdd-rpp/2} {cv_vdd+rpp/2} 0 {redge} {redge} {0.5/rhz-redge} {1/rhz})
.else
vsrc vsrc 0 {cv_vdd}
.endif
rsrc vsrc vdd 1
vclk clk_a 0 pulse(0 {cv_vdd} {first} 1n 1n {0.5*period-1n} {period})
* power-on reset: low across the first clk edge, released 0.2 us later
vrst rst_a 0 pwl(0 0 {first+0.2u} 0 {first+0.201u} {cv_vdd})
ven en_a 0 {cv_vdd}
vstart start_a 0 pwl(0 0 {start_rise} 0 {start_rise+1n} {cv_vdd} {start_rise+0.9*period} {cv_vdd} {start_rise+0.9*period+1n} 0)
xdut vdd 0 en_t en_z t_clk z_clk gadring_analog
* counter clock pin loads: at least 20 fF each, as the synthesised counters load them
cl_t t_clk 0 20f
cl_z z_clk 0 20f

.model to_d adc_bridge(in_low={cv_vdd/2} in_high={cv_vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model to_a dac_bridge(out_low=0 out_high={cv_vdd} t_rise=50p t_fall=50p)
abr_in [clk_a rst_a en_a start_a t_clk z_clk] [clk rst_n en start t_clk_d z_clk_d] to_d
.model ctrl d_cosim simulation="ivlng" sim_args=["gadring_cosim.vvp"]
actrl [clk rst_n en start t_clk_d z_clk_d] [en_t_d en_z_d valid timeout] ctrl
abr_out [en_t_d en_z_d] [en_t en_z] to_a
.save v(t_clk) v(z_clk) v(en_t) i(vsrc)

.control
tran 50p $&stop 0 50p
meas tran iavg avg i(vsrc)
echo point_done
.endc
.end
