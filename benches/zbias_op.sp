Gadring zbias alone: bias voltage and current at the corner
* The bias with EN high and no ring on VBN: VBN and the current that the supply gives, from the
* operating point, and the current through the resistor (what the ZTC ring's feet mirror).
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
