#!/usr/bin/env python3
"""Reads a testbench log and fails on any failed check that is not a listed miss."""

import re
import sys


def main(log_path, misses_path):
    try:
        lines = open(log_path).read().splitlines()
        listed = {line.strip() for line in open(misses_path)
                  if line.strip() and not line.startswith("#")}
    except OSError as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1
    summary = [line for line in lines if re.fullmatch(r"\d+ passed, \d+ failed", line)]
    if len(summary) != 1:
        print("summary: the testbench printed no summary line", file=sys.stderr)
        return 1
    failed = [re.sub(r" at \d+ ps$", "", line[5:]) for line in lines if line.startswith("FAIL ")]
    if len(failed) != int(summary[0].split()[2]):
        print("summary: FAIL lines and the summary disagree", file=sys.stderr)
        return 1
    misses = [name for name in failed if name in listed]
    unlisted = [name for name in failed if name not in listed]
    for name in misses:
        print(f"listed miss: {name}")
    for name in sorted(listed - set(failed)):
        print(f"listed miss now passes: {name}")
    for name in unlisted:
        print(f"failed: {name}")
    print(f"{summary[0]} ({len(misses)} listed misses)")
    return 1 if unlisted else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: summary.py LOG MISSES", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
