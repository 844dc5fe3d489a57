#!/usr/bin/env python3
"""Phase-noise estimate at the band code that the search selects: one search at 1.0 V, then the
noise deck benches/noise.sp with that code held."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import power  # noqa: E402
import vcomeas  # noqa: E402

ROOT = power.ROOT


def noise_deck(code):
    deck = open(os.path.join(ROOT, "benches", "noise.sp")).read()
    deck, count = re.subn(r"^\.param band_code = \d+$", f".param band_code = {code}", deck, flags=re.M)
    if count != 1:
        raise power.BenchError("benches/noise.sp has no single band_code parameter")
    title, body = deck.split("\n", 1)
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.path.join(ROOT, "cells", "vco_core.spice"), os.path.join(ROOT, "benches", "stimulus.spice")]
    return "\n".join([title] + [f".include {path}" for path in includes] + [body])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise power.BenchError("SIGNOFF_DIR is not set")

    # band search at 1.0 V
    table, _ = power.simulate("noise_search", title="band search", vctrl=1.0, override=0, in0=0, in1=0, in2=0,
                              start="1.3u", stop="1.5u")
    found, _ = vcomeas.search_figures(table)
    code = int(found["code"])

    # noise and gain with that code held
    path = os.path.join(folder, "noise.sp")
    with open(path, "w") as handle:
        handle.write(noise_deck(code))
    run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = os.path.join(folder, "noise.log")
    with open(log, "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise power.BenchError("ngspice failed on noise.sp, see noise.log")
    printed = vcomeas.read_printed(log)
    figures, _ = vcomeas.noise_figures(printed)

    print(f"code = {code}")
    for name in ("vn_1mhz_nv", "vn_vbp_1mhz_nv", "vn_vbn_1mhz_nv", "gain_vbp_v_per_v", "gain_vbn_v_per_v",
                 "gain_mhz_per_v"):
        if name not in printed:
            raise power.BenchError(f"noise.sp printed no {name}")
        print(f"{name} = {printed[name]:.6g}")
    print(f"pn_1mhz_dbc = {figures['pn_1mhz_dbc']:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (power.BenchError, vcomeas.MeasureError, KeyError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
