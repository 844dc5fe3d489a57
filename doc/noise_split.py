#!/usr/bin/env python3
"""Per-device split of the phase-noise estimate's control-path noise, from the noise bench's deck."""

import csv
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import vcomeas  # noqa: E402

NOISE_LINE = re.compile(r"^noise v\(branches\) vsrc .*$", re.M)

# Plain ngspice reads no start-up file of signoff's, so the run gets its own. HSPICE compatibility
# must be on, or the nf>1 devices carry about 14% more current than in the sign-off runs.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


class SplitError(Exception):
    pass


def split_deck(deck):
    """The noise bench's deck with its summed-branch .noise turned into a per-device summary."""
    if "\n.control\n" not in deck:
        raise SplitError("the noise deck has no control section")
    matches = NOISE_LINE.findall(deck)
    if len(matches) != 1:
        raise SplitError(f"{len(matches)} noise lines on v(branches), one expected")
    head = deck[:deck.index(matches[0])]
    return head + ("noise v(branches) vsrc dec 1 1Meg 1Meg 1\n"
                   "setplot noise1\n"
                   "print all > noise_split.txt\n"
                   "print inoise_spectrum onoise_spectrum\n"
                   ".endc\n.end\n")


# device labels from the netlists

def read_subcircuits(paths):
    """Instance lines of every subcircuit in the files, by lower-case subcircuit name; top-level
    instances go under the empty name."""
    found = {"": {}}
    for path in paths:
        current = ""
        for line in open(path):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                found.setdefault(current, {})
            elif keyword == ".ends":
                current = ""
            elif keyword[0] in "xr":
                nets = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                found[current][keyword] = (nets, params)
    return found


def describe(path, subcircuits):
    """Block and short description of the device at an instance path such as xcore.xmirror.xdn."""
    parts = path.lower().split(".")
    block, scope = "bench", ""
    for depth, part in enumerate(parts):
        entry = subcircuits.get(scope, {}).get(part)
        if entry is None:
            return block, path, path
        nets, params = entry
        model = nets[-1]
        if model in subcircuits and depth < len(parts) - 1:
            block, scope = model, model
            continue
        short = model.replace("sky130_fd_pr__", "")
        if part[0] == "r" and len(nets) == 3:
            return block, f"{block}: {part} ({model} ohm)", part
        if "res" in short:
            return block, f"{block}: {short} L={params.get('l', '?')}", part
        if len(nets) >= 5:
            role = "diode" if nets[0] == nets[1] else "gate"
            text = f"{block}: {short} W={params.get('w', '?')} L={params.get('l', '?')}, {role} {nets[1]}"
            return block, text, part
        return block, f"{block}: {short}", part
    return block, path, path


def group(contributions, subcircuits):
    """Noise power by label, with the devices counted in each."""
    groups = {}
    for path, power in contributions.items():
        _, label, name = describe(path, subcircuits)
        entry = groups.setdefault(label, [0.0, [], []])
        entry[0] += power
        entry[1].append(name)
        entry[2].append(power)
    rows = []
    for label, (power, names, powers) in groups.items():
        active = sum(1 for value in powers if value > 0.01 * max(powers)) if max(powers) > 0 else 0
        name = names[powers.index(max(powers))]
        if active == 1 and not re.fullmatch(r"x\d+", name) and name not in label:
            label = f"{label} ({name})"
        elif active > 1:
            label = f"{label} ({active} devices)"
        rows.append((label, power))
    return sorted(rows, key=lambda row: -row[1])


def main(argv):
    if len(argv) != 4:
        print("usage: noise_split.py RUN_FOLDER CORNER OUT_FOLDER (for example build/signoff/vco tt_1v80_27c "
              "build/datasheet/noise_split)", file=sys.stderr)
        return 2
    run, corner, out = argv[1:]
    bench = os.path.join(run, "spec", "noise", corner)
    source = os.path.join(bench, "noise.sp")
    if not os.path.isfile(source):
        raise SplitError(f"{source}: no such deck")
    deck = open(source).read()
    includes = re.findall(r"^\.include (\S+)$", deck, re.M)
    if len(includes) < 3:
        raise SplitError(f"{source}: its includes are missing")
    for path in includes:
        if not os.path.isfile(path):
            raise SplitError(f"{source} includes {path}, which is missing")

    # summary run
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(out, "noise_split.sp"), "w") as handle:
        handle.write(split_deck(deck))
    summary = os.path.join(out, "noise_split.txt")
    if os.path.exists(summary):
        os.remove(summary)
    environment = dict(os.environ, SPICE_USERINIT_DIR=os.path.abspath(out))
    run_log = subprocess.run(["ngspice", "-b", "noise_split.sp"], cwd=out, env=environment,
                             capture_output=True, text=True)
    with open(os.path.join(out, "noise_split.log"), "w") as handle:
        handle.write(run_log.stdout + run_log.stderr)
    if run_log.returncode != 0 or not os.path.isfile(summary):
        raise SplitError(f"ngspice failed on {out}/noise_split.sp, see noise_split.log")
    if "Compatibility modes selected: hs a" not in run_log.stdout + run_log.stderr:
        raise SplitError("ngspice did not run in HSPICE compatibility, see noise_split.log")

    # split
    text = open(summary).read()
    total, contributions = vcomeas.noise_contributions(text)
    printed = vcomeas.read_printed_text(text)
    if "inoise_spectrum" not in printed:
        raise SplitError("the summary has no inoise_spectrum")
    input_nv = printed["inoise_spectrum"] * 1e9
    subcircuits = read_subcircuits(includes[1:] + [source])
    rows = group(contributions, subcircuits)
    power = sum(value for _, value in rows)
    with open(os.path.join(out, "noise_split.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "share_pct", "vctrl_nv"])
        for label, value in rows:
            writer.writerow([label, f"{100.0 * value / power:.3f}",
                             f"{input_nv * math.sqrt(value / power):.3f}"])
        writer.writerow(["total", "100.000", f"{input_nv:.3f}"])
    print(f"noise split at {corner}: {input_nv:.1f} nV/sqrt(Hz) at vctrl, output {total:.4g} V/sqrt(Hz)")
    for label, value in rows[:8]:
        print(f"  {100.0 * value / power:5.1f}%  {label}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (SplitError, vcomeas.MeasureError, OSError) as error:
        print(f"noise_split: {error}", file=sys.stderr)
        sys.exit(1)
