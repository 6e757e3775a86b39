Gadring zbias alone: bias voltage and current at the corner
.include spice/gadring_zbias.spice
vsup vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en vbn gadring_zbias
.save v(vbn) i(vsup)
.control
op
let vbn_mv = v(vbn) * 1000
let ibias_ua = -i(vsup) * 1e6
print vbn_mv
print ibias_ua
.endc
.end
