"""Known-answer tests of the benches' own measurement code (benches/gadring_bench.py).

    python3 tests/bench_code.py

Counts from known periods, trims from known counts, the worst picked from unequal values in both
orders, and logs that are missing, garbled, cut short, at the wrong temperature or unsettled,
which must fail. The trim and count answers must also be sharp enough that a factor of 2 or a
swapped sign in the code under test fails them: each such variant is run against the same answers
and must be caught. Inputs are in tests/cases/bench/. Prints a line a test and "N passed, M failed";
exits non-zero on any failure.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bench"
sys.path.insert(0, str(ROOT / "benches"))
import gadring_bench as gb  # noqa: E402

results = []


def check(name, ok, detail=""):
    results.append(ok)
    print(f"{'pass' if ok else 'FAIL'}: {name}{'' if ok or not detail else ' (' + detail + ')'}")


def rows(path):
    """The whitespace-separated number rows of a case file (comments start with #)."""
    text = path.read_text()
    out = [line.split() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]
    if not out:
        raise SystemExit(f"bench_code: {path} holds no cases")
    return [[float(value) for value in row] for row in out]


def raises(function, *args):
    try:
        function(*args)
    except gb.BenchError:
        return True
    return False


# ---- counts from known periods
def counts_ok(counts_fn):
    """True when counts_fn gives every answer of counts.txt."""
    for t_z, t_t, w_z, n, s, window in rows(CASES / "counts.txt"):
        got = counts_fn(t_z * 1e-9, t_t * 1e-9, {"W_Z": int(w_z)})
        if (got["n"], got["s"]) != (int(n), int(s)) or abs(got["window_us"] - window) > 1e-9:
            return False, f"t_z {t_z} ns, t_t {t_t} ns: got N {got['n']} S {got['s']} window {got['window_us']:.4f}"
    return True, ""


ok, detail = counts_ok(gb.counts)
check("counts from known periods (counts.txt)", ok, detail)
check("S counts both z_clk edges, as the RTL does", gb.S_EDGES == 2, f"S_EDGES = {gb.S_EDGES}")


def counts_half_n(t_z, t_t, p):
    got = gb.counts(t_z, t_t, p)
    got["n"] = min(int(got["n_real"] / 2), gb.COUNT_MAX)
    return got


def counts_double_s(t_z, t_t, p):
    got = gb.counts(t_z, t_t, p)
    got["s"] = min(int(2 * got["s_real"]), gb.COUNT_MAX)
    return got


def counts_no_saturation(t_z, t_t, p):
    got = gb.counts(t_z, t_t, p)
    got["n"], got["s"] = int(got["n_real"]), int(got["s_real"])
    return got


for label, variant in (("N halved", counts_half_n), ("S doubled", counts_double_s),
                       ("no saturation", counts_no_saturation)):
    check(f"counts.txt catches a count with {label}", not counts_ok(variant)[0])


# ---- trims from known counts
def trims_ok(derive):
    for n_lo, s_lo, n_hi, s_hi, n_mid, s_mid, s_nom, q_q, slope, offset in rows(CASES / "trims.txt"):
        p = {"S_NOM": int(s_nom), "Q_Q": int(q_q)}
        got = derive({"n": int(n_lo), "s": int(s_lo)}, {"n": int(n_hi), "s": int(s_hi)},
                     {"n": int(n_mid), "s": int(s_mid)}, p)
        if (got["trim_slope"], got["trim_offset"]) != (int(slope), int(offset)):
            return False, f"got slope {got['trim_slope']} offset {got['trim_offset']}, want {int(slope)} {int(offset)}"
    return True, ""


ok, detail = trims_ok(gb.derive_trims)
check("trims from known counts (trims.txt)", ok, detail)


def with_k(scale):
    """derive_trims with its slope scaled (2: a factor of 2; -1: a swapped sign)."""
    def derive(low, high, mid, p):
        k = gb.derive_trims(low, high, mid, p)["k"] * scale
        slope = gb.clamp_signed(int(round(k * 2 ** gb.SLOPE_FRAC)), gb.SLOPE_BITS)
        return {"trim_slope": slope, "trim_offset": gb.clamp_signed(gb.d_code(mid["n"], mid["s"], slope, p), gb.OFFSET_BITS)}
    return derive


def swapped_q(low, high, mid, p):
    """derive_trims with the Q term's sign swapped."""
    return gb.derive_trims(low, high, mid, dict(p, Q_Q=-p["Q_Q"]))


for label, variant in (("slope doubled", with_k(2)), ("slope sign swapped", with_k(-1)),
                       ("Q term's sign swapped", swapped_q)):
    check(f"trims.txt catches a trim with its {label}", not trims_ok(variant)[0])

# ---- worsts picked from unequal values, in both orders
check("largest magnitude: [1.5, -3.25] gives -3.25", gb.largest_magnitude([1.5, -3.25]) == -3.25)
check("largest magnitude: [-3.25, 1.5] gives -3.25", gb.largest_magnitude([-3.25, 1.5]) == -3.25)
check("largest magnitude: [-0.5, 2.0, -1.0] gives 2.0", gb.largest_magnitude([-0.5, 2.0, -1.0]) == 2.0)
check("largest magnitude of nothing fails", raises(gb.largest_magnitude, []))
check("spread: [27.4, 26.1, 28.0] gives 1.9", abs(gb.spread([27.4, 26.1, 28.0]) - 1.9) < 1e-12)
check("spread: [28.0, 26.1, 27.4] gives 1.9", abs(gb.spread([28.0, 26.1, 27.4]) - 1.9) < 1e-12)
check("count_diff: N off by 3, S by 1 gives 3",
      gb.count_diff({"code_n": 2715, "code_s": 1983}, {"n": 2712, "s": 1984}) == 3)
check("count_diff: N off by 1, S by 3 gives 3",
      gb.count_diff({"code_n": 2711, "code_s": 1987}, {"n": 2712, "s": 1984}) == 3)

# ---- logs
good = (CASES / "good_point.log").read_text()
try:
    gb.check_log(good, 0, "good_point.log", 27.0)
    periods = gb.settled_periods(gb.parse_measures(good, gb.POINT_MEASURES))
    ok = abs(periods["t_z"] - 21.5e-9) < 1e-15 and abs(periods["t_t"] - 7.7277625e-9) < 1e-15
    check("a good point log gives its periods (21.5 ns, 7.7277625 ns, with 20 and 40 cycles a window)", ok, str(periods))
except gb.BenchError as error:
    check("a good point log gives its periods", False, str(error))


def point_fails(name, temp=27.0, returncode=0):
    path = CASES / name
    if not path.exists():
        return raises(lambda: gb.check_log(path.read_text(), returncode, name, temp))
    text = path.read_text()

    def run():
        gb.check_log(text, returncode, name, temp)
        gb.settled_periods(gb.parse_measures(text, gb.POINT_MEASURES))
    return raises(run)


def missing_log():
    try:
        (CASES / "no_such.log").read_text()
    except OSError as error:
        raise gb.BenchError(str(error))


for name in ("missing_measure.log", "garbled_measure.log", "wrong_temperature.log", "cut_short.log",
             "unsettled_point.log", "ngspice_error.log"):
    check(f"{name} fails", point_fails(name))
check("a point log at the right temperature fails with a non-zero exit", point_fails("good_point.log", returncode=1))
check("a missing log fails", raises(missing_log))
check("an empty log fails", raises(gb.check_log, "", 0, "empty", 27.0))

conv = gb.parse_conversion((CASES / "good_conversion.log").read_text())
check("a good conversion log gives its result (19.01 us, N 2712, S 1984, 27.0 C)",
      abs(conv["time_us"] - 19.01) < 1e-9 and conv["code_n"] == 2712 and conv["code_s"] == 1984
      and conv["reading_c"] == 27.0, str(conv))
for name in ("garbled_conversion.log", "timeout_conversion.log"):
    check(f"{name} fails", raises(gb.parse_conversion, (CASES / name).read_text()))

passed = sum(results)
failed = len(results) - passed
print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
