"""The crossings: each analog block's shortest bench where process, supply and temperature cross
the corners' usual pairings, run once outside signoff (not in CI).

    python3 benches/crossings.py [--jobs 3]

The shortest bench of the rings, their bias and the buffers is one settled bench point of the
whole gadring_analog (benches/gadring_bench.py, measure), with the drawn cells extracted as in
benches/fit.py: both rings must start from idle or from
their operating point, settle within the two-window proof, and drive full-swing clocks through
the buffers. Crossings: slow and cold (ss devices with res and cap wcs, 1.05 V, -20 C); fast and
hot at low supply (ff with res and cap bcs, 1.08 V, 105 C); and passives against transistors (tt
devices with rppd and cap_cmim at wcs, then at bcs; 1.2 V, 27 C). Each prints f_T, f_Z, the
window, the proof's disagreement, the start used and the supply power during the ZTC-ring windows, and a point
that fails says why. Results go to doc/crossings.md by hand, with this script's name and date.
"""
import argparse
import concurrent.futures as cf
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
import gadring_bench as gb  # noqa: E402

CROSSINGS = {
    "ss_cold_1.05": ({"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs"}, -20.0, 1.05),
    "ff_hot_1.08": ({"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs"}, 105.0, 1.08),
    "tt_passives_wcs": ({"mos": "mos_tt", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_typ"}, 27.0, 1.2),
    "tt_passives_bcs": ({"mos": "mos_tt", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_typ"}, 27.0, 1.2),
}


def run(name):
    sections, temp, vdd = CROSSINGS[name]
    fit.CORNERS[name] = sections
    env = fit.setup(gb.ROOT / "build" / "crossings" / name, name)
    try:
        point = gb.measure(env, temp, vdd, gb.params(), "x")
    except gb.BenchError as error:
        return name, f"FAILED: {error}"
    return name, (f"f_T {point['f_t_mhz']:.3f} MHz, f_Z {point['f_z_mhz']:.4f} MHz, N {point['n']}, S {point['s']}, "
                  f"window {point['window_us']:.3f} us, proof {point['settle_ppm']:.1f} ppm, start {point['start']} "
                  f"(wait {point['wait_ns']:g} ns), analog supply power in the ZTC windows {point['zring_power_uw']:.1f} uW")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    fit.DRAWN[:] = fit.drawn_cells()     # the drawn cells' extraction, as the signoff benches use
    with cf.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for name, text in pool.map(run, CROSSINGS):
            sections, temp, vdd = CROSSINGS[name]
            print(f"{name} ({sections['mos']}, {sections['res']}, {sections['cap']}, {vdd} V, {temp} C): {text}")


if __name__ == "__main__":
    main()
