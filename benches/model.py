"""Bench model: the real-number ring model (model/gadring_rings.sv) against the transistors, on the
reading, from -20 to 105 C at the run's corner.

Bench points of the whole gadring_analog (benches/gadring_bench.py) on a grid of three temperatures
and three supplies give f_T and f_Z; each ring's law
    ln f = A(dT) + B(dT) dV + C(dT) dV^2,  A, B, C quadratic in dT   (dT = T - 27 C, dV = V - 1.2 V)
is fitted to them (nine terms on nine points: it passes through them; a law of six terms, with one
cross term dT dV, left residuals of 1300 to 1700 ppm and read up to 0.77 C off in `make model`
of 2026-12-24). The model then runs with gadring_ctrl in Icarus (tb/gadring_model_tb.sv):
conversions from idle at the production trim points (27 C; 1.14, 1.2 and 1.26 V), whose counts give
the model's trims the production way, and at six temperatures at 1.2 V that are no fit point. The
transistors' readings at those six temperatures come from bench points there, with trims from
transistor points at the same trim points. Both readings come from the RTL correction itself. Prints
max_diff_c (the largest abs(model - transistor) of the six), each temperature's two readings and
their difference, the fitted parameters, the fit's largest residual in ppm for each ring, and
window_us."""
import re
import subprocess

import numpy as np

import gadring_bench as gb

GRID_T = (-20.0, 27.0, 105.0)
GRID_V = (1.08, 1.2, 1.32)
COMPARE_T = (-10.0, 5.0, 15.0, 45.0, 70.0, 90.0)     # never a fit point
TERMS = ("A0", "A1", "A2", "B0", "B1", "B2", "C0", "C1", "C2")


def fit_law(points, key):
    """Least squares of ln f (MHz) over the grid; returns the nine parameters and the largest
    residual in ppm."""
    rows, values = [], []
    for pt in points:
        dt, dv = pt["temp"] - 27.0, pt["vdd"] - 1.2
        rows.append([1.0, dt, dt * dt, dv, dt * dv, dt * dt * dv, dv * dv, dt * dv * dv, dt * dt * dv * dv])
        values.append(np.log(pt[key]))
    a, b = np.array(rows), np.array(values)
    coef, *_ = np.linalg.lstsq(a, b, rcond=None)
    residual = np.max(np.abs(a @ coef - b)) * 1e6
    return [float(c) for c in coef], float(residual)


def fit_include(t_coef, z_coef):
    """The ring model's instance with the fitted parameters, for tb/gadring_model_tb.sv."""
    params = [f".T_{name}({value:.10e})" for name, value in zip(TERMS, t_coef)]
    params += [f".Z_{name}({value:.10e})" for name, value in zip(TERMS, z_coef)]
    return ("    // Written by benches/model.py for one model bench run; not a project source.\n"
            f"    gadring_rings #({', '.join(params)})\n"
            "        u_rings (.en_t(en_t), .en_z(en_z), .temp_c(temp_c), .vdd(vdd), .t_clk(t_clk), .z_clk(z_clk));\n")


def model_conversions(folder, conditions, p):
    """Runs gadring_ctrl against the ring model for each (temp, vdd) at the nominal pins; returns
    the counts of each conversion, in order."""
    (folder / "model_in.txt").write_text(
        "".join(f"{t} {v} {p['TRIM_OFFSET_NOM']} {p['TRIM_SLOPE_NOM']}\n" for t, v in conditions))
    sources = gb.rtl_sources() + [str(gb.ROOT / "model" / "gadring_rings.sv"), str(gb.ROOT / "tb" / "gadring_model_tb.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-I", str(gb.ROOT / "rtl"), "-I", str(folder), "-s", "gadring_model_tb",
                            "-o", "model.vvp", *sources], cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        raise gb.BenchError(f"iverilog failed: {build.stderr[-600:]}")
    run = subprocess.run(["vvp", "-n", "model.vvp"], cwd=folder, capture_output=True, text=True)
    text = run.stdout + run.stderr
    (folder / "model.log").write_text(text)
    if run.returncode != 0 or "model_error" in text or f"model_done lines={len(conditions)}" not in text:
        raise gb.BenchError(f"the model run failed: {text[-600:]}")
    found = re.findall(r"^model_result temp_c=(\S+) vdd=(\S+) code_n=(\d+) code_s=(\d+) temp=(-?\d+) ovf=([01]) sovf=([01]) time_ns=(\S+)$",
                       text, re.M)
    if len(found) != len(conditions):
        raise gb.BenchError(f"the model run gave {len(found)} results for {len(conditions)} conversions")
    results = []
    for (t, v), row in zip(conditions, found):
        if abs(float(row[0]) - t) > 1e-6 or abs(float(row[1]) - v) > 1e-6:
            raise gb.BenchError(f"the model run answered {row[0]} C, {row[1]} V for {t} C, {v} V")
        if row[5] != "0" or row[6] != "0":
            raise gb.BenchError(f"the model's count saturated at {t} C, {v} V")
        results.append({"n": int(row[2]), "s": int(row[3])})
    return results


def body():
    env = gb.environment()
    if abs(env["temp"] - gb.T_TRIM) > 1e-9 or abs(env["vdd"] - gb.V_OFFSET) > 1e-9:
        raise gb.BenchError(f"the model bench runs at 27 C, 1.2 V (asked: {env['temp']} C, {env['vdd']} V)")
    p = gb.params()
    low, high, mid = gb.trim_points(env, p)
    grid = [mid] + [gb.measure(env, t, v, p, "grid", mid)
                    for t in GRID_T for v in GRID_V if (t, v) != (gb.T_TRIM, gb.V_OFFSET)]
    compare = [gb.measure(env, t, gb.V_OFFSET, p, "compare", mid) for t in COMPARE_T]
    gb.check_window(grid + [low, high] + compare)

    t_coef, t_res = fit_law(grid, "f_t_mhz")
    z_coef, z_res = fit_law(grid, "f_z_mhz")
    (env["dir"] / "gadring_model_fit.svh").write_text(fit_include(t_coef, z_coef))

    trims = gb.derive_trims(low, high, mid, p)
    conditions = [(gb.T_TRIM, gb.V_TRIM[0]), (gb.T_TRIM, gb.V_TRIM[1]), (gb.T_TRIM, gb.V_OFFSET)]
    conditions += [(t, gb.V_OFFSET) for t in COMPARE_T]
    counted = model_conversions(env["dir"], conditions, p)
    m_trims = gb.derive_trims(counted[0], counted[1], counted[2], p)
    vectors = [(pt["n"], pt["s"], trims["trim_offset"], trims["trim_slope"]) for pt in compare]
    vectors += [(c["n"], c["s"], m_trims["trim_offset"], m_trims["trim_slope"]) for c in counted[3:]]
    values = gb.readings(vectors, env["dir"])
    transistor, model = values[:len(COMPARE_T)], values[len(COMPARE_T):]
    diffs = [m - t for m, t in zip(model, transistor)]
    for t, tr, mo, d in zip(COMPARE_T, transistor, model, diffs):
        print(f"reading_{gb.temp_tag(t)}_c = {tr:.4f}")
        print(f"model_reading_{gb.temp_tag(t)}_c = {mo:.4f}")
        print(f"diff_{gb.temp_tag(t)}_c = {d:.4f}")
    for ring, coef, res in (("t", t_coef, t_res), ("z", z_coef, z_res)):
        for name, value in zip(TERMS, coef):
            print(f"{ring}_{name.lower()} = {value:.6e}")
        print(f"{ring}_fit_residual_ppm = {res:.1f}")
    print(f"trim_offset = {trims['trim_offset']}")
    print(f"trim_slope = {trims['trim_slope']}")
    print(f"model_trim_offset = {m_trims['trim_offset']}")
    print(f"model_trim_slope = {m_trims['trim_slope']}")
    print(f"max_diff_c = {max(abs(d) for d in diffs):.4f}")


gb.main(body)
