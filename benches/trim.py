"""Bench trim: reading error after the production trim, at -20, 27 and 105 C, 1.2 V, in one run.

The trims are derived in this run at 27 C (slope from 1.14 and 1.26 V, offset at 1.2 V); the
same chip is then read at -20 and 105 C, 1.2 V. Prints error_c (the error of largest magnitude of
the three temperatures, sign kept), each temperature's error beside it (error_m20_c, error_27_c,
error_105_c), untrimmed_c (27 C, 1.2 V, with the pins at their nominal, typical-corner values),
f_t_mhz and f_z_mhz at each temperature, code_n and code_s at 27 C, and window_us (the longest
window of every point simulated). Its rows run it at 27 C, 1.2 V; any other temperature or supply
fails the bench rather than be read as something it is not.
"""
import gadring_bench as gb

TEMPS = (-20.0, 27.0, 105.0)


def body():
    env = gb.environment()
    if abs(env["temp"] - gb.T_TRIM) > 1e-9 or abs(env["vdd"] - gb.V_OFFSET) > 1e-9:
        raise gb.BenchError(f"the trim bench runs at 27 C, 1.2 V (asked: {env['temp']} C, {env['vdd']} V)")
    p = gb.params()
    low, high, mid = gb.trim_points(env, p)
    rows = {t: (mid if t == gb.T_TRIM else gb.measure(env, t, gb.V_OFFSET, p, "row", mid)) for t in TEMPS}
    gb.check_window([low, high] + list(rows.values()))
    trims = gb.derive_trims(low, high, mid, p)
    vectors = [(rows[t]["n"], rows[t]["s"], trims["trim_offset"], trims["trim_slope"]) for t in TEMPS]
    vectors.append((mid["n"], mid["s"], p["TRIM_OFFSET_NOM"], p["TRIM_SLOPE_NOM"]))
    values = gb.readings(vectors, env["dir"])
    errors = {t: value - t for t, value in zip(TEMPS, values)}
    for t in TEMPS:
        print(f"f_t_mhz_{gb.temp_tag(t)} = {rows[t]['f_t_mhz']:.4f}")
        print(f"f_z_mhz_{gb.temp_tag(t)} = {rows[t]['f_z_mhz']:.5f}")
        print(f"reading_{gb.temp_tag(t)}_c = {values[TEMPS.index(t)]:.4f}")
        print(f"error_{gb.temp_tag(t)}_c = {errors[t]:.4f}")
    print(f"f_t_mhz = {mid['f_t_mhz']:.4f}")
    print(f"code_n = {mid['n']}")
    print(f"code_s = {mid['s']}")
    print(f"trim_offset = {trims['trim_offset']}")
    print(f"trim_slope = {trims['trim_slope']}")
    print(f"error_c = {gb.largest_magnitude([errors[t] for t in TEMPS]):.4f}")
    print(f"untrimmed_c = {values[-1] - gb.T_TRIM:.4f}")


gb.main(body)
