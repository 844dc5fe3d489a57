"""Tests of the band plan in benches/band_plan.py."""

import os
import re
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "band_plan.py")
sys.path.insert(0, os.path.dirname(SCRIPT))

import band_plan  # noqa: E402

CASES = os.path.join(HERE, "cases", "band_plan")
LINEAR = os.path.join(CASES, "linear")
BASE = os.path.join(LINEAR, "tt_1v80_27c.txt")
PLAN = os.path.join(CASES, "linear.toml")


# helpers

def point_file(directory, name, **changes):
    """The linear case written as POINT.txt, with figures changed, added, or left out where given None."""
    lines = []
    for line in open(BASE).read().splitlines():
        key = line.split("=")[0].strip()
        if key in changes:
            if changes[key] is not None:
                lines.append(f"{key} = {changes[key]}")
            del changes[key]
        else:
            lines.append(line)
    lines += [f"{key} = {value}" for key, value in changes.items() if value is not None]
    directory.mkdir(exist_ok=True)
    path = directory / f"{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def plan_file(tmp_path, text):
    path = tmp_path / "plan.toml"
    path.write_text(text)
    return path


def run(monkeypatch, capsys, required, plan, *sources):
    monkeypatch.setattr(band_plan, "REQUIRED", tuple(required))
    status = band_plan.main([str(plan)] + [str(source) for source in sources])
    out, err = capsys.readouterr()
    return status, out, err


def parse(out):
    """({point: {heading: cell}}, [summary lines]) of a written plan."""
    lines = out.splitlines()
    borders = [k for k, line in enumerate(lines) if line.startswith("=")]
    assert len(borders) == 3
    spans = [match.span() for match in re.finditer(r"=+", lines[borders[0]])]

    def cells(line):
        return [line[start:end if k < len(spans) - 1 else None].strip() for k, (start, end) in enumerate(spans)]

    headings = cells(lines[borders[0] + 1])
    rows = {}
    for line in lines[borders[1] + 1:borders[2]]:
        row = dict(zip(headings, cells(line)))
        rows[row["Point"]] = row
    return rows, [line[2:] for line in lines if line.startswith("| ")]


def summary_line(summary, start):
    return next(line for line in summary if line.startswith(start))


# ring interpolation and fit

def test_phi_known_values():
    # f = I^2 through 0..4: secants 1, 3, 5, 7, inner slopes by the weighted harmonic mean
    # 6 / (3/1 + 3/3) = 1.5 and 6 / (3/5 + 3/7) = 35/6, end slopes (3*1 - 3)/2 = 0 and (3*7 - 5)/2 = 8.
    # At 0.5: 0.5*1 - 0.125*1.5 = 0.3125. At 3.5: 0.5*9 + 0.125*35/6 + 0.5*16 - 0.125*8 = 12.2292.
    phi = band_plan.Phi("square", [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 4.0, 9.0, 16.0])
    assert phi(0.5) == pytest.approx(0.3125, abs=1e-9)
    assert phi(3.5) == pytest.approx(12.2291667, abs=1e-6)
    assert phi(2.0) == pytest.approx(4.0, abs=1e-12)
    assert phi.current_at(12.2291667) == pytest.approx(3.5, abs=1e-6)
    with pytest.raises(band_plan.PlanError, match=r"square: ring current 4\.100 uA"):
        phi(4.1)


def test_f_max_fit():
    # f = 1000 MHz x I / (I + 50 uA) is exactly 1/f = 1/1000 + 0.05/I
    currents = [25.0, 50.0, 100.0, 200.0, 400.0]
    phi = band_plan.Phi("fit", currents, [1000 * current / (current + 50) for current in currents])
    assert phi.f_max() == pytest.approx(1000.0, rel=1e-9)
    linear = band_plan.Phi("linear", currents, [4 * current for current in currents])
    assert linear.f_max() == float("inf")


# linear ring: f = 4 MHz/uA x I, vi 60/80/100 uA at 0.8/1.0/1.2 V, unit 5 uA, ratio 1
#
# f(1.0 V, c) = 4 x (80 + 5c) = 320 + 20c: 320, 340, 360, 380, 400, 420, 440, 460 MHz.
# Trial 4 at 400 MHz is below 412.5 and always kept, trial 6 at 440 MHz is at or above 425 and always
# dropped, trial 5 at 420 MHz counts 33 or 34 and can go either way: codes 4 and 5, no band_err.
# Step 20 MHz, window (392.5, 425]. Top end: I* = 106.25 uA, f(0.8) = 4 x 86.25 = 345, f(1.2) =
# 4 x 126.25 = 505, so 360 - 345 = 15 and span 160 against 80 + 20 + 12.5 + 30 = 142.5.
# Bottom end: I* = 98.125 uA, f(0.8) = 312.5, f(1.2) = 472.5, 32.5 above 440.
# Code 4 runs 320/400/480 MHz and code 5 340/420/500 MHz, so the worst margins are 20 and 40.
# K = 4 MHz/uA x 100 uA/V = 400 MHz/V, gain ratio 1. Code 7 rises 80 MHz from 1.0 to 1.2 V, so
# err_low = floor(360 / 12.5) + 1 = 29; code 0 falls 80 MHz to 0.8 V and code 1 is 20 MHz above it,
# so err_high = floor(460 / 12.5) = 36.

LINEAR_ROW = {
    "Codes": "4,5", "band_err": "no", "Step": "20.0",
    "Top f 0.8": "345.0", "Top f 1.0": "425.0", "Top f 1.2": "505.0",
    "Bottom f 0.8": "312.5", "Bottom f 1.0": "392.5", "Bottom f 1.2": "472.5",
    "360 - top f 0.8": "15.0", "bottom f 1.2 - 440": "32.5",
    "Code f 0.8": "320.0/340.0", "Code f 1.0": "400.0/420.0", "Code f 1.2": "480.0/500.0",
    "360 - code f 0.8": "20.0", "code f 1.2 - 440": "40.0",
    "Top span": "160.0", "Need": "142.5", "Surplus": "17.5",
    "Gain ratio": "1.00", "K": "400.0/400.0", "f_max": "inf", "f_max / top f 1.2": "inf",
    "err_low": "29", "err_high": "36", "Verdict": "ok",
}


def check_row(row, expected):
    assert {heading: row[heading] for heading in expected} == expected


def test_linear_ring(monkeypatch, capsys):
    status, out, err = run(monkeypatch, capsys, ["tt_1v80_27c"], PLAN, LINEAR)
    assert status == 0, err
    rows, summary = parse(out)
    check_row(rows["tt_1v80_27c"], LINEAR_ROW)
    assert summary_line(summary, "ERR_LOW") == "ERR_LOW must be at least 29 at tt_1v80_27c; the RTL has 30, met"
    assert summary_line(summary, "ERR_HIGH") == "ERR_HIGH must be at most 36 at tt_1v80_27c; the RTL has 38, missed"
    assert summary[-1] == "ok at 1 of 1 points"


def test_ratio_doubles_the_current(tmp_path, monkeypatch, capsys):
    # half the V-to-I and unit currents with a ratio of 2 puts the same current through the ring
    point_file(tmp_path / "half", "tt_1v80_27c", vi_0v8_ua=30, vi_1v0_ua=40, vi_1v2_ua=50, unit_ua=2.5)
    plan = plan_file(tmp_path, open(PLAN).read().replace("ratio = 1.0", "ratio = 2.0"))
    status, out, err = run(monkeypatch, capsys, ["tt_1v80_27c"], plan, tmp_path / "half")
    assert status == 0, err
    check_row(parse(out)[0]["tt_1v80_27c"], LINEAR_ROW)


def test_curved_vi(tmp_path, monkeypatch, capsys):
    # vi 60/80/104 uA: I_vi = 80 + 22x + 2x^2 with x = (v - 1 V) / 0.2 V, so 110 uA/V and K = 440 MHz/V
    # at 1.0 V. Over 50 mV steps the current rises 5.5 - 0.875 = 4.625 uA at the bottom and
    # 5.5 + 0.875 = 6.375 uA at the top, a gain ratio of 1.378. The top end runs 4 x (106.25 + 24) = 521
    # MHz at 1.2 V, a span of 176 MHz, and code 7 rises 96 MHz to 1.2 V, so err_low = floor(344 / 12.5) + 1 = 28.
    point_file(tmp_path / "curved", "tt_1v80_27c", vi_1v2_ua=104)
    status, out, err = run(monkeypatch, capsys, ["tt_1v80_27c"], PLAN, tmp_path / "curved")
    assert status == 0, err
    check_row(parse(out)[0]["tt_1v80_27c"], dict(LINEAR_ROW, **{
        "Gain ratio": "1.38", "K": "440.0/440.0", "Top f 1.2": "521.0", "Top span": "176.0", "Surplus": "33.5",
        "Bottom f 1.2": "488.5", "bottom f 1.2 - 440": "48.5", "Code f 1.2": "496.0/516.0",
        "code f 1.2 - 440": "56.0", "err_low": "28"}))


@pytest.mark.parametrize("scale, codes", [(1.0, "3,4"), (-1.0, "5,6")])
def test_offset_sign(tmp_path, monkeypatch, capsys, scale, codes):
    # +5 uA: f(1.0, c) = 340 + 20c, trial 4 at 420 either way, so 4 (6 and 5 dropped) or 3 (2 and 3 kept).
    # -5 uA: f(1.0, c) = 300 + 20c, trial 4 kept, trial 6 at 420 either way, so 6 (7 at 440 dropped) or 5.
    # Either way the landing codes run the same frequencies as codes 4 and 5 without offset.
    plan = plan_file(tmp_path, open(PLAN).read().replace("scale = 0.0", f"scale = {scale}"))
    status, out, err = run(monkeypatch, capsys, ["tt_1v80_27c"], plan, LINEAR)
    assert status == 0, err
    check_row(parse(out)[0]["tt_1v80_27c"], dict(LINEAR_ROW, Codes=codes))


def test_band_err_at_both_rails(tmp_path, monkeypatch, capsys):
    # vi 30/50/70 uA: f(1.0, c) = 200 + 20c, every trial kept, code 7 at 340 MHz counts 27 or 28.
    # vi 100/120/140 uA: f(1.0, c) = 480 + 20c, every trial dropped, code 1 at 500 MHz counts 40 or 41.
    ring = {"ring_i1_ua": 25, "ring_f1_mhz": 100, "ring_i5_ua": 200, "ring_f5_mhz": 800}
    point_file(tmp_path / "points", "ss_1v62_m20c", vi_0v8_ua=30, vi_1v0_ua=50, vi_1v2_ua=70, **ring)
    point_file(tmp_path / "points", "ff_1v98_85c", vi_0v8_ua=100, vi_1v0_ua=120, vi_1v2_ua=140, **ring)
    status, out, err = run(monkeypatch, capsys, ["ss_1v62_m20c", "ff_1v98_85c"], PLAN, tmp_path / "points")
    assert status == 0, err
    rows, summary = parse(out)
    assert (rows["ss_1v62_m20c"]["Codes"], rows["ss_1v62_m20c"]["band_err"]) == ("7", "yes")
    assert (rows["ff_1v98_85c"]["Codes"], rows["ff_1v98_85c"]["band_err"]) == ("0", "yes")
    assert rows["ss_1v62_m20c"]["Verdict"] == rows["ff_1v98_85c"]["Verdict"] == "range, band_err"
    assert summary_line(summary, "band_err") == "band_err can rise at: ff_1v98_85c, ss_1v62_m20c"
    assert summary[-1] == "ok at 0 of 2 points"


# worst over the points

@pytest.mark.parametrize("order", [["tt_1v80_27c", "ss_1v62_m20c"], ["ss_1v62_m20c", "tt_1v80_27c"]])
def test_worst_by_value(tmp_path, monkeypatch, capsys, order):
    # ss_1v62_m20c with vi 62/80/98 uA: same codes and step, top end 4 x (106.25 - 18) = 353 MHz at
    # 0.8 V (7 MHz below 360), bottom end 4 x (98.125 + 18) = 464.5 MHz at 1.2 V (24.5 above 440)
    point_file(tmp_path / "points", "tt_1v80_27c")
    point_file(tmp_path / "points", "ss_1v62_m20c", vi_0v8_ua=62, vi_1v2_ua=98)
    status, out, err = run(monkeypatch, capsys, order, PLAN, tmp_path / "points")
    assert status == 0, err
    rows, summary = parse(out)
    assert list(rows) == order
    assert summary_line(summary, "Worst 360 - f 0.8 V at the window top") == \
        "Worst 360 - f 0.8 V at the window top: 7.0 MHz at ss_1v62_m20c"
    assert summary_line(summary, "Worst f 1.2 V - 440 at the window bottom") == \
        "Worst f 1.2 V - 440 at the window bottom: 24.5 MHz at ss_1v62_m20c"
    assert summary_line(summary, "K at lock") == "K at lock: 360.0 MHz/V at ss_1v62_m20c to 400.0 MHz/V at tt_1v80_27c"
    assert summary_line(summary, "Largest gain ratio") == "Largest gain ratio: 1.00 at ss_1v62_m20c, tt_1v80_27c"
    assert rows["ss_1v62_m20c"]["Verdict"] == "cover 360"
    assert summary[-1] == "ok at 1 of 2 points"


@pytest.mark.parametrize("order", [["tt_1v80_27c", "ss_1v62_m20c"], ["ss_1v62_m20c", "tt_1v80_27c"]])
def test_tie_names_every_point(tmp_path, monkeypatch, capsys, order):
    point_file(tmp_path / "points", "tt_1v80_27c")
    point_file(tmp_path / "points", "ss_1v62_m20c")
    status, out, err = run(monkeypatch, capsys, order, PLAN, tmp_path / "points")
    assert status == 0, err
    assert summary_line(parse(out)[1], "Worst 360 - f 0.8 V at the window top") == \
        "Worst 360 - f 0.8 V at the window top: 15.0 MHz at ss_1v62_m20c, tt_1v80_27c"


def test_pushing(tmp_path, monkeypatch, capsys):
    # at 1.98 V the ring runs 4.4 MHz/uA: codes 4 and 5 (found at 1.62 V) run 440 and 462 MHz against
    # 400 and 420 MHz, so (440 - 400) / 0.36 = 111.1 and 42 / 0.36 = 116.7 MHz/V
    point_file(tmp_path / "points", "ss_1v62_m20c")
    point_file(tmp_path / "points", "ss_1v98_m20c",
               **{f"ring_f{k}_mhz": 4.4 * current for k, current in enumerate((50, 75, 100, 125, 150), 1)})
    point_file(tmp_path / "points", "tt_1v80_27c")
    status, out, err = run(monkeypatch, capsys, ["tt_1v80_27c", "ss_1v98_m20c", "ss_1v62_m20c"], PLAN,
                           tmp_path / "points")
    assert status == 0, err
    rows, summary = parse(out)
    heading = next(heading for heading in rows["tt_1v80_27c"] if heading.startswith("Pushing"))
    assert "average" in heading
    assert rows["ss_1v62_m20c"][heading] == rows["ss_1v98_m20c"][heading] == "111.1/116.7"
    assert rows["tt_1v80_27c"][heading] == "n/a"
    assert summary_line(summary, "Largest pushing").endswith(": 116.7 MHz/V at ss_1v62_m20c, ss_1v98_m20c")


def test_every_required_point(tmp_path):
    for point in band_plan.REQUIRED:
        point_file(tmp_path / "points", point)
    result = subprocess.run([sys.executable, SCRIPT, PLAN, str(tmp_path / "points")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert len(parse(result.stdout)[0]) == 25
    os.remove(tmp_path / "points" / "fs_1v98_85c.txt")
    result = subprocess.run([sys.executable, SCRIPT, PLAN, str(tmp_path / "points")], capture_output=True, text=True)
    assert result.returncode != 0 and "missing point fs_1v98_85c" in result.stderr and not result.stdout


# inputs that stop the script

@pytest.mark.parametrize("changes, message", [
    ({"vi_1v0_ua": "8O.0"}, r"tt_1v80_27c\.txt:16: vi_1v0_ua = '8O\.0' is not a number"),
    ({"unit_ua": None}, r"tt_1v80_27c: no figure unit_ua"),
    ({"ring_f5_mhz": None}, r"tt_1v80_27c: no figure ring_f5_mhz"),
    ({"ring_i5_ua": None, "ring_f5_mhz": None}, r"tt_1v80_27c: 4 ring points, at least 5 needed"),
    ({"ring_i3_ua": 70}, r"tt_1v80_27c: ring currents must be positive and strictly rising"),
    ({"ring_f4_mhz": 400}, r"tt_1v80_27c: ring frequencies must be positive and strictly rising"),
    # code 7 at 1.2 V needs 120 + 35 = 155 uA, above the 150 uA measured
    ({"vi_1v2_ua": 120}, r"tt_1v80_27c: ring current 155\.000 uA \(code 7 at 1\.200 V\) is outside"),
])
def test_bad_figures(tmp_path, monkeypatch, capsys, changes, message):
    point_file(tmp_path / "points", "tt_1v80_27c", **changes)
    status, out, err = run(monkeypatch, capsys, ["tt_1v80_27c"], PLAN, tmp_path / "points")
    assert status != 0 and not out
    assert re.search(message, err), err


def test_missing_and_duplicated_points(tmp_path, monkeypatch, capsys):
    point_file(tmp_path / "points", "tt_1v80_27c")
    status, out, err = run(monkeypatch, capsys, ["tt_1v80_27c", "ss_1v62_m20c"], PLAN, tmp_path / "points")
    assert status != 0 and "missing point ss_1v62_m20c" in err

    status, out, err = run(monkeypatch, capsys, ["tt_1v80_27c"], PLAN, tmp_path / "points", LINEAR)
    assert status != 0 and "point tt_1v80_27c given twice" in err

    status, out, err = run(monkeypatch, capsys, ["tt_1v80_27c", "tt_1v80_27c"], PLAN, tmp_path / "points")
    assert status != 0 and "holds a point twice" in err

    point_file(tmp_path / "points", "nokit_1v80_27c")
    status, out, err = run(monkeypatch, capsys, ["tt_1v80_27c"], PLAN, tmp_path / "points")
    assert status != 0 and "not a required point: nokit_1v80_27c" in err


@pytest.mark.parametrize("edit, message", [
    (lambda text: text + "spare = 15\n", "unknown key spare"),
    (lambda text: text.replace('scale = 0.0}', 'scale = 0.0, sign = 1}'), "offset: unknown key sign"),
    (lambda text: text.replace("ratio = 1.0\n", ""), "missing key ratio"),
    (lambda text: text.replace('"unit_ua", scale = 1.0', '"unit_nokit_ua", scale = 1.0'), "no figure unit_nokit_ua"),
    (lambda text: text.replace("ratio = 1.0", "ratio = one"), "plan.toml"),
])
def test_bad_plans(tmp_path, monkeypatch, capsys, edit, message):
    plan = plan_file(tmp_path, edit(open(PLAN).read()))
    status, out, err = run(monkeypatch, capsys, ["tt_1v80_27c"], plan, LINEAR)
    assert status != 0 and not out
    assert message in err, err
