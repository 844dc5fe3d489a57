#!/usr/bin/env python3
"""Figures of doc/datasheet.md, drawn from the run folders of a sign-off run."""

import argparse
import csv
import os
import re
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import vcomeas  # noqa: E402
import vco_fit  # noqa: E402

CORNERS = ["tt_1v80_27c", "ss_1v62_m20c", "ff_1v98_85c"]
VDD = {"tt_1v80_27c": 1.80, "ss_1v62_m20c": 1.62, "ff_1v98_85c": 1.98}
COLOURS = {"tt_1v80_27c": "tab:blue", "ss_1v62_m20c": "tab:green", "ff_1v98_85c": "tab:red"}
EXTRACTED = "extracted core: vco_vi, vco_dac, vco_ring extracted (C only), vco_mirror, vco_buf schematic"
SIZE = (8.0, 5.0)
DPI = 100


class PlotError(Exception):
    pass


# inputs

def need(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    return path


def bench_folder(run, bench, corner):
    return os.path.join(run, "spec", bench, corner)


def table(run, bench, corner, name=None):
    return vcomeas.read_table(need(os.path.join(bench_folder(run, bench, corner), name or f"{bench}.dat")))


def printed(path, names):
    figures = vcomeas.read_printed(need(path))
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{path} printed no {', '.join(missing)}")
    return figures


def footer(figure, run_name, kind):
    text = textwrap.fill(f"Run: {run_name}. {kind[0].upper()}{kind[1:]}.", 150)
    figure.text(0.01, 0.01, text, fontsize=7, color="0.3", ha="left", va="bottom")


def save(figure, out, name):
    path = os.path.join(out, f"datasheet_{name}.png")
    figure.savefig(path, dpi=DPI, metadata={"Software": "doc/datasheet_plots.py"})
    plt.close(figure)
    print(f"wrote {os.path.relpath(path, ROOT)}")


# figures

def tuning(run, run_name, out):
    figure, axes = plt.subplots(1, 3, figsize=SIZE, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        folder = bench_folder(run, "model", corner)
        params = vco_fit.parse_params(open(need(os.path.join(folder, "model.params"))).read())
        points = vcomeas.read_model_points(open(need(os.path.join(folder, "command.log"))).read())
        vdd = VDD[corner]
        sweep = [vdd * k / 200 for k in range(201)]
        colours = plt.cm.viridis([k / 7 for k in range(8)])
        for code in range(8):
            axis.plot(sweep, [vco_fit.model_freq(params, v, code) / 1e6 for v in sweep], color=colours[code],
                      linewidth=1.0, label=f"{code}")
            chosen = [(v, f) for c, v, f, _, _ in points if c == code]
            axis.plot([v for v, _ in chosen], [f for _, f in chosen], "o", color=colours[code], markersize=3)
        axis.axvspan(0.8, 1.2, color="0.9", zorder=0)
        axis.axhspan(360, 440, color="orange", alpha=0.12, zorder=0)
        axis.set_title(f"{corner}, searched code {params['search_code']}", fontsize=9)
        axis.set_xlabel("vctrl, V")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency, MHz")
    axes[-1].legend(title="code", fontsize=7, title_fontsize=7, loc="upper left")
    figure.suptitle("Tuning curves: model lines, transistor points (markers)", fontsize=10)
    footer(figure, run_name, f"Lines: model (model.params of the model bench). Markers: {EXTRACTED}")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, out, "tuning")


def gain(run, run_name, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        vctrl, freq, figures = vcomeas.sweep_points(table(run, "sweep", corner))
        pairs = vcomeas.local_gains(vctrl, freq)
        axis.plot([v for v, _ in pairs], [g for _, g in pairs], "o-", color=COLOURS[corner],
                  label=f"{corner}, code {int(figures['code'])}, ratio {figures['gain_ratio']:.2f}")
    axis.set_xlabel("vctrl, V (middle of each 50 mV step)")
    axis.set_ylabel("local gain, MHz/V")
    axis.set_ylim(bottom=0)
    axis.set_title("Local tuning gain in the searched band (sweep bench)", fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    footer(figure, run_name, EXTRACTED)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, out, "gain")


BIAS_CORNER = "ss_1v62_m20c"
BIAS_STYLE = {"vbref": "tab:purple", "vbp": "tab:orange", "vbpc": "tab:brown", "vbn": "tab:cyan"}


def wake(run, run_name, out):
    figure, (left, right, bias) = plt.subplots(1, 3, figsize=(SIZE[0] * 1.35, SIZE[1]))
    for corner in CORNERS:
        data = table(run, "wake", corner)
        trace = vcomeas.wake_trace(data, span=600e-9)
        final, _ = vcomeas.wake_figures(data)
        settled = final["freq_mhz"]
        times = [t * 1e9 for t, _ in trace if t <= 200e-9]
        freq = [f / 1e6 for t, f in trace if t <= 200e-9]
        left.plot(times, freq, ".-", color=COLOURS[corner], markersize=3, linewidth=0.8,
                  label=f"{corner}, code {int(final['code'])}")
        right.semilogy(times, [max(abs(f - settled) / settled * 100, 1e-4) for f in freq], ".-",
                       color=COLOURS[corner], markersize=3, linewidth=0.8,
                       label=f"{corner}, {final['error_pct']:.3f}% at 150 ns")
    for axis in (left, right):
        axis.axvline(150, color="0.4", linestyle="--", linewidth=0.8)
        axis.set_xlabel("start of the period after enable, ns")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7)
    right.axhline(1.0, color="0.4", linestyle=":", linewidth=0.8)
    left.set_ylabel("frequency of each period, MHz")
    right.set_ylabel("error against the settled frequency, %")
    # bias nodes inside the core at the slowest corner, as the wake bench writes them
    data = table(run, "wake", BIAS_CORNER)
    time = vcomeas.column(data, "time")
    enable = vcomeas.last_crossing(time, vcomeas.column(data, "v(pd)"), vcomeas.supply(data) / 2, "fall")
    final, _ = vcomeas.wake_figures(data)
    chosen = [k for k, t in enumerate(time) if enable - 5e-9 <= t <= enable + 60e-9]
    for name, colour in BIAS_STYLE.items():
        value = vcomeas.column(data, vcomeas.BIAS[name])
        bias.plot([(time[k] - enable) * 1e9 for k in chosen], [value[k] for k in chosen], color=colour,
                  linewidth=1.0, label=f"{name}, within 1% after {final[name + '_settle_ns']:.1f} ns")
    bias.set_xlabel("time after enable, ns")
    bias.set_ylabel("node voltage, V")
    bias.set_title(f"bias nodes at {BIAS_CORNER}", fontsize=9)
    bias.grid(alpha=0.3)
    bias.legend(fontsize=7)
    figure.suptitle("Wake from power-down, searched code held (wake bench)", fontsize=10)
    footer(figure, run_name, EXTRACTED)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, out, "wake")


def search(run, run_name, out):
    figure, axes = plt.subplots(3, 1, figsize=SIZE, sharex=True)
    for axis, corner in zip(axes, CORNERS):
        data = table(run, "search", corner)
        figures, _ = vcomeas.search_figures(data)
        time, codes = vcomeas.code_trace(data)
        done = vcomeas.first_crossing(time, vcomeas.column(data, "v(done)"), vcomeas.supply(data) / 2, "rise")
        axis.step([t * 1e9 for t in time], codes, where="post", color=COLOURS[corner], linewidth=1.0)
        axis.axvspan(done * 1e9, time[-1] * 1e9, color="0.85", zorder=0)
        axis.text(done * 1e9 + 5, 6, "done", fontsize=7)
        axis.set_ylim(-0.5, 7.5)
        axis.set_yticks(range(0, 8))
        axis.tick_params(axis="y", labelsize=6)
        axis.set_ylabel("band", fontsize=8)
        axis.set_title(f"{corner}: code {int(figures['code'])}, {int(figures['cycles'])} reference cycles, "
                       f"{figures['freq_mhz']:.1f} MHz", fontsize=8)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time, ns (pd falls at 10 ns)")
    figure.suptitle("Band search at 1.0 V control (search bench, logic co-simulated)", fontsize=10)
    footer(figure, run_name, EXTRACTED)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, out, "search")


def noise(run, run_name, split, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [1, 2]})
    estimates = []
    for corner in CORNERS:
        figures = printed(os.path.join(bench_folder(run, "noise", corner), "command.log"),
                          ["pn_1mhz_dbc", "code", "vn_1mhz_nv"])
        estimates.append(figures["pn_1mhz_dbc"])
    left.bar(range(3), estimates, color=[COLOURS[c] for c in CORNERS])
    left.axhline(-85, color="0.3", linestyle="--", linewidth=0.8, label="limit -85")
    left.set_xticks(range(3))
    left.set_xticklabels([c.split("_")[0] for c in CORNERS])
    left.set_ylim(-95, -80)
    left.set_ylabel("phase noise at 1 MHz, dBc/Hz")
    left.set_title("Estimate from .noise", fontsize=9)
    left.legend(fontsize=7)
    for k, value in enumerate(estimates):
        left.text(k, value - 0.3, f"{value:.1f}", ha="center", va="top", fontsize=8)

    rows = read_split(split)
    total = rows.pop("total")
    ranked = sorted(rows.items(), key=lambda item: -item[1][0])
    shown = ranked[:6]
    other = sum(share for _, (share, _) in ranked[6:])
    labels = [label for label, _ in shown] + ["all others"]
    shares = [share for _, (share, _) in shown] + [other]
    right.barh(range(len(labels))[::-1], shares, color="tab:blue")
    right.set_yticks(range(len(labels))[::-1])
    right.set_yticklabels([wrap(label) for label in labels], fontsize=7)
    right.set_xlabel("share of the noise power at vctrl, %")
    right.set_title(f"tt_1v80_27c split, {total[1]:.0f} nV/sqrt(Hz) at 1 MHz", fontsize=9)
    right.grid(axis="x", alpha=0.3)
    figure.suptitle("Phase-noise estimate from .noise of the control path times the gain", fontsize=10)
    footer(figure, run_name, f"{EXTRACTED}. Split: separate ngspice run of the noise bench's deck (doc/noise_split.py)")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, out, "noise")


def read_split(folder):
    path = need(os.path.join(folder, "noise_split.csv"))
    rows = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                rows[row["device"]] = (float(row["share_pct"]), float(row["vctrl_nv"]))
            except (KeyError, TypeError, ValueError):
                raise PlotError(f"{path}: unreadable row {row}") from None
    if "total" not in rows or len(rows) < 2:
        raise PlotError(f"{path}: no total or no devices")
    return rows


def wrap(label, width=44):
    if len(label) <= width:
        return label
    cut = label.rfind(" ", 0, width)
    return label[:cut] + "\n" + label[cut + 1:]


def pushing(run, run_name, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        figures, _ = vcomeas.pushing_figures(table(run, "pushing", corner))
        named = sorted((float(f"{match[1]}.{match[2]}"), figures[name]) for name in figures
                       if (match := re.fullmatch(r"freq_(\d)v(\d\d)_mhz", name)))
        levels, freq = [v for v, _ in named], [f for _, f in named]
        slope = figures["pushing_mhz_per_v"]
        local = figures["max_local_signed_mhz_per_v"]
        low = figures["max_local_low_v"]
        mean_v, mean_f = sum(levels) / len(levels), sum(freq) / len(freq)
        axis.plot(levels, freq, "o:", color=COLOURS[corner], linewidth=0.6)
        axis.plot(levels, [mean_f + slope * (v - mean_v) for v in levels], "-", color=COLOURS[corner],
                  linewidth=0.8, label=f"{corner}, code {int(figures['code'])}: {slope:+.0f} MHz/V, largest step "
                                       f"{local:+.0f} MHz/V from {low:.2f} V")
    axis.set_xlabel("vdd, V")
    axis.set_ylabel("frequency at 1.0 V control, MHz")
    axis.set_title("Supply pushing with the searched code held (pushing bench): points and least-squares lines",
                   fontsize=10)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    footer(figure, run_name, f"{EXTRACTED}. Search at the corner's supply, then vdd stepped, "
                             "with the divider load on its own supply")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, out, "pushing")


def power(run, run_name, out):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    figures = printed(os.path.join(bench_folder(run, "power", "tt_1v80_27c"), "command.log"),
                      ["analog_mw", "total_mw", "logic_ua", "freq_mhz", "idd_ua"])
    logic_mw = figures["total_mw"] - figures["analog_mw"]
    left.bar([0], [figures["analog_mw"]], color="tab:blue", label=f"analog macro, {figures['idd_ua']:.0f} uA")
    left.bar([0], [logic_mw], bottom=[figures["analog_mw"]], color="tab:orange",
             label=f"logic as kit cells, {figures['logic_ua']:.1f} uA")
    left.axhline(1.2, color="0.3", linestyle="--", linewidth=0.8, label="limit 1.2 mW")
    left.set_xticks([0])
    left.set_xticklabels([f"tt_1v80_27c\n{figures['freq_mhz']:.1f} MHz"])
    left.set_xlim(-1, 1)
    left.set_ylim(0, 1.4)
    left.set_ylabel("power, mW")
    left.set_title(f"Power at 400 MHz: {figures['total_mw']:.3f} mW", fontsize=9)
    left.legend(fontsize=7, loc="upper left")

    currents = []
    for corner in CORNERS:
        found = printed(os.path.join(bench_folder(run, "pdcurrent", corner), "run.log"), ["idd_ua"])
        currents.append(found["idd_ua"])
    right.bar(range(3), currents, color=[COLOURS[c] for c in CORNERS])
    right.set_yscale("log")
    right.axhline(2.0, color="0.3", linestyle="--", linewidth=0.8, label="limit 2 uA")
    right.set_xticks(range(3))
    right.set_xticklabels(CORNERS, fontsize=7)
    right.set_ylim(0.005, 5)
    right.set_ylabel("power-down current, uA")
    right.set_title("Power-down, code 7, ref_clk running", fontsize=9)
    right.legend(fontsize=7)
    for k, value in enumerate(currents):
        right.text(k, value * 1.15, f"{value:.3f}", ha="center", va="bottom", fontsize=8)
    figure.suptitle("Supply power (power bench, tt only) and power-down current (pdcurrent bench)", fontsize=10)
    footer(figure, run_name, f"{EXTRACTED}; logic as kit transistor cells")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    save(figure, out, "power")


def main(argv):
    parser = argparse.ArgumentParser(description="Figures of doc/datasheet.md.")
    parser.add_argument("run", help="folder of a signoff run of signoff/vco.toml, e.g. build/signoff/vco")
    parser.add_argument("run_name", help="short name of that run, printed on every figure")
    parser.add_argument("--split", required=True, help="output folder of doc/noise_split.py")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "figures"))
    args = parser.parse_args(argv[1:])

    if not os.path.isdir(os.path.join(args.run, "spec")):
        raise PlotError(f"{args.run} has no spec folder")
    os.makedirs(args.out, exist_ok=True)
    tuning(args.run, args.run_name, args.out)
    gain(args.run, args.run_name, args.out)
    wake(args.run, args.run_name, args.out)
    search(args.run, args.run_name, args.out)
    noise(args.run, args.run_name, args.split, args.out)
    pushing(args.run, args.run_name, args.out)
    power(args.run, args.run_name, args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (PlotError, vcomeas.MeasureError, vco_fit.FitError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
