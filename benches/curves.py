"""Bench curves: the datasheet's curves at the run's corner, one chip, no row.

Trims at 27 C as in production (slope from 1.14 and 1.26 V, offset at 1.2 V), then reads the same
chip at 1.2 V at each temperature of TEMPS. Prints, for each temperature, f_t_mhz_T, f_z_mhz_T,
code_n_T, code_s_T, reading_T_c and error_T_c (reading less temperature), and window_us.
`make curves` runs it at each corner and keeps its output for `make datasheet`.
"""
import gadring_bench as gb

TEMPS = (-20.0, 0.0, 15.0, 27.0, 45.0, 70.0, 90.0, 105.0)


def body():
    env = gb.environment()
    p = gb.params()
    low, high, mid = gb.trim_points(env, p)
    rows = {t: (mid if t == gb.T_TRIM else gb.measure(env, t, gb.V_OFFSET, p, "curve", mid)) for t in TEMPS}
    gb.check_window([low, high] + list(rows.values()))
    trims = gb.derive_trims(low, high, mid, p)
    values = gb.readings([(rows[t]["n"], rows[t]["s"], trims["trim_offset"], trims["trim_slope"]) for t in TEMPS],
                         env["dir"])
    for t, value in zip(TEMPS, values):
        tag = gb.temp_tag(t)
        print(f"f_t_mhz_{tag} = {rows[t]['f_t_mhz']:.4f}")
        print(f"f_z_mhz_{tag} = {rows[t]['f_z_mhz']:.5f}")
        print(f"code_n_{tag} = {rows[t]['n']}")
        print(f"code_s_{tag} = {rows[t]['s']}")
        print(f"reading_{tag}_c = {value:.4f}")
        print(f"error_{tag}_c = {value - t:.4f}")


gb.main(body)
