"""Tests of the crossings table writer in benches/crossings_table.py."""

import os
import re
import shutil
import sys
import tomllib

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import crossings_table  # noqa: E402

CASES = os.path.join(HERE, "cases", "crossings")
CASE = os.path.join(CASES, "ss_1v98_m20c.log")
GRID = os.path.join(CASES, "grid")
SAMPLED = os.path.join(GRID, "ss_1v62_85c.samples.log")
GRID_LOGS = [os.path.join(GRID, "ss_1v62_85c.log"), os.path.join(GRID, "ff_1v62_m20c.log"), SAMPLED]
HEADER = ["Corner", "Code", "f 0.8 V", "f 1.0 V", "f 1.2 V", "Span", "Gain ratio", "Wake error, %", "Settle, ns",
          "360 - f 0.8 V", "f 1.2 V - 440", "360 - f 0.8 V, mismatch", "f 1.2 V - 440, mismatch", "Samples", "Flags"]


def tables(text):
    """{title: [[cell, ...] for each line]} of the list-tables in a written table."""
    found, title, line = {}, None, None
    for row in text.splitlines():
        if row.startswith(".. list-table:: "):
            title = row[len(".. list-table:: "):]
            found[title] = []
        elif row.startswith("   * - "):
            line = [row[len("   * - "):]]
            found[title].append(line)
        elif row.startswith("     -"):
            line.append(row[len("     -"):].strip())
    return found


def matrix(text):
    lines = next(lines for title, lines in tables(text).items() if title.startswith("Whole circuit"))
    assert lines[0] == HEADER
    return {line[0].strip("*"): dict(zip(HEADER, line)) for line in lines[1:]}


def variant(tmp_path, source, edit, name=None):
    """A copy of a case, edited line by line: edit(lines) gives the new lines."""
    text = open(source).read()
    path = tmp_path / (name or os.path.basename(source))
    path.write_text("\n".join(edit(text.splitlines())) + "\n")
    return str(path)


def grid_with(tmp_path, source, edit, name=None):
    """The grid's logs, one of them replaced by an edited copy."""
    edited = variant(tmp_path, source, edit, name)
    return [edited if os.path.basename(path) == os.path.basename(source) else path for path in GRID_LOGS]


# the case of the first run, in the frame that the Makefile now writes

def test_figures_failures_and_rows():
    log = crossings_table.read_log(CASE)
    assert log.corner == "ss_1v98_m20c" and not log.sampled and log.seconds == 3600
    assert log.benches["search"]["code"] == "5"
    assert log.benches["search"]["freq_mhz"] == "412.5"
    assert log.rows["main_corners"][0] == "missed on the schematic"
    assert log.rows["search_cycles"][0] == "met on the schematic"
    assert log.benches["wake"]["settle_ns"] == "44.0"
    assert log.benches["sweep"].startswith("ngspice")
    # the block benches did not run: signoff stopped, and its message is the failure
    assert log.benches["ring"].startswith("signoff sim stopped with status 2: SIGNOFF ERROR: another run")
    text = crossings_table.table("schematic", [CASE])
    assert "CROSSINGS_NETLIST=schematic" in text.splitlines()[0]
    line = matrix(text)["ss_1v98_m20c"]
    assert line["Corner"] == "**ss_1v98_m20c**"
    assert (line["Code"], line["f 1.0 V"], line["Settle, ns"]) == ("5", "412.5", "44.0")
    assert line["f 0.8 V"] == line["f 1.2 V"] == line["Gain ratio"] == "failed"
    assert line["Span"] == line["360 - f 0.8 V"] == "n/a"
    assert "sweep failed: ngspice: Error: no such vector" in line["Flags"]
    # signoff judged main_corners missed, so the flag stands even where the figure looks inside
    assert "missed main_corners (signoff: 412.5 MHz" in line["Flags"]
    assert line["Samples"] == "not sampled"
    ring = tables(text)["ring bench at each crossing (schematic)"]
    assert ring[1][0] == "ss_1v98_m20c" and ring[1][1].startswith("failed: signoff sim stopped with status 2")
    assert len(ring[1]) == len(ring[0])


def test_missing_or_garbled_logs_fail(tmp_path):
    with pytest.raises(crossings_table.TableError):
        crossings_table.table("schematic", [str(tmp_path / "ff_1v62_85c.log")])
    empty = tmp_path / "ff_1v62_85c.log"
    empty.write_text("Traceback (most recent call last):\n")
    with pytest.raises(crossings_table.TableError):
        crossings_table.table("schematic", [str(empty)])
    # a row line of another corner means the log is not the one named
    wrong = tmp_path / "sf_1v80_27c.log"
    wrong.write_text("search sf_1v80_27c: code=3\nrow main_corners, met on the schematic: 400 MHz at fs_1v80_27c\n")
    with pytest.raises(crossings_table.TableError):
        crossings_table.table("schematic", [str(wrong)])
    assert crossings_table.main(["crossings_table.py", "schematic"]) == 2


# known answers

def test_margin_and_worst_of_samples_known_answers():
    low = crossings_table.Limit("cover_low", "sweep", "f_low_mhz", max=360)
    high = crossings_table.Limit("cover_high", "sweep", "f_high_mhz", min=440)
    both = crossings_table.Limit("main_corners", "search", "freq_mhz", min=340, max=460)
    assert low.margin(352.87) == pytest.approx(7.13)
    assert high.margin(437.95) == pytest.approx(-2.05)
    assert both.margin(455.1) == pytest.approx(4.9) and both.margin(345.0) == pytest.approx(5.0)
    assert both.words == "at least 340, at most 460"


def test_span_and_margins_from_given_figures():
    text = crossings_table.table("extracted", GRID_LOGS)
    lines = matrix(text)
    ss, ff = lines["ss_1v62_85c"], lines["ff_1v62_m20c"]
    # f 352.87, 403.21 and 444.42 MHz: span 91.55, margins 360 - 352.87 and 444.42 - 440
    assert [ss[key] for key in HEADER[1:11]] == ["7", "352.87", "403.21", "444.42", "91.55", "1.4107", "0.00041",
                                                 "45.02", "7.13", "4.42"]
    assert [ff[key] for key in ("Span", "360 - f 0.8 V", "f 1.2 V - 440")] == ["176.66", "38.60", "58.06"]
    # after mismatch: the highest f 0.8 V of the samples is 356.41, the lowest f 1.2 V 437.95 (sample 7)
    assert ss["360 - f 0.8 V, mismatch"] == "3.59"
    assert ss["f 1.2 V - 440, mismatch"] == "-2.05"
    assert ss["Samples"] == "10 (codes 6 to 7)"
    assert ss["Flags"] == "missed cover_high_mismatch (locked at typical): 437.95 MHz in sample 7 (at least 440)"
    assert ss["Corner"] == "**ss_1v62_85c**"
    # where no samples ran, the table says so
    assert ff["360 - f 0.8 V, mismatch"] == ff["f 1.2 V - 440, mismatch"] == ff["Samples"] == "not sampled"
    # search_cycles is missed; main_typical, locked at typical alone, flags nothing at a crossing
    assert ff["Flags"] == "missed search_cycles: 66 cycles (at most 64)"
    header = text.split("\n\n")[1]
    assert 'make crossings CROSSINGS_NETLIST=extracted CROSSINGS_SAMPLED="ss_1v62_85c"' in header
    assert "commit ``4f1c2d9e8b7a60554433221100ffeeddccbbaa99``" in header
    # 45 + 100 min at ss_1v62_85c, 60 min at ff_1v62_m20c
    assert "3 h 25 min summed over the corners, the longest ss_1v62_85c with 2 h 25 min (its samples included)" in header


def test_block_tables_keep_every_headroom_figure():
    found = tables(crossings_table.table("extracted", GRID_LOGS))
    ring = found["ring bench at each crossing (schematic)"]
    names = ring[0][1:]
    assert names[:4] == ["f110_mhz", "supply110_ua", "duty_pct", "wake_ns"]
    assert [name for name in names[4:]] == ["hr_mirror_mv", "hr_cascode_mv", "hr_pstarver_mv", "hr_pcascode_mv",
                                            "hr_nstarver_mv", "hr_ntail_mv", "i_tail_ua"]
    ss = dict(zip(ring[0], ring[1]))
    # signoff's line shows 30 figures and leaves i_tail_ua off; its figure line gives it
    assert (ss["hr_ntail_mv"], ss["i_tail_ua"]) == ("61.9", "134.8")
    assert dict(zip(ring[0], ring[2]))["hr_nstarver_mv"] == "212.7"
    vi_dac = found["vi_dac bench at each crossing (schematic)"]
    assert vi_dac[0][1:] == crossings_table.BLOCK_FIGURES["vi_dac"]


def test_worst_of_samples_in_both_orders(tmp_path):
    def ordered(reverse):
        def edit(lines):
            values = sorted((line for line in lines if line.startswith("crossings value cover_")),
                            key=lambda line: float(line.split(",")[2]), reverse=reverse)
            others = [line for line in lines if not line.startswith("crossings value cover_")]
            return others[:-1] + values + others[-1:]
        folder = tmp_path / ("down" if reverse else "up")
        folder.mkdir(exist_ok=True)
        return crossings_table.read_log(variant(folder, SAMPLED, edit))

    limits = crossings_table.locked_limits()
    for figure, expected in ((crossings_table.F_LOW, (pytest.approx(3.59), 4, 356.41, 10)),
                             (crossings_table.F_HIGH, (pytest.approx(-2.05), 7, 437.95, 10))):
        limit = crossings_table.limit_of(limits, figure, True)
        rising, falling = ordered(False), ordered(True)
        up = [value for _, where, value in rising.values if "sample" in where]
        down = [value for _, where, value in falling.values if "sample" in where]
        assert up == sorted(up) and down == sorted(down, reverse=True) and len(up) == 20
        assert crossings_table.mismatch(rising, limit) == crossings_table.mismatch(falling, limit) == expected


# failures that the table records

def test_failed_mismatch_runs_are_recorded(tmp_path):
    def edit(lines):
        lines = [line for line in lines if not line.startswith("crossings value cover_")]
        lines = [re.sub(r"mismatch: .*", "mismatch: 3 of 10 runs failed: ngspice: Error: timestep too small; "
                                         "see build/x/run.log", line) for line in lines]
        return [re.sub(r"(row cover_\w+_mismatch), \w+ on the schematic: .*",
                       r"\1, not measured: 3 of 10 runs gave no value: at ss_1v62_85c sample 2, ngspice", line)
                for line in lines]

    line = matrix(crossings_table.table("extracted", grid_with(tmp_path, SAMPLED, edit)))["ss_1v62_85c"]
    assert line["360 - f 0.8 V, mismatch"] == line["f 1.2 V - 440, mismatch"] == line["Samples"] == "failed"
    assert line["Flags"] == "sweep mismatch failed: 3 of 10 runs failed: ngspice: Error: timestep too small; see build/x/run.log"
    # the plain sweep of the corner's own log still stands
    assert line["360 - f 0.8 V"] == "7.13"


def test_a_figure_without_a_number_is_recorded(tmp_path):
    source = os.path.join(GRID, "ff_1v62_m20c.log")
    logs = grid_with(tmp_path, source, lambda lines: [line.replace("gain_ratio=1.47", "gain_ratio=none") for line in lines])
    line = matrix(crossings_table.table("extracted", logs))["ff_1v62_m20c"]
    assert line["Gain ratio"] == "none"
    assert "sweep.gain_ratio printed no number" in line["Flags"]


# failures that stop the table

def garbled(tmp_path, source, edit, name=None):
    with pytest.raises(crossings_table.TableError) as error:
        crossings_table.table("extracted", grid_with(tmp_path, source, edit, name))
    assert crossings_table.main(["crossings_table.py", "extracted", *grid_with(tmp_path, source, edit, name)]) == 1
    return str(error.value)


CORNER = os.path.join(GRID, "ss_1v62_85c.log")


@pytest.mark.parametrize("edit, words", [
    (lambda lines: lines[:-1], "unfinished"),
    (lambda lines: [line for line in lines if line != "crossings exit 0"], "exit"),
    (lambda lines: [line for line in lines if not line.startswith("crossings commit")], "commit"),
    (lambda lines: [line for line in lines if not line.startswith("crossings start")], "start"),
    (lambda lines: lines[:1] + ["Makefile:80: recipe for target failed"] + lines[1:], "outside any run"),
    (lambda lines: [line.replace("crossings corner ss_1v62_85c", "crossings corner ss_1v62_m20c") for line in lines],
     "the log of ss_1v62_m20c"),
    (lambda lines: [line.replace(", f_high_mhz=444.42", "") for line in lines], "sweep printed no f_high_mhz"),
    (lambda lines: [line.replace("settle_ns=45.02", "settle_ns=44.9..45.1(sigma 0.1)") for line in lines],
     "not one number"),
    (lambda lines: [line for line in lines if not line.startswith("wake ss_1v62_85c")], "printed no line for wake"),
    (lambda lines: [line.replace("search ss_1v62_85c:", "search ss_1v62_m20c:") for line in lines], "not ss_1v62_85c"),
    (lambda lines: [line for line in lines if not line.startswith("crossings figure ring i_tail_ua")],
     "ring printed no i_tail_ua"),
    (lambda lines: [line.replace("duty_pct=51.245, ", "") for line in lines if "figure ring duty_pct" not in line],
     "ring printed no duty_pct"),
    (lambda lines: [line.replace("crossings run search sweep wake", "crossings run search sweep") for line in lines],
     "not ring vi_dac search sweep wake"),
])
def test_garbled_corner_log_fails(tmp_path, edit, words):
    assert words in garbled(tmp_path, CORNER, edit)


def drop_sample(lines):
    return [line for line in lines if not re.match(r"crossings value cover_high_mismatch,ss_1v62_85c sample 10,", line)]


@pytest.mark.parametrize("edit, words", [
    (drop_sample, "cover_high_mismatch has 9 samples, 10 expected"),
    (lambda lines: [line.replace("sample 10,", "sample 9,") for line in lines], "9 samples, 10 expected"),
    (lambda lines: [line.replace("crossings samples 10", "crossings samples 12") for line in lines], "12 expected"),
    (lambda lines: [line for line in lines if line != "crossings samples 10"], "samples log"),
    (lambda lines: [line.replace("10 values from 437.95", "11 values from 437.95") for line in lines],
     "says 11 values"),
    (lambda lines: [line for line in lines if not line.startswith("row cover_low_mismatch")], "no line for row"),
    (lambda lines: [line.replace(",ss_1v62_85c sample 3,", ",ss_1v62_m20c sample 3,") for line in lines],
     "not at a sample of ss_1v62_85c"),
])
def test_garbled_samples_log_fails(tmp_path, edit, words):
    assert words in garbled(tmp_path, SAMPLED, edit)


def test_samples_need_their_corner_and_one_log_each(tmp_path):
    with pytest.raises(crossings_table.TableError, match="without its corner's log"):
        crossings_table.table("extracted", [GRID_LOGS[1], SAMPLED])
    with pytest.raises(crossings_table.TableError, match="a second log"):
        crossings_table.table("extracted", [*GRID_LOGS, GRID_LOGS[0]])
    # a log of the old format, with no frame, is not a log of this Makefile
    with pytest.raises(crossings_table.TableError):
        crossings_table.table("extracted", [variant(tmp_path, CASE, lambda lines: [
            line for line in lines if not line.startswith("crossings ")])])


def test_main_writes_the_table(capsys):
    assert crossings_table.main(["crossings_table.py", "extracted", *GRID_LOGS]) == 0
    assert capsys.readouterr().out.startswith(".. Generated by benches/crossings_table.py")


# the grid that make crossings runs

def test_grid_of_the_specification_ranges():
    with open(os.path.join(HERE, "..", "benches", "crossings.toml"), "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    with open(os.path.join(HERE, "..", "signoff", "vco.limits.toml"), "rb") as handle:
        signoff = {corner["name"] for corner in tomllib.load(handle)["corner"]}
    # typical process at 1.62 V serves the headroom budget only, outside the grid
    headroom = [corner for corner in corners if corner["process"] == "tt"]
    assert sorted((corner["name"], corner["vdd"], corner["temp"]) for corner in headroom) == \
        [("tt_1v62_85c", 1.62, 85), ("tt_1v62_m20c", 1.62, -20)]
    corners = [corner for corner in corners if corner["process"] != "tt"]
    names = [corner["name"] for corner in corners]
    assert len(names) == len(set(names)) == 22 and not signoff & set(names)
    seen = set()
    for corner in corners:
        passives = (corner.get("res"), corner.get("cap"))
        assert passives in ((None, None), ("high", "high"), ("low", "low"))
        assert corner["vdd"] in (1.62, 1.98) and corner["temp"] in (-20, 85)
        tag = {("ss", "low"): "rclow_", ("ff", "high"): "rchigh_"}.get((corner["process"], passives[0]), "")
        assert (passives[0] is None) == (corner["process"] in ("sf", "fs"))
        name = f"{corner['process']}_{tag}{corner['vdd']:.2f}".replace(".", "v") + ("_m20c" if corner["temp"] < 0 else "_85c")
        assert corner["name"] == name
        seen.add((corner["process"], passives[0], corner["vdd"], corner["temp"]))
    grid = {(process, passives, vdd, temp) for process, passives in (("ss", "high"), ("ss", "low"), ("ff", "low"),
                                                                     ("ff", "high"), ("sf", None), ("fs", None))
            for vdd in (1.62, 1.98) for temp in (-20, 85)}
    assert seen == grid - {("ss", "high", 1.62, -20), ("ff", "low", 1.98, 85)}
    makefile = open(os.path.join(HERE, "..", "Makefile")).read()
    listed = re.search(r"^CROSSINGS := ((?:.*\\\n)*.*)$", makefile, re.M).group(1)
    assert listed.replace("\\\n", " ").split() == names
    extra = re.search(r"^CROSSINGS_HEADROOM := (.*)$", makefile, re.M).group(1).split()
    assert extra == ["ss_1v62_m20c", "tt_1v62_m20c", "tt_1v62_85c"]
