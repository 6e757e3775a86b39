"""Bench ripple: the reading under supply ripple against a clean supply, at the run's corner,
temperature and supply. The rippled reading comes from one full conversion (gadring_ctrl in Icarus
against the transistors, ngspice d_cosim) with 60 mV peak-to-peak square ripple at 17 MHz, 200 ps
edges, through a 1 ohm source. The clean reading comes from a settled bench point at the same
temperature and supply: the conversion bench shows at every corner that a clean conversion counts
what the bench points give, within 1 LSB (count_agreement). The conversion runs with the trim pins
at their nominal values, side by side with the points; the trims derived from the points (at 27 C,
the production way) are then applied to both readings by the RTL correction itself.
Prints shift_c = |rippled - clean|, reading_clean_c, reading_ripple_c and the codes of both.
"""
import gadring_bench as gb


def body():
    env = gb.environment()
    p = gb.params()
    _, trims, clean, rippled = gb.conversion_beside_points(env, p, True, "ripple", "clean")
    r_clean, r_ripple = gb.readings([
        (clean["n"], clean["s"], trims["trim_offset"], trims["trim_slope"]),
        (rippled["code_n"], rippled["code_s"], trims["trim_offset"], trims["trim_slope"]),
    ], env["dir"])
    print(f"reading_clean_c = {r_clean:.4f}")
    print(f"reading_ripple_c = {r_ripple:.4f}")
    print(f"code_n_clean = {clean['n']}")
    print(f"code_n_ripple = {rippled['code_n']}")
    print(f"code_s_clean = {clean['s']}")
    print(f"code_s_ripple = {rippled['code_s']}")
    print(f"time_ripple_us = {rippled['time_us']:.4f}")
    print(f"shift_c = {abs(r_ripple - r_clean):.4f}")


gb.main(body)
