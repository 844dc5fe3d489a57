"""Fit of the VCO model to transistor frequencies, its parameter files, and the model comparison.

The equations are those of model/vco_model.sv: f = F(a(v) + code), F the eight codes at 1.0 V with
monotone cubic pieces and the end parabolas (then straight lines) beyond them, a(v) a cubic in
(v - 1.0) over the fitted range and straight pieces through the searched code's points outside it.
"""

import math
import re

CODES = 8
FIT_LOW_V = 0.8
FIT_HIGH_V = 1.2


class FitError(Exception):
    pass


# F: frequency against current in DAC units

def end_curves(freq):
    step = [b - a for a, b in zip(freq, freq[1:])]
    return step[1] - step[0], step[-1] - step[-2]


def slopes(freq):
    """Fritsch-Carlson slopes inside, the end parabolas' slopes at codes 0 and 7."""
    if len(freq) != CODES:
        raise FitError(f"{len(freq)} codes, {CODES} expected")
    step = [b - a for a, b in zip(freq, freq[1:])]
    result = [0.0] * CODES
    for k in range(1, CODES - 1):
        if step[k - 1] * step[k] > 0:
            result[k] = 2.0 / (1.0 / step[k - 1] + 1.0 / step[k])
    low, high = end_curves(freq)
    result[0] = max(step[0] - low / 2.0, 0.0)
    result[-1] = max(step[-1] + high / 2.0, 0.0)
    return result


def end_offset(slope, curve, offset):
    """Offset along the end parabola and the straight run beyond it. The parabola holds until its
    slope has fallen to half the end slope, and F goes on straight from there."""
    if curve * offset >= 0 or slope <= 0:
        return offset, 0.0
    bend = -slope / (2.0 * curve)
    if abs(offset) <= abs(bend):
        return offset, 0.0
    return bend, offset - bend


def ring_freq(freq, units):
    slope = slopes(freq)
    low, high = end_curves(freq)
    top = CODES - 1
    if units < 0:
        offset, straight = end_offset(slope[0], low, units)
        value = freq[0] + slope[0] * offset + low * offset * offset / 2.0 + (slope[0] + low * offset) * straight
    elif units > top:
        offset, straight = end_offset(slope[top], high, units - top)
        value = (freq[top] + slope[top] * offset + high * offset * offset / 2.0
                 + (slope[top] + high * offset) * straight)
    else:
        k = min(int(math.floor(units)), CODES - 2)
        t = units - k
        value = ((2 * t ** 3 - 3 * t ** 2 + 1) * freq[k] + (t ** 3 - 2 * t ** 2 + t) * slope[k]
                 + (-2 * t ** 3 + 3 * t ** 2) * freq[k + 1] + (t ** 3 - t ** 2) * slope[k + 1])
    return max(value, 0.0)


def invert(freq, target, low=-40.0, high=200.0):
    """Current in DAC units at which F reaches target, by bisection."""
    if not ring_freq(freq, low) < target < ring_freq(freq, high):
        raise FitError(f"{target / 1e6:.2f} MHz is outside F, {ring_freq(freq, low) / 1e6:.2f} to "
                       f"{ring_freq(freq, high) / 1e6:.2f} MHz")
    for _ in range(100):
        middle = (low + high) / 2.0
        if ring_freq(freq, middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2.0


# a(v)

def fit_cubic(points):
    """Least-squares cubic in (v - 1.0) through (v, units) points, by the normal equations."""
    if len(points) < 5:
        raise FitError(f"{len(points)} points for a cubic, at least 5 needed")
    size = 4
    matrix = [[0.0] * (size + 1) for _ in range(size)]
    for v, units in points:
        powers = [(v - 1.0) ** n for n in range(size)]
        for row in range(size):
            for col in range(size):
                matrix[row][col] += powers[row] * powers[col]
            matrix[row][size] += powers[row] * units
    for col in range(size):
        pivot = max(range(col, size), key=lambda row: abs(matrix[row][col]))
        if abs(matrix[pivot][col]) < 1e-12:
            raise FitError("the control points do not fix a cubic")
        matrix[col], matrix[pivot] = matrix[pivot], matrix[col]
        for row in range(size):
            if row != col:
                ratio = matrix[row][col] / matrix[col][col]
                matrix[row] = [a - ratio * b for a, b in zip(matrix[row], matrix[col])]
    return [matrix[n][size] / matrix[n][n] for n in range(size)]


def cubic_units(coef, v):
    x = v - 1.0
    return coef[0] + x * (coef[1] + x * (coef[2] + x * coef[3]))


def control_units(params, v):
    low, high = params["fit_low_v"], params["fit_high_v"]
    coef = params["gain_coef"]
    if low <= v <= high:
        return cubic_units(coef, v)
    knots = [point for point in params["outside"] if point[0] < low]
    knots += [(low, cubic_units(coef, low)), (high, cubic_units(coef, high))]
    knots += [point for point in params["outside"] if point[0] > high]
    k = 0
    while k < len(knots) - 2 and v > knots[k + 1][0]:
        k += 1
    (v0, u0), (v1, u1) = knots[k], knots[k + 1]
    return u0 + (u1 - u0) * (v - v0) / (v1 - v0)


def model_freq(params, v, code):
    return ring_freq(params["freq_hz"], control_units(params, v) + code)


# fit

def fit(codes, code, sweep, outside, lag_ns, noise_nv):
    """Parameters from the eight codes at 1.0 V, the searched code's sweep over the fitted range and
    its points outside it (lists of (v, f) in volts and hertz)."""
    codes = list(codes)
    if len(codes) != CODES or any(not b > a for a, b in zip(codes, codes[1:])):
        raise FitError("the eight codes at 1.0 V do not rise with the code")
    if not 0 <= code < CODES:
        raise FitError(f"searched code {code} is not a band code")
    fitted = [(v, invert(codes, f) - code) for v, f in sweep if FIT_LOW_V <= v <= FIT_HIGH_V]
    if len(fitted) != len(sweep):
        raise FitError("a sweep point lies outside the fitted range")
    coef = fit_cubic(fitted)
    points = sorted((v, invert(codes, f) - code) for v, f in outside)
    if any(FIT_LOW_V <= v <= FIT_HIGH_V for v, _ in points):
        raise FitError("an outside point lies inside the fitted range")
    if not any(v < FIT_LOW_V for v, _ in points) or not any(v > FIT_HIGH_V for v, _ in points):
        raise FitError("outside points are needed on both sides of the fitted range")
    if not lag_ns > 0 or not noise_nv >= 0:
        raise FitError("lag or noise density out of range")
    return {
        "freq_hz": codes,
        "gain_coef": coef,
        "fit_low_v": FIT_LOW_V,
        "fit_high_v": FIT_HIGH_V,
        "outside": points,
        "lag_ns": lag_ns,
        "noise_nv": noise_nv,
        "search_code": code,
    }


# parameter files

def format_params(params, header):
    lines = [f"# {line}" if line else "#" for line in header]
    lines += [f"freq_hz[{k}] {value:.9g}" for k, value in enumerate(params["freq_hz"])]
    lines += [f"gain_coef[{k}] {value:.9g}" for k, value in enumerate(params["gain_coef"])]
    lines += [f"fit_low_v {params['fit_low_v']:.9g}", f"fit_high_v {params['fit_high_v']:.9g}"]
    for k, (v, units) in enumerate(params["outside"]):
        lines += [f"outside_v[{k}] {v:.9g}", f"outside_units[{k}] {units:.9g}"]
    lines += [f"lag_ns {params['lag_ns']:.9g}", f"noise_nv {params['noise_nv']:.9g}",
              f"search_code {params['search_code']}"]
    return "\n".join(lines) + "\n"


def parse_params(text):
    """The inverse of format_params; an unknown, missing or unreadable entry fails."""
    scalars = {}
    arrays = {"freq_hz": {}, "gain_coef": {}, "outside_v": {}, "outside_units": {}}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise FitError(f"line {number}: not a name and a value")
        name, value = fields
        try:
            value = float(value)
        except ValueError:
            raise FitError(f"line {number}: {value} is not a number") from None
        if not math.isfinite(value):
            raise FitError(f"line {number}: not finite")
        match = re.fullmatch(r"([a-z_]+)\[(\d+)\]", name)
        if match and match.group(1) in arrays:
            arrays[match.group(1)][int(match.group(2))] = value
        elif name in ("fit_low_v", "fit_high_v", "lag_ns", "noise_nv", "search_code"):
            scalars[name] = value
        else:
            raise FitError(f"line {number}: unknown entry {name}")

    def listed(name, count=None):
        entries = arrays[name]
        size = count if count is not None else len(entries)
        if sorted(entries) != list(range(size)):
            raise FitError(f"{name} entries are incomplete")
        return [entries[k] for k in range(size)]

    missing = {"fit_low_v", "fit_high_v", "lag_ns", "noise_nv", "search_code"} - set(scalars)
    if missing:
        raise FitError(f"missing {', '.join(sorted(missing))}")
    outside_v = listed("outside_v")
    outside_units = listed("outside_units", len(outside_v))
    return {
        "freq_hz": listed("freq_hz", CODES),
        "gain_coef": listed("gain_coef", 4),
        "fit_low_v": scalars["fit_low_v"],
        "fit_high_v": scalars["fit_high_v"],
        "outside": list(zip(outside_v, outside_units)),
        "lag_ns": scalars["lag_ns"],
        "noise_nv": scalars["noise_nv"],
        "search_code": int(scalars["search_code"]),
    }


# comparison

def read_model_output(text):
    """Frequencies that the model testbench printed as 'point NAME = HZ'."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("point "):
            continue
        match = re.fullmatch(r"point (\S+) = (\S+)", line.strip())
        if not match:
            raise FitError(f"unreadable model output: {line.strip()}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FitError(f"unreadable model frequency: {line.strip()}") from None
        found[match.group(1)] = value
    return found


def compare(transistor, model):
    """Largest |f_model - f_transistor| / f_transistor in percent, and the point where it falls.
    Every transistor point needs a positive, finite model frequency."""
    if not transistor:
        raise FitError("no comparison points")
    worst = None
    for name in sorted(transistor):
        reference = transistor[name]
        if not (math.isfinite(reference) and reference > 0):
            raise FitError(f"transistor frequency at {name} is not positive")
        if name not in model:
            raise FitError(f"the model gave no frequency at {name}")
        value = model[name]
        if not (math.isfinite(value) and value > 0):
            raise FitError(f"the model frequency at {name} is not positive")
        error = 100.0 * abs(value - reference) / reference
        if worst is None or error > worst[0]:
            worst = (error, name)
    return worst
