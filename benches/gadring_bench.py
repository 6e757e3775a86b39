"""Shared parts of Gadring's command benches.

A bench point is one ngspice transient of the whole gadring_analog (both rings, the bias and both
buffers, counter clock pins loaded with 20 fF) at one temperature and supply. It proves that it
counts settled rings (architecture, Benches; review finding R1): each ring's period is measured in
two successive windows (ZTC ring: KZ cycles each, after a wait; temperature ring: KT cycles each,
from its enable), and the two windows must agree within SETTLE_TOL, or the point is run once more
with twice the wait and then fails. The period is the mean of the two windows. The temperature
ring runs only while it is measured (it is enabled at 1 ns and parked again after its windows);
both rings are fed from one ideal supply, so neither moves the other.
The ZTC ring starts as it does when EN rises on a settled bias: en_z is high from the operating
point, whose ring nodes are held by .ic at the parked state (ramp a at VDD, ramp b and OUT at VSS,
pn high: what EN low forces), so that the bias settles there with both ramp currents in their
running paths; released at t = 0, the ring starts without kicking its bias (a 0.01 % settle within
about 200 ns, against 2 % and 500 ns from the ring's own metastable operating point). Where that
start fails, the point starts parked, as a conversion does (bias and ring enabled at 1 ns), with
the bias's longer wait.
Periods become the counts that gadring_ctrl's counters would give (N: both tring edges in W_Z
zring cycles; S: zring edges counted as the RTL counts them in the 16 us gate; floor, saturation
at 4095). Readings come from the RTL correction itself (rtl/gadring_corr.sv run in Icarus by
tb/run_corr.sh); the trims are derived here the production way, with the RTL's own fixed-point D.

Signoff supplies, for each corner and sample: SIGNOFF_HEADER (models, seed, .temp, .param vdd),
SIGNOFF_NETLIST (the leaf cells), SIGNOFF_DIR (this run's folder), SIGNOFF_VDD and SIGNOFF_TEMP.
"""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "rtl" / "gadring_params.svh"

COUNT_MAX = 4095            # 12-bit saturating counters (DR3)
S_GATE_S = 16e-6            # supply gate: exactly 16 bench clocks of 1 MHz
S_EDGES = 2                 # z_clk edges counted in S per zring cycle: both, as rtl/gadring_ctrl.sv counts
WINDOW_MAX_US = 14.0        # DR1: the window may last at most 14 us anywhere
T_TRIM = 27.0               # production trims at 27 C alone
V_TRIM = (1.14, 1.26)       # slope trim from these two supplies
V_OFFSET = 1.2              # offset trim at this supply
KZ = 20                     # zring cycles in each of the two proof windows (the least allowed)
KT = 40                     # tring cycles in each of the two proof windows
SKIP_T = 2                  # tring cycles after its enable before the first window
SETTLE_TOL = 1e-4           # the two windows' periods must agree to this (R1)
WAIT_NS = {"ic": 300.0, "parked": 1300.0}   # zring wait before its first window, by start: from
                            # the .ic start it settles to about 0.01 % within 200 ns; from parked,
                            # in about 1100 ns at slow, cold (the bias charges its cap)
F_Z_FIRST = {"typ": 43e6, "slow": 35e6, "fast": 53e6}   # a run's first point (27 C, 1.2 V)
F_T_FIRST = 90e6            # lasts for rings this slow, by corner (the drawn ZTC ring runs at 46,
                            # 37 and 57 MHz there; 5 % more for mismatch); a run that proves too
F_Z_LEAST = 28e6            # short is run again for the slowest rings allowed for: the drawn ZTC
                            # ring runs at about 31 MHz at ss, 1.05 V, -20 C


def guess_z(vdd):
    """Later points: the ZTC ring's period at most this many times the first point's (1.2 V, 27 C):
    5 % for temperature, and 1 more for each volt below 1.2 V (the drawn ring's period is 1.13
    times longer at slow, 1.08 V, -20 C)."""
    return 1.05 + max(0.0, V_OFFSET - vdd)


GUESS_T = 1.50              # and the temperature ring's (1.23 times longer at 105 C, and about 1.4
                            # times at slow, 1.08 V, 100 C)
F_T_LEAST = 60e6            # and the slowest temperature ring

# Integration: trapezoidal, ngspice's default tolerances, steps of at most 50 ps. On one typical
# mismatch sample's points (-20, 27 and 105 C) this reads N 0.6 to 1.3 counts below steps of at most
# 10 ps with reltol 1e-4, a bias that moves 0.7 count from -20 to 105 C (0.1 C), at a quarter of
# that cost and two thirds of the cost of 40 ps steps at reltol 1e-4; 20-cycle ZTC windows scatter
# by at most 40 ppm between neighbours. Steps of up to 70 ps doubled both (0.13 C, 78 ppm); left to
# the truncation-error control alone, the rings' periods moved by 1 to 2 %. Every bench point and co-simulated conversion uses these settings, so the
# step's bias is common to trims, rows and counting.
TRAN_OPTIONS = ".option method=trap"
TRAN_TMAX = "50p"
CLOCK_LOAD = "20f"          # counter clock pin load (architecture: at least 20 fF)
# Temperature code: signed 16 bits, LSB 2^-7 C. Trim pins: trim_offset signed 20 bits, LSB 2^-6 count;
# trim_slope signed 16 bits, LSB 2^-12 count per supply-code LSB.
TEMP_LSB_C = 2.0 ** -7
OFFSET_BITS, OFFSET_FRAC = 20, 6
SLOPE_BITS, SLOPE_FRAC = 16, 12


class BenchError(RuntimeError):
    pass


class NoStart(BenchError):
    """No operating point with the ZTC ring held parked (an "ic" start)."""


def fail(message):
    print(f"bench error: {message}", file=sys.stderr)
    sys.exit(1)


def params():
    """The design constants of rtl/gadring_params.svh, by name (integers)."""
    found = dict(re.findall(r"localparam\s+(?:(?:int|integer|logic|bit|signed|unsigned|\[[^\]]*\])\s+)*(\w+)\s*=\s*(-?\d+)", PARAMS.read_text()))
    names = ("W_Z", "S_NOM", "Q_Q", "G_Q", "H_Q", "N_FLOOR", "S_FLOOR", "TRIM_OFFSET_NOM", "TRIM_SLOPE_NOM")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{PARAMS} lacks {', '.join(missing)}")
    return {name: int(found[name]) for name in names}


def environment():
    """The corner and sample this run simulates, from signoff's variables."""
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "?"),
        }
    except KeyError as missing:
        raise BenchError(f"signoff variable {missing} is not set: run this bench through signoff")


def analog_instance(supply_node="vdd"):
    """The whole analog part, with its counter clock loads, as the benches instantiate it."""
    return "\n".join([
        f"xdut {supply_node} 0 en_t en_z t_clk z_clk gadring_analog",
        f"cl_t t_clk 0 {CLOCK_LOAD}",
        f"cl_z z_clk 0 {CLOCK_LOAD}",
    ])


def includes(env):
    return "\n".join([
        f".include {env['header']}",
        "{temp_line}",
        f".include {env['netlist']}",
        f".include {ROOT / 'spice' / 'gadring_core.spice'}",
        f".include {ROOT / 'spice' / 'gadring_analog.spice'}",
    ])


class Unsettled(BenchError):
    """The two proof windows of a point disagree by more than SETTLE_TOL."""


# The ZTC ring's parked state (EN low), held by .ic for the operating point of an "ic" start: ramp
# a waits at VDD, ramp b and the latch output at VSS, the latch's other node high.
ZRING = "xdut.xcore.xz"
PARKED_IC = {f"{ZRING}.sa": 1.0, f"{ZRING}.sb": 0.0, "xdut.z_osc": 0.0, f"{ZRING}.pn": 1.0}


def point_deck(env, temp, vdd, title, start, wait_ns, t_z, t_t):
    """A deck that measures both rings' periods in two successive windows each, at one temperature
    and supply. start "ic": en_z is high throughout and the operating point holds the ZTC ring
    parked (PARKED_IC), which the transient releases. start "parked": the ZTC ring and its bias
    are enabled at 1 ns, as in a conversion. Either way the temperature ring is enabled at 1 ns
    and parked once its windows are over; the ZTC ring's windows start after wait_ns. t_z and t_t
    are the longest periods expected (they set the run's end and the tring's parking time)."""
    en_z = f"pwl(0 0 1n {vdd})" if start == "parked" else f"{vdd}"
    t_off_ns = 1.0 + (SKIP_T + 2 * KT + 2) * t_t * 1e9
    stop_ns = max(wait_ns + (2 * KZ + 2) * t_z * 1e9, t_off_ns) + 2.0
    half = vdd / 2
    held = " ".join(f"v({node})={level * vdd:g}" for node, level in PARKED_IC.items())
    lines = [
        f"* {title} (start: {start}, wait {wait_ns:g} ns)",
        includes(env).replace("{temp_line}", f".temp {temp}"),
        TRAN_OPTIONS,
        f"vsup vdd 0 {vdd}",
        f"ven_t en_t 0 pwl(0 0 1n {vdd} {t_off_ns:.3f}n {vdd} {t_off_ns + 1:.3f}n 0)",
        f"ven_z en_z 0 {en_z}",
        analog_instance(),
        f".ic {held}" if start == "ic" else "",
        f".save v(t_clk) v(z_clk) i(vsup) v({ZRING}.sa)",
        ".control",
        f"tran 50p {stop_ns:.1f}n 0 {TRAN_TMAX}",
        # the parked state really held at the operating point (an .ic on a missing node is silent)
        f"meas tran sa_start find v({ZRING}.sa) at=0",
        f"meas tran tt0 when v(t_clk)={half} rise={SKIP_T}",
        f"meas tran tt1 when v(t_clk)={half} rise={SKIP_T + KT}",
        f"meas tran tt2 when v(t_clk)={half} rise={SKIP_T + 2 * KT}",
        f"meas tran tz0 when v(z_clk)={half} td={wait_ns:g}n rise=1",
        f"meas tran tz1 when v(z_clk)={half} td={wait_ns:g}n rise={1 + KZ}",
        f"meas tran tz2 when v(z_clk)={half} td={wait_ns:g}n rise={1 + 2 * KZ}",
        "meas tran iavg avg i(vsup) from=tz0 to=tz2",
        "echo point_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_log(text, returncode, deck, temp):
    """Stops the bench on a failed run: an exit code, an error or failed measure in the log, a run
    at another temperature than asked, or one that did not reach its end."""
    if returncode != 0 or "point_done" not in text:
        raise BenchError(f"{deck}: ngspice exited {returncode} before the end")
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)|error:|Timestep too small|simulation\(s\) aborted|failed!", line)]
    if bad:
        raise BenchError(f"{deck}: {bad[0].strip()}")
    seen = re.findall(r"Doing analysis at TEMP = ([-\d.]+)", text)
    if not seen or any(abs(float(t) - temp) > 1e-6 for t in seen):
        raise BenchError(f"{deck}: ran at {seen or 'no temperature'}, not {temp} C")


def parse_measures(text, names):
    """The values that a log prints as "name = number", for the names asked; a name missing, or
    printed with no number, stops the bench."""
    values = {}
    for key, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)", text, re.M):
        values.setdefault(key.lower(), value)
    found = {}
    for name in names:
        if name not in values:
            raise BenchError(f"the log has no value for {name}")
        try:
            found[name] = float(values[name])
        except ValueError:
            raise BenchError(f"the log's value for {name} is not a number: {values[name]!r}")
        if not math.isfinite(found[name]):
            raise BenchError(f"the log's value for {name} is not finite: {values[name]!r}")
    return found


POINT_MEASURES = ("tt0", "tt1", "tt2", "tz0", "tz1", "tz2", "iavg")


class ShortRun(BenchError):
    """A point's run ended before its last window: its rings were slower than guessed."""


def run_ngspice(deck_text, name, folder, temp, names, start=None, last=()):
    """Runs one deck in this run's folder; returns the measures named. Any error, failed or
    missing measure, or wrong temperature stops the bench; but an "ic" start whose operating point
    failed raises NoStart, and a run that printed everything except its last measures (last)
    raises ShortRun, so that the point can be run again."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if start == "ic" and re.search(r"Transient op|operating point could not|DC solution failed", text):
        raise NoStart(f"{deck}: no operating point with the ZTC ring held parked")
    failed = set(re.findall(r"^\s*meas\w*\s+tran\s+(\w+)\s.*failed!", text, re.M | re.I))
    failed |= set(re.findall(r"measure\s+(\w+)\s.*out of interval", text, re.I))
    if result.returncode == 0 and "point_done" in text and failed and failed <= set(last):
        raise ShortRun(f"{deck}: {', '.join(sorted(failed))} not reached before the run's end")
    check_log(text, result.returncode, deck, temp)
    return parse_measures(text, names)


def settled_periods(values, name="point"):
    """The two rings' periods from the proof windows' crossing times: each ring's two windows
    must agree within SETTLE_TOL; returns the mean periods and the larger disagreement."""
    result = {}
    worst = 0.0
    for ring, cycles in (("z", KZ), ("t", KT)):
        t0, t1, t2 = (values[f"t{ring}{i}"] for i in range(3))
        first, second = (t1 - t0) / cycles, (t2 - t1) / cycles
        if not (first > 0 and second > 0):
            raise BenchError(f"{name}: no {ring}ring period measured")
        gap = abs(second - first) / second
        if gap > SETTLE_TOL:
            raise Unsettled(f"{name}: the {ring}ring's two windows differ by {gap * 1e6:.1f} ppm "
                            f"(at most {SETTLE_TOL * 1e6:.0f})")
        result[f"t_{ring}"] = (t2 - t0) / (2 * cycles)
        worst = max(worst, gap)
    result["settle_ppm"] = worst * 1e6
    return result


def counts(t_z, t_t, p):
    """Counts as gadring_ctrl forms them: N = tring edges (both) in W_Z zring cycles, S = zring
    edges counted in the 16 us gate; unfloored values too."""
    n_real = 2.0 * p["W_Z"] * t_z / t_t
    s_real = S_EDGES * S_GATE_S / t_z
    return {
        "n_real": n_real, "s_real": s_real,
        "n": min(int(math.floor(n_real)), COUNT_MAX),
        "s": min(int(math.floor(s_real)), COUNT_MAX),
        "window_us": p["W_Z"] * t_z * 1e6,
    }


def measure(env, temp, vdd, p, tag, guess=None):
    """One bench point: settled periods, frequencies, counts, window and supply current. The run
    lasts each ring's windows at guess_z (GUESS_T) times its period at a point of the same run
    measured before (guess), or for F_Z_FIRST (F_T_FIRST) rings at a run's first point; a run that
    proves too short is run again for the slowest rings allowed for. An unsettled point is run once
    more with twice the wait."""
    name = f"pt_{tag}_{temp:g}C_{vdd:.3f}V".replace("-", "m")
    t_z = guess_z(vdd) * guess["t_z"] if guess else 1.0 / F_Z_FIRST.get(env["corner"], F_Z_LEAST)
    t_t = GUESS_T * guess["t_t"] if guess else 1.0 / F_T_FIRST
    title = f"Gadring point {temp} C {vdd} V"
    start = "ic"
    wait = WAIT_NS[start]
    suffix = ""
    last = ("tt1", "tt2", "tz1", "tz2", "iavg")
    for attempt in (1, 2):
        def run():
            return run_ngspice(point_deck(env, temp, vdd, title, start, wait, t_z, t_t), f"{name}_{start}{suffix}",
                               env["dir"], temp, POINT_MEASURES + (("sa_start",) if start == "ic" else ()), start, last)
        try:
            try:
                values = run()
            except NoStart:
                # no operating point with the ring held: start it as a conversion does, from
                # parked, and wait for the bias too
                start, wait = "parked", WAIT_NS["parked"] * attempt
                values = run()
        except ShortRun:
            t_z, t_t = max(t_z, 1.0 / F_Z_LEAST), max(t_t, 1.0 / F_T_LEAST)
            suffix += "_slow"
            values = run()
        if start == "ic" and not values["sa_start"] > 0.9 * vdd:
            raise BenchError(f"{name}: the ZTC ring's parked state did not hold at the operating point "
                             f"(ramp a at {values['sa_start']:.3f} V)")
        try:
            periods = settled_periods(values, f"{name}_{start}{suffix}")
            break
        except Unsettled:
            if attempt == 2:
                raise
            wait *= 2
            suffix += "_long"
    point = counts(periods["t_z"], periods["t_t"], p)
    point.update({"temp": temp, "vdd": vdd, "f_t_mhz": 1e-6 / periods["t_t"], "f_z_mhz": 1e-6 / periods["t_z"],
                  "t_z": periods["t_z"], "t_t": periods["t_t"], "settle_ppm": periods["settle_ppm"],
                  "start": start, "wait_ns": wait, "zring_power_uw": -values["iavg"] * vdd * 1e6})
    return point


def check_window(points):
    """DR1: a point whose window exceeds 14 us fails the bench. Also prints the largest
    disagreement of any point's two proof windows (R1)."""
    worst = max(point["window_us"] for point in points)
    print(f"window_us = {worst:.4f}")
    print(f"settle_ppm = {max(point['settle_ppm'] for point in points):.2f}")
    if worst > WINDOW_MAX_US:
        raise BenchError(f"window of {worst:.3f} us exceeds {WINDOW_MAX_US} us")


def temp_tag(temp):
    """A temperature as the benches name their figures: m20 for -20 C, 105 for 105 C."""
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def rtl_sources():
    """gadring_ctrl and its parts, as every Icarus run of the benches compiles them."""
    return sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def largest_magnitude(values):
    """The value of largest magnitude (its sign kept); the first of equal magnitudes."""
    if not values:
        raise BenchError("no values to pick the largest from")
    return max(values, key=abs)


def spread(values):
    """Max minus min."""
    if not values:
        raise BenchError("no values to take a spread of")
    return max(values) - min(values)


# ---- the correction's arithmetic, as the RTL does it (for the trims only) ----

def d_code(n, s, slope, p):
    """D in LSB 2^-6 count, with the RTL's shifts (arithmetic, floor)."""
    ds = s - p["S_NOM"]
    return (n << 6) + ((slope * s) >> 6) + ((p["Q_Q"] * ds * ds) >> 14)


def clamp_signed(value, bits):
    high = (1 << (bits - 1)) - 1
    return max(-high - 1, min(high, value))


def derive_trims(low, high, mid, p):
    """Production trims at 27 C: the slope so that D(1.14 V) = D(1.26 V), the Q term included;
    then the offset C27 = D at 1.2 V with that quantised slope."""
    if high["s"] == low["s"]:
        raise BenchError("the supply code did not move between the slope-trim supplies")
    q_low = p["Q_Q"] * (low["s"] - p["S_NOM"]) ** 2 / 2.0 ** 20
    q_high = p["Q_Q"] * (high["s"] - p["S_NOM"]) ** 2 / 2.0 ** 20
    k = -((high["n"] - low["n"]) + (q_high - q_low)) / (high["s"] - low["s"])
    slope = clamp_signed(int(round(k * 2 ** SLOPE_FRAC)), SLOPE_BITS)
    offset = clamp_signed(d_code(mid["n"], mid["s"], slope, p), OFFSET_BITS)
    return {"trim_offset": offset, "trim_slope": slope, "k": k}


def readings(vectors, folder, tag="corr"):
    """Runs the RTL correction in Icarus on (n, s, trim_offset, trim_slope) vectors; returns C."""
    infile = folder / f"{tag}_in.txt"
    outfile = folder / f"{tag}_out.txt"
    infile.write_text("".join(f"{n} {s} {off} {slope}\n" for n, s, off, slope in vectors))
    result = subprocess.run(["bash", str(ROOT / "tb" / "run_corr.sh"), str(infile), str(outfile)],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"the RTL correction did not run: {result.stdout[-400:]}{result.stderr[-400:]}")
    codes = [int(line.split()[0]) for line in outfile.read_text().splitlines() if line.strip()]
    if len(codes) != len(vectors):
        raise BenchError(f"the RTL correction gave {len(codes)} readings for {len(vectors)} vectors")
    return [code * TEMP_LSB_C for code in codes]


def trim_points(env, p, tag="trim"):
    """The three production trim conversions at 27 C, as bench points."""
    mid = measure(env, T_TRIM, V_OFFSET, p, tag)
    low = measure(env, T_TRIM, V_TRIM[0], p, tag, mid)
    high = measure(env, T_TRIM, V_TRIM[1], p, tag, mid)
    return low, high, mid


def main(body):
    """Runs a bench body; any BenchError fails the bench with its message."""
    try:
        body()
    except BenchError as error:
        fail(str(error))


# ---- one full conversion: gadring_ctrl in Icarus (ngspice d_cosim) against the transistors ----

CLK_PERIOD_US = 1.0          # 1 MHz bench clock
CLK_FIRST_EDGE_US = 0.5      # first rising edge of clk
START_EDGE = 3               # start is sampled at this clk rising edge (counted from 0); the
                             # controller's reset synchroniser has released rst_n two edges before
START_SETUP_NS = 10.0        # start rises this long before that edge, as a host register would
RIPPLE_PP = 0.060            # 60 mV peak-to-peak square ripple
RIPPLE_HZ = 17e6             # at 17 MHz
RIPPLE_EDGE = 200e-12        # with 200 ps edges
SOURCE_OHM = 1.0             # through a 1 ohm source


def sized(value, bits):
    """A signed Verilog literal of the pin's width."""
    return f"{'-' if value < 0 else ''}{bits}'sd{abs(value)}"


def cosim_wrapper(trims):
    """The Verilog top that ngspice runs: gadring_ctrl with its trim pins tied to this run's trims,
    printing each result with its time."""
    return f"""`timescale 1ns/1ps
// Written by benches/gadring_bench.py for one co-simulated conversion; not a project source.
module gadring_cosim_top(input clk, input rst_n, input en, input start, input t_clk, input z_clk,
                         output en_t, output en_z, output valid, output timeout);
  wire [11:0] code_n, code_s;
  wire signed [15:0] temp;
  wire ovf, sovf;
  gadring_ctrl u_ctrl(.clk(clk), .rst_n(rst_n), .en(en), .start(start), .t_clk(t_clk), .z_clk(z_clk),
                      .trim_offset({sized(trims['trim_offset'], OFFSET_BITS)}), .trim_slope({sized(trims['trim_slope'], SLOPE_BITS)}),
                      .en_t(en_t), .en_z(en_z), .code_n(code_n), .code_s(code_s), .temp(temp),
                      .valid(valid), .ovf(ovf), .sovf(sovf), .timeout(timeout));
  always @(posedge start) $strobe("cosim_start t_ns=%0.4f", $realtime);
  always @(posedge valid) $strobe("cosim_valid t_ns=%0.4f code_n=%0d code_s=%0d temp=%0d ovf=%0d sovf=%0d", $realtime, code_n, code_s, temp, ovf, sovf);
  always @(posedge timeout) $strobe("cosim_timeout t_ns=%0.4f", $realtime);
endmodule
"""


def compile_cosim(folder, trims):
    top = folder / "gadring_cosim_top.sv"
    top.write_text(cosim_wrapper(trims))
    sources = rtl_sources()
    result = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "gadring_cosim_top",
                             "-o", "gadring_cosim.vvp", top.name, *sources],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr[-600:]}")


def cosim_deck(env, temp, vdd, ripple, title):
    """One conversion from idle: clk at 1 MHz, start rising 10 ns before the edge that samples it,
    supply through 1 ohm, square ripple optional."""
    period = CLK_PERIOD_US * 1e-6
    first = CLK_FIRST_EDGE_US * 1e-6
    start_rise = first + START_EDGE * period - START_SETUP_NS * 1e-9
    stop = first + (START_EDGE + 19) * period + 0.3e-6     # valid rises at edge START_EDGE + 19
    if ripple:
        half = 0.5 / RIPPLE_HZ
        source = (f"vsrc vsrc 0 pulse({vdd - RIPPLE_PP / 2} {vdd + RIPPLE_PP / 2} 0 {RIPPLE_EDGE} {RIPPLE_EDGE} "
                  f"{half - RIPPLE_EDGE} {1 / RIPPLE_HZ})")
    else:
        source = f"vsrc vsrc 0 {vdd}"
    lines = [
        f"* {title}",
        includes(env).replace("{temp_line}", f".temp {temp}"),
        TRAN_OPTIONS,
        source,
        f"rsrc vsrc vdd {SOURCE_OHM}",
        f"vclk clk_a 0 pulse(0 {vdd} {first} 1n 1n {0.5 * period - 1e-9} {period})",   # rises at first + k period
        # power-on reset: low across the first clk edge, so that the controller's reset
        # synchroniser and state are cleared; released 0.2 us later
        f"vrst rst_a 0 pwl(0 0 {first + 0.2e-6} 0 {first + 0.201e-6} {vdd})",
        f"ven en_a 0 {vdd}",
        f"vstart start_a 0 pwl(0 0 {start_rise} 0 {start_rise + 1e-9} {vdd} {start_rise + 0.9 * period} {vdd} "
        f"{start_rise + 0.9 * period + 1e-9} 0)",
        analog_instance(),
        f".model to_d adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
        f".model to_a dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)",
        "abr_in [clk_a rst_a en_a start_a t_clk z_clk] [clk rst_n en start t_clk_d z_clk_d] to_d",
        ".model ctrl d_cosim simulation=\"ivlng\" sim_args=[\"gadring_cosim.vvp\"]",
        "actrl [clk rst_n en start t_clk_d z_clk_d] [en_t_d en_z_d valid timeout] ctrl",
        "abr_out [en_t_d en_z_d] [en_t en_z] to_a",
        ".save v(t_clk) v(z_clk) v(en_t) i(vsrc)",
        ".control",
        f"tran 50p {stop * 1e6:.3f}u 0 {TRAN_TMAX}",
        "meas tran iavg avg i(vsrc)",
        "echo point_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def conversion(env, temp, vdd, trims, ripple, tag):
    """Runs one co-simulated conversion in a folder of its own; returns its time, codes and reading."""
    folder = env["dir"] / f"conv_{tag}"
    folder.mkdir(exist_ok=True)
    compile_cosim(folder, trims)
    name = f"conv_{tag}"
    deck = cosim_deck(env, temp, vdd, ripple, f"Gadring conversion {tag} {temp} C {vdd} V")
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    check_log(text, result.returncode, deck_path, temp)
    return parse_conversion(text, deck_path)


def parse_conversion(text, where="conversion"):
    """The co-simulated conversion's start and result lines: time from start to valid, codes and
    reading. A timeout, or a missing or garbled line, stops the bench."""
    if re.search(r"cosim_timeout", text):
        raise BenchError(f"{where}: the conversion ended in timeout")
    start = re.search(r"cosim_start t_ns=([\d.]+)\s*$", text, re.M)
    valid = re.search(r"cosim_valid t_ns=([\d.]+) code_n=(\d+) code_s=(\d+) temp=(-?\d+) ovf=([01]) sovf=([01])\s*$",
                      text, re.M)
    if not start or not valid:
        raise BenchError(f"{where}: no {'start' if not start else 'valid result'} seen")
    if len(re.findall(r"cosim_valid", text)) != 1:
        raise BenchError(f"{where}: more than one result, or a garbled one, in one conversion")
    return {
        "time_us": (float(valid.group(1)) - float(start.group(1))) / 1000.0,
        "code_n": int(valid.group(2)), "code_s": int(valid.group(3)),
        "reading_c": int(valid.group(4)) * TEMP_LSB_C,
        "ovf": int(valid.group(5)), "sovf": int(valid.group(6)),
    }


def count_diff(counted, freq):
    """The larger disagreement, in LSB, of N and S counted by the RTL against those formed from
    measured frequencies."""
    return max(abs(counted["code_n"] - freq["n"]), abs(counted["code_s"] - freq["s"]))


def conversion_beside_points(env, p, ripple, tag, point_tag):
    """One co-simulated conversion at the run's temperature and supply with the trim pins at their
    nominal values, run beside the trim points and a settled point at the same temperature and
    supply (the mid trim point where they coincide): two single-threaded ngspice runs, each in a
    folder of its own. Returns the nominal pins, the trims derived from the points (at 27 C, the
    production way), the settled point and the conversion's result."""
    nominal = {"trim_offset": p["TRIM_OFFSET_NOM"], "trim_slope": p["TRIM_SLOPE_NOM"]}

    def points():
        low, high, mid = trim_points(env, p)
        same = abs(env["temp"] - T_TRIM) < 1e-9 and abs(env["vdd"] - V_OFFSET) < 1e-9
        here = mid if same else measure(env, env["temp"], env["vdd"], p, point_tag, mid)
        return low, high, mid, here

    with ThreadPoolExecutor(2) as pool:
        conv_run = pool.submit(conversion, env, env["temp"], env["vdd"], nominal, ripple, tag)
        point_run = pool.submit(points)
        low, high, mid, here = point_run.result()
        result = conv_run.result()
    check_window([low, high, mid, here])
    return nominal, derive_trims(low, high, mid, p), here, result
