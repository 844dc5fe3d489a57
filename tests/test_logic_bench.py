"""Tests of the logic bench runner's log parsing and totals, and of the derived parameter sets."""

import importlib.util
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "logic")
PARAMS = os.path.join(ROOT, "model", "params")
sys.path.insert(0, os.path.join(ROOT, "model"))
import make_logic_sets  # noqa: E402
import vco_fit  # noqa: E402

spec = importlib.util.spec_from_file_location("logic_bench_run", os.path.join(ROOT, "benches", "logic", "run.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def case(name):
    return open(os.path.join(CASES, name)).read()


# One log

def test_known_logs_give_their_counts():
    assert bench.parse_log(case("clean.log")) == 0
    assert bench.parse_log(case("one_failure.log")) == 1
    assert bench.parse_log(case("two_failures.log")) == 2


@pytest.mark.parametrize("name", ["no_summary.log", "garbled_count.log", "disagreeing.log", "fatal.log"])
def test_missing_or_garbled_summary_fails(name):
    with pytest.raises(bench.BenchError):
        bench.parse_log(case(name))


def test_empty_log_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_log("")


def test_failed_run_fails_even_with_a_summary():
    with pytest.raises(bench.BenchError):
        bench.judge("tt_1v80_27c", 1, case("one_failure.log"))


def test_reset_line():
    assert bench.parse_reset("reset_unknowns = 3\n") == 3
    for text in ("", "reset_unknowns = x\n", "reset_unknowns = 0\nreset_unknowns = 0\n"):
        with pytest.raises(bench.BenchError):
            bench.parse_reset(text)


# Whole runs, with the simulations replaced by known logs

def fake_bench(monkeypatch, tmp_path, logs, reset=(0, "reset_unknowns = 0\n")):
    """Points the runner at empty set files and canned logs, and returns the set folder."""
    sets = tmp_path / "sets"
    sets.mkdir()
    for name, _ in bench.SETS:
        (sets / f"{name}.params").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "compile_bench", lambda folder: "image")
    monkeypatch.setattr(bench, "simulate", lambda image, params, kind, log: logs[os.path.basename(params)])
    monkeypatch.setattr(bench, "reset_test", lambda: reset)
    return str(sets)


def logs_for(first, second):
    logs = {f"{name}.params": (0, case("clean.log")) for name, _ in bench.SETS}
    logs["ss_1v62_m20c.params"] = (0, case(first))
    logs["ff_1v98_85c.params"] = (0, case(second))
    return logs


@pytest.mark.parametrize("first, second", [("one_failure.log", "two_failures.log"),
                                           ("two_failures.log", "one_failure.log")])
def test_unequal_counts_in_either_order_give_the_total(monkeypatch, tmp_path, capsys, first, second):
    sets = fake_bench(monkeypatch, tmp_path, logs_for(first, second))
    assert bench.main(["--sets", sets]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["failures = 3", "reset_unknowns = 0"]
    assert not any("=" in line for line in lines[:-2])
    assert bench.total([1, 2]) == bench.total([2, 1]) == 3


def test_missing_set_fails(monkeypatch, tmp_path):
    sets = fake_bench(monkeypatch, tmp_path, logs_for("one_failure.log", "two_failures.log"))
    os.remove(os.path.join(sets, "logic_too_fast.params"))
    assert bench.main(["--sets", sets]) == 1


def test_stopped_simulation_fails(monkeypatch, tmp_path):
    logs = logs_for("one_failure.log", "two_failures.log")
    logs["logic_too_fast.params"] = (1, case("fatal.log"))
    sets = fake_bench(monkeypatch, tmp_path, logs)
    assert bench.main(["--sets", sets]) == 1


def test_reset_test_without_its_line_fails(monkeypatch, tmp_path):
    sets = fake_bench(monkeypatch, tmp_path, logs_for("one_failure.log", "two_failures.log"),
                      reset=(0, "vvp: nothing printed\n"))
    assert bench.main(["--sets", sets]) == 1


def test_compile_error_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "SOURCES", bench.SOURCES + ["tests/cases/logic/absent.sv"])
    with pytest.raises(bench.BenchError):
        bench.compile_bench(str(tmp_path))


# Derived sets

def known_plans():
    """known.params as typical, 8% slower as ss and 8% faster as ff, with their own search codes."""
    known = vco_fit.parse_params(open(os.path.join(ROOT, "tests", "cases", "model", "known.params")).read())
    plans = {}
    for corner, factor in (("tt_1v80_27c", 1.0), ("ss_1v62_m20c", 0.92), ("ff_1v98_85c", 1.08)):
        plans[corner] = make_logic_sets.scaled(known, factor)
    return plans


def test_derived_sets_known_answer():
    # known.params counts 39.04 at code 7 and 28.00 at code 1 (488 and 350 MHz over 80 ns)
    (slow_name, slow_corner, slow_factor, slow), (fast_name, fast_corner, fast_factor, fast) = \
        make_logic_sets.derive(known_plans())
    assert (slow_name, slow_corner, fast_name, fast_corner) == \
        ("logic_too_slow", "ss_1v62_m20c", "logic_too_fast", "ff_1v98_85c")
    assert slow_factor == pytest.approx(28 / (39.04 * 0.92), abs=1e-4)
    assert fast_factor == pytest.approx(40 / (28.0 * 1.08), abs=1e-4)
    assert make_logic_sets.count(slow, 7) == pytest.approx(28.0, abs=0.01)
    assert make_logic_sets.count(fast, 1) == pytest.approx(40.0, abs=0.01)
    assert (slow["search_code"], fast["search_code"]) == (7, 0)
    assert slow["gain_coef"] == fast["gain_coef"] == known_plans()["tt_1v80_27c"]["gain_coef"]


def test_slowest_and_fastest_in_either_order():
    plans = known_plans()
    forward = make_logic_sets.derive(plans)
    backward = make_logic_sets.derive(dict(reversed(list(plans.items()))))
    assert [(name, corner, factor) for name, corner, factor, _ in forward] == \
        [(name, corner, factor) for name, corner, factor, _ in backward]


def test_search_rule():
    plans = known_plans()
    # typical: code 4 counts 34.24 and is dropped, 2 and 3 (30.24, 32.32) are kept
    assert make_logic_sets.search(plans["tt_1v80_27c"]) == 3
    assert make_logic_sets.search(plans["ff_1v98_85c"]) == 2


def write_plans(folder, plans):
    for corner, params in plans.items():
        (folder / f"{corner}.params").write_text(vco_fit.format_params(params, ["test plan"]))


def test_written_sets_read_back(tmp_path):
    write_plans(tmp_path, known_plans())
    assert make_logic_sets.main(["make_logic_sets.py", str(tmp_path)]) == 0
    for name in ("logic_too_slow", "logic_too_fast"):
        text = (tmp_path / f"{name}.params").read_text()
        assert text.startswith("# Generated by python3 model/make_logic_sets.py ")
        assert "F scaled by" in text.splitlines()[0]
        vco_fit.parse_params(text)


def test_missing_or_garbled_corner_set_fails(tmp_path):
    write_plans(tmp_path, known_plans())
    os.remove(tmp_path / "ff_1v98_85c.params")
    assert make_logic_sets.main(["make_logic_sets.py", str(tmp_path)]) == 1
    shutil.copy(os.path.join(ROOT, "tests", "cases", "model", "garbled_noise.params"), tmp_path / "ff_1v98_85c.params")
    assert make_logic_sets.main(["make_logic_sets.py", str(tmp_path)]) == 1
    assert not (tmp_path / "logic_too_slow.params").exists()


def test_committed_sets_match_their_corner_sets():
    corners = {corner: vco_fit.parse_params(open(os.path.join(PARAMS, f"{corner}.params")).read())
               for corner in make_logic_sets.CORNERS}
    for name, _, _, params in make_logic_sets.derive(corners):
        committed = open(os.path.join(PARAMS, f"{name}.params")).read()
        expected = vco_fit.format_params(params, [])
        assert [line for line in committed.splitlines() if not line.startswith("#")] == expected.splitlines()
