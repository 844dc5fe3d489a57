"""Tests of the logic testbench summary, which keeps listed misses from failing CI."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "logic"))

import summary  # noqa: E402


def write(path, text):
    path.write_text(text)
    return str(path)


def test_clean_log_passes(tmp_path):
    log = write(tmp_path / "log", "3 passed, 0 failed\n")
    assert summary.main(log, write(tmp_path / "misses", "# none\n")) == 0


def test_unlisted_failure_fails(tmp_path):
    log = write(tmp_path / "log", "FAIL slow plan: code at 100 ps\n2 passed, 1 failed\n")
    assert summary.main(log, write(tmp_path / "misses", "# none\n")) == 1


def test_listed_miss_passes(tmp_path):
    log = write(tmp_path / "log", "FAIL slow plan: code at 100 ps\n2 passed, 1 failed\n")
    assert summary.main(log, write(tmp_path / "misses", "slow plan: code\n")) == 0


def test_missing_or_garbled_log_fails(tmp_path):
    misses = write(tmp_path / "misses", "")
    assert summary.main(str(tmp_path / "none"), misses) == 1
    assert summary.main(write(tmp_path / "log", "FAIL a at 1 ps\n"), misses) == 1
    assert summary.main(write(tmp_path / "log2", "FAIL a at 1 ps\n3 passed, 0 failed\n"), misses) == 1
