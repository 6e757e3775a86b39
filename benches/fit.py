"""Generator of rtl/gadring_params.svh: Gadring's fixed design constants, from transistor runs.

    python3 benches/fit.py [--jobs 4]

Runs the bench points of benches/gadring_bench.py outside signoff, with the kit's models at the
typical corner (no mismatch) and at the slow corner, in build/fit/, on the same netlists that the
signoff benches simulate: the extracted layout of every drawn cell (the [[cell]] entries with a
layout in signoff/gadring.toml, extracted here by `signoff extract` from the GDS that `make core`
builds) and the schematic of the others. It derives:
  W_Z      window length in ZTC-ring cycles: the window lasts at most 14 us at the slowest point
           (ss with res and cap wcs, 1.05 V = 1.08 V less the ripple's dip, -20 and 105 C), less
           three sigma of the ZTC ring's mismatch spread (ZRING_SIGMA below, from the block's own
           mismatch runs); DR1.
  S_NOM    the supply code at typical, 27 C, 1.2 V.
  Q_Q      the fixed supply curvature term Q (S - S_NOM)^2 (DR2), from the typical corner's
           readings at 1.08 to 1.32 V, 27 C, fitted together with the slope.
  G_Q, H_Q the map T = 27 + G x + H x^2, x = (C27 - D)/N, least squares over -20 to 105 C at
           typical, 1.2 V, on unfloored counts (DR4, DR5).
  TRIM_OFFSET_NOM, TRIM_SLOPE_NOM   the typical corner's own trims: the pins' nominal values.
It writes the file with a header naming this generator and the run; the file is committed.
"""
import argparse
import concurrent.futures as cf
import datetime
import math
import os
import shutil
import sys
from pathlib import Path

import subprocess
import tomllib

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gadring_bench as gb  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CELLS = ["gadring_tring", "gadring_zring", "gadring_zbias", "gadring_buf"]
ZRING_SIGMA = 0.0086         # relative sigma of f_Z over mismatch at typical, 27 C: the first cut's 10 seeds; the
                             # present ring gives 0.0079 (zring_temp, 10 seeds, README), and the larger is kept
N_FLOOR = 256                # counts under these end a conversion in timeout (DR7)
S_FLOOR = 512                # both z_clk edges: the same 16 MHz dead-ring threshold as 256 cycles
TYP_TEMPS = [-20.0, 0.0, 27.0, 50.0, 80.0, 105.0]
TYP_SUPPLIES = [1.08, 1.14, 1.2, 1.26, 1.32]
SLOW_POINTS = [(-20.0, 1.05), (105.0, 1.05)]
CORNERS = {
    "typ": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ"},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs"},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs"},
}


def drawn_cells():
    """The cells drawn and extracted for signoff (a layout in signoff/gadring.toml), extracted
    afresh into build/extracted/CELL.spice."""
    config = tomllib.loads((gb.ROOT / "signoff" / "gadring.toml").read_text())
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    if drawn:
        result = subprocess.run(["signoff", "extract", "signoff/gadring.toml", *drawn], cwd=gb.ROOT,
                                capture_output=True, text=True)
        missing = [c for c in drawn if not (gb.ROOT / "build" / "extracted" / f"{c}.spice").exists()]
        if result.returncode != 0 or missing:
            raise SystemExit(f"fit: extraction of {', '.join(drawn)} failed (run `make core` first): "
                             f"{result.stdout[-400:]}{result.stderr[-400:]}")
    return drawn


DRAWN = []


def cell_netlist(cell):
    if cell in DRAWN:
        return gb.ROOT / "build" / "extracted" / f"{cell}.spice"
    return gb.ROOT / "spice" / f"{cell}.spice"


def setup(folder, corner):
    """A header and netlist like signoff's, for one corner, in a folder of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    sections = CORNERS[corner]
    header = folder / "header.spice"
    header.write_text("\n".join([
        f"* fit {corner}",
        f".lib {PDK}/models/cornerMOSlv.lib {sections['mos']}",
        f".lib {PDK}/models/cornerMOShv.lib {sections['mos']}",
        f".lib {PDK}/models/cornerRES.lib {sections['res']}",
        f".lib {PDK}/models/cornerCAP.lib {sections['cap']}",
        f".lib {PDK}/models/cornerHBT.lib {sections['hbt']}",
        f".lib {PDK}/models/cornerDIO.lib dio_tt",
        ".option seed=1",
        ".temp 27",
        ".param vdd=1.2",
    ]) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(cell_netlist(cell).read_text() + "\n" for cell in CELLS))
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {path}" for path in sorted((PDK / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    return {"header": header, "netlist": netlist, "dir": folder, "corner": corner}


def run_point(args):
    corner, temp, vdd, w_z = args
    folder = gb.ROOT / "build" / "fit" / f"{corner}_{temp:g}_{vdd:.2f}".replace("-", "m")
    env = setup(folder, corner)
    p = {"W_Z": w_z}
    return (corner, temp, vdd), gb.measure(env, temp, vdd, p, "fit")


def run_all(points, jobs):
    with cf.ProcessPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(run_point, points))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    shutil.rmtree(gb.ROOT / "build" / "fit", ignore_errors=True)
    DRAWN[:] = drawn_cells()
    run_name = f"benches/fit.py on {datetime.date.today().isoformat()}"

    # W_Z from the slowest point (DR1). W_Z = 1 gives the period itself in window_us.
    slow = run_all([("slow", t, v, 1) for t, v in SLOW_POINTS], args.jobs)
    f_z_min = min(point["f_z_mhz"] for point in slow.values()) * 1e6
    w_z = int(math.floor(gb.WINDOW_MAX_US * 1e-6 * f_z_min * (1 - 3 * ZRING_SIGMA)))
    print(f"slowest f_Z = {f_z_min / 1e6:.3f} MHz -> W_Z = {w_z}")

    typ = run_all([("typ", 27.0, v, w_z) for v in TYP_SUPPLIES] + [("typ", t, 1.2, w_z) for t in TYP_TEMPS if t != 27.0],
                  args.jobs)
    at27 = {v: typ[("typ", 27.0, v)] for v in TYP_SUPPLIES}
    s_nom = int(round(at27[1.2]["s_real"]))

    # Supply: D = N + k S + Q (S - S_NOM)^2 flat over 1.08 to 1.32 V at 27 C (least squares).
    n = np.array([at27[v]["n_real"] for v in TYP_SUPPLIES])
    s = np.array([at27[v]["s_real"] for v in TYP_SUPPLIES])
    a = np.column_stack([s, (s - s_nom) ** 2, np.ones_like(s)])
    k_fit, q_fit, _ = np.linalg.lstsq(a, -n, rcond=None)[0]
    q_q = int(round(q_fit * 2 ** 20))
    print(f"S_NOM = {s_nom}, k = {k_fit:.5f}, Q = {q_fit:.3e} -> Q_Q = {q_q}")

    # Trims at typical the production way (floored counts, quantised pins), then the map on
    # unfloored counts with the continuous D.
    p = {"W_Z": w_z, "S_NOM": s_nom, "Q_Q": q_q}
    trims = gb.derive_trims(at27[1.14], at27[1.26], at27[1.2], p)
    k = trims["trim_slope"] / 2 ** gb.SLOPE_FRAC
    c27 = trims["trim_offset"] / 2 ** gb.OFFSET_FRAC
    temps, xs = [], []
    for t in TYP_TEMPS:
        point = typ[("typ", t, 1.2)]
        d = point["n_real"] + k * point["s_real"] + q_q / 2 ** 20 * (point["s_real"] - s_nom) ** 2
        temps.append(t)
        xs.append((c27 - d) / point["n_real"])
    xs, temps = np.array(xs), np.array(temps)
    g, h = np.linalg.lstsq(np.column_stack([xs, xs ** 2]), temps - 27.0, rcond=None)[0]
    resid = temps - 27.0 - g * xs - h * xs ** 2
    print(f"G = {g:.3f} C, H = {h:.3f} C; map residual {np.max(np.abs(resid)):.3f} C")
    for t, x, r in zip(temps, xs, resid):
        point = typ[("typ", t, 1.2)]
        print(f"  {t:6.1f} C: N = {point['n_real']:8.2f}  S = {point['s_real']:8.2f}  x = {x:+.5f}  "
              f"residual {r:+.3f} C  f_T = {point['f_t_mhz']:.3f} MHz  f_Z = {point['f_z_mhz']:.4f} MHz")

    values = {
        "W_Z": w_z, "S_NOM": s_nom, "Q_Q": q_q,
        "G_Q": int(round(g * 256)), "H_Q": int(round(h * 256)),
        "N_FLOOR": N_FLOOR, "S_FLOOR": S_FLOOR,
        "TRIM_OFFSET_NOM": trims["trim_offset"], "TRIM_SLOPE_NOM": trims["trim_slope"],
    }
    notes = {
        "W_Z": f"window in ZTC-ring cycles: 14 us at the slowest f_Z ({f_z_min / 1e6:.3f} MHz, ss, 1.05 V) less 3 sigma",
        "S_NOM": "supply code (both z_clk edges in 16 us) at typical, 27 C, 1.2 V",
        "Q_Q": "supply curvature Q, LSB 2^-20 count per code^2",
        "G_Q": "map gain G, LSB 2^-8 C",
        "H_Q": "map curvature H, LSB 2^-8 C",
        "N_FLOOR": "a count under this ends the conversion in timeout",
        "S_FLOOR": "a supply code under this ends the conversion in timeout",
        "TRIM_OFFSET_NOM": "typical corner's trim_offset (C27, LSB 2^-6 count): the pin's nominal value",
        "TRIM_SLOPE_NOM": "typical corner's trim_slope (k, LSB 2^-12): the pin's nominal value",
    }
    lines = [
        "// Gadring's fixed design constants. GENERATED by benches/fit.py: do not edit by hand;",
        f"// rerun the generator after a change to the analog blocks. Made by {run_name}",
        "// (typical corner without mismatch for S_NOM, Q_Q, G_Q, H_Q and the nominal trims; slow corner",
        "// at 1.05 V, -20 and 105 C for W_Z), on the extracted layout of "
        + (", ".join(DRAWN) if DRAWN else "no cell") + " and the schematic of the rest.",
    ]
    lines += [f"localparam int {name} = {value};  // {notes[name]}" for name, value in values.items()]
    gb.PARAMS.write_text("\n".join(lines) + "\n")
    print(f"wrote {gb.PARAMS}")


if __name__ == "__main__":
    main()
