"""Bench conversion: one full conversion from idle, gadring_ctrl in Icarus (ngspice d_cosim)
against the transistor gadring_analog, at the run's corner, temperature and supply.

Trims are derived in this run at 27 C, from counts formed from measured ring frequencies at 1.14,
1.2 and 1.26 V (the conversion itself shows how counts from frequencies and from counting agree).
Prints time_us (start's rise to valid's rise), code_n, code_s, reading_c, the counts from
frequencies at the same point (n_freq, s_freq) and count_diff_lsb, the larger disagreement.
"""
import gadring_bench as gb


def body():
    env = gb.environment()
    p = gb.params()
    low, high, mid = gb.trim_points(env, p)
    trims = gb.derive_trims(low, high, mid, p)
    freq = gb.measure(env, env["temp"], env["vdd"], p, "freq", mid)
    gb.check_window([low, high, mid, freq])
    result = gb.conversion(env, env["temp"], env["vdd"], trims, ripple=False, tag="clean")
    print(f"time_us = {result['time_us']:.4f}")
    print(f"code_n = {result['code_n']}")
    print(f"code_s = {result['code_s']}")
    print(f"reading_c = {result['reading_c']:.4f}")
    print(f"n_freq = {freq['n']}")
    print(f"s_freq = {freq['s']}")
    print(f"count_diff_lsb = {max(abs(result['code_n'] - freq['n']), abs(result['code_s'] - freq['s']))}")


gb.main(body)
