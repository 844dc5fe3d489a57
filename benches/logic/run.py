#!/usr/bin/env python3
"""Logic bench: the band search around the VCO model for every committed parameter set, and the reset test."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SOURCES = ["model/vco_model.sv", "rtl/vco_band_search.sv", "benches/logic/tb_logic_model.sv"]
TOP = "tb_logic_model"

# Set file names in the parameter folder, and what the bench expects of each
SETS = [
    ("tt_1v80_27c", "corner"),
    ("ss_1v62_m20c", "corner"),
    ("ff_1v98_85c", "corner"),
    ("logic_too_slow", "too_slow"),
    ("logic_too_fast", "too_fast"),
]
RESET_COMMAND = ["make", "-s", "logic-reset"]
RUN_TIMEOUT_S = 300


class BenchError(Exception):
    pass


# Log parsing

def parse_log(text):
    """Failure count of one testbench log. The log must hold one 'failures = N' line,
    one 'C checks, N failed' line that agrees with it, and N FAIL lines."""
    counts = []
    summaries = []
    fail_lines = 0
    for line in text.splitlines():
        if line.startswith("failures"):
            match = re.fullmatch(r"failures = (\d+)", line.strip())
            if not match:
                raise BenchError(f"unreadable failure count: {line.strip()}")
            counts.append(int(match.group(1)))
        elif re.fullmatch(r"\d+ checks, \d+ failed", line.strip()):
            summaries.append(int(line.split()[2]))
        elif line.startswith("FAIL "):
            fail_lines += 1
        elif line.startswith("FATAL"):
            raise BenchError(f"the testbench stopped: {line.strip()}")
    if len(counts) != 1 or len(summaries) != 1:
        raise BenchError("the log has no single failure count and check summary")
    if not counts[0] == summaries[0] == fail_lines:
        raise BenchError(f"{fail_lines} FAIL lines against a count of {counts[0]} and a summary of {summaries[0]}")
    return counts[0]


def parse_reset(text):
    found = re.findall(r"^reset_unknowns = (\d+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError("the reset test printed no single reset_unknowns line")
    return int(found[0])


def total(counts):
    return sum(counts)


def echo_lines(name, text):
    """FAIL lines, notes and the check summary of one log, each marked as a comment."""
    for line in text.splitlines():
        if line.startswith("* ") or line.startswith("FAIL ") or re.fullmatch(r"\d+ checks, \d+ failed", line):
            yield f"* {name}: {line.removeprefix('* ')}"


# Runs

def compile_bench(folder):
    image = os.path.join(folder, f"{TOP}.vvp")
    sources = [os.path.join(ROOT, path) for path in SOURCES]
    build = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", image] + sources, capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed: {build.stderr.strip()}")
    return image


def simulate(image, params, kind, log_path):
    """One set; returns the exit code and the log text."""
    try:
        run = subprocess.run(["vvp", "-n", image, f"+vco_model_params={params}", f"+set_kind={kind}"],
                             cwd=ROOT, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{os.path.basename(params)} ran past {RUN_TIMEOUT_S} s") from None
    text = run.stdout + run.stderr
    with open(log_path, "w") as handle:
        handle.write(text)
    return run.returncode, text


def reset_test():
    try:
        run = subprocess.run(RESET_COMMAND, cwd=ROOT, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the reset test ran past {RUN_TIMEOUT_S} s") from None
    return run.returncode, run.stdout + run.stderr


def judge(name, returncode, text):
    if returncode != 0:
        raise BenchError(f"{name} exited with {returncode}")
    return parse_log(text)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sets", default=os.path.join(ROOT, "model", "params"), help="parameter set folder")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at once")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench")
    paths = [(name, os.path.join(args.sets, f"{name}.params"), kind) for name, kind in SETS]
    try:
        missing = [path for _, path, _ in paths if not os.path.isfile(path)]
        if missing:
            raise BenchError(f"missing parameter sets: {', '.join(missing)}")
        os.makedirs(folder, exist_ok=True)
        image = compile_bench(folder)

        with ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
            reset_run = pool.submit(reset_test)
            runs = [(name, pool.submit(simulate, image, path, kind, os.path.join(folder, f"{name}.log")))
                    for name, path, kind in paths]
            results = [(name, run.result()) for name, run in runs]
            reset_code, reset_text = reset_run.result()

        counts = []
        for name, (returncode, text) in results:
            for line in echo_lines(name, text):
                print(line)
            counts.append(judge(name, returncode, text))
        if reset_code != 0:
            raise BenchError(f"the reset test exited with {reset_code}: {reset_text.strip()}")
        unknowns = parse_reset(reset_text)
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {total(counts)}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
