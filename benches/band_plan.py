#!/usr/bin/env python3
"""Band plan of the VCO from block figures: where the band search lands at each point and what the band then covers."""

import math
import os
import re
import sys
import tomllib
from bisect import bisect_right

REQUIRED = (
    "tt_1v80_27c", "ss_1v62_m20c", "ff_1v98_85c",
    "ss_1v62_85c", "ss_1v98_m20c", "ss_1v98_85c",
    "ss_rclow_1v62_m20c", "ss_rclow_1v62_85c", "ss_rclow_1v98_m20c", "ss_rclow_1v98_85c",
    "ff_1v62_m20c", "ff_1v62_85c", "ff_1v98_m20c",
    "ff_rchigh_1v62_m20c", "ff_rchigh_1v62_85c", "ff_rchigh_1v98_m20c", "ff_rchigh_1v98_85c",
    "sf_1v62_m20c", "sf_1v62_85c", "sf_1v98_m20c", "sf_1v98_85c",
    "fs_1v62_m20c", "fs_1v62_85c", "fs_1v98_m20c", "fs_1v98_85c",
)

# search and band_err, as in rtl/vco_band_search.sv
THRESHOLD = 33
ERR_LOW = 30
ERR_HIGH = 38
COUNT_MHZ = 12.5
CODES = range(8)

# band aims
SEARCH_V, LOW_V, HIGH_V = 1.0, 0.8, 1.2
COVER_LOW, COVER_HIGH = 360.0, 440.0
SPARE = 15.0
FMAX_RATIO = 4.0

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*)$")
SUPPLY = re.compile(r"(?:^|_)(\d)v(\d\d)(?=_|$)")


class PlanError(Exception):
    pass


# inputs

def read_figures(path):
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            match = FIGURE_LINE.match(text)
            if not text or text[0] in "*#" or not match:
                continue
            name, value = match.group(1), match.group(2).strip()
            if name in figures:
                raise PlanError(f"{path}:{number}: {name} given a second time")
            try:
                figures[name] = float(value)
            except ValueError:
                raise PlanError(f"{path}:{number}: {name} = {value!r} is not a number") from None
            if not math.isfinite(figures[name]):
                raise PlanError(f"{path}:{number}: {name} = {value!r} is not a finite number")
    return figures


def check_keys(table, keys, where):
    if not isinstance(table, dict):
        raise PlanError(f"{where} must be a table with keys {', '.join(sorted(keys))}")
    if unknown := sorted(set(table) - keys):
        raise PlanError(f"{where}: unknown key {', '.join(unknown)}")
    if missing := sorted(keys - set(table)):
        raise PlanError(f"{where}: missing key {', '.join(missing)}")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read_plan(path):
    try:
        with open(path, "rb") as handle:
            plan = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise PlanError(f"{path}: {error}") from None
    check_keys(plan, {"name", "ratio", "unit", "offset"}, path)
    if not isinstance(plan["name"], str):
        raise PlanError(f"{path}: name must be a string")
    if not is_number(plan["ratio"]) or plan["ratio"] <= 0:
        raise PlanError(f"{path}: ratio must be a positive number")
    for key in ("unit", "offset"):
        check_keys(plan[key], {"figure", "scale"}, f"{path}: {key}")
        if not isinstance(plan[key]["figure"], str) or not is_number(plan[key]["scale"]):
            raise PlanError(f"{path}: {key} needs a figure name and a number for scale")
    return plan


def gather(sources):
    """{point: path} from directories of POINT.txt files and single files, checked against REQUIRED."""
    if len(set(REQUIRED)) != len(REQUIRED):
        raise PlanError("the list of required points holds a point twice")
    found = {}
    for source in sources:
        if os.path.isdir(source):
            paths = [os.path.join(source, entry) for entry in sorted(os.listdir(source)) if entry.endswith(".txt")]
        elif os.path.isfile(source):
            paths = [source]
        else:
            raise PlanError(f"{source}: no such file or directory")
        for path in paths:
            point = os.path.splitext(os.path.basename(path))[0]
            if point in found:
                raise PlanError(f"point {point} given twice: {found[point]} and {path}")
            found[point] = path
    if missing := [point for point in REQUIRED if point not in found]:
        raise PlanError(f"missing point {', '.join(missing)}")
    if unknown := sorted(set(found) - set(REQUIRED)):
        raise PlanError(f"not a required point: {', '.join(unknown)}")
    return {point: found[point] for point in REQUIRED}


# ring frequency against bias current

class Phi:
    """Monotone cubic (Fritsch-Carlson, as PCHIP) through the measured points, never extrapolated."""

    def __init__(self, point, currents, freqs):
        self.point, self.currents, self.freqs = point, currents, freqs
        widths = [b - a for a, b in zip(currents, currents[1:])]
        secants = [(freqs[k + 1] - freqs[k]) / widths[k] for k in range(len(widths))]
        self.widths = widths
        self.slopes = [0.0] * len(currents)
        for k in range(1, len(currents) - 1):
            before, after = 2 * widths[k] + widths[k - 1], widths[k] + 2 * widths[k - 1]
            self.slopes[k] = (before + after) / (before / secants[k - 1] + after / secants[k])
        # every secant is positive, so an end slope only needs clamping at zero
        for end, inner in ((0, 1), (-1, -2)):
            width, next_width = widths[end], widths[inner]
            slope = ((2 * width + next_width) * secants[end] - width * secants[inner]) / (width + next_width)
            self.slopes[end] = max(0.0, slope)

    def __call__(self, current, where=""):
        low, high = self.currents[0], self.currents[-1]
        if not low <= current <= high:
            raise PlanError(f"{self.point}: ring current {current:.3f} uA{where} is outside the measured "
                            f"{low:g} to {high:g} uA")
        k = min(bisect_right(self.currents, current) - 1, len(self.widths) - 1)
        width = self.widths[k]
        t = (current - self.currents[k]) / width
        return ((2 * t**3 - 3 * t**2 + 1) * self.freqs[k] + (t**3 - 2 * t**2 + t) * width * self.slopes[k]
                + (-2 * t**3 + 3 * t**2) * self.freqs[k + 1] + (t**3 - t**2) * width * self.slopes[k + 1])

    def current_at(self, freq):
        if not self.freqs[0] <= freq <= self.freqs[-1]:
            raise PlanError(f"{self.point}: {freq:.1f} MHz is outside the measured {self.freqs[0]:g} to "
                            f"{self.freqs[-1]:g} MHz")
        low, high = self.currents[0], self.currents[-1]
        for _ in range(100):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if self(middle) < freq else (low, middle)
        return 0.5 * (low + high)

    def f_max(self):
        """f_max of the least-squares fit 1/f = 1/f_max + b/I; inf when the intercept is not positive."""
        xs = [1 / current for current in self.currents]
        ys = [1 / freq for freq in self.freqs]
        x_mean, y_mean = sum(xs) / len(xs), sum(ys) / len(ys)
        slope = (sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys))
                 / sum((x - x_mean) ** 2 for x in xs))
        intercept = y_mean - slope * x_mean
        # an exact 1/I law leaves a rounding residue of either sign, which must not read as a finite f_max
        return 1 / intercept if intercept > 1e-9 * max(ys) else math.inf


def ring_table(point, figures):
    count = 0
    while f"ring_i{count + 1}_ua" in figures or f"ring_f{count + 1}_mhz" in figures:
        count += 1
    currents = [figure(point, figures, f"ring_i{k}_ua") for k in range(1, count + 1)]
    freqs = [figure(point, figures, f"ring_f{k}_mhz") for k in range(1, count + 1)]
    if count < 5:
        raise PlanError(f"{point}: {count} ring points, at least 5 needed")
    if any(b <= a for a, b in zip(currents, currents[1:])) or currents[0] <= 0:
        raise PlanError(f"{point}: ring currents must be positive and strictly rising")
    if any(b <= a for a, b in zip(freqs, freqs[1:])) or freqs[0] <= 0:
        raise PlanError(f"{point}: ring frequencies must be positive and strictly rising")
    return currents, freqs


def figure(point, figures, name):
    if name not in figures:
        raise PlanError(f"{point}: no figure {name}")
    return figures[name]


def supply_of(point):
    match = SUPPLY.search(point)
    if not match:
        raise PlanError(f"{point}: no supply (such as 1v80) in the name")
    return float(f"{match.group(1)}.{match.group(2)}")


# one point under the plan

class Point:
    def __init__(self, name, figures, plan):
        self.name, self.supply, self.ratio = name, supply_of(name), plan["ratio"]
        self.phi = Phi(name, *ring_table(name, figures))
        self.vi_low, self.vi_mid, self.vi_high = (figure(name, figures, key)
                                                  for key in ("vi_0v8_ua", "vi_1v0_ua", "vi_1v2_ua"))
        self.unit = plan["unit"]["scale"] * figure(name, figures, plan["unit"]["figure"])
        self.offset = plan["offset"]["scale"] * figure(name, figures, plan["offset"]["figure"])
        if self.unit <= 0:
            raise PlanError(f"{name}: the unit current is {self.unit:g} uA, it must be positive")

    def vi(self, v):
        x = (v - SEARCH_V) / (HIGH_V - SEARCH_V)
        return (self.vi_mid + 0.5 * (self.vi_high - self.vi_low) * x
                + 0.5 * (self.vi_high - 2 * self.vi_mid + self.vi_low) * x * x)

    def f(self, v, code):
        current = self.ratio * (self.vi(v) + code * self.unit + self.offset)
        return self.phi(current, f" (code {code} at {v:.3f} V)")

    def band_end(self, locked):
        """f at 0.8, 1.0 and 1.2 V of a band whose f(1.0 V) is locked, by the V-to-I current alone."""
        current = self.phi.current_at(locked)
        return [self.phi(current + self.ratio * (self.vi(v) - self.vi_mid), f" (window end at {v} V)")
                for v in (LOW_V, SEARCH_V, HIGH_V)]


def landing(locked):
    """Codes the search can end on and whether band_err can rise, over every reading of each count."""
    branches = {(0, False)}
    for bit in (4, 2, 1):
        following = set()
        for code, _ in branches:
            trial = code | bit
            floor = math.floor(locked[trial] / COUNT_MHZ)
            for count in (floor, floor + 1):
                keep = count <= THRESHOLD
                error = ((keep and trial == 7 and count < ERR_LOW)
                         or (not keep and trial == 1 and count > ERR_HIGH))
                following.add((trial if keep else code, error))
        branches = following
    return sorted({code for code, _ in branches}), any(error for _, error in branches)


def analyse(point):
    row = {"point": point.name, "supply": point.supply}
    locked = [point.f(SEARCH_V, code) for code in CODES]
    codes, row["band_err"] = landing(locked)
    row["codes"], row["locked"] = codes, locked
    step = max(locked[code + 1] - locked[code] if code < 7 else locked[7] - locked[6] for code in codes)
    row["step"] = step

    # window ends
    row["top"] = point.band_end((THRESHOLD + 1) * COUNT_MHZ)
    row["bottom"] = point.band_end(THRESHOLD * COUNT_MHZ - step)
    row["top_margin"] = COVER_LOW - row["top"][0]
    row["bottom_margin"] = row["bottom"][2] - COVER_HIGH
    row["span"] = row["top"][2] - row["top"][0]
    row["need"] = COVER_HIGH - COVER_LOW + step + COUNT_MHZ + 2 * SPARE
    row["surplus"] = row["span"] - row["need"]

    # landing codes
    row["bands"] = [[point.f(v, code) for v in (LOW_V, SEARCH_V, HIGH_V)] for code in codes]
    row["code_low_margin"] = min(COVER_LOW - band[0] for band in row["bands"])
    row["code_high_margin"] = min(band[2] - COVER_HIGH for band in row["bands"])
    sweep = [point.f(LOW_V + 0.05 * k, codes[0]) for k in range(9)]
    gains = [(b - a) / 0.05 for a, b in zip(sweep, sweep[1:])]
    row["gain_ratio"] = max(gains) / min(gains) if min(gains) > 0 else math.inf
    row["k"] = [(point.f(SEARCH_V + 1e-3, code) - point.f(SEARCH_V - 1e-3, code)) / 2e-3 for code in codes]

    row["f_max"] = point.phi.f_max()
    row["f_max_ratio"] = row["f_max"] / row["top"][2]

    # band_err limits implied here
    upper = point.f(HIGH_V, 7) - locked[7]
    lower = locked[0] - point.f(LOW_V, 0)
    row["err_low"] = math.floor((COVER_HIGH - upper) / COUNT_MHZ) + 1
    row["err_high"] = math.floor((COVER_LOW + lower + locked[1] - locked[0]) / COUNT_MHZ)
    row["pushing"] = None

    # a margin of exactly SPARE must not fail on the rounding of the inverse search
    failures = []
    if row["top_margin"] < SPARE - 1e-6:
        failures.append("cover 360")
    if row["bottom_margin"] < SPARE - 1e-6:
        failures.append("cover 440")
    pinned_slow = 7 in codes and locked[7] <= THRESHOLD * COUNT_MHZ - step
    pinned_fast = 0 in codes and locked[0] > (THRESHOLD + 1) * COUNT_MHZ
    if pinned_slow or pinned_fast:
        failures.append("range")
    if row["band_err"]:
        failures.append("band_err")
    if row["f_max_ratio"] < FMAX_RATIO:
        failures.append("f_max")
    row["verdict"] = ", ".join(failures) or "ok"
    return row


def add_pushing(rows):
    """Slope of f(1.0 V) over the 1.62 to 1.98 V pair of each point, on the codes found at 1.62 V."""
    by_name = {row["point"]: row for row in rows}
    for row in rows:
        if row["supply"] != 1.62:
            continue
        partner = by_name.get(SUPPLY.sub(lambda match: match.group(0).replace("1v62", "1v98"), row["point"]))
        if partner is None:
            continue
        slopes = [(partner["locked"][code] - row["locked"][code]) / (partner["supply"] - row["supply"])
                  for code in row["codes"]]
        row["pushing"] = partner["pushing"] = slopes


# output

def number(value, digits=1):
    return "inf" if math.isinf(value) else f"{value:.{digits}f}"


def each(values, digits=1):
    return "/".join(number(value, digits) for value in values)


COLUMNS = [
    ("Point", lambda row: row["point"]),
    ("Codes", lambda row: ",".join(map(str, row["codes"]))),
    ("band_err", lambda row: "yes" if row["band_err"] else "no"),
    ("Step", lambda row: number(row["step"])),
    ("Top f 0.8", lambda row: number(row["top"][0])),
    ("Top f 1.0", lambda row: number(row["top"][1])),
    ("Top f 1.2", lambda row: number(row["top"][2])),
    ("Bottom f 0.8", lambda row: number(row["bottom"][0])),
    ("Bottom f 1.0", lambda row: number(row["bottom"][1])),
    ("Bottom f 1.2", lambda row: number(row["bottom"][2])),
    ("360 - top f 0.8", lambda row: number(row["top_margin"])),
    ("bottom f 1.2 - 440", lambda row: number(row["bottom_margin"])),
    ("Code f 0.8", lambda row: each(band[0] for band in row["bands"])),
    ("Code f 1.0", lambda row: each(band[1] for band in row["bands"])),
    ("Code f 1.2", lambda row: each(band[2] for band in row["bands"])),
    ("360 - code f 0.8", lambda row: number(row["code_low_margin"])),
    ("code f 1.2 - 440", lambda row: number(row["code_high_margin"])),
    ("Top span", lambda row: number(row["span"])),
    ("Need", lambda row: number(row["need"])),
    ("Surplus", lambda row: number(row["surplus"])),
    ("Gain ratio", lambda row: number(row["gain_ratio"], 2)),
    ("K", lambda row: each(row["k"])),
    ("f_max", lambda row: number(row["f_max"], 0)),
    ("f_max / top f 1.2", lambda row: number(row["f_max_ratio"], 2)),
    ("err_low", lambda row: str(row["err_low"])),
    ("err_high", lambda row: str(row["err_high"])),
    ("Pushing, average slope 1.62 to 1.98 V from block figures",
     lambda row: each(row["pushing"]) if row["pushing"] else "n/a"),
    ("Verdict", lambda row: row["verdict"]),
]


def table(rows):
    cells = [[heading for heading, _ in COLUMNS]] + [[cell(row) for _, cell in COLUMNS] for row in rows]
    widths = [max(len(line[k]) for line in cells) for k in range(len(COLUMNS))]
    border = "  ".join("=" * width for width in widths)
    lines = ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in cells]
    return [border, lines[0], border] + lines[1:] + [border]


def worst(rows, key, pick, unit="MHz", digits=1):
    """The worst value by pick and every point that shows it, by name, so that order cannot matter."""
    values = [(key(row), row["point"]) for row in rows if key(row) is not None]
    value = pick(value for value, _ in values)
    names = sorted({name for other, name in values if number(other, digits) == number(value, digits)})
    return f"{number(value, digits)}{' ' + unit if unit else ''} at {', '.join(names)}"


def summary(rows):
    lines = [
        f"Worst 360 - f 0.8 V at the window top: {worst(rows, lambda row: row['top_margin'], min)}",
        f"Worst f 1.2 V - 440 at the window bottom: {worst(rows, lambda row: row['bottom_margin'], min)}",
        f"Worst 360 - f 0.8 V on the landing codes: {worst(rows, lambda row: row['code_low_margin'], min)}",
        f"Worst f 1.2 V - 440 on the landing codes: {worst(rows, lambda row: row['code_high_margin'], min)}",
        f"Smallest span surplus: {worst(rows, lambda row: row['surplus'], min)}",
        f"Largest gain ratio: {worst(rows, lambda row: row['gain_ratio'], max, '', 2)}",
        f"K at lock: {worst(rows, lambda row: min(row['k']), min, 'MHz/V')} to "
        f"{worst(rows, lambda row: max(row['k']), max, 'MHz/V')}",
    ]
    if any(row["pushing"] for row in rows):
        largest = worst(rows, lambda row: max(map(abs, row["pushing"])) if row["pushing"] else None, max, "MHz/V")
        lines.append(f"Largest pushing magnitude (average slope 1.62 to 1.98 V from block figures): {largest}")
    else:
        lines.append("Pushing: no 1.62 and 1.98 V pair among the points")
    lines.append(f"Smallest f_max / top f 1.2: {worst(rows, lambda row: row['f_max_ratio'], min, '', 2)}")
    low = worst(rows, lambda row: row["err_low"], max, "", 0)
    high = worst(rows, lambda row: row["err_high"], min, "", 0)
    low_met = ERR_LOW >= max(row["err_low"] for row in rows)
    high_met = ERR_HIGH <= min(row["err_high"] for row in rows)
    lines.append(f"ERR_LOW must be at least {low}; the RTL has {ERR_LOW}, {'met' if low_met else 'missed'}")
    lines.append(f"ERR_HIGH must be at most {high}; the RTL has {ERR_HIGH}, {'met' if high_met else 'missed'}")
    flagged = sorted(row["point"] for row in rows if row["band_err"])
    lines.append(f"band_err can rise at: {', '.join(flagged) or 'none'}")
    lines.append(f"ok at {sum(row['verdict'] == 'ok' for row in rows)} of {len(rows)} points")
    return ["| " + line for line in lines]


def report(plan, rows):
    unit, offset = plan["unit"], plan["offset"]
    intro = (f"Band plan ``{plan['name']}``: I_ring = {plan['ratio']:g} x I_in, unit {unit['scale']:g} x "
             f"{unit['figure']}, offset {offset['scale']:g} x {offset['figure']}. The search at {SEARCH_V} V "
             f"keeps counts up to {THRESHOLD} of {COUNT_MHZ} MHz, so the landing window for f {SEARCH_V} V is "
             f"({THRESHOLD * COUNT_MHZ} MHz - step, {(THRESHOLD + 1) * COUNT_MHZ} MHz]. Frequencies, steps, "
             f"spans and margins are in MHz, K and pushing in MHz/V. Several landing codes are listed as a/b. "
             f"The verdict names each miss: cover 360 or cover 440 (less than {SPARE:g} MHz at a window end), "
             f"range (the search held at code 0 or 7 outside the window), band_err, and f_max (below "
             f"{FMAX_RATIO:g} x top f 1.2).")
    return "\n".join([intro, ""] + table(rows) + [""] + summary(rows)) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: band_plan.py PLAN.toml FIGURES_DIR [FIGURES ...]", file=sys.stderr)
        return 2
    try:
        plan = read_plan(argv[0])
        points = [Point(name, read_figures(path), plan) for name, path in gather(argv[1:]).items()]
        rows = [analyse(point) for point in points]
        add_pushing(rows)
        text = report(plan, rows)
    except (PlanError, OSError) as error:
        print(f"band_plan.py: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
