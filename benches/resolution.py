"""Bench resolution: degrees per count LSB at the row's temperature (105 C at the slow corner).

The slope of the unfloored count N from 100 to 110 C (DR6: floored counts 1 C apart measure the
floor's phase, not the slope) gives count_c_per_lsb = 1 / |dN/dT|. The temperature output's own
LSB is 2^-7 C; c_per_lsb is the coarser of the two (the user sees whichever step is larger).
Also prints reading_step_c: how far the RTL's reading moves for one count at 105 C, from the
correction itself with trims derived in this run.
"""
import gadring_bench as gb


def body():
    env = gb.environment()
    p = gb.params()
    t_mid = env["temp"]
    low, high, mid = gb.trim_points(env, p)
    cold = gb.measure(env, t_mid - 5.0, env["vdd"], p, "res", mid)
    hot = gb.measure(env, t_mid + 5.0, env["vdd"], p, "res", mid)
    gb.check_window([cold, hot, low, high, mid])
    slope = (hot["n_real"] - cold["n_real"]) / 10.0
    if slope == 0:
        raise gb.BenchError("the count did not move with temperature")
    count_step = 1.0 / abs(slope)
    trims = gb.derive_trims(low, high, mid, p)
    n_mid = int((hot["n_real"] + cold["n_real"]) / 2)
    s_mid = int((hot["s_real"] + cold["s_real"]) / 2)
    r0, r1 = gb.readings([(n_mid, s_mid, trims["trim_offset"], trims["trim_slope"]),
                          (n_mid - 1, s_mid, trims["trim_offset"], trims["trim_slope"])], env["dir"])
    print(f"count_slope_lsb_per_c = {slope:.4f}")
    print(f"count_c_per_lsb = {count_step:.4f}")
    print(f"temp_lsb_c = {gb.TEMP_LSB_C:.6f}")
    print(f"reading_step_c = {abs(r1 - r0):.4f}")
    print(f"c_per_lsb = {max(count_step, gb.TEMP_LSB_C):.4f}")


gb.main(body)
