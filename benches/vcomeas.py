#!/usr/bin/env python3
"""Figures of the VCO benches, measured from the tables that the decks write with wrdata."""

import bisect
import math
import os
import re
import sys


class MeasureError(Exception):
    pass


# table input

def read_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: first column is not time")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns["time"]
    for before, after in zip(time, time[1:]):
        if after < before:
            raise MeasureError(f"{path}: time runs backwards at {after}")
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


# edges and windows

def crossings(time, value, level, edge="rise", start=None, stop=None):
    """Times at which value crosses level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge}")
    found = []
    for k in range(1, len(time)):
        v0, v1 = value[k - 1], value[k]
        if edge == "rise" and not (v0 < level <= v1):
            continue
        if edge == "fall" and not (v0 > level >= v1):
            continue
        t = time[k - 1] + (time[k] - time[k - 1]) * (level - v0) / (v1 - v0)
        if start is not None and t < start:
            continue
        if stop is not None and t > stop:
            continue
        found.append(t)
    return found


def first_crossing(time, value, level, edge, after=None):
    edges = crossings(time, value, level, edge, start=after)
    if not edges:
        raise MeasureError(f"no {edge} through {level} after {after}")
    return edges[0]


def last_crossing(time, value, level, edge, before=None):
    edges = crossings(time, value, level, edge, stop=before)
    if not edges:
        raise MeasureError(f"no {edge} through {level} before {before}")
    return edges[-1]


def frequency(time, value, level, start, stop):
    """Mean frequency over the whole periods between the rising edges inside the window."""
    check_window(time, start, stop)
    edges = crossings(time, value, level, "rise", start, stop)
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} rising edges between {start} and {stop}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty(time, value, level, start, stop):
    """High time over period, in percent, over the whole periods inside the window."""
    check_window(time, start, stop)
    rises = crossings(time, value, level, "rise", start, stop)
    falls = crossings(time, value, level, "fall", start, stop)
    if len(rises) < 3:
        raise MeasureError(f"only {len(rises)} rising edges between {start} and {stop}")
    high = 0.0
    for first, second in zip(rises, rises[1:]):
        inside = [t for t in falls if first < t < second]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the period at {first}")
        high += inside[0] - first
    return 100.0 * high / (rises[-1] - rises[0])


def periods(time, value, level, start, stop):
    edges = crossings(time, value, level, "rise", start, stop)
    return [(first, second - first) for first, second in zip(edges, edges[1:])]


def window_values(time, value, start, stop):
    check_window(time, start, stop)
    chosen = [v for t, v in zip(time, value) if start <= t <= stop]
    if not chosen:
        raise MeasureError(f"no points between {start} and {stop}")
    return chosen


def check_window(time, start, stop):
    if not stop > start:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} outside the run, {time[0]} to {time[-1]}")


def value_at(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at} is outside the run, {time[0]} to {time[-1]}")
    for k in range(1, len(time)):
        if time[k] >= at:
            return interpolate(time, value, k, at)
    return value[-1]


def interpolate(time, value, k, at):
    """Value at `at` on the segment that ends at point k."""
    t0, t1 = time[k - 1], time[k]
    if t1 == t0:
        return value[k]
    return value[k - 1] + (value[k] - value[k - 1]) * (at - t0) / (t1 - t0)


def logic_level(time, value, at, vdd):
    v = value_at(time, value, at)
    if v > 0.7 * vdd:
        return 1
    if v < 0.3 * vdd:
        return 0
    raise MeasureError(f"{v:.3f} V at {at} is no logic level")


def code_at(table, names, at, vdd):
    """Binary code of the named columns, least significant first."""
    time = column(table, "time")
    return sum(logic_level(time, column(table, name), at, vdd) << k for k, name in enumerate(names))


def mean(time, value, start, stop):
    """Time average by the trapezoid rule."""
    check_window(time, start, stop)
    area = 0.0
    for k in range(1, len(time)):
        t0, t1 = max(time[k - 1], start), min(time[k], stop)
        if t1 <= t0:
            continue
        area += 0.5 * (interpolate(time, value, k, t0) + interpolate(time, value, k, t1)) * (t1 - t0)
    return area / (stop - start)


# tuning curve

def gain_ratio(vctrl, freq):
    """Largest local gain over the smallest, from points in rising control order."""
    if len(vctrl) != len(freq):
        raise MeasureError("control and frequency lists differ in length")
    if len(vctrl) < 3:
        raise MeasureError("fewer than three points")
    gains = []
    for k in range(1, len(vctrl)):
        step = vctrl[k] - vctrl[k - 1]
        if step <= 0:
            raise MeasureError(f"control does not rise at point {k}")
        gain = (freq[k] - freq[k - 1]) / step
        if gain <= 0:
            raise MeasureError(f"gain {gain:.4g} at point {k} is not positive")
        gains.append(gain)
    return max(gains) / min(gains), gains


def plateaus(time, value, least, tolerance=1e-3):
    """Intervals, at least `least` long, over which value stays within tolerance."""
    found = []
    begin = 0
    for k in range(1, len(time) + 1):
        if k < len(time) and abs(value[k] - value[begin]) <= tolerance:
            continue
        if time[k - 1] - time[begin] >= least:
            found.append((time[begin], time[k - 1], value[begin]))
        begin = k
    return found


# noise

def phase_noise_dbc(gain_hz_per_v, noise_v_per_rthz, offset_hz):
    """L(f) = K^2 S_v / (2 f^2) for white or slowly varying control noise."""
    if gain_hz_per_v <= 0 or noise_v_per_rthz <= 0 or offset_hz <= 0:
        raise MeasureError("gain, noise and offset must be positive")
    return 10.0 * math.log10(gain_hz_per_v ** 2 * noise_v_per_rthz ** 2 / (2.0 * offset_hz ** 2))


def read_printed(path):
    """Figures that a deck printed as 'name = number', by name."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    return read_printed_text(text, path)


def read_printed_text(text, source="the output"):
    printed = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            printed[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{match.group(1)} is not a number in {source}: {match.group(2)}")
    return printed


def noise_figures(printed, offset_hz=1e6):
    """Phase-noise estimate from the control-input density and the gain the noise deck printed."""
    for name in ("vn_1mhz_nv", "gain_mhz_per_v"):
        if name not in printed:
            raise MeasureError(f"the noise deck printed no {name}")
    pn = phase_noise_dbc(printed["gain_mhz_per_v"] * 1e6, printed["vn_1mhz_nv"] * 1e-9, offset_hz)
    return {"pn_1mhz_dbc": pn}, []


# benches

BAND = ["v(band0)", "v(band1)", "v(band2)"]


def supply(table):
    return max(column(table, "v(vdd)"))


def search_window(table, pd_fall, vdd, tail=(100e-9, 250e-9)):
    """Figures of one search that starts where pd falls at pd_fall."""
    time = column(table, "time")
    half = vdd / 2
    clk = column(table, "v(clk_out)")
    done = first_crossing(time, column(table, "v(done)"), half, "rise", after=pd_fall)
    cycles = len(crossings(time, column(table, "v(ref_clk)"), half, "rise", pd_fall, done))
    start, stop = done + tail[0], done + tail[1]
    level = window_values(time, clk, start, stop)
    return {
        "cycles": cycles,
        "freq_mhz": frequency(time, clk, half, start, stop) / 1e6,
        "duty_pct": duty(time, clk, half, start, stop),
        "swing_pct": 100.0 * (max(level) - min(level)) / vdd,
        "code": code_at(table, BAND, stop, vdd),
        "band_err": logic_level(time, column(table, "v(band_err)"), stop, vdd),
    }


def search_figures(table):
    time = column(table, "time")
    vdd = supply(table)
    pd_fall = last_crossing(time, column(table, "v(pd)"), vdd / 2, "fall")
    return search_window(table, pd_fall, vdd), []


def research_figures(table):
    """Two searches, the second after a power-down during which the supply moved."""
    time = column(table, "time")
    pd = column(table, "v(pd)")
    low = min(column(table, "v(vdd)"))
    falls = crossings(time, pd, low / 2, "fall")
    if len(falls) != 2:
        raise MeasureError(f"{len(falls)} enables, two expected")
    figures = {}
    for suffix, pd_fall in zip(("1", "2"), falls):
        vdd = value_at(time, column(table, "v(vdd)"), pd_fall)
        for name, value in search_window(table, pd_fall, vdd).items():
            figures[name + suffix] = value
        figures["vdd" + suffix] = vdd
    return figures, []


def sweep_figures(table, least=30e-9, share=0.4):
    """Each control plateau after done is measured over the last `share` of it."""
    time = column(table, "time")
    vdd = supply(table)
    half = vdd / 2
    clk = column(table, "v(clk_out)")
    done = first_crossing(time, column(table, "v(done)"), half, "rise")
    levels = [p for p in plateaus(time, column(table, "v(vsrc)"), least) if p[0] > done]
    if len(levels) < 3:
        raise MeasureError(f"{len(levels)} control plateaus after done")
    vctrl, freq = [], []
    for begin, end, _ in levels:
        start = end - share * (end - begin)
        vctrl.append(mean(time, column(table, "v(vctrl)"), start, end))
        freq.append(frequency(time, clk, half, start, end) / 1e6)
    ratio, gains = gain_ratio(vctrl, freq)
    lines = [f"point vctrl {v:.4f} V  f {f:.2f} MHz" for v, f in zip(vctrl, freq)]
    lines += [f"gain {g:.1f} MHz/V" for g in gains]
    figures = {
        "f_low_mhz": freq[0],
        "f_high_mhz": freq[-1],
        "gain_ratio": ratio,
        "gain_min_mhz_per_v": min(gains),
        "gain_max_mhz_per_v": max(gains),
        "code": code_at(table, BAND, levels[-1][1], vdd),
        "points": len(freq),
    }
    return figures, lines


def wake_figures(table, at=150e-9, settled=(400e-9, 600e-9), tolerance_pct=1.0):
    time = column(table, "time")
    vdd = supply(table)
    half = vdd / 2
    clk = column(table, "v(clk_out)")
    enable = last_crossing(time, column(table, "v(pd)"), half, "fall")
    final = frequency(time, clk, half, enable + settled[0], enable + settled[1])
    cycles = periods(time, clk, half, enable, enable + settled[1])
    if len(cycles) < 3:
        raise MeasureError("the ring did not restart")
    holding = [(begin, length) for begin, length in cycles if begin <= enable + at < begin + length]
    if not holding:
        raise MeasureError(f"no whole period around {at} after enable")
    error = 100.0 * abs(1.0 / holding[0][1] - final) / final
    settle = 0.0
    for begin, length in cycles:
        if abs(1.0 / length - final) / final * 100.0 > tolerance_pct:
            settle = begin + length - enable
    figures = {
        "error_pct": error,
        "settle_ns": settle * 1e9,
        "freq_mhz": final / 1e6,
        "code": code_at(table, BAND, enable + settled[1], vdd),
    }
    figures.update(bias_figures(table, cycles, enable, settled, tolerance_pct))
    return figures, []


# bias nodes of the wake bench, read inside the core
BIAS = {"vbref": "v(xcore.vbref)", "vbp": "v(xcore.vbp)", "vbpc": "v(xcore.vbpc)", "vbn": "v(xcore.vbn)"}


def running_area(time, value):
    """Trapezoid integral of value from the first point to each point."""
    area = [0.0]
    for k in range(1, len(time)):
        area.append(area[-1] + 0.5 * (value[k - 1] + value[k]) * (time[k] - time[k - 1]))
    return area


def area_at(time, value, area, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at} outside the run, {time[0]} to {time[-1]}")
    k = min(max(bisect.bisect_right(time, at), 1), len(time) - 1)
    return area[k - 1] + 0.5 * (value[k - 1] + interpolate(time, value, k, at)) * (at - time[k - 1])


def bias_figures(table, cycles, enable, settled, tolerance_pct):
    """Each bias node from enable on: the node itself until the ring's first period begins, and its
    average over every ring period after that, which the ring's own ripple does not move.
    NODE_settle_ns is the time from enable to the last point, or the end of the last period, more
    than tolerance_pct from the node's average over the settled window; vbp_undershoot_mv is how far
    vbp's lowest point or period average falls below that settled value."""
    time = column(table, "time")
    start, stop = enable + settled[0], enable + settled[1]
    check_window(time, start, stop)
    first = cycles[0][0]
    figures = {}
    for name, key in BIAS.items():
        value = column(table, key)
        area = running_area(time, value)
        final = (area_at(time, value, area, stop) - area_at(time, value, area, start)) / (stop - start)
        if final <= 0.0:
            raise MeasureError(f"{key} settles at {final:.4g} V")
        settle = 0.0
        lowest = final
        for t, level in zip(time, value):
            if enable <= t < first:
                lowest = min(lowest, level)
                if abs(level - final) / final * 100.0 > tolerance_pct:
                    settle = t - enable
        for begin, length in cycles:
            level = (area_at(time, value, area, begin + length) - area_at(time, value, area, begin)) / length
            lowest = min(lowest, level)
            if abs(level - final) / final * 100.0 > tolerance_pct:
                settle = begin + length - enable
        figures[f"{name}_settle_ns"] = settle * 1e9
        if name == "vbp":
            figures["vbp_undershoot_mv"] = (final - lowest) * 1e3
    return figures


# supply pushing

def least_squares_slope(x, y):
    """Slope of the least-squares line through the points (x, y)."""
    if len(x) != len(y):
        raise MeasureError("x and y lists differ in length")
    if len(x) < 2:
        raise MeasureError("fewer than two points")
    if not all(math.isfinite(value) for value in list(x) + list(y)):
        raise MeasureError("a point is not finite")
    mean_x = sum(x) / len(x)
    mean_y = sum(y) / len(y)
    spread = sum((a - mean_x) ** 2 for a in x)
    if spread == 0:
        raise MeasureError("x does not vary")
    return sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread


def level_name(volts):
    """1.62 V as 1v62, for figure names."""
    return f"{volts:.2f}".replace(".", "v")


PUSHING_LEVELS = (1.62, 1.71, 1.80, 1.89, 1.98)


def local_slopes(levels, freq):
    """Slope of each step between neighbouring points, in rising supply order, as (low, high, slope)
    triples; levels in V, freq in MHz, slopes in MHz/V."""
    if len(levels) != len(freq):
        raise MeasureError("supply and frequency lists differ in length")
    if len(levels) < 2:
        raise MeasureError("fewer than two points")
    if not all(math.isfinite(value) for value in list(levels) + list(freq)):
        raise MeasureError("a point is not finite")
    points = sorted(zip(levels, freq))
    steps = []
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if not v1 > v0:
            raise MeasureError(f"two points at {v0} V")
        steps.append((v0, v1, (f1 - f0) / (v1 - v0)))
    return steps


def largest_local_slope(levels, freq):
    """The step of largest |df/dv| as (low, high, signed slope); the first of equal ones."""
    steps = local_slopes(levels, freq)
    return max(steps, key=lambda step: abs(step[2]))


def pushing_figures(table, least=50e-9, window=40e-9, settle=30e-9, expected=PUSHING_LEVELS, tolerance=0.005):
    """Frequency at each supply level held after done, over the last `window` of the level's last
    hold, the least-squares slope of frequency against supply, and the largest local slope between
    neighbouring levels. A hold counts only if its window starts at least `settle` after both the
    hold's start and done. The counted levels must be `expected`, each within `tolerance`."""
    time = column(table, "time")
    supply_v = column(table, "v(vdd)")
    clk = column(table, "v(clk_out)")
    done = first_crossing(time, column(table, "v(done)"), supply_v[0] / 2, "rise")

    # A level held more than once keeps its last hold, so the corner's own supply is taken after
    # its step and not straight after the search. The level is the mean over the window, because a
    # plateau can begin on the last point of a supply edge.
    holds = {}
    for begin, end, _ in plateaus(time, supply_v, least):
        if end - window - max(begin, done) >= settle:
            level = mean(time, supply_v, end - window, end)
            holds[round(level, 3)] = (level, end)
    found = sorted(level for level, _ in holds.values())
    if len(found) != len(expected) or any(abs(a - b) > tolerance for a, b in zip(found, sorted(expected))):
        raise MeasureError("supply levels held long enough after done: " + ", ".join(f"{v:.3f}" for v in found)
                           + " V; expected " + ", ".join(f"{v:.2f}" for v in sorted(expected)) + " V")

    levels, freq, codes, drift, lines = [], [], [], [], []
    for level, end in sorted(holds.values()):
        half = level / 2
        start = end - window
        f = frequency(time, clk, half, start, end)
        first = frequency(time, clk, half, start, end - window / 2)
        second = frequency(time, clk, half, end - window / 2, end)
        levels.append(level)
        freq.append(f / 1e6)
        codes.append(code_at(table, BAND, end, level))
        drift.append(100.0 * abs(second - first) / f)
        lines.append(f"supply {level:.3f} V  f {f / 1e6:.3f} MHz  code {codes[-1]}")
    if len(set(codes)) != 1:
        raise MeasureError(f"the band code changed with the supply: {codes}")
    names = [f"freq_{level_name(level)}_mhz" for level in levels]
    if len(set(names)) != len(names):
        raise MeasureError("two supply levels round to the same name")
    steps = local_slopes(levels, freq)
    lines += [f"step {low:.3f} to {high:.3f} V  slope {slope:+.1f} MHz/V" for low, high, slope in steps]
    low, high, largest = largest_local_slope(levels, freq)

    figures = dict(zip(names, freq))
    figures["pushing_mhz_per_v"] = least_squares_slope(levels, freq)
    figures["max_local_mhz_per_v"] = abs(largest)
    figures["max_local_signed_mhz_per_v"] = largest
    figures["max_local_low_v"] = low
    figures["drift_pct"] = max(drift)
    figures["code"] = codes[0]
    figures["points"] = len(levels)
    return figures, lines


# datasheet traces

def local_gains(vctrl, freq):
    """Local gain of each control step, placed at the step's middle, as (vctrl, gain) pairs."""
    _, gains = gain_ratio(vctrl, freq)
    return [((a + b) / 2, gain) for a, b, gain in zip(vctrl, vctrl[1:], gains)]


SWEEP_POINT = re.compile(r"point vctrl (\S+) V  f (\S+) MHz")


def sweep_points(table):
    """The control and frequency of each plateau, exactly as sweep_figures measures them."""
    figures, lines = sweep_figures(table)
    vctrl, freq = [], []
    for line in lines:
        match = SWEEP_POINT.fullmatch(line)
        if match:
            vctrl.append(float(match.group(1)))
            freq.append(float(match.group(2)))
    if len(vctrl) != figures["points"]:
        raise MeasureError(f"{len(vctrl)} sweep points read, {figures['points']} measured")
    return vctrl, freq, figures


def wake_trace(table, span=300e-9):
    """Frequency of every period after the last enable, as (start after enable, frequency) pairs."""
    time = column(table, "time")
    half = supply(table) / 2
    enable = last_crossing(time, column(table, "v(pd)"), half, "fall")
    check_window(time, enable, enable + span)
    cycles = periods(time, column(table, "v(clk_out)"), half, enable, enable + span)
    if len(cycles) < 3:
        raise MeasureError("fewer than three periods after enable")
    return [(begin - enable, 1.0 / length) for begin, length in cycles]


def code_trace(table, names=BAND):
    """Code of the named columns, least significant first, at every time point, each bit read
    against half the supply at that point."""
    time = column(table, "time")
    supply_v = column(table, "v(vdd)")
    bits = [column(table, name) for name in names]
    codes = []
    for k in range(len(time)):
        codes.append(sum((1 << n) for n, bit in enumerate(bits) if bit[k] > supply_v[k] / 2))
    return time, codes


MODEL_POINT = re.compile(r"\* code (\d) at (\S+) V: transistors (\S+) MHz, model (\S+) MHz, (fitted|compared)")


def read_model_points(text):
    """Transistor and model frequencies that the model bench printed, as (code, vctrl, transistor MHz,
    model MHz, kind) tuples."""
    points = []
    for line in text.splitlines():
        if not line.startswith("* code "):
            continue
        match = MODEL_POINT.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"unreadable model point: {line.strip()}")
        try:
            values = [float(match.group(n)) for n in (2, 3, 4)]
        except ValueError:
            raise MeasureError(f"unreadable model point: {line.strip()}") from None
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise MeasureError(f"model point out of range: {line.strip()}")
        points.append((int(match.group(1)), values[0], values[1], values[2], match.group(5)))
    if not points:
        raise MeasureError("no model points")
    return points


BSIM_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}


def noise_contributions(text, tolerance=0.01):
    """Output noise power of each device instance, V^2/Hz, from ngspice's 'print all' of a noise1 plot
    at one frequency. ngspice prints every entry as a density in V/sqrt(Hz). A transistor's total is
    onoise.m.PATH.MODEL, with its parts after one more dot, and a resistor's onoise_r.PATH.NAME or
    onoise_rNAME, with its parts after an underscore. Only totals are added, and their sum must give
    onoise_spectrum within the tolerance."""
    total = None
    devices = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if "=" not in line:
            raise MeasureError(f"line {number} of the noise summary is not a name and a value")
        name, _ = (part.strip() for part in line.split("=", 1))
        density = parse_noise_value(line)
        if name in ("frequency", "inoise_spectrum"):
            continue
        if name == "onoise_spectrum":
            total = density
            continue
        if name.startswith("onoise.m."):
            parts = name.split(".")
            if parts[-1] in BSIM_PARTS:
                continue
            path = ".".join(parts[2:-1])
        elif name.startswith("onoise_r."):
            if name.endswith(("_1overf", "_thermal")):
                continue
            path = ".".join(name.split(".")[1:-1])
        elif name.startswith("onoise_r"):
            if name.endswith(("_1overf", "_thermal")):
                continue
            path = name[len("onoise_"):]
        else:
            raise MeasureError(f"unknown entry {name} in the noise summary")
        if not path:
            raise MeasureError(f"no device path in {name}")
        devices[path] = devices.get(path, 0.0) + density ** 2
    if total is None:
        raise MeasureError("no onoise_spectrum in the noise summary")
    if not devices:
        raise MeasureError("no device entries in the noise summary")
    summed = math.sqrt(sum(devices.values()))
    if abs(summed - total) > tolerance * total:
        raise MeasureError(f"the devices add up to {summed:.4g} V/sqrt(Hz), onoise_spectrum is {total:.4g}")
    return total, devices


def parse_noise_value(line):
    try:
        value = float(line.split("=", 1)[1])
    except (IndexError, ValueError):
        raise MeasureError(f"unreadable noise entry: {line.strip()}") from None
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"noise entry out of range: {line.strip()}")
    return value


FIGURES = {
    "search": search_figures,
    "research": research_figures,
    "sweep": sweep_figures,
    "wake": wake_figures,
    "pushing": pushing_figures,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in FIGURES:
        print("usage: vcomeas.py BENCH [TABLE]  (BENCH is one of "
              + ", ".join(sorted(FIGURES)) + "; TABLE defaults to $SIGNOFF_DIR/BENCH.dat)",
              file=sys.stderr)
        return 2
    bench = argv[1]
    if len(argv) == 3:
        path = argv[2]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], f"{bench}.dat")
    else:
        print("vcomeas: no table named and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures, lines = FIGURES[bench](read_table(path))
    except MeasureError as error:
        print(f"vcomeas: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(f"* {line}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
