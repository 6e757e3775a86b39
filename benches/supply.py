"""Bench supply: reading change after trim across the supply range, at the row's temperature.

Trims are derived in this run at 27 C (slope from 1.14 and 1.26 V, offset at 1.2 V). Prints
change_c (max minus min of the readings at 1.08, 1.2 and 1.32 V), span_c (the same over 1.08 to
1.32 V in 40 mV steps), bow_c (the reading at 1.08 and 1.32 V against 1.2 V, mean of the two ends:
what a single slope leaves, DR2), s_step_c (how far the reading moves for one supply-code count
at 1.2 V, R7) and window_us.
"""
import gadring_bench as gb

STEPS = [round(1.08 + 0.04 * i, 2) for i in range(7)]     # 1.08 to 1.32 V in 40 mV steps


def body():
    env = gb.environment()
    p = gb.params()
    low, high, mid = gb.trim_points(env, p)
    trims = gb.derive_trims(low, high, mid, p)
    at_trim_temp = abs(env["temp"] - gb.T_TRIM) < 1e-9
    points = []
    for vdd in STEPS:
        if at_trim_temp and abs(vdd - gb.V_OFFSET) < 1e-9:
            points.append(mid)
        else:
            points.append(gb.measure(env, env["temp"], vdd, p, "supply", mid))
    gb.check_window([low, high, mid] + points)
    vectors = [(pt["n"], pt["s"], trims["trim_offset"], trims["trim_slope"]) for pt in points]
    centre = points[STEPS.index(1.2)]
    # one supply-code count more at the 1.2 V point: what one S count is worth in the reading (R7)
    vectors.append((centre["n"], centre["s"] + 1, trims["trim_offset"], trims["trim_slope"]))
    values = gb.readings(vectors, env["dir"])
    s_step = abs(values.pop() - values[STEPS.index(1.2)])
    by_vdd = dict(zip(STEPS, values))
    for vdd, value in by_vdd.items():
        print(f"reading_{int(round(vdd * 100))}_c = {value:.4f}")
    three = [by_vdd[1.08], by_vdd[1.2], by_vdd[1.32]]
    print(f"change_c = {gb.spread(three):.4f}")
    print(f"span_c = {gb.spread(values):.4f}")
    print(f"bow_c = {(by_vdd[1.08] + by_vdd[1.32]) / 2 - by_vdd[1.2]:.4f}")
    print(f"s_step_c = {s_step:.4f}")


gb.main(body)
