"""Bench conversion: one full conversion from idle, gadring_ctrl in Icarus (ngspice d_cosim)
against the transistor gadring_analog, at the run's corner, temperature and supply.

The co-simulated conversion runs with the trim pins at their nominal values, side by side with the
bench points (the three production trim points at 27 C, and one settled point at the conversion's
own temperature and supply). The trims derived from those points are then applied to the counted
codes by the RTL correction itself (tb/run_corr.sh); the correction is combinational in the
codes and the pins, and the bench checks that it gives the co-simulation's own reading for the
nominal pins. Prints time_us (start's rise to valid's rise), code_n, code_s, reading_c (trimmed),
reading_nominal_c, the counts from frequencies at the same point (n_freq, s_freq) and
count_diff_lsb, the larger disagreement of counting and frequencies.
"""
import gadring_bench as gb


def body():
    env = gb.environment()
    p = gb.params()
    nominal, trims, freq, result = gb.conversion_beside_points(env, p, False, "clean", "freq")
    trimmed, again = gb.readings([
        (result["code_n"], result["code_s"], trims["trim_offset"], trims["trim_slope"]),
        (result["code_n"], result["code_s"], nominal["trim_offset"], nominal["trim_slope"]),
    ], env["dir"])
    if again != result["reading_c"]:
        raise gb.BenchError(f"the correction harness reads {again} C where the co-simulation read {result['reading_c']} C")
    print(f"time_us = {result['time_us']:.4f}")
    print(f"code_n = {result['code_n']}")
    print(f"code_s = {result['code_s']}")
    print(f"reading_c = {trimmed:.4f}")
    print(f"reading_nominal_c = {result['reading_c']:.4f}")
    print(f"trim_offset = {trims['trim_offset']}")
    print(f"trim_slope = {trims['trim_slope']}")
    print(f"n_freq = {freq['n']}")
    print(f"s_freq = {freq['s']}")
    print(f"count_diff_lsb = {gb.count_diff(result, freq)}")


gb.main(body)
