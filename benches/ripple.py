"""Bench ripple: two full conversions (gadring_ctrl in Icarus against the transistors, ngspice
d_cosim) at the run's corner, temperature and supply: one on a clean supply, one with 60 mV
peak-to-peak square ripple at 17 MHz with 200 ps edges; both through a 1 ohm source. Trims are
derived in this run at 27 C from counts formed from measured ring frequencies.
Prints shift_c = |rippled - clean|, reading_clean_c, reading_ripple_c and both conversions' codes.
"""
from concurrent.futures import ThreadPoolExecutor

import gadring_bench as gb


def body():
    env = gb.environment()
    p = gb.params()
    low, high, mid = gb.trim_points(env, p)
    gb.check_window([low, high, mid])
    trims = gb.derive_trims(low, high, mid, p)
    # The two conversions are independent runs of one circuit: each is one single-threaded
    # ngspice in a folder of its own, run side by side.
    with ThreadPoolExecutor(2) as pool:
        clean_run = pool.submit(gb.conversion, env, env["temp"], env["vdd"], trims, False, "clean")
        ripple_run = pool.submit(gb.conversion, env, env["temp"], env["vdd"], trims, True, "ripple")
        clean, rippled = clean_run.result(), ripple_run.result()
    print(f"reading_clean_c = {clean['reading_c']:.4f}")
    print(f"reading_ripple_c = {rippled['reading_c']:.4f}")
    print(f"code_n_clean = {clean['code_n']}")
    print(f"code_n_ripple = {rippled['code_n']}")
    print(f"code_s_clean = {clean['code_s']}")
    print(f"code_s_ripple = {rippled['code_s']}")
    print(f"shift_c = {abs(rippled['reading_c'] - clean['reading_c']):.4f}")


gb.main(body)
