"""Bench trim: reading error after the production trim, at the row's temperature and supply.

Prints error_c (reading minus the simulated temperature, trims derived in this run at 27 C from
1.14, 1.2 and 1.26 V), untrimmed_c (the same reading with the pins at their nominal, typical-corner
values), f_t_mhz, f_z_mhz, code_n, code_s and window_us (the longest window of every point simulated).
"""
import gadring_bench as gb


def body():
    env = gb.environment()
    p = gb.params()
    low, high, mid = gb.trim_points(env, p)
    if abs(env["temp"] - gb.T_TRIM) < 1e-9 and abs(env["vdd"] - gb.V_OFFSET) < 1e-9:
        row = mid
    else:
        row = gb.measure(env, env["temp"], env["vdd"], p, "row", mid)
    gb.check_window([low, high, mid, row])
    trims = gb.derive_trims(low, high, mid, p)
    trimmed, untrimmed = gb.readings([
        (row["n"], row["s"], trims["trim_offset"], trims["trim_slope"]),
        (row["n"], row["s"], p["TRIM_OFFSET_NOM"], p["TRIM_SLOPE_NOM"]),
    ], env["dir"])
    print(f"f_t_mhz = {row['f_t_mhz']:.4f}")
    print(f"f_z_mhz = {row['f_z_mhz']:.4f}")
    print(f"code_n = {row['n']}")
    print(f"code_s = {row['s']}")
    print(f"trim_offset = {trims['trim_offset']}")
    print(f"trim_slope = {trims['trim_slope']}")
    print(f"reading_c = {trimmed:.4f}")
    print(f"error_c = {trimmed - env['temp']:.4f}")
    print(f"untrimmed_c = {untrimmed - env['temp']:.4f}")


gb.main(body)
