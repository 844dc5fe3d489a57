"""Tests of the crossings table writer in benches/crossings_table.py."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import crossings_table  # noqa: E402

CASE = os.path.join(HERE, "cases", "crossings", "ss_1v98_m20c.log")


def test_figures_failures_and_rows():
    found = crossings_table.collect([CASE])
    by_key = {(bench, figure): (value, row) for _, bench, figure, value, row in found}
    assert by_key[("search", "code")][0] == "5"
    assert by_key[("search", "freq_mhz")] == ("412.5", "main_corners missed on the schematic")
    assert by_key[("search", "cycles")][1] == "search_cycles met on the schematic"
    assert by_key[("wake", "settle_ns")][0] == "44.0"
    assert by_key[("sweep", "")][0].startswith("failed: ngspice")
    assert by_key[("ring", "")][0] == "not run"
    assert all(corner == "ss_1v98_m20c" for corner, *_ in found)
    text = crossings_table.table("schematic", [CASE])
    assert "CROSSINGS_NETLIST=schematic" in text.splitlines()[0]
    assert text.count("   * - ss_1v98_m20c") == len(found)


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
