"""Tests of the model fit, its parameter files, the comparison and the SystemVerilog model."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import vco_fit  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")


def known():
    return vco_fit.parse_params(open(os.path.join(CASES, "known.params")).read())


# F and a(v)

def test_ring_freq_meets_every_code():
    params = known()
    for code, freq in enumerate(params["freq_hz"]):
        assert vco_fit.ring_freq(params["freq_hz"], code) == pytest.approx(freq, rel=1e-12)


def test_ring_freq_rises_and_never_goes_below_zero():
    freq = known()["freq_hz"]
    values = [vco_fit.ring_freq(freq, -40 + 0.05 * n) for n in range(1800)]
    assert all(b >= a for a, b in zip(values, values[1:]))
    assert min(values) == 0.0
    assert vco_fit.ring_freq(freq, 8.0) > freq[7]
    # past the bend of the end parabola F goes on straight at half the end slope (17 MHz a unit)
    assert vco_fit.ring_freq(freq, 40.0) - vco_fit.ring_freq(freq, 30.0) == pytest.approx(85e6, rel=1e-9)


def test_end_parabola_continues_the_end_steps():
    # The parabola through codes 5, 6 and 7 gives 504 MHz one unit above code 7 (steps 22, 20, 18, 16).
    assert vco_fit.ring_freq(known()["freq_hz"], 8.0) == pytest.approx(504e6, rel=1e-9)
    # ...and 288 MHz one unit below code 0 (steps 30, 28, so 32 below).
    assert vco_fit.ring_freq(known()["freq_hz"], -1.0) == pytest.approx(288e6, rel=1e-9)


def test_model_freq_known_points():
    params = known()
    assert vco_fit.model_freq(params, 1.0, 3) == pytest.approx(404e6, rel=1e-12)
    # 16 units a volt: 1.0625 V adds one unit to code 0
    assert vco_fit.model_freq(params, 1.0625, 0) == pytest.approx(350e6, rel=1e-9)
    # outside the fit: halfway between 0.6 V (-6.4) and 0.8 V (-3.2) is -4.8 units
    assert vco_fit.control_units(params, 0.7) == pytest.approx(-4.8, rel=1e-12)
    assert vco_fit.control_units(params, 1.6) == pytest.approx(8.2, rel=1e-12)


def test_invert_is_the_inverse_of_f():
    freq = known()["freq_hz"]
    for units in (-3.3, 0.0, 2.5, 6.9, 9.1):
        assert vco_fit.invert(freq, vco_fit.ring_freq(freq, units)) == pytest.approx(units, abs=1e-9)
    with pytest.raises(vco_fit.FitError):
        vco_fit.invert(freq, 5e9)


def test_fit_recovers_a_known_set():
    params = known()
    code = 3
    sweep = [(v, vco_fit.model_freq(params, v, code)) for v in (0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2)]
    outside = [(v, vco_fit.model_freq(params, v, code)) for v in (0.0, 0.6, 1.4, 1.8)]
    fitted = vco_fit.fit(params["freq_hz"], code, sweep, outside, 8.0, 30.0)
    assert fitted["gain_coef"] == pytest.approx([0.0, 16.0, 0.0, 0.0], abs=1e-6)
    assert [u for _, u in fitted["outside"]] == pytest.approx([-8.0, -6.4, 6.4, 10.0], abs=1e-6)
    for v in (0.3, 0.825, 1.175, 1.7):
        for other in (0, 7):
            assert vco_fit.model_freq(fitted, v, other) == pytest.approx(vco_fit.model_freq(params, v, other),
                                                                         rel=1e-6)


def test_fit_refuses_codes_that_do_not_rise():
    params = known()
    codes = list(params["freq_hz"])
    codes[2], codes[3] = codes[3], codes[2]
    with pytest.raises(vco_fit.FitError):
        vco_fit.fit(codes, 3, [(0.8 + 0.05 * n, 4e8) for n in range(9)], [(0.0, 1e8), (1.8, 6e8)], 8.0, 30.0)


def test_fit_needs_points_on_both_sides():
    params = known()
    sweep = [(v, vco_fit.model_freq(params, v, 3)) for v in (0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2)]
    with pytest.raises(vco_fit.FitError):
        vco_fit.fit(params["freq_hz"], 3, sweep, [(0.0, vco_fit.model_freq(params, 0.0, 3))], 8.0, 30.0)


# parameter files

def test_parameter_file_round_trip():
    params = known()
    again = vco_fit.parse_params(vco_fit.format_params(params, ["round trip"]))
    assert again == params


@pytest.mark.parametrize("name", ["missing_lag.params", "garbled_noise.params"])
def test_bad_parameter_files_fail(name):
    with pytest.raises(vco_fit.FitError):
        vco_fit.parse_params(open(os.path.join(CASES, name)).read())


def test_unknown_entry_fails():
    text = open(os.path.join(CASES, "known.params")).read() + "gain_mhz 400\n"
    with pytest.raises(vco_fit.FitError):
        vco_fit.parse_params(text)


# comparison

TRANSISTOR = {"code0_0.800v": 2.2e8, "code7_1.200v": 5.6e8, "code3_1.025v": 4.2e8}


def test_three_percent_off_at_one_point_fails_the_limit():
    model = dict(TRANSISTOR)
    model["code7_1.200v"] *= 1.03
    error, name = vco_fit.compare(TRANSISTOR, model)
    assert error == pytest.approx(3.0, rel=1e-9)
    assert name == "code7_1.200v"
    assert error > 2.0


def test_low_model_counts_like_high():
    model = dict(TRANSISTOR)
    model["code0_0.800v"] *= 0.97
    assert vco_fit.compare(TRANSISTOR, model) == (pytest.approx(3.0, rel=1e-9), "code0_0.800v")


@pytest.mark.parametrize("order", [(1.005, 1.015), (1.015, 1.005)])
def test_worst_of_two_unequal_errors_in_both_orders(order):
    model = dict(TRANSISTOR)
    model["code0_0.800v"] *= order[0]
    model["code3_1.025v"] *= order[1]
    error, name = vco_fit.compare(TRANSISTOR, model)
    assert error == pytest.approx(1.5, rel=1e-9)
    assert name == ("code3_1.025v" if order[1] > order[0] else "code0_0.800v")


def test_missing_model_point_fails():
    model = dict(TRANSISTOR)
    del model["code3_1.025v"]
    with pytest.raises(vco_fit.FitError):
        vco_fit.compare(TRANSISTOR, model)


@pytest.mark.parametrize("value", [0.0, -4e8, float("nan")])
def test_non_positive_model_point_fails(value):
    model = dict(TRANSISTOR)
    model["code3_1.025v"] = value
    with pytest.raises(vco_fit.FitError):
        vco_fit.compare(TRANSISTOR, model)


def test_garbled_model_output_fails():
    with pytest.raises(vco_fit.FitError):
        vco_fit.read_model_output("point code3_1.025v = 4.2e8x\n")
    with pytest.raises(vco_fit.FitError):
        vco_fit.read_model_output("point code3_1.025v 4.2e8\n")
    assert vco_fit.read_model_output("point a = 4.2e8\nnoise\n") == {"a": 4.2e8}


def test_no_comparison_points_fails():
    with pytest.raises(vco_fit.FitError):
        vco_fit.compare({}, {})


# the SystemVerilog model against the same equations

POINTS = [("code3_1.000v", 3, 1.0), ("code0_1.062v", 0, 1.0625), ("code0_0.800v", 0, 0.8),
          ("code7_1.200v", 7, 1.2), ("code3_0.300v", 3, 0.3), ("code5_1.700v", 5, 1.7)]


def run_model(tmp_path, params_name):
    points = tmp_path / "points.txt"
    points.write_text("".join(f"{name} {code} {v}\n" for name, code, v in POINTS))
    image = tmp_path / "points.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), os.path.join(ROOT, "model", "vco_model.sv"),
                    os.path.join(ROOT, "benches", "model", "tb_model_points.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(image), f"+points={points}",
                           f"+vco_model_params={os.path.join(CASES, params_name)}"],
                          capture_output=True, text=True)


def test_model_follows_its_equations(tmp_path):
    run = run_model(tmp_path, "known.params")
    assert run.returncode == 0, run.stdout + run.stderr
    found = vco_fit.read_model_output(run.stdout)
    params = known()
    assert found["code3_1.000v"] == pytest.approx(404e6, rel=2e-5)
    assert found["code0_1.062v"] == pytest.approx(350e6, rel=2e-5)
    for name, code, v in POINTS:
        assert found[name] == pytest.approx(vco_fit.model_freq(params, v, code), rel=2e-5), name


@pytest.mark.parametrize("name", ["missing_lag.params", "garbled_noise.params", "falling_code.params",
                                  "no_such_file.params"])
def test_model_refuses_a_bad_set(tmp_path, name):
    run = run_model(tmp_path, name)
    assert run.returncode != 0 or "FATAL" in run.stdout + run.stderr
    assert "point " not in run.stdout
