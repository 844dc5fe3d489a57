"""Known-answer tests of the bench measurements in benches/vcomeas.py."""

import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import vcomeas  # noqa: E402

CASES = os.path.join(HERE, "cases")
VDD = 1.8


# synthetic signals

def clock_level(phase, duty, edge=0.05, vdd=VDD):
    """Trapezoid clock as a function of its phase in cycles, rising through vdd/2 at whole cycles."""
    p = phase - math.floor(phase)
    if p < duty:
        distance = min(p, duty - p)
    else:
        distance = -min(p - duty, 1.0 - p)
    return vdd * min(1.0, max(0.0, 0.5 + distance / edge))


def integrate(time, freq):
    phase = [0.0]
    for k in range(1, len(time)):
        phase.append(phase[-1] + 0.5 * (freq[k] + freq[k - 1]) * (time[k] - time[k - 1]))
    return phase


def step(t, at, before, after, vdd=VDD):
    return after if t >= at else before


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return str(path)


def grid(stop, dt):
    return [k * dt for k in range(int(round(stop / dt)) + 1)]


def search_table(code=6, freq=400e6, duty=0.4, done_at=1227e-9, pd_fall=10e-9, stop=1.49e-6, dt=50e-12):
    """One search: pd falls at 10 ns, ref_clk rises at 5 ns + k 20 ns, 61 of them before done."""
    time = grid(stop, dt)
    clock_phase = [(t - 3e-9) * freq for t in time]
    columns = {
        "time": time,
        "v(vdd)": [VDD] * len(time),
        "v(clk_out)": [clock_level(p, duty) if t > 3e-9 else 0.0 for t, p in zip(time, clock_phase)],
        "v(pd)": [step(t, pd_fall, VDD, 0.0) for t in time],
        "v(done)": [step(t, done_at, 0.0, VDD) for t in time],
        "v(band_err)": [0.0] * len(time),
        "v(ref_clk)": [clock_level((t - 5e-9) * 50e6, 0.5, edge=0.01) for t in time],
    }
    for bit in range(3):
        columns[f"v(band{bit})"] = [VDD * ((code >> bit) & 1) if t > done_at - 5e-9 else 0.0 for t in time]
    return columns


# table input

@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "backwards.dat", "no_time.dat",
                                  "not_finite.dat", "empty.dat"])
def test_bad_tables_fail(name):
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.read_table(os.path.join(CASES, name))


def test_missing_table_fails(tmp_path):
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.read_table(str(tmp_path / "none.dat"))


def test_missing_column_fails(tmp_path):
    columns = search_table()
    del columns["v(done)"]
    table = vcomeas.read_table(write_table(tmp_path / "search.dat", columns))
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.search_figures(table)


def test_main_fails_on_garbled_and_missing(tmp_path, capsys):
    assert vcomeas.main(["vcomeas.py", "search", os.path.join(CASES, "garbled.dat")]) == 1
    assert vcomeas.main(["vcomeas.py", "search", str(tmp_path / "none.dat")]) == 1
    assert vcomeas.main(["vcomeas.py", "nobench", str(tmp_path / "none.dat")]) == 2


def test_main_needs_a_table(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert vcomeas.main(["vcomeas.py", "search"]) == 2


def test_main_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "search.dat", search_table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vcomeas.main(["vcomeas.py", "search"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["freq_mhz"]) == pytest.approx(400.0, rel=1e-3)
    assert int(float(printed["code"])) == 6


# edges

def test_crossings_tell_rise_from_fall():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 1.0, 1.0, 0.0, 0.0]
    assert vcomeas.crossings(time, value, 0.5, "rise") == [0.5]
    assert vcomeas.crossings(time, value, 0.5, "fall") == [2.5]
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.crossings(time, value, 0.5, "both")


@pytest.mark.parametrize("freq", [200e6, 400e6, 800e6])
def test_frequency_known_answer(freq):
    time = grid(100e-9, 10e-12)
    value = [clock_level(t * freq + 0.3, 0.5) for t in time]
    assert vcomeas.frequency(time, value, VDD / 2, 10e-9, 90e-9) == pytest.approx(freq, rel=1e-4)


@pytest.mark.parametrize("share", [0.3, 0.5, 0.7])
def test_duty_known_answer(share):
    time = grid(100e-9, 10e-12)
    value = [clock_level(t * 400e6 + 0.3, share) for t in time]
    assert vcomeas.duty(time, value, VDD / 2, 10e-9, 90e-9) == pytest.approx(100 * share, abs=0.1)


def test_frequency_needs_edges():
    time = grid(100e-9, 1e-9)
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.frequency(time, [0.0] * len(time), VDD / 2, 10e-9, 90e-9)
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.frequency(time, [0.0] * len(time), VDD / 2, 10e-9, 200e-9)


def test_mean_known_answer():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 2.0, 2.0, 0.0]
    assert vcomeas.mean(time, value, 0.0, 3.0) == pytest.approx(4.0 / 3.0)
    assert vcomeas.mean(time, value, 1.0, 2.0) == pytest.approx(2.0)
    assert vcomeas.mean(time, value, 0.5, 1.0) == pytest.approx(1.5)


# tuning curve

def test_gain_ratio_either_order():
    vctrl = [0.8, 0.9, 1.0, 1.1, 1.2]
    rising = [300 + 500 * (v - 0.8) + 400 * (v - 0.8) ** 2 for v in vctrl]
    falling = [300 + 800 * (v - 0.8) - 400 * (v - 0.8) ** 2 for v in vctrl]
    assert vcomeas.gain_ratio(vctrl, rising)[0] == pytest.approx(780 / 540, rel=1e-9)
    assert vcomeas.gain_ratio(vctrl, falling)[0] == pytest.approx(760 / 520, rel=1e-9)


def test_gain_ratio_rejects_bad_curves():
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.gain_ratio([0.8, 0.9, 1.0], [300, 280, 350])
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.gain_ratio([0.8, 0.8, 1.0], [300, 310, 350])
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.gain_ratio([0.8, 0.9], [300, 310])


def sweep_table(law, done_at=1.25e-6, dt=50e-12):
    """Control held at 1.0 V through the search, then 300 ns at 0.8 V and eight 55 ns steps to 1.2 V."""
    levels = [(0.0, 1.0), (1.26e-6, 0.8)] + [(1.56e-6 + k * 55e-9, 0.85 + 0.05 * k) for k in range(8)]
    stop = levels[-1][0] + 55e-9
    time = grid(stop, dt)
    vsrc = []
    for t in time:
        vsrc.append([v for begin, v in levels if t >= begin][-1])
    freq = [law(v) for v in vsrc]
    phase = integrate(time, freq)
    columns = {
        "time": time,
        "v(vdd)": [VDD] * len(time),
        "v(vsrc)": vsrc,
        "v(vctrl)": vsrc,
        "v(clk_out)": [clock_level(p, 0.5) for p in phase],
        "v(done)": [step(t, done_at, 0.0, VDD) for t in time],
        "v(band0)": [VDD] * len(time),
        "v(band1)": [0.0] * len(time),
        "v(band2)": [VDD] * len(time),
    }
    return columns


def test_sweep_known_answer(tmp_path):
    def law(v):
        return (300 + 500 * (v - 0.8) + 400 * (v - 0.8) ** 2) * 1e6

    table = vcomeas.read_table(write_table(tmp_path / "sweep.dat", sweep_table(law)))
    figures, _ = vcomeas.sweep_figures(table)
    assert figures["points"] == 9
    assert figures["f_low_mhz"] == pytest.approx(300.0, rel=1e-3)
    assert figures["f_high_mhz"] == pytest.approx(300 + 200 + 64, rel=1e-3)
    assert figures["gain_ratio"] == pytest.approx((500 + 400 * 0.75) / (500 + 400 * 0.05), rel=1e-2)
    assert figures["code"] == 5


# whole benches

def test_search_known_answer(tmp_path):
    table = vcomeas.read_table(write_table(tmp_path / "search.dat", search_table(code=6, duty=0.4)))
    figures, _ = vcomeas.search_figures(table)
    assert figures["cycles"] == 61
    assert figures["freq_mhz"] == pytest.approx(400.0, rel=1e-3)
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.2)
    assert figures["code"] == 6
    assert figures["swing_pct"] == pytest.approx(100.0, abs=0.5)
    assert figures["band_err"] == 0


def test_search_counts_half_the_frequency(tmp_path):
    table = vcomeas.read_table(write_table(tmp_path / "search.dat", search_table(freq=200e6)))
    assert vcomeas.search_figures(table)[0]["freq_mhz"] == pytest.approx(200.0, rel=1e-3)


def test_search_without_done_fails(tmp_path):
    columns = search_table()
    columns["v(done)"] = [0.0] * len(columns["time"])
    table = vcomeas.read_table(write_table(tmp_path / "search.dat", columns))
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.search_figures(table)


def test_research_two_searches(tmp_path):
    dt = 50e-12
    first, second = search_table(code=3, stop=1.6e-6, dt=dt), search_table(code=5, stop=1.6e-6, dt=dt)
    offset = 1.6e-6 + dt
    columns = {name: first[name] + second[name] for name in first}
    columns["time"] = first["time"] + [t + offset for t in second["time"]]
    columns["v(vdd)"] = [VDD] * len(first["time"]) + [1.62] * len(second["time"])
    columns["v(pd)"] = first["v(pd)"][:-1] + [VDD] + second["v(pd)"]
    table = vcomeas.read_table(write_table(tmp_path / "research.dat", columns))
    figures, _ = vcomeas.research_figures(table)
    assert figures["code1"] == 3 and figures["code2"] == 5
    assert figures["cycles1"] == 61 and figures["cycles2"] == 61
    assert figures["vdd2"] == pytest.approx(1.62)


# bias nodes of the wake table: settled level, first-order step after enable as a share of that
# level, and time constant
WAKE_BIAS = {
    "vbref": (0.70, -0.5, 5e-9),
    "vbp": (1.20, -0.2, 10e-9),
    "vbpc": (0.80, 0.3, 20e-9),
    "vbn": (0.60, -0.5, 8e-9),
}


def wake_table(tau, enable=2e-6, final=400e6, dt=20e-12, bias=None, ring_start=0.0):
    """A wake from enable: the ring starts ring_start later and settles with tau, and the bias nodes
    of WAKE_BIAS (or bias) settle from enable."""
    time = grid(enable + 700e-9, dt)
    start = enable + ring_start
    freq = [final * (1 - 0.1 * math.exp(-(t - start) / tau)) if t >= start else 0.0 for t in time]
    phase = integrate(time, freq)
    columns = {
        "time": time,
        "v(vdd)": [VDD] * len(time),
        "v(pd)": [step(t, enable, VDD, 0.0) for t in time],
        "v(clk_out)": [clock_level(p, 0.5) if t >= start else 0.0 for t, p in zip(time, phase)],
        "v(band0)": [0.0] * len(time),
        "v(band1)": [VDD] * len(time),
        "v(band2)": [0.0] * len(time),
    }
    for name, (level, share, constant) in (bias or WAKE_BIAS).items():
        columns[f"v(xcore.{name})"] = [
            level * (1 + share * math.exp(-(t - enable) / constant)) if t >= enable else level * (1 + share)
            for t in time]
    return columns


def bias_settle_ns(share, constant):
    """Time for a first-order step to come within 1% of its level."""
    return constant * math.log(abs(share) / 0.01) * 1e9


@pytest.mark.parametrize("swap", [False, True])
def test_wake_bias_known_answer(tmp_path, swap):
    bias = dict(WAKE_BIAS)
    if swap:
        # unequal time constants in both orders: each figure must follow its own node
        bias["vbp"], bias["vbpc"] = (1.20, -0.2, 20e-9), (0.80, 0.3, 10e-9)
    table = vcomeas.read_table(write_table(tmp_path / "wake.dat", wake_table(50e-9, bias=bias)))
    figures, _ = vcomeas.wake_figures(table)
    for name, (level, share, constant) in bias.items():
        # averages over whole periods of about 2.6 ns end a little after the point value does
        assert figures[f"{name}_settle_ns"] == pytest.approx(bias_settle_ns(share, constant), abs=4.0), name
    # vbp starts 20% below 1.2 V; its first period average lies a few percent above that
    assert figures["vbp_undershoot_mv"] == pytest.approx(240.0 * math.exp(-1.5e-9 / bias["vbp"][2]), rel=0.1)


def test_wake_bias_above_its_level_has_no_undershoot(tmp_path):
    bias = dict(WAKE_BIAS)
    bias["vbp"] = (1.20, 0.2, 10e-9)
    table = vcomeas.read_table(write_table(tmp_path / "wake.dat", wake_table(50e-9, bias=bias)))
    figures, _ = vcomeas.wake_figures(table)
    assert figures["vbp_undershoot_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["vbp_settle_ns"] == pytest.approx(bias_settle_ns(0.2, 10e-9), abs=4.0)


def test_wake_bias_before_the_ring_starts(tmp_path):
    # The ring's first period begins 40 ns after enable. vbref settles at 19.6 ns, before it, and
    # is read point by point there; vbp's lowest point, 240 mV below its level at enable, lies
    # there too. vbpc settles at 68 ns, after the ring has started.
    table = vcomeas.read_table(write_table(tmp_path / "wake.dat", wake_table(50e-9, ring_start=40e-9)))
    figures, _ = vcomeas.wake_figures(table)
    assert figures["vbref_settle_ns"] == pytest.approx(bias_settle_ns(-0.5, 5e-9), abs=0.1)
    assert figures["vbp_settle_ns"] == pytest.approx(bias_settle_ns(-0.2, 10e-9), abs=0.1)
    assert figures["vbpc_settle_ns"] == pytest.approx(bias_settle_ns(0.3, 20e-9), abs=4.0)
    assert figures["vbp_undershoot_mv"] == pytest.approx(240.0, rel=1e-3)


def test_wake_needs_every_bias_node(tmp_path):
    columns = wake_table(50e-9)
    del columns["v(xcore.vbpc)"]
    table = vcomeas.read_table(write_table(tmp_path / "wake.dat", columns))
    with pytest.raises(vcomeas.MeasureError, match="vbpc"):
        vcomeas.wake_figures(table)


@pytest.mark.parametrize("tau", [50e-9, 100e-9])
def test_wake_known_answer(tmp_path, tau):
    table = vcomeas.read_table(write_table(tmp_path / "wake.dat", wake_table(tau)))
    figures, _ = vcomeas.wake_figures(table)
    assert figures["error_pct"] == pytest.approx(10.0 * math.exp(-150e-9 / tau), rel=0.05)
    # the settled value is taken from 400 to 600 ns, which still holds a little of the slow transient
    residual = 0.1 * tau * (math.exp(-400e-9 / tau) - math.exp(-600e-9 / tau)) / 200e-9
    settle = tau * math.log(0.1 / (0.01 + residual))
    assert figures["settle_ns"] == pytest.approx(settle * 1e9, abs=4.0)
    assert figures["freq_mhz"] == pytest.approx(400.0, rel=1e-3)
    assert figures["code"] == 2


def test_phase_noise_known_answer():
    # 520 MHz/V and 150 nV/sqrt(Hz) at 1 MHz give about -85 dBc/Hz
    assert vcomeas.phase_noise_dbc(520e6, 150e-9, 1e6) == pytest.approx(-85.1, abs=0.1)
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.phase_noise_dbc(-520e6, 150e-9, 1e6)


def write_log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return str(path)


def test_noise_figures_from_log(tmp_path):
    # twice the density gives 6 dB more, twice the gain too
    log = write_log(tmp_path, "Circuit: noise\nvn_1mhz_nv = 150\nstray text = here\ngain_mhz_per_v = 520\n")
    figures, _ = vcomeas.noise_figures(vcomeas.read_printed(log))
    assert figures["pn_1mhz_dbc"] == pytest.approx(-85.1, abs=0.1)
    doubled = write_log(tmp_path, "vn_1mhz_nv = 300\ngain_mhz_per_v = 520\n")
    assert vcomeas.noise_figures(vcomeas.read_printed(doubled))[0]["pn_1mhz_dbc"] == pytest.approx(-79.1, abs=0.1)


def test_noise_figures_missing_or_garbled(tmp_path):
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.noise_figures(vcomeas.read_printed(write_log(tmp_path, "vn_1mhz_nv = 150\n")))
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.read_printed(write_log(tmp_path, "vn_1mhz_nv = 1.5e-x\ngain_mhz_per_v = 520\n"))
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.read_printed(str(tmp_path / "absent.log"))
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.noise_figures(vcomeas.read_printed(write_log(tmp_path, "vn_1mhz_nv = 150\ngain_mhz_per_v = -520\n")))
