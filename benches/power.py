#!/usr/bin/env python3
"""Supply power at 400 MHz: one search at 1.0 V, the control trimmed with the found band held, and the
band-search logic as kit cells clocked at the trimmed frequency."""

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


# The logic draws no current in the co-simulation, so it gets a run of its own as kit cells. Its VCO
# clock comes through a kit buffer on vdd, whose current counts the charge of the clock pins (and the
# buffer's own, a little more than vco_buf spends on them). The band drivers are on the other supply,
# because the analog runs already count them. The VCO clock starts only just before the averaging
# window: after done the divider is stopped whatever the search counted, and a 400 MHz clock through
# the whole search would make the run take many minutes.
LOGIC_DECK = """VCO power of the band-search logic as kit cells
.include {header}
.include {netlist}
.include {root}/build/logic/vco_band_search_cells.spice

vdd vdd 0 {{vdd}}
vload vddload 0 {{vdd}}
vclock clock_src 0 pulse(0 {{vdd}} {clock_ns}n 50p 50p {half_ns}n {period_ns}n)
rclock clock_src clock_in 50
xclock clock_in 0 0 vdd vdd clk_vco sky130_fd_sc_hd__buf_2
vref ref_src 0 pulse(0 {{vdd}} 5n 200p 200p 9.8n 20n)
rref ref_src ref_clk 50
vpd pd_src 0 pwl(0 {{vdd}} 10n {{vdd}} 10.2n 0)
rpd pd_src pd 100
vrst rst_src 0 pwl(0 0 4n 0 4.2n {{vdd}})
rrst rst_src rst_n 100
rovr 0 band_ovr 100
rin0 0 band_in0 100
rin1 0 band_in1 100
rin2 0 band_in2 100

xlogic vdd 0 ref_clk rst_n pd clk_vco band_ovr band_in0 band_in1 band_in2
+ band0 band1 band2 done band_err vco_band_search_cells
xdrive0 band0 0 0 vddload vddload drive0 sky130_fd_sc_hd__buf_2
xdrive1 band1 0 0 vddload vddload drive1 sky130_fd_sc_hd__buf_2
xdrive2 band2 0 0 vddload vddload drive2 sky130_fd_sc_hd__buf_2

* KLU, because 172 cells make the matrix large
.option klu

.control
set num_threads=1
save v(done) i(vdd)
tran 100p {stop_ns}n 0 2n
meas tran done_at when v(done)={half_vdd} rise=1
meas tran idd_mean avg i(vdd) from={start_ns}n to={stop_ns}n
let idd = -idd_mean
print done_at idd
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


LOGIC_WINDOW_NS = (1260, 1300, 1400)


def start_logic(freq):
    """Starts the logic run with the VCO clock at freq; it runs beside the analog runs."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    period_ns = 1e9 / freq
    clock_ns, start_ns, stop_ns = LOGIC_WINDOW_NS
    deck = LOGIC_DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                             root=ROOT, clock_ns=clock_ns, start_ns=start_ns, stop_ns=stop_ns,
                             half_vdd=float(os.environ["SIGNOFF_VDD"]) / 2,
                             half_ns=f"{period_ns / 2 - 0.05:.4f}", period_ns=f"{period_ns:.4f}")
    path = os.path.join(folder, "power_logic.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = open(os.path.join(folder, "power_logic.log"), "w")
    return subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT, text=True), log


def finish_logic(run, log):
    """Mean logic supply current after done, and the time done rose."""
    returncode = run.wait()
    log.close()
    if returncode != 0:
        raise BenchError("ngspice failed on power_logic, see power_logic.log")
    printed = {}
    for line in open(log.name).read().splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("done_at", "idd"):
            printed[parts[0].strip()] = float(parts[1])
    if set(printed) != {"done_at", "idd"}:
        raise BenchError("no done time or supply current in power_logic.log")
    if printed["done_at"] >= LOGIC_WINDOW_NS[1] * 1e-9:
        raise BenchError(f"done rose at {printed['done_at'] * 1e9:.0f} ns, inside the averaging window")
    return printed["idd"], printed["done_at"]


def trimmed(vdd):
    """Band code of a search at 1.0 V, and the trim points (vctrl, f, idd) with that band held."""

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
    return code, points


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])

    # The logic run takes its clock at the target, which the trim reaches within 0.5%, so it runs
    # beside the analog runs and the bench stays inside its time.
    logic_run, logic_log = start_logic(TARGET)
    try:
        code, points = trimmed(vdd)
    except BaseException:
        logic_run.kill()
        logic_run.wait()
        logic_log.close()
        raise

    vctrl, freq, current = points[-1]
    logic, done_at = finish_logic(logic_run, logic_log)
    print(f"* logic done at {done_at * 1e9:.1f} ns")
    print(f"code = {code}")
    print(f"vctrl_v = {vctrl:.6g}")
    print(f"freq_mhz = {freq / 1e6:.6g}")
    print(f"idd_ua = {current * 1e6:.6g}")
    print(f"logic_ua = {logic * 1e6:.6g}")
    print(f"analog_mw = {current * vdd * 1e3:.6g}")
    print(f"total_mw = {(current + logic) * vdd * 1e3:.6g}")
    print(f"trims = {len(points)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, vcomeas.MeasureError, KeyError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
