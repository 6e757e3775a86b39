* the gradient (gx, gy) = (1e-5, 2e-5) V/um with its zero at (10, 20) um:
*   xt XN1 at (30, 20): dV = 1e-5 * 20 = 2e-4 V, NMOS: gate inside = g - dV
*   xt XP1 at (10, 70): dV = 2e-5 * 50 = 1e-3 V, PMOS: gate inside = g + dV
*   xbt XN1 at (10, 0): dV = 2e-5 * -20 = -4e-4 V, NMOS
*   xbz has no line: no copy, its instance line unchanged
.subckt gadring_tring__xt VDD VSS IN OUT
XN1 OUT dvt_xn1 VSS VSS sg13_lv_nmos w=0.3u l=1.1u
vdvt_xn1 dvt_xn1 IN -0.0002
XP1 OUT dvt_xp1 VDD VDD sg13_lv_pmos w=0.9u l=1.1u
vdvt_xp1 dvt_xp1 IN 0.001
XR OUT mid VSS rppd w=0.5u l=2u
.ends gadring_tring__xt
.subckt gadring_buf__xbt VDD VSS IN OUT
XN1 OUT dvt_xn1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
vdvt_xn1 dvt_xn1 IN 0.0004
.ends gadring_buf__xbt
.subckt gadring_core VDD VSS A Y
xt VDD VSS A a1 gadring_tring__xt
xbt VDD VSS a1 Y gadring_buf__xbt
.ends gadring_core
.subckt gadring_analog VDD VSS A Z
xcore VDD VSS A y gadring_core
xbz VDD VSS y Z gadring_buf
.ends gadring_analog
