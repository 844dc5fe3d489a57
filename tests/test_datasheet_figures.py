"""Known-answer tests of the datasheet's measurements: supply pushing, the traces and the noise split."""

import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import noise_split  # noqa: E402
import vcomeas  # noqa: E402
from test_vcomeas import VDD, clock_level, grid, integrate, step, sweep_table, wake_table, write_table  # noqa: E402

CASES = os.path.join(HERE, "cases", "datasheet")


# least-squares slope

def test_slope_known_answer():
    x = [1.62, 1.71, 1.80, 1.89, 1.98]
    assert vcomeas.least_squares_slope(x, [300 + 40 * v for v in x]) == pytest.approx(40.0, rel=1e-12)
    assert vcomeas.least_squares_slope(x, [300 - 40 * v for v in x]) == pytest.approx(-40.0, rel=1e-12)


def test_slope_fits_through_scatter():
    # residuals +1, -2, +2, -2, +1 against 25 MHz/V: their moment about the middle is zero
    x = [1.62, 1.71, 1.80, 1.89, 1.98]
    y = [400 + 25 * (v - 1.8) + r for v, r in zip(x, [1, -2, 2, -2, 1])]
    assert vcomeas.least_squares_slope(x, y) == pytest.approx(25.0, rel=1e-9)


def test_slope_ignores_point_order():
    x = [1.62, 1.71, 1.80, 1.89, 1.98]
    y = [405.9, 410.5, 409.9, 405.0, 397.3]
    forward = vcomeas.least_squares_slope(x, y)
    assert vcomeas.least_squares_slope(x[::-1], y[::-1]) == pytest.approx(forward, rel=1e-12)
    assert forward < 0


@pytest.mark.parametrize("x, y", [([1.6, 1.8], [400.0]), ([1.8], [400.0]), ([1.8, 1.8, 1.8], [1.0, 2.0, 3.0]),
                                  ([1.6, 1.8, float("nan")], [1.0, 2.0, 3.0])])
def test_slope_rejects_bad_points(x, y):
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.least_squares_slope(x, y)


# supply pushing

def pushing_table(law, levels, start_vdd=VDD, done_at=1.227e-6, first_step=1.26e-6, hold=100e-9, edge=5e-9,
                  codes=None, dt=50e-12):
    """A search at start_vdd, then vdd stepped through levels with edges of `edge`, each held `hold`. law
    gives the clock frequency at a supply; codes, if given, the band code of each level."""
    corners = [(0.0, start_vdd), (first_step, start_vdd)]
    for k, level in enumerate(levels):
        begin = first_step + k * hold
        corners += [(begin + edge, level), (begin + hold, level)]
    time = grid(corners[-1][0], dt)
    supply = []
    segment = 0
    for t in time:
        while segment < len(corners) - 2 and t > corners[segment + 1][0]:
            segment += 1
        (t0, v0), (t1, v1) = corners[segment], corners[segment + 1]
        supply.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1)
    phase = integrate(time, [law(v) for v in supply])
    level_code = []
    for t in time:
        k = min(max(int((t - first_step) // hold), 0), len(levels) - 1)
        level_code.append(codes[k] if codes else 5)
    columns = {
        "time": time,
        "v(vdd)": supply,
        "v(clk_out)": [clock_level(p, 0.5, vdd=v) for p, v in zip(phase, supply)],
        "v(done)": [step(t, done_at, 0.0, start_vdd) for t in time],
    }
    for bit in range(3):
        columns[f"v(band{bit})"] = [v * ((code >> bit) & 1) for v, code in zip(supply, level_code)]
    return columns


LEVELS = [1.62, 1.71, 1.80, 1.89, 1.98]


def read(tmp_path, columns, name="pushing.dat"):
    return vcomeas.read_table(write_table(tmp_path / name, columns))


def test_pushing_known_answer(tmp_path):
    table = read(tmp_path, pushing_table(lambda v: (400 + 30 * (v - 1.8)) * 1e6, LEVELS))
    figures, lines = vcomeas.pushing_figures(table)
    assert figures["pushing_mhz_per_v"] == pytest.approx(30.0, rel=0.01)
    for level in LEVELS:
        assert figures[f"freq_{vcomeas.level_name(level)}_mhz"] == pytest.approx(400 + 30 * (level - 1.8), rel=1e-4)
    assert figures["code"] == 5
    assert figures["points"] == 5
    assert figures["drift_pct"] < 0.01
    assert len([line for line in lines if line.startswith("supply ")]) == 5
    assert len([line for line in lines if line.startswith("step ")]) == 4
    assert figures["max_local_mhz_per_v"] == pytest.approx(30.0, rel=0.05)


def test_pushing_sign_and_step_order(tmp_path):
    # falling frequency with rising supply, stepped from the top down
    table = read(tmp_path, pushing_table(lambda v: (400 - 60 * (v - 1.8)) * 1e6, LEVELS[::-1]))
    figures, _ = vcomeas.pushing_figures(table)
    assert figures["pushing_mhz_per_v"] == pytest.approx(-60.0, rel=0.01)
    assert figures["freq_1v98_mhz"] < figures["freq_1v62_mhz"]


def test_pushing_takes_the_last_hold_of_a_level(tmp_path):
    # The search runs at 1.80 V, where the clock is 10% fast until the first step; the later 1.80 V hold
    # must set the figure.
    def law(v):
        return (400 + 30 * (v - 1.8)) * 1e6

    columns = pushing_table(law, LEVELS)
    time = columns["time"]
    fast = [(440e6 if t < 1.26e-6 else law(v)) for t, v in zip(time, columns["v(vdd)"])]
    columns["v(clk_out)"] = [clock_level(p, 0.5, vdd=v) for p, v in zip(integrate(time, fast), columns["v(vdd)"])]
    figures, _ = vcomeas.pushing_figures(read(tmp_path, columns))
    assert figures["freq_1v80_mhz"] == pytest.approx(400.0, rel=1e-4)
    assert figures["points"] == 5


def test_pushing_levels_from_the_window_not_the_edge(tmp_path):
    # The simulator's last point on an edge can lie within the plateau tolerance of the level, and a
    # plateau then starts there; the level must still come out exact.
    columns = pushing_table(lambda v: (400 + 30 * (v - 1.8)) * 1e6, LEVELS)
    time, supply = columns["time"], columns["v(vdd)"]
    for k, level in enumerate(LEVELS):
        edge_end = 1.26e-6 + k * 100e-9 + 5e-9
        index = min(range(len(time)), key=lambda n: abs(time[n] - edge_end))
        supply[index] = level - 0.0008
    _, lines = vcomeas.pushing_figures(read(tmp_path, columns))
    assert [line.split()[1] for line in lines if line.startswith("supply ")] == ["1.620", "1.710", "1.800", "1.890",
                                                                                 "1.980"]


@pytest.mark.parametrize("unsettled", [0, 4])
def test_pushing_drift_shows_an_unsettled_level(tmp_path, unsettled):
    # One level, the first or the last, still rises by 1 MHz every 10 ns through its hold.
    def law(v):
        return (400 + 30 * (v - 1.8)) * 1e6

    columns = pushing_table(law, LEVELS)
    time, supply = columns["time"], columns["v(vdd)"]
    begin = 1.26e-6 + unsettled * 100e-9
    freq = [law(v) + (1e14 * (t - begin) if begin < t <= begin + 100e-9 else 0.0) for t, v in zip(time, supply)]
    columns["v(clk_out)"] = [clock_level(p, 0.5, vdd=v) for p, v in zip(integrate(time, freq), supply)]
    figures, _ = vcomeas.pushing_figures(read(tmp_path, columns))
    # The two halves of the last 40 ns differ by 20 ns x 1 MHz/10 ns = 2 MHz, against 8 MHz above the
    # law on average. Each half counts whole periods only, which moves its centre by up to a period.
    window_mhz = law(LEVELS[unsettled]) / 1e6 + 8.0
    assert figures["drift_pct"] == pytest.approx(100 * 2.0 / window_mhz, rel=0.1)


def test_pushing_fails_when_the_code_moves(tmp_path):
    table = read(tmp_path, pushing_table(lambda v: 400e6, LEVELS, codes=[5, 5, 5, 4, 5]))
    with pytest.raises(vcomeas.MeasureError, match="code changed"):
        vcomeas.pushing_figures(table)


def test_pushing_needs_three_levels(tmp_path):
    table = read(tmp_path, pushing_table(lambda v: 400e6, [1.62, 1.98]))
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.pushing_figures(table)


def test_pushing_needs_done_and_its_columns(tmp_path):
    columns = pushing_table(lambda v: 400e6, LEVELS)
    columns["v(done)"] = [0.0] * len(columns["time"])
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.pushing_figures(read(tmp_path, columns))
    columns = pushing_table(lambda v: 400e6, LEVELS)
    del columns["v(band2)"]
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.pushing_figures(read(tmp_path, columns, "no_band.dat"))


def test_pushing_main_fails_on_a_missing_table(tmp_path):
    assert vcomeas.main(["vcomeas.py", "pushing", str(tmp_path / "missing.dat")]) == 1


# largest local slope of supply pushing

def test_local_slopes_known_answer():
    levels = [1.62, 1.71, 1.80, 1.89, 1.98]
    freq = [400.0, 418.0, 419.8, 421.6, 423.4]
    steps = vcomeas.local_slopes(levels, freq)
    assert [(low, high) for low, high, _ in steps] == [(1.62, 1.71), (1.71, 1.80), (1.80, 1.89), (1.89, 1.98)]
    assert [slope for _, _, slope in steps] == pytest.approx([200.0, 20.0, 20.0, 20.0], rel=1e-9)
    # the points may come in any order
    assert vcomeas.local_slopes(levels[::-1], freq[::-1]) == steps
    assert vcomeas.largest_local_slope(levels, freq) == pytest.approx((1.62, 1.71, 200.0), rel=1e-9)


def test_largest_local_slope_by_magnitude():
    levels = [1.62, 1.71, 1.80, 1.89, 1.98]
    freq = [400.0, 403.6, 407.2, 393.7, 397.3]       # +40, +40, -150, +40 MHz/V
    assert vcomeas.largest_local_slope(levels, freq) == pytest.approx((1.80, 1.89, -150.0), rel=1e-9)


@pytest.mark.parametrize("levels, freq", [([1.62, 1.71], [400.0]), ([1.8], [400.0]),
                                          ([1.62, 1.71, 1.71], [400.0, 401.0, 402.0]),
                                          ([1.62, 1.71, 1.80], [400.0, float("nan"), 402.0])])
def test_local_slopes_reject_bad_points(levels, freq):
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.local_slopes(levels, freq)


def kinked(base, steep, low):
    """Frequency law, in Hz, of `base` MHz/V everywhere but between low and low + 90 mV, where it
    is `steep` MHz/V."""
    def law(v):
        return (400 + base * (v - 1.8) + (steep - base) * min(max(v - low, 0.0), 0.09)) * 1e6
    return law


def law_slope(law):
    """Least-squares slope of the law through the five levels, in MHz/V."""
    return vcomeas.least_squares_slope(LEVELS, [law(v) / 1e6 for v in LEVELS])


@pytest.mark.parametrize("low", [1.62, 1.89])
@pytest.mark.parametrize("order", [1, -1])
def test_pushing_largest_local_slope_first_or_last(tmp_path, low, order):
    # 20 MHz/V everywhere but one 90 mV step at 150 MHz/V, at the bottom or the top of the range,
    # with the supply stepped up or down
    law = kinked(20.0, 150.0, low)
    figures, lines = vcomeas.pushing_figures(read(tmp_path, pushing_table(law, LEVELS[::order])))
    assert figures["max_local_mhz_per_v"] == pytest.approx(150.0, rel=0.01)
    assert figures["max_local_signed_mhz_per_v"] == pytest.approx(150.0, rel=0.01)
    assert figures["max_local_low_v"] == pytest.approx(low, abs=1e-3)
    assert figures["pushing_mhz_per_v"] == pytest.approx(law_slope(law), rel=0.01)
    steps = [float(line.split()[-2]) for line in lines if line.startswith("step ")]
    assert len(steps) == 4
    assert steps == pytest.approx([150.0 if abs(a - low) < 1e-3 else 20.0 for a in LEVELS[:-1]], abs=1.5)


def test_pushing_largest_local_slope_is_a_negative_one(tmp_path):
    # +40 MHz/V everywhere but -150 MHz/V from 1.71 to 1.80 V: the largest signed step is +40, the
    # largest in magnitude -150
    law = kinked(40.0, -150.0, 1.71)
    figures, _ = vcomeas.pushing_figures(read(tmp_path, pushing_table(law, LEVELS)))
    assert figures["max_local_mhz_per_v"] == pytest.approx(150.0, rel=0.01)
    assert figures["max_local_signed_mhz_per_v"] == pytest.approx(-150.0, rel=0.01)
    assert figures["max_local_low_v"] == pytest.approx(1.71, abs=1e-3)
    assert figures["pushing_mhz_per_v"] == pytest.approx(law_slope(law), rel=0.02)


def test_pushing_local_slope_scale(tmp_path):
    # Each step is 90 mV: a slope taken over two steps or half a step would be off by a factor of 2.
    # Doubling the steep step doubles the figure.
    single, _ = vcomeas.pushing_figures(read(tmp_path, pushing_table(kinked(20.0, 150.0, 1.80), LEVELS)))
    double, _ = vcomeas.pushing_figures(read(tmp_path, pushing_table(kinked(20.0, 300.0, 1.80), LEVELS), "b.dat"))
    assert single["max_local_mhz_per_v"] == pytest.approx(150.0, rel=0.01)
    assert double["max_local_mhz_per_v"] == pytest.approx(300.0, rel=0.01)
    assert double["max_local_mhz_per_v"] / single["max_local_mhz_per_v"] == pytest.approx(2.0, rel=0.01)
    # the frequency step itself: 150 MHz/V over 90 mV is 13.5 MHz
    assert single["freq_1v89_mhz"] - single["freq_1v80_mhz"] == pytest.approx(13.5, abs=0.1)


@pytest.mark.parametrize("levels", [[1.62, 1.71, 1.89, 1.98],               # 1.80 V missing
                                    [1.62, 1.71, 1.80, 1.89],               # 1.98 V missing
                                    [1.62, 1.71, 1.75, 1.89, 1.98],         # a level off the grid
                                    [1.62, 1.71, 1.80, 1.85, 1.89, 1.98]])  # one level too many
def test_pushing_needs_every_level(tmp_path, levels):
    table = read(tmp_path, pushing_table(kinked(20.0, 150.0, 1.62), levels))
    with pytest.raises(vcomeas.MeasureError, match="supply levels"):
        vcomeas.pushing_figures(table)


@pytest.mark.parametrize("hold, counted", [(60e-9, False), (80e-9, True)])
def test_pushing_needs_a_settled_window(tmp_path, hold, counted):
    # With 5 ns edges a 60 ns level leaves its 40 ns window 15 ns after the edge, which is too soon;
    # an 80 ns level leaves it 35 ns.
    table = read(tmp_path, pushing_table(kinked(20.0, 150.0, 1.62), LEVELS, hold=hold))
    if counted:
        figures, _ = vcomeas.pushing_figures(table)
        assert figures["max_local_mhz_per_v"] == pytest.approx(150.0, rel=0.01)
    else:
        with pytest.raises(vcomeas.MeasureError, match="supply levels"):
            vcomeas.pushing_figures(table)


def test_pushing_fails_on_a_run_cut_short(tmp_path):
    columns = pushing_table(kinked(20.0, 150.0, 1.62), LEVELS)
    keep = sum(1 for t in columns["time"] if t <= 1.26e-6 + 4 * 100e-9 + 30e-9)
    table = read(tmp_path, {name: values[:keep] for name, values in columns.items()})
    with pytest.raises(vcomeas.MeasureError, match="supply levels"):
        vcomeas.pushing_figures(table)


def test_pushing_fails_when_the_clock_stops(tmp_path):
    columns = pushing_table(kinked(20.0, 150.0, 1.62), LEVELS)
    stopped = 1.26e-6 + 2 * 100e-9 + 50e-9
    columns["v(clk_out)"] = [0.0 if t > stopped else v for t, v in zip(columns["time"], columns["v(clk_out)"])]
    with pytest.raises(vcomeas.MeasureError, match="rising edges"):
        vcomeas.pushing_figures(read(tmp_path, columns))


@pytest.mark.parametrize("name", ["v(vdd)", "v(clk_out)", "v(done)", "v(band0)"])
def test_pushing_main_fails_on_a_missing_column(tmp_path, capsys, name):
    columns = pushing_table(kinked(20.0, 150.0, 1.62), LEVELS)
    del columns[name]
    path = write_table(tmp_path / "pushing.dat", columns)
    assert vcomeas.main(["vcomeas.py", "pushing", str(path)]) == 1
    out = capsys.readouterr()
    assert "max_local_mhz_per_v" not in out.out
    assert f"no column {name}" in out.err


@pytest.mark.parametrize("garble", ["text", "fields", "nan"])
def test_pushing_main_fails_on_garbled_numbers(tmp_path, capsys, garble):
    path = write_table(tmp_path / "pushing.dat", pushing_table(kinked(20.0, 150.0, 1.62), LEVELS))
    lines = open(path).read().splitlines()
    fields = lines[len(lines) // 2].split()
    if garble == "text":
        fields[2] = "1.2x"
    elif garble == "fields":
        fields = fields[:-1]
    else:
        fields[1] = "nan"
    lines[len(lines) // 2] = " ".join(fields)
    open(path, "w").write("\n".join(lines) + "\n")
    assert vcomeas.main(["vcomeas.py", "pushing", str(path)]) == 1
    assert "max_local_mhz_per_v" not in capsys.readouterr().out


def test_pushing_main_fails_with_no_done(tmp_path, capsys):
    columns = pushing_table(kinked(20.0, 150.0, 1.62), LEVELS)
    columns["v(done)"] = [0.0] * len(columns["time"])
    path = write_table(tmp_path / "pushing.dat", columns)
    assert vcomeas.main(["vcomeas.py", "pushing", str(path)]) == 1
    assert "max_local_mhz_per_v" not in capsys.readouterr().out


def test_pushing_main_prints_the_figures(tmp_path, capsys):
    # what signoff reads from the post script's output: name = number lines
    path = write_table(tmp_path / "pushing.dat", pushing_table(kinked(20.0, -150.0, 1.89), LEVELS))
    assert vcomeas.main(["vcomeas.py", "pushing", str(path)]) == 0
    printed = vcomeas.read_printed_text(capsys.readouterr().out)
    assert printed["max_local_mhz_per_v"] == pytest.approx(150.0, rel=0.01)
    assert printed["max_local_signed_mhz_per_v"] == pytest.approx(-150.0, rel=0.01)
    assert printed["pushing_mhz_per_v"] == pytest.approx(law_slope(kinked(20.0, -150.0, 1.89)), rel=0.02)
    assert printed["points"] == 5


# traces

def test_local_gains_known_answer():
    vctrl = [0.8, 0.85, 0.9, 0.95]
    freq = [300.0, 325.0, 345.0, 360.0]
    pairs = vcomeas.local_gains(vctrl, freq)
    assert [v for v, _ in pairs] == pytest.approx([0.825, 0.875, 0.925])
    assert [g for _, g in pairs] == pytest.approx([500.0, 400.0, 300.0])


def test_local_gains_need_rising_control():
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.local_gains([0.9, 0.85, 0.8], [345.0, 325.0, 300.0])


def test_sweep_points_match_the_sweep_figures(tmp_path):
    def law(v):
        return (300 + 500 * (v - 0.8)) * 1e6

    table = vcomeas.read_table(write_table(tmp_path / "sweep.dat", sweep_table(law)))
    vctrl, freq, figures = vcomeas.sweep_points(table)
    assert vctrl == pytest.approx([0.8 + 0.05 * k for k in range(9)], abs=1e-4)
    assert freq == pytest.approx([law(v) / 1e6 for v in vctrl], abs=0.02)
    gains = [g for _, g in vcomeas.local_gains(vctrl, freq)]
    assert max(gains) / min(gains) == pytest.approx(figures["gain_ratio"], rel=1e-3)
    assert gains == pytest.approx([500.0] * 8, rel=1e-3)


def test_wake_trace_known_answer(tmp_path):
    tau = 50e-9
    table = vcomeas.read_table(write_table(tmp_path / "wake.dat", wake_table(tau)))
    trace = vcomeas.wake_trace(table, span=300e-9)
    assert trace[0][0] < 5e-9
    for start, freq in trace[5:]:
        middle = start + 0.5 / freq
        assert freq == pytest.approx(400e6 * (1 - 0.1 * math.exp(-middle / tau)), rel=2e-3)


def test_wake_trace_needs_an_enable(tmp_path):
    columns = wake_table(50e-9)
    columns["v(pd)"] = [VDD] * len(columns["time"])
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.wake_trace(vcomeas.read_table(write_table(tmp_path / "wake.dat", columns)))


def test_code_trace_reads_band0_as_the_lowest_bit():
    time = [0.0, 1e-9, 2e-9]
    table = {"time": time, "v(vdd)": [1.8, 1.8, 1.62],
             "v(band0)": [1.8, 0.0, 1.62], "v(band1)": [0.0, 1.8, 0.0], "v(band2)": [0.0, 1.8, 0.85]}
    assert vcomeas.code_trace(table) == (time, [1, 6, 5])


def test_code_trace_needs_every_bit():
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.code_trace({"time": [0.0], "v(vdd)": [1.8], "v(band0)": [0.0], "v(band1)": [0.0]})


# model bench points

def test_model_points_known_answer():
    points = vcomeas.read_model_points(open(os.path.join(CASES, "model_points.log")).read())
    assert points == [(0, 1.0, 326.434, 326.347, "fitted"), (3, 0.825, 332.042, 332.077, "compared"),
                      (7, 1.2, 565.337, 560.664, "compared")]


def test_model_points_garbled_or_missing_fail():
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.read_model_points(open(os.path.join(CASES, "model_points_garbled.log")).read())
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.read_model_points("code = 3\nerror_pct = 0.8\n")


# noise split

def summary(name):
    return open(os.path.join(CASES, name)).read()


def test_noise_contributions_known_answer():
    total, devices = vcomeas.noise_contributions(summary("noise_summary.txt"))
    assert total == pytest.approx(1.3e-8)
    assert devices["xcore.xmirror.xdn"] == pytest.approx(1.44e-16, rel=1e-6)
    assert devices["xcore.xdac.x7"] == pytest.approx(0.09e-16, rel=1e-6)
    # a resistor's body and head add
    assert devices["xcore.xvi.x20"] == pytest.approx(0.16e-16, rel=1e-5)
    assert devices["rctrl"] == 0.0
    assert set(devices) == {"xcore.xmirror.xdn", "xcore.xdac.x7", "xcore.xvi.x20", "rctrl"}


@pytest.mark.parametrize("name", ["noise_summary_no_total.txt", "noise_summary_wrong_total.txt",
                                  "noise_summary_garbled.txt"])
def test_noise_contributions_bad_summaries_fail(name):
    with pytest.raises(vcomeas.MeasureError):
        vcomeas.noise_contributions(summary(name))


def test_noise_contributions_reject_an_unknown_entry():
    with pytest.raises(vcomeas.MeasureError, match="unknown entry"):
        vcomeas.noise_contributions(summary("noise_summary.txt") + "onoise_q.xcore.x1 = 1e-9\n")


def test_split_deck_replaces_the_bench_noise_line():
    deck = open(os.path.join(ROOT, "benches", "noise.sp")).read()
    split = noise_split.split_deck(deck)
    assert "noise v(branches) vsrc dec 1 1Meg 1Meg 1\nsetplot noise1\nprint all" in split
    assert "alterparam weight_vbn" in split
    assert "vn_vbp_1mhz_nv" not in split
    with pytest.raises(noise_split.SplitError):
        noise_split.split_deck(deck.replace("noise v(branches)", "noise v(vbp)"))


def test_split_groups_devices_by_block_and_role():
    cells = noise_split.read_subcircuits([os.path.join(CASES, "split_cells.spice")])
    rows = dict(noise_split.group({"xcore.xb.x0": 4.0, "xcore.xb.x1": 2.0, "xcore.xb.x2": 2.0, "xcore.xb.x3": 1.0,
                                   "xcore.xload": 0.5, "rsrc": 0.5}, cells))
    assert rows == {"blk: nfet_01v8 W=4 L=1, diode bias": 4.0,
                    "blk: nfet_01v8 W=4 L=1, gate bias (2 devices)": 4.0,
                    "blk: res_high_po_0p69 L=9.9": 1.0,
                    "top: pfet_01v8_lvt W=2 L=0.5, diode out (xload)": 0.5,
                    "bench: rsrc (1k ohm)": 0.5}
