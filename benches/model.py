#!/usr/bin/env python3
"""Model bench: transistor runs through the sign-off netlists, the model fitted to them, and the
model compared in Icarus at points the fit has not used."""

import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import noise  # noqa: E402
import vco_fit  # noqa: E402
import vcomeas  # noqa: E402

DECK = """VCO model bench, {title}
.include {header}
.include {netlist}
.include {root}/cells/vco_core.spice
.include {root}/benches/stimulus.spice
{logic}

vdd vdd 0 {{vdd}}
vsrc vsrc 0 pwl({vctrl})
vpd pd_src 0 pwl(0 {{vdd}} 10n {{vdd}} 10.2n 0)
vrst rst_src 0 pwl(0 0 4n 0 4.2n {{vdd}})
vovr ovr_src 0 {override}
vin0 in0_src 0 pwl({in0})
vin1 in1_src 0 pwl({in1})
vin2 in2_src 0 pwl({in2})

.control
set num_threads=1
save v(vdd) v(clk_out) v(pd) v(done) v(band0) v(band1) v(band2) v(band_err)
tran 20p {stop}n 0 50p
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(vdd) v(clk_out) v(pd) v(done) v(band0) v(band1) v(band2) v(band_err)
.endc
.end
"""


class BenchError(Exception):
    pass


def pwl(segments, edge_ns=0.2):
    """PWL text for a list of (start_ns, value) holds, each lasting until the next starts."""
    points = [f"0 {segments[0][1]:.6g}"]
    for (start, value), (_, before) in zip(segments[1:], segments):
        points.append(f"{start:.6g}n {before:.6g} {start + edge_ns:.6g}n {value:.6g}")
    return " ".join(points)


def start(name, title, steps, stop_ns, vdd, override):
    """Writes and starts one run; steps are (start_ns, code, vctrl) holds."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    logic = open(os.path.join(ROOT, "benches", "logic_cosim.spice")).read().replace("$ROOT", ROOT)
    bits = [[(at, vdd * ((code >> bit) & 1)) for at, code, _ in steps] for bit in range(3)]
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT,
                       logic=logic, title=title, name=name, stop=f"{stop_ns:.6g}",
                       vctrl=pwl([(at, v) for at, _, v in steps]), override=vdd if override else 0,
                       in0=pwl(bits[0]), in1=pwl(bits[1]), in2=pwl(bits[2]))
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = open(os.path.join(folder, f"{name}.log"), "w")
    return subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish(name, run):
    process, log = run
    code = process.wait()
    log.close()
    if code != 0:
        raise BenchError(f"ngspice failed on {name}, see {name}.log")
    return vcomeas.read_table(os.path.join(os.environ["SIGNOFF_DIR"], f"{name}.dat"))


# Control points of the searched code: the cubic is fitted on FIT_V, and BETWEEN_V and the codes 0
# and 7 at the range ends are the comparison points. The points from 0 V to vdd outside the range
# carry the model beyond the fit. The first hold of each run is longer, because the tail of the
# wake still moves the frequency by 0.4% at 60 ns. The four runs add up to 2.86 us of transient.
FIT_V = [0.80, 0.85, 0.90, 0.95, 1.00, 1.05, 1.10, 1.15, 1.20]
BETWEEN_V = [0.825, 0.925, 1.025, 1.075, 1.175]
ENDS = [(7, 1.2), (0, 1.2), (0, 0.8), (7, 0.8)]
SWEEP_V = sorted(FIT_V + BETWEEN_V)
HOLD_NS = 45.0
WINDOW_NS = 25.0
LOW_HOLD_NS = 50.0
LOW_WINDOW_NS = 35.0
WAKE_NS = 90.0
SEARCH_END_NS = 1230.0
WAKE_SETTLED_NS = (250.0, 400.0)
NOISE_MARKER = "* gain from two short runs"


def schedule(points, begin):
    """Holds of (code, vctrl, hold, window) from begin; returns the steps and measuring windows."""
    steps, windows = [], []
    at = begin
    for code, vctrl, hold, window in points:
        steps.append((at, code, vctrl))
        windows.append((code, vctrl, at + hold - window, at + hold))
        at += hold
    return steps, windows, at


def measure(table, windows, vdd):
    time = vcomeas.column(table, "time")
    clk = vcomeas.column(table, "v(clk_out)")
    return [(code, vctrl, vcomeas.frequency(time, clk, vdd / 2, start * 1e-9, stop * 1e-9))
            for code, vctrl, start, stop in windows]


def wake_lag_ns(table, vdd):
    """First-order lag from the search run's wake at code 4: the time to settle within 1%, over ln 100."""
    time = vcomeas.column(table, "time")
    clk = vcomeas.column(table, "v(clk_out)")
    enable = vcomeas.last_crossing(time, vcomeas.column(table, "v(pd)"), vdd / 2, "fall", before=100e-9)
    final = vcomeas.frequency(time, clk, vdd / 2, enable + WAKE_SETTLED_NS[0] * 1e-9,
                              enable + WAKE_SETTLED_NS[1] * 1e-9)
    cycles = vcomeas.periods(time, clk, vdd / 2, enable, enable + WAKE_SETTLED_NS[1] * 1e-9)
    if len(cycles) < 10:
        raise BenchError("the ring did not start after enable")
    settle = 0.0
    for begin, length in cycles:
        if abs(1.0 / length - final) / final > 0.01:
            settle = begin + length - enable
    if settle <= 0.0:
        raise BenchError("no settling seen after enable")
    return settle * 1e9 / math.log(100.0)


def noise_density_nv(code):
    """Control-input noise density at 1 MHz from the noise deck's .noise part, with the code held."""
    folder = os.environ["SIGNOFF_DIR"]
    deck = noise.noise_deck(code)
    if deck.count(NOISE_MARKER) != 1:
        raise BenchError("benches/noise.sp has no single gain-run marker")
    deck = deck.split(NOISE_MARKER)[0] + ".endc\n.end\n"
    path = os.path.join(folder, "model_noise.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = os.path.join(folder, "model_noise.log")
    with open(log, "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError("ngspice failed on model_noise.sp, see model_noise.log")
    printed = vcomeas.read_printed(log)
    if "vn_1mhz_nv" not in printed:
        raise BenchError("model_noise.sp printed no vn_1mhz_nv")
    return printed["vn_1mhz_nv"]


def icarus(name, sources, plusargs):
    folder = os.environ["SIGNOFF_DIR"]
    image = os.path.join(folder, f"{name}.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-o", image] + [os.path.join(ROOT, path) for path in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on {name}: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", image] + plusargs, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError(f"vvp failed on {name}, see {name}.log")
    return run.stdout


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")

    # eight codes at 1.0 V and codes 0 and 7 at the range ends, through band_ovr
    codes = [(0, 1.0, WAKE_NS, WINDOW_NS)] + [(code, 1.0, HOLD_NS, WINDOW_NS) for code in range(1, 8)]
    codes += [(code, vctrl, HOLD_NS, WINDOW_NS) for code, vctrl in ENDS]
    code_steps, code_windows, code_stop = schedule(codes, 10.0)
    code_run = start("model_codes", "codes", [(0.0, 0, 1.0)] + code_steps, code_stop + 1.0, vdd, True)

    # search at 1.0 V
    try:
        search_run = start("model_search", "search", [(0.0, 0, 1.0)], SEARCH_END_NS, vdd, False)
        search_table = finish("model_search", search_run)
    except BaseException:
        code_run[0].kill()
        raise
    time = vcomeas.column(search_table, "time")
    if vcomeas.logic_level(time, vcomeas.column(search_table, "v(done)"), (SEARCH_END_NS - 5) * 1e-9, vdd) != 1:
        raise BenchError(f"the search was not done at {SEARCH_END_NS - 5:.0f} ns")
    code = vcomeas.code_at(search_table, vcomeas.BAND, (SEARCH_END_NS - 5) * 1e-9, vdd)
    lag_ns = wake_lag_ns(search_table, vdd)

    # the searched code over the control range, in two runs side by side, and its noise density
    sweep_runs = []
    for name, inside, beyond, hold, window in (
            ("model_sweep_low", [v for v in SWEEP_V if v <= 1.0], [0.6, 0.4, 0.0], LOW_HOLD_NS, LOW_WINDOW_NS),
            ("model_sweep_high", [v for v in SWEEP_V if v > 1.0], [1.4, 1.6, vdd], HOLD_NS, WINDOW_NS)):
        holds = [(code, inside[0], WAKE_NS, WINDOW_NS)] + [(code, v, HOLD_NS, WINDOW_NS) for v in inside[1:]]
        holds += [(code, v, hold, window) for v in beyond]
        steps, windows, stop = schedule(holds, 10.0)
        sweep_runs.append((name, windows, start(name, name, [(0.0, code, inside[0])] + steps, stop + 1.0, vdd, True)))
    noise_nv = noise_density_nv(code)
    codes_table = finish("model_codes", code_run)
    measured_sweep = []
    for name, windows, run in sweep_runs:
        measured_sweep += measure(finish(name, run), windows, vdd)

    measured_codes = measure(codes_table, code_windows, vdd)

    # fit
    at_1v0 = [f for c, v, f in measured_codes[:8]]
    fit_points = [(v, f) for _, v, f in measured_sweep if v in FIT_V]
    outside = [(v, f) for _, v, f in measured_sweep if not vco_fit.FIT_LOW_V <= v <= vco_fit.FIT_HIGH_V]
    params = vco_fit.fit(at_1v0, code, fit_points, outside, lag_ns, noise_nv)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    params_path = os.path.join(folder, "model.params")
    with open(params_path, "w") as handle:
        handle.write(vco_fit.format_params(params, [f"Fitted by benches/model.py at {corner}."]))

    # comparison points, which the fit has not used
    points = {}
    for kind, measured in (("fitted", measured_codes[:8]), ("compared", measured_codes[8:]),
                           ("fitted", [p for p in measured_sweep if p[1] in FIT_V]),
                           ("compared", [p for p in measured_sweep if p[1] in BETWEEN_V])):
        for point_code, vctrl, freq in measured:
            name = f"code{point_code}_{vctrl:.3f}v"
            # With code 0 or 7 searched, an end point would be a fit point too and drop out of the
            # comparison unseen, so the bench stops instead.
            if name in points and points[name][3] != kind:
                raise BenchError(f"{name} is both a fit point and a comparison point (searched code {code})")
            points[name] = (point_code, vctrl, freq, kind)
    compared_count = sum(1 for point in points.values() if point[3] == "compared")
    if compared_count != len(ENDS) + len(BETWEEN_V):
        raise BenchError(f"{compared_count} comparison points, {len(ENDS) + len(BETWEEN_V)} expected")
    points_path = os.path.join(folder, "model_points.txt")
    with open(points_path, "w") as handle:
        for name, (point_code, vctrl, _, _) in points.items():
            handle.write(f"{name} {point_code} {vctrl:.6f}\n")
    output = icarus("model_points", ["model/vco_model.sv", "benches/model/tb_model_points.sv"],
                    [f"+points={points_path}", f"+vco_model_params={params_path}"])
    model = vco_fit.read_model_output(output)
    error, worst = vco_fit.compare({n: p[2] for n, p in points.items() if p[3] == "compared"}, model)
    fit_error, fit_worst = vco_fit.compare({n: p[2] for n, p in points.items() if p[3] == "fitted"}, model)

    # band search around the fitted model
    output = icarus("model_search", ["model/vco_model.sv", "rtl/vco_band_search.sv",
                                     "benches/model/tb_search_model.sv"],
                    [f"+vco_model_params={params_path}"])
    failures = vcomeas.read_printed_text(output).get("failures")
    if failures is None:
        raise BenchError("the search around the model printed no failure count")

    for name, (point_code, vctrl, freq, kind) in sorted(points.items(), key=lambda item: item[1][:2]):
        print(f"* code {point_code} at {vctrl:.3f} V: transistors {freq / 1e6:.3f} MHz, "
              f"model {model[name] / 1e6:.3f} MHz, {kind}")
    for line in output.splitlines():
        if line.startswith("*") or line.startswith("FAIL"):
            print(f"* logic: {line.lstrip('* ')}")
    print(f"* worst comparison point {worst}, worst fit point {fit_worst}")
    print(f"code = {code}")
    for k, f in enumerate(at_1v0):
        print(f"freq_code{k}_mhz = {f / 1e6:.6g}")
    for k, coef in enumerate(params["gain_coef"]):
        print(f"gain_coef{k} = {coef:.6g}")
    for k, (v, units) in enumerate(params["outside"]):
        print(f"outside_v{k} = {v:.6g}")
        print(f"outside_units{k} = {units:.6g}")
    print(f"lag_ns = {lag_ns:.6g}")
    print(f"noise_nv = {noise_nv:.6g}")
    print(f"fit_error_pct = {fit_error:.6g}")
    print(f"logic_failures = {int(failures)}")
    print(f"error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, vcomeas.MeasureError, vco_fit.FitError, noise.power.BenchError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
