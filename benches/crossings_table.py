#!/usr/bin/env python3
"""Tables of the crossing runs of `make crossings`, from each corner's log and its mismatch samples' log.

    crossings_table.py NETLIST LOG [LOG ...]

NETLIST is extracted or schematic. CORNER.log holds the block benches and the whole-circuit search,
sweep and wake at CORNER; CORNER.samples.log, where there is one, holds the sweep's fixed-seed
mismatch samples there. The Makefile frames each log (see its section on the crossings):

    crossings corner CORNER              crossings run BENCH ...     (signoff sim's output)
    crossings commit HASH                crossings exit STATUS
    crossings start SECONDS              crossings figure BENCH NAME NUMBER   (a plain run's figures in full)
    crossings samples N                  crossings value ROW,WHERE,VALUE,UNIT,NETLIST   (spec/values.csv)
    crossings end SECONDS

The first table is a matrix, a line for each corner: the code, the frequency at 0.8, 1.0 and 1.2 V
control, the span, the gain ratio, the wake, the margins to cover_low and cover_high, the same
margins after mismatch, and a flag for each locked row missed and each bench that failed. The block
benches follow, a table each. A log that is missing, unfinished or garbled, a figure that a column
needs and that a bench which ran did not print, and a samples log that does not hold its number of
samples stop the script; only a bench that failed is written into the table.
"""

import csv
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOCKED = "signoff/vco.limits.toml"

# benches of each log, as the Makefile runs them
BLOCKS = ("ring", "vi_dac")
WHOLE = ("search", "sweep", "wake")
SAMPLED = "sweep"
# figures of the block benches' tables; a bench with prefixes also keeps every figure that starts with one
BLOCK_FIGURES = {
    "ring": ["f110_mhz", "supply110_ua", "duty_pct", "wake_ns"],
    "vi_dac": ["i_1v0_ua", "g_1v0_uav", "g_ratio", "dac_unit_ua", "headroom_input_mv", "headroom_sink_mv",
               "headroom_dac_mv", "wake_vbref_ns", "wake_iout_ns"],
}
BLOCK_PREFIXES = {"ring": ("hr_", "i_")}
# the matrix's figures: frequency at 0.8, 1.0 and 1.2 V control, and the rest
F_LOW, F_MID, F_HIGH = ("sweep", "f_low_mhz"), ("search", "freq_mhz"), ("sweep", "f_high_mhz")
GAIN, WAKE_ERROR, SETTLE = ("sweep", "gain_ratio"), ("wake", "error_pct"), ("wake", "settle_ns")
CODES = [("search", "code"), ("sweep", "code"), ("wake", "code")]

MARK = re.compile(r"^crossings (\w+)(?: (.*))?$")
BENCH_LINE = re.compile(r"^(\w+) (\S+)( mismatch)?: (.*)$")
ROW_LINE = re.compile(r"^row ([\w.+-]+), ([^:]+): (.*)$")
ROW_AT = re.compile(r" at (\S+)( sample (\d+))?(?:; (\d+) values from .*)?$")
PAIR = re.compile(r"^(\w+)=(\S.*)$")
MORE = re.compile(r"^(.*) and (\d+) more$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


class TableError(Exception):
    pass


class Failed(Exception):
    """A bench that failed, or a figure that a bench printed without a number: the table records it."""


@dataclass
class Limit:
    """A locked row of the specification."""

    name: str
    bench: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    samples: int = 0

    def margin(self, value):
        """Distance inside the limit; negative where the value misses it."""
        return min(sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None)

    @property
    def words(self):
        return ", ".join(f"at {word} {bar:g}" for word, bar in (("least", self.min), ("most", self.max)) if bar is not None)


def locked_limits():
    """The locked rows that bind at every corner: not stretch, and no list of corners."""
    with open(os.path.join(ROOT, LOCKED), "rb") as handle:
        specs = tomllib.load(handle).get("spec", [])
    limits = []
    for spec in specs:
        if spec.get("stretch") or "corners" in spec or "." not in spec.get("figure", ""):
            continue
        if spec.get("min") is None and spec.get("max") is None:
            continue
        bench, _, figure = spec["figure"].partition(".")
        limits.append(Limit(spec["name"], bench, figure, spec.get("min"), spec.get("max"), spec.get("unit", ""),
                            spec.get("samples", 0)))
    return limits


def limit_of(limits, figure, sampled):
    found = [limit for limit in limits if (limit.bench, limit.figure) == figure and bool(limit.samples) == sampled]
    if len(found) != 1:
        raise TableError(f"{LOCKED} has {len(found)} rows on {'.'.join(figure)}"
                         f"{' with' if sampled else ' without'} samples, one expected")
    return found[0]


@dataclass
class Log:
    path: str
    corner: str
    sampled: bool
    named: str = None
    commit: str = None
    start: int = None
    end: int = None
    samples: int = None
    runs: list = field(default_factory=list)  # [benches, status, lines]
    benches: dict = field(default_factory=dict)  # label: {figure: text} or failure text
    hidden: dict = field(default_factory=dict)  # label: figures left off signoff's line
    full: dict = field(default_factory=dict)  # bench: {figure: [numbers]}
    rows: dict = field(default_factory=dict)  # row: (status, text)
    values: list = field(default_factory=list)  # (row, where, value)

    @property
    def seconds(self):
        return self.end - self.start

    def fail(self, words):
        raise TableError(f"{self.path}: {words}")


def parse_summary(text):
    """signoff's line for a bench: ({figure: text}, how many it left off), or its failure as text."""
    body, hidden = text, 0
    if match := MORE.match(text):
        body, hidden = match.group(1), int(match.group(2))
    pairs = [PAIR.match(part) for part in body.split(", ")]
    if all(pairs):
        return {pair.group(1): pair.group(2) for pair in pairs}, hidden
    return text, 0


def _once(log, name, value, convert=str):
    if getattr(log, name) is not None:
        log.fail(f"two lines 'crossings {name}'")
    try:
        setattr(log, name, convert(value))
    except (TypeError, ValueError):
        log.fail(f"'crossings {name} {value}' is not what the Makefile writes")


def read_log(path):
    """One corner's log or samples log, checked for its frame."""
    name = os.path.basename(path)
    if name.endswith(".samples.log"):
        log = Log(path, name[:-len(".samples.log")], True)
    elif name.endswith(".log"):
        log = Log(path, name[:-len(".log")], False)
    else:
        raise TableError(f"{path}: not a log of make crossings (CORNER.log or CORNER.samples.log)")
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}")
    run = None
    for number, line in enumerate(text.splitlines(), start=1):
        mark = MARK.match(line)
        if mark and log.end is not None:
            log.fail(f"line {number}: 'crossings {mark.group(1)}' after the end")
        if mark:
            word, rest = mark.group(1), mark.group(2) or ""
            if word == "corner":
                _once(log, "named", rest)
                if rest != log.corner:
                    log.fail(f"line {number}: the log of {rest}, not of {log.corner}")
            elif word == "commit":
                if not rest.strip():
                    log.fail(f"line {number}: 'crossings commit' without a commit")
                _once(log, "commit", rest.strip())
            elif word in ("start", "end"):
                _once(log, word, rest, int)
            elif word == "samples":
                _once(log, "samples", rest, int)
            elif word == "run":
                if run is not None:
                    log.fail(f"line {number}: a run starts before the last one's exit")
                run = [rest.split(), None, []]
            elif word == "exit":
                if run is None:
                    log.fail(f"line {number}: an exit without its run")
                _once_status(log, run, rest, number)
                log.runs.append(run)
                run = None
            elif word == "figure":
                parts = rest.split()
                if len(parts) != 3:
                    log.fail(f"line {number}: 'crossings figure' takes BENCH NAME NUMBER")
                log.full.setdefault(parts[0], {}).setdefault(parts[1], []).append(parts[2])
            elif word == "value":
                fields = next(csv.reader([rest]))
                if len(fields) < 3:
                    log.fail(f"line {number}: 'crossings value' takes ROW,WHERE,VALUE,...")
                try:
                    log.values.append((fields[0], fields[1], float(fields[2])))
                except ValueError:
                    log.fail(f"line {number}: {fields[2]!r} is not a number")
            else:
                log.fail(f"line {number}: unknown mark 'crossings {word}'")
            continue
        if run is None:
            if line.strip():
                log.fail(f"line {number}: outside any run of signoff sim: {line[:80]}")
            continue
        run[2].append(line)
        _read_line(log, line, number)
    if run is not None:
        log.fail(f"the run of {' '.join(run[0])} has no exit: an unfinished log")
    for word, attribute in (("corner", "named"), ("commit", "commit"), ("start", "start"), ("end", "end")):
        if getattr(log, attribute) is None:
            log.fail(f"no line 'crossings {word}'" + (": an unfinished log" if word == "end" else ""))
    if log.end < log.start:
        log.fail("ends before it starts")
    if log.sampled != (log.samples is not None):
        log.fail("'crossings samples' belongs in a samples log, and only there")
    if log.sampled and log.samples < 2:
        log.fail(f"{log.samples} samples; signoff draws 2 or more")
    ran = [bench for benches, _, _ in log.runs for bench in benches]
    wanted = [SAMPLED] if log.sampled else [*BLOCKS, *WHOLE]
    if sorted(ran) != sorted(wanted):
        log.fail(f"runs {' '.join(ran) or 'nothing'}, not {' '.join(wanted)}")
    for benches, status, lines in log.runs:
        labels = [f"{SAMPLED}", f"{SAMPLED} mismatch"] if log.sampled else benches
        for label in labels:
            if label in log.benches:
                continue
            if status == 0:
                log.fail(f"signoff sim ended well but printed no line for {label} at {log.corner}")
            said = [line.strip() for line in lines if line.strip() and not line.startswith("Not a sign-off")]
            errors = [line for line in said if line.startswith("SIGNOFF ERROR")]
            log.benches[label] = f"signoff sim stopped with status {status}: " + ((errors or said or ["no message"])[-1])
    return log


def _once_status(log, run, rest, number):
    try:
        run[1] = int(rest)
    except ValueError:
        log.fail(f"line {number}: 'crossings exit {rest}' is not a status")


def _read_line(log, line, number):
    """A line of signoff sim: a row's status or a bench's figures."""
    match = ROW_LINE.match(line)
    if match:
        status, text = match.group(2), match.group(3)
        if status != "not measured":
            where = ROW_AT.search(text)
            if not where:
                log.fail(f"line {number}: row {match.group(1)} says no corner")
            if where.group(1) != log.corner:
                log.fail(f"line {number}: row {match.group(1)} is at {where.group(1)}, not {log.corner}")
        log.rows[match.group(1)] = (status, text)
        return
    match = BENCH_LINE.match(line)
    if not match or match.group(1) not in (*BLOCKS, *WHOLE):
        return
    if match.group(2) != log.corner:
        log.fail(f"line {number}: {match.group(1)} at {match.group(2)}, not {log.corner}")
    label = match.group(1) + (" mismatch" if match.group(3) else "")
    if label in log.benches:
        log.fail(f"line {number}: a second line for {label}")
    log.benches[label], hidden = parse_summary(match.group(4))
    if hidden:
        log.hidden[label] = hidden


# figures

def text_of(log, bench, name):
    """A figure as printed, or Failed where its bench failed. A missing figure stops the table."""
    found = log.benches.get(bench)
    if found is None:
        log.fail(f"no line for {bench}")
    if isinstance(found, str):
        raise Failed(f"{bench} failed: {found}")
    if name in found:
        text = found[name]
    elif log.hidden.get(bench) and name in log.full.get(bench, {}):
        printed = {float(value) if NUMBER.match(value) else value for value in log.full[bench][name]}
        if len(printed) > 1:
            log.fail(f"{bench} printed {len(printed)} values of {name}")
        value = printed.pop()
        text = f"{value:.5g}" if isinstance(value, float) else "none"
    elif log.hidden.get(bench):
        log.fail(f"{bench} printed no {name}: signoff's line shows 30 figures and the log has no "
                 f"'crossings figure {bench} {name}' line")
    else:
        log.fail(f"{bench} printed no {name}")
    if text == "none":
        raise Failed(f"{bench}.{name} printed no number")
    if not NUMBER.match(text):
        log.fail(f"{bench}.{name} is {text}, not one number")
    return text


def number_of(log, bench, name):
    return float(text_of(log, bench, name))


def block_names(log, bench):
    """The figures that a block bench printed, with the hidden ones, in order."""
    found = log.benches.get(bench)
    if not isinstance(found, dict):
        return []
    names = list(found)
    if log.hidden.get(bench):
        names += [name for name in log.full.get(bench, {}) if name not in names]
    return names


def mismatch(log, limit):
    """(worst margin, its sample, its value, number of samples) of a locked row with samples, from the values
    that signoff judged: the worst over the samples, whatever their order."""
    status, text = log.rows.get(limit.name, (None, ""))
    if status is None:
        log.fail(f"no line for row {limit.name}")
    if status == "not measured":
        raise Failed(f"{limit.name} not measured: {text}")
    samples = {}
    for row, where, value in log.values:
        if row != limit.name:
            continue
        match = SAMPLE.match(where)
        if not match or match.group(1) != log.corner:
            log.fail(f"a value of {row} at {where}, not at a sample of {log.corner}")
        samples.setdefault(int(match.group(2)), []).append(value)
    if len(samples) != log.samples:
        log.fail(f"{limit.name} has {len(samples)} samples, {log.samples} expected")
    told = ROW_AT.search(text).group(4)
    count = sum(map(len, samples.values()))
    if int(told or 1) != count:
        log.fail(f"row {limit.name} says {told or 1} values, the log holds {count}")
    margin, sample, value = min((limit.margin(value), sample, value) for sample, values in samples.items() for value in values)
    return margin, sample, value, len(samples)


# tables

def margin_text(value):
    return f"{value:.2f}"


def hours(seconds):
    return f"{seconds // 3600} h {seconds % 3600 // 60:02d} min"


def load(paths):
    corners, samples = {}, {}
    for path in paths:
        log = read_log(path)
        into = samples if log.sampled else corners
        if log.corner in into:
            raise TableError(f"{path}: a second {'samples ' if log.sampled else ''}log of {log.corner}")
        into[log.corner] = log
    if not corners:
        raise TableError("no corner's log")
    if alone := [corner for corner in samples if corner not in corners]:
        raise TableError(f"mismatch samples of {', '.join(alone)} without its corner's log")
    return corners, samples


def matrix_line(log, sampled, limits):
    """The cells of a corner's line, and its flags: the locked rows it misses and the benches that failed."""
    flags, missed = [], set()

    def miss(limit, words):
        missed.add(limit.name)
        flags.append(f"missed {limit.name}{words}".replace("  ", " "))

    def failed(error):
        if str(error) not in flags:
            flags.append(str(error))
        return "failed" if " failed: " in str(error) else "none"

    def number(figure):
        try:
            return number_of(log, *figure)
        except Failed as error:
            failed(error)
            return None

    def shown(figure):
        try:
            return text_of(log, *figure)
        except Failed as error:
            return failed(error)

    cells = []
    codes = {}
    for figure in CODES:
        try:
            codes[figure[0]] = text_of(log, *figure)
        except Failed as error:
            failed(error)
    code = codes.get("search", "failed" if isinstance(log.benches.get("search"), str) else "none")
    others = [f"{bench} {value}" for bench, value in codes.items() if bench != "search" and value != codes.get("search")]
    cells.append(code + (f" ({', '.join(others)})" if others else ""))
    low, high = number(F_LOW), number(F_HIGH)
    cells += [shown(F_LOW), shown(F_MID), shown(F_HIGH)]
    cells.append(margin_text(high - low) if None not in (low, high) else "n/a")
    cells += [shown(GAIN), shown(WAKE_ERROR), shown(SETTLE)]
    cover_low, cover_high = limit_of(limits, F_LOW, False), limit_of(limits, F_HIGH, False)
    cells.append(margin_text(cover_low.margin(low)) if low is not None else "n/a")
    cells.append(margin_text(cover_high.margin(high)) if high is not None else "n/a")
    # locked rows without samples, at this corner
    for limit in limits:
        if limit.samples or limit.bench not in (*BLOCKS, *WHOLE):
            continue
        value = number((limit.bench, limit.figure))
        if value is not None and limit.margin(value) < 0:
            miss(limit, f": {value:g} {limit.unit} ({limit.words})")
    # after mismatch
    if sampled is None:
        cells += ["not sampled"] * 3
    else:
        found = sampled.benches.get(f"{SAMPLED} mismatch")
        worst = {}
        for limit in (limit_of(limits, F_LOW, True), limit_of(limits, F_HIGH, True)):
            try:
                if isinstance(found, str):
                    raise Failed(f"{SAMPLED} mismatch failed: {found}")
                worst[limit.name] = mismatch(sampled, limit)
            except Failed as error:
                failed(error)
                cells.append("failed")
                continue
            margin, sample, value, _ = worst[limit.name]
            cells.append(margin_text(margin))
            if margin < 0:
                miss(limit, f" (locked at typical): {value:g} {limit.unit} in sample {sample} ({limit.words})")
        counts = sorted({count for *_, count in worst.values()})
        codes = re.match(r"^([-\d.]+)\.\.([-\d.]+)", found.get("code", "")) if isinstance(found, dict) else None
        cells.append((", ".join(map(str, counts)) + (f" (codes {codes[1]} to {codes[2]})" if codes else "")) if counts else "failed")
    # rows that signoff itself judged missed, where the figures above did not show it
    for source in filter(None, (log, sampled)):
        for limit in limits:
            status = source.rows.get(limit.name, ("", ""))[0]
            if status.startswith("missed") and limit.name not in missed and not (limit.samples and source is log):
                miss(limit, f" (signoff: {source.rows[limit.name][1]})")
    return cells, flags


def list_table(title, header, lines, widths=None):
    out = ["", f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        out.append(f"   :widths: {' '.join(map(str, widths))}")
    out.append("")
    for line in [header, *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}".rstrip() for cell in line[1:]]
    return out


def table(netlist, paths):
    corners, samples = load(paths)
    limits = locked_limits()
    sampled = [corner for corner in corners if corner in samples]
    command = f"make crossings CROSSINGS_NETLIST={netlist}" + (f' CROSSINGS_SAMPLED="{" ".join(sampled)}"' if sampled else "")
    commits = {}
    for log in [*corners.values(), *samples.values()]:
        commits.setdefault(log.commit, []).append(log.corner + (" (samples)" if log.sampled else ""))
    if len(commits) == 1:
        made = f"at commit ``{next(iter(commits))}``"
    else:
        made = "at commits " + "; ".join(f"``{commit}`` ({', '.join(names)})" for commit, names in commits.items())
    seconds = {corner: log.seconds + (samples[corner].seconds if corner in samples else 0) for corner, log in corners.items()}
    longest = max(seconds, key=seconds.get)
    counts = sorted({samples[corner].samples for corner in sampled})
    low, high = limit_of(limits, F_LOW, False), limit_of(limits, F_HIGH, False)
    lines = [
        f".. Generated by benches/crossings_table.py from `{command}`.",
        "   Do not edit.",
        "",
        f"Made by ``{command}`` {made}. {len(corners)} crossing{'s' * (len(corners) != 1)}"
        + (f", {' or '.join(map(str, counts))} mismatch samples of the sweep at {len(sampled)} of them" if sampled else "")
        + f". Wall time of the grid: {hours(sum(seconds.values()))} summed over the corners, the longest "
        f"{longest} with {hours(seconds[longest])}" + (" (its samples included)" if longest in samples else "") + ".",
        "",
        f"Frequencies in MHz at 0.8, 1.0 and 1.2 V control (sweep.f_low_mhz, search.freq_mhz, "
        f"sweep.f_high_mhz); span f(1.2) - f(0.8). Margins in MHz to {low.name} ({low.words}) and "
        f"{high.name} ({high.words}), negative where missed; after mismatch, the worst over the samples. "
        f"Flags name the locked rows of {LOCKED} that a crossing misses and the benches that failed; "
        "the mismatch rows are locked at typical, so a miss there lies beyond the sign-off.",
    ]
    header = ["Corner", "Code", "f 0.8 V", "f 1.0 V", "f 1.2 V", "Span", "Gain ratio", "Wake error, %",
              "Settle, ns", f"{low.max:g} - f 0.8 V", f"f 1.2 V - {high.min:g}", f"{low.max:g} - f 0.8 V, mismatch",
              f"f 1.2 V - {high.min:g}, mismatch", "Samples", "Flags"]
    matrix = []
    for corner, log in corners.items():
        cells, flags = matrix_line(log, samples.get(corner), limits)
        matrix.append([f"**{corner}**" if flags else corner, *cells, "; ".join(flags)])
    lines += list_table(f"Whole circuit at each crossing ({netlist})", header, matrix)
    for bench in BLOCKS:
        names = list(BLOCK_FIGURES[bench])
        for log in corners.values():
            names += [name for name in block_names(log, bench)
                      if name.startswith(BLOCK_PREFIXES.get(bench, ("\0",))) and name not in names]
        rows = []
        for corner, log in corners.items():
            found = log.benches.get(bench)
            if isinstance(found, str):
                rows.append([corner, f"failed: {found}", *[""] * (len(names) - 1)])
                continue
            row = [corner]
            for name in names:
                try:
                    row.append(text_of(log, bench, name))
                except Failed:
                    row.append("none")
            rows.append(row)
        lines += list_table(f"{bench} bench at each crossing (schematic)", ["Corner", *names], rows)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 3:
        print("usage: crossings_table.py NETLIST LOG [LOG ...]", file=sys.stderr)
        return 2
    try:
        sys.stdout.write(table(argv[1], argv[2:]))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
