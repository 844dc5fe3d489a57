#!/usr/bin/env python3
"""Supply power at 400 MHz: one search at 1.0 V, then the control is trimmed with the found band held."""

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vcomeas  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TARGET = 400e6
TOLERANCE = 0.005
GAIN_GUESS = 520e6
TRIMS = 6

DECK = """VCO power at 400 MHz, {title}
.include {header}
.include {netlist}
.include {root}/cells/vco_core.spice
.include {root}/benches/stimulus.spice
{logic}

vdd vdd 0 {{vdd}}
vsrc vsrc 0 {vctrl}
vpd pd_src 0 pwl(0 {{vdd}} 10n {{vdd}} 10.2n 0)
vrst rst_src 0 pwl(0 0 4n 0 4.2n {{vdd}})
vovr ovr_src 0 {override}
vin0 in0_src 0 {in0}
vin1 in1_src 0 {in1}
vin2 in2_src 0 {in2}

.control
save v(vdd) v(clk_out) v(pd) v(done) v(band0) v(band1) v(band2) v(band_err) v(ref_clk) i(vdd)
tran 20p {stop} 0 50p
meas tran idd_mean avg i(vdd) from={start} to={stop}
let idd = -idd_mean
print idd
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(vdd) v(clk_out) v(pd) v(done) v(band0) v(band1) v(band2) v(band_err) v(ref_clk)
.endc
.end
"""


class BenchError(Exception):
    pass


def simulate(name, **fields):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    logic = open(os.path.join(ROOT, "benches", "logic_cosim.spice")).read().replace("$ROOT", ROOT)
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=ROOT, logic=logic, name=name, **fields)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"ngspice failed on {name}, see {name}.log")
    current = None
    for line in run.stdout.splitlines():
        if line.strip().startswith("idd ="):
            current = float(line.split("=")[1])
    if current is None:
        raise BenchError(f"no supply current in {name}.log")
    return vcomeas.read_table(os.path.join(folder, f"{name}.dat")), current


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])

    # band search at 1.0 V
    table, _ = simulate("power_search", title="band search", vctrl=1.0, override=0, in0=0, in1=0, in2=0,
                        start="1.3u", stop="1.5u")
    found, _ = vcomeas.search_figures(table)
    code = int(found["code"])
    bits = [vdd * ((code >> bit) & 1) for bit in range(3)]

    # control trim with the band held, by secant steps
    points = []
    vctrl = 1.0
    for trim in range(TRIMS):
        table, current = simulate(f"power_trim{trim}", title=f"trim {trim}", vctrl=f"{vctrl:.6f}",
                                  override=vdd, in0=bits[0], in1=bits[1], in2=bits[2],
                                  start="250n", stop="400n")
        time = vcomeas.column(table, "time")
        freq = vcomeas.frequency(time, vcomeas.column(table, "v(clk_out)"), vdd / 2, 250e-9, 400e-9)
        points.append((vctrl, freq, current))
        print(f"* trim {trim}: vctrl {vctrl:.4f} V  f {freq / 1e6:.2f} MHz  idd {current * 1e6:.1f} uA")
        if abs(freq - TARGET) <= TOLERANCE * TARGET:
            break
        if len(points) == 1:
            vctrl += (TARGET - freq) / GAIN_GUESS
        else:
            (v0, f0, _), (v1, f1, _) = points[-2], points[-1]
            if f1 == f0:
                raise BenchError("the trim made no change in frequency")
            vctrl = v1 + (TARGET - f1) * (v1 - v0) / (f1 - f0)
        if not 0.0 <= vctrl <= vdd:
            raise BenchError(f"trim left the control range at {vctrl:.3f} V")
    else:
        raise BenchError(f"no trim within {100 * TOLERANCE}% of 400 MHz in {TRIMS} runs")

    vctrl, freq, current = points[-1]
    print(f"code = {code}")
    print(f"vctrl_v = {vctrl:.6g}")
    print(f"freq_mhz = {freq / 1e6:.6g}")
    print(f"idd_ua = {current * 1e6:.6g}")
    print(f"total_mw = {current * vdd * 1e3:.6g}")
    print(f"trims = {len(points)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, vcomeas.MeasureError, KeyError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
