"""Known-answer tests of the figures that the block benches in benches/blocks compute in ngspice."""

import math
import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
BENCHES = os.path.join(ROOT, "benches", "blocks")
STANDINS = os.path.join(HERE, "cases", "blocks")

VDD = 1.8
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")

# parameters of the stand-ins, overridden case by case
BASE = {
    "nfet_kp": 100e-6, "nfet_vt": 0.4, "pfet_kp": 10e-6, "pfet_vt": 0.4,
    "vi_i0": 60e-6, "vi_g": 147.5e-6, "vi_a": 0.0, "vi_tau": 5e-9, "vi_enable_wired": 1,
    "vi_vbref": 0.55, "vi_vbref_slope": 0.25e6, "vi_iref": 20e-6,
    "vi_src": 0.5, "vi_finger_drop": 0.02, "vi_finger_step": 0.01, "vi_worst_finger": 3,
    "mirror_drop": 0.8, "mirror_vx": 1.3, "mirror_vbpc": 0.75, "mirror_vxq": 1.22, "mirror_vcq": 0.91,
    "mirror_ohms": 1e4,
    "dac_r0": 1.0, "dac_r1": 1.0, "dac_r2": 1.0, "dac_leak": 0.0, "dac_drop": 0.2,
    "ring_f": 400e6, "ring_i": 216e-6, "ring_start": 3e-9, "ring_settle": 40e-9,
    "ring_wake_f": 440e6, "ring_wake_i": 300e-6,
    "ring_fmax": 900e6, "ring_b": 110e-6 * (1 / 400e6 - 1 / 900e6), "ring_excess": 0.1, "ring_tau": 10e-9,
    "ring_ceff": 300e-15, "ring_hr_ps": 0.023, "ring_hr_ns": 0.08, "ring_hr_swing": 0.05,
    "buf_i": 100e-6, "buf_leak": 20e-9,
}


# running a deck on stand-ins

class Printed(dict):
    """The figures a deck printed, and whether it got as far as its end line."""
    ended = False


def standin_deck(deck, standins, params):
    """The deck with its models and cells dropped, as signoff does, and the stand-ins in their place.

    A deck is named by its file in benches/blocks or by a path of its own."""
    with open(os.path.join(BENCHES, deck)) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith((".lib", ".include"))]
    header = [lines[0]]
    if not any(re.match(r"\.param\s+vdd\s*=", line, re.I) for line in body):
        header.append(f".param vdd={VDD}")
    header += [f".param {name}={value!r}" for name, value in params.items()]
    header += [f".include {os.path.join(STANDINS, name)}" for name in standins]
    return "\n".join(header + body) + "\n"


def run_deck(tmp_path, deck, standins, timeout=60, **overrides):
    """Runs the deck in plain ngspice and returns what it printed as name = value, values as text.

    ended tells whether the deck printed its own end line, "vi_gain deck end" for vi_gain.sp."""
    assert shutil.which("ngspice"), "ngspice is not on the path"
    params = dict(BASE, **overrides)
    name = os.path.basename(deck)
    path = tmp_path / name
    path.write_text(standin_deck(deck, standins + ["kit_standin.spice"], params))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=timeout)
    (tmp_path / "ngspice.log").write_text(result.stdout + result.stderr)
    printed = Printed()
    end_line = os.path.splitext(name)[0] + " deck end"
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            printed[match.group(1)] = match.group(2)
        elif line.strip() == end_line:
            printed.ended = True
    return printed


def number(printed, name):
    """A printed figure as a float; a figure that is missing or not a finite number fails."""
    assert name in printed, f"{name} was not printed"
    text = printed[name]
    try:
        value = float(text)
    except ValueError:
        pytest.fail(f"{name} = {text!r} is not a number")
    assert math.isfinite(value), f"{name} = {text}"
    return value


def unprinted(printed, name):
    """True when the deck gave no number for the figure. Pair it with ran_to_end."""
    try:
        return not math.isfinite(float(printed.get(name, "")))
    except ValueError:
        return True


def ran_to_end(printed):
    """Fails unless the deck printed its end line, since a deck that stopped early prints nothing too."""
    assert printed.ended, "the deck stopped before its end line"


# vi_gain.sp

VI_GAIN = ["vco_vi.spice", "vco_mirror.spice", "vco_dac.spice"]


@pytest.mark.parametrize("g, curvature", [(147.5e-6, 3e-3), (-80e-6, -2e-3), (147.5e-6, 0.0)])
def test_vi_gain_central_difference(tmp_path, g, curvature):
    # The curvature moves a one-sided difference by 30 uA/V and leaves a central one exact.
    printed = run_deck(tmp_path, "vi_gain.sp", VI_GAIN, vi_g=g, vi_a=curvature)
    assert number(printed, "g_uav") == pytest.approx(g * 1e6, rel=1e-4)
    assert number(printed, "vbref_mv") == pytest.approx(BASE["vi_vbref"] * 1e3, rel=1e-6)
    assert number(printed, "vbp_mv") == pytest.approx((VDD - BASE["mirror_drop"]) * 1e3, rel=1e-6)


@pytest.mark.parametrize("tau", [5e-9, 12e-9])
def test_vi_gain_wake(tmp_path, tau):
    # The return current is the output plus the constant reference, and 1% is taken of their sum.
    # An RC driven by the 200 ps enable ramp lags its step response by the factor k below.
    printed = run_deck(tmp_path, "vi_gain.sp", VI_GAIN, vi_tau=tau)
    ramp = 200e-12
    k = tau / ramp * (math.exp(ramp / tau) - 1)
    total = BASE["vi_i0"] + BASE["vi_iref"]
    expected = tau * math.log(100 * k * BASE["vi_i0"] / total)
    assert number(printed, "wake_ns") == pytest.approx(expected * 1e9, abs=0.1)


def test_vi_gain_wake_without_enable_prints_nothing(tmp_path):
    printed = run_deck(tmp_path, "vi_gain.sp", VI_GAIN, vi_enable_wired=0)
    ran_to_end(printed)
    assert unprinted(printed, "wake_ns"), f"wake_ns = {printed.get('wake_ns')}"


def test_vi_gain_unsolved_sweep_prints_nothing(tmp_path):
    printed = run_deck(tmp_path, "vi_gain.sp", ["vco_vi_shorted.spice", "vco_mirror.spice", "vco_dac.spice"])
    ran_to_end(printed)
    for name in ("g_uav", "vbref_mv", "vbp_mv", "wake_ns"):
        assert unprinted(printed, name), f"{name} = {printed.get(name)}"


# dac_ratio.sp

DAC_RATIO = ["vco_vi.spice", "vco_mirror.spice", "vco_dac.spice"]


def unit_average(start, stop):
    """Mean of the unit current while vbref ramps, from the square law of the nfet stand-in."""
    def overdrive(time):
        return BASE["vi_vbref"] + BASE["vi_vbref_slope"] * time - BASE["nfet_vt"]
    low, high = overdrive(start), overdrive(stop)
    return 0.5 * BASE["nfet_kp"] * 4 * (high ** 3 - low ** 3) / (3 * (high - low))


@pytest.mark.parametrize("weights, leak", [((0.97, 1.02, 0.995), 50e-9), ((1.02, 0.995, 0.97), 0.0)])
def test_dac_ratio_weights(tmp_path, weights, leak):
    # vbref ramps, so the unit current differs from one code window to the next, and a bit
    # judged against the copy of another window would be off by 20% or more.
    b0, b1, b2 = weights
    printed = run_deck(tmp_path, "dac_ratio.sp", DAC_RATIO, dac_r0=b0, dac_r1=b1, dac_r2=b2, dac_leak=leak)
    assert number(printed, "b0_ratio") == pytest.approx(b0, abs=1e-4)
    assert number(printed, "b1_ratio") == pytest.approx(b1, abs=1e-4)
    assert number(printed, "b2_ratio") == pytest.approx(b2, abs=1e-4)
    assert number(printed, "unit_ua") == pytest.approx(unit_average(360e-9, 400e-9) * 1e6, rel=1e-3)
    assert number(printed, "off_na") == pytest.approx(leak * 1e9, abs=1e-3)


def test_dac_ratio_unsolved_circuit_prints_nothing(tmp_path):
    printed = run_deck(tmp_path, "dac_ratio.sp", ["vco_vi_shorted.spice", "vco_mirror.spice", "vco_dac.spice"])
    ran_to_end(printed)
    for name in ("b0_ratio", "b1_ratio", "b2_ratio", "unit_ua", "off_na"):
        assert unprinted(printed, name), f"{name} = {printed.get(name)}"


# ring.sp

RING = ["vco_vi.spice", "vco_dac.spice", "vco_mirror.spice", "vco_ring_biased.spice", "vco_buf.spice"]
RING_CURRENTS = [80e-6, 110e-6, 135e-6, 160e-6]


def ring_rises(params, current, enable, count, after, offset=0.3):
    """Rising edges of the biased ring stand-in, from its phase in closed form.

    The enable and the bias current ramp over 100 ps, which we take as a step at its middle."""
    settled = current / (current / params["ring_fmax"] + params["ring_b"])
    excess, tau = params["ring_excess"], params["ring_tau"]
    start = enable + 50e-12

    def phase(time):
        return settled * (time - start + excess * tau * (1 - math.exp(-(time - start) / tau)))

    edges = []
    cycle = 0
    while len(edges) < count:
        target = cycle + offset
        low, high = start, start + (target + 1) / settled
        for _ in range(100):
            middle = (low + high) / 2
            low, high = (middle, high) if phase(middle) < target else (low, middle)
        if low > after:
            edges.append(low)
        cycle += 1
    return edges


def ring_expected(params):
    freqs = []
    for current in RING_CURRENTS:
        edges = ring_rises(params, current, 5e-9, 31, 60e-9)
        freqs.append(30 / (edges[30] - edges[0]))
    edges = ring_rises(params, 110e-6, 2e-6, 71, 2e-6)
    periods = [edges[k + 1] - edges[k] for k in range(70)]
    settled = sum(periods[50:70]) / 20
    late = [k for k in range(70) if abs(periods[k] / settled - 1) > 0.01]
    steps = [(freqs[k + 1] - freqs[k]) / (RING_CURRENTS[k + 1] - RING_CURRENTS[k]) for k in range(3)]
    return {
        "f80_mhz": freqs[0] / 1e6, "f110_mhz": freqs[1] / 1e6,
        "f135_mhz": freqs[2] / 1e6, "f160_mhz": freqs[3] / 1e6,
        "fmax_mhz": params["ring_fmax"] / 1e6,
        "gain110_mhz_per_ua": params["ring_b"] * freqs[1] ** 2 / 110e-6 ** 2 / 1e12,
        "ring_gain_ratio": max(steps) / min(steps),
        "supply110_ua": (params["ring_ceff"] * VDD * freqs[1] + params["buf_i"] + params["buf_leak"]) * 1e6,
        "duty_pct": 40.0,
        "wake_ns": (edges[late[-1] + 1] - 2e-6) * 1e9,
        "pd_leak_ua": params["buf_leak"] * 1e6,
    }


# With a negative ring_fmax the frequency bends up, so the largest step is the last one.
@pytest.mark.parametrize("fmax, f110", [(900e6, 400e6), (-2000e6, 400e6)])
def test_ring_figures(tmp_path, fmax, f110):
    params = dict(BASE, ring_fmax=fmax, ring_b=110e-6 * (1 / f110 - 1 / fmax))
    printed = run_deck(tmp_path, "ring.sp", RING, ring_fmax=params["ring_fmax"], ring_b=params["ring_b"])
    expected = ring_expected(params)
    first_step = (expected["f110_mhz"] - expected["f80_mhz"]) / 30
    last_step = (expected["f160_mhz"] - expected["f135_mhz"]) / 25
    assert (first_step > last_step) == (fmax > 0)
    for name in ("f80_mhz", "f110_mhz", "f135_mhz", "f160_mhz"):
        assert number(printed, name) == pytest.approx(expected[name], rel=2e-4), name
    for name in ("fmax_mhz", "gain110_mhz_per_ua", "ring_gain_ratio", "supply110_ua", "pd_leak_ua"):
        assert number(printed, name) == pytest.approx(expected[name], rel=2e-3), name
    assert number(printed, "duty_pct") == pytest.approx(expected["duty_pct"], abs=0.05)
    assert number(printed, "wake_ns") == pytest.approx(expected["wake_ns"], abs=0.1)


def code7_expected(params):
    """Current into vbp at code 7 and 1.2 V, and the biased ring's frequency on it."""
    unit = 0.5 * params["nfet_kp"] * 4 * max(params["vi_vbref"] - params["nfet_vt"], 0) ** 2
    control = 1.2 - 1.0
    current = (params["vi_i0"] + params["vi_g"] * control + params["vi_a"] * control ** 2
               + unit * (params["dac_r0"] + 2 * params["dac_r1"] + 4 * params["dac_r2"]) + params["dac_leak"])
    return current / (current / params["ring_fmax"] + params["ring_b"]), current


# The DAC unit is a sizeable share of the current, and the bit weights differ, so code 3 or 6
# instead of 7 shows. vbref is held still for a fixed unit.
@pytest.mark.parametrize("overrides", [
    dict(vi_i0=60e-6, vi_g=147.5e-6, vi_a=3e-3, vi_vbref=0.65, dac_r0=0.97, dac_r1=1.02, dac_r2=0.995,
         dac_leak=50e-9, ring_fmax=900e6, ring_b=110e-6 * (1 / 400e6 - 1 / 900e6)),
    dict(vi_i0=40e-6, vi_g=100e-6, vi_a=0.0, vi_vbref=0.6, dac_r0=1.02, dac_r1=0.995, dac_r2=0.97,
         ring_fmax=-2000e6, ring_b=110e-6 * (1 / 350e6 + 1 / 2000e6)),
])
def test_ring_code7(tmp_path, overrides):
    params = dict(BASE, vi_vbref_slope=0.0, **overrides)
    printed = run_deck(tmp_path, "ring.sp", RING, vi_vbref_slope=0.0, **overrides)
    freq, current = code7_expected(params)
    assert number(printed, "i_code7_ua") == pytest.approx(current * 1e6, rel=1e-3)
    assert number(printed, "f_code7_mhz") == pytest.approx(freq / 1e6, rel=2e-4)


def headroom_expected(params):
    """V_DS - V_DSAT in mV of the probed devices at the bias points of the stand-ins, vbref held still.

    The mirror input sits at vdd - mirror_drop and the control at 1.2 V. For the square-law nfet
    stand-in the margin is v(d) - v(g) + nfet_vt, whatever the source."""
    drop, vt, swing = params["mirror_drop"], params["pfet_vt"], params["ring_hr_swing"]
    vx, vxq, vbpc = params["mirror_vx"], params["mirror_vxq"], params["mirror_vbpc"]
    vbp, vbref, nvt = VDD - drop, params["vi_vbref"], params["nfet_vt"]
    fingers = [vbp - params["vi_finger_drop"]
               - params["vi_finger_step"] * ((finger + 7 - params["vi_worst_finger"]) % 8) - 1.2 + nvt
               for finger in range(1, 9)]
    units = [vbp - params["dac_drop"] * params[f"dac_r{bit}"] - vbref + nvt for bit in (0, 1, 1, 2, 2, 2, 2)]
    volts = {
        "hr_mirror_mv": (VDD - vx) - (drop - vt),
        "hr_cascode_mv": (vx - (VDD - drop)) - (vx - vbpc - vt),
        "hr_qmirror_mv": (VDD - vxq) - (drop - vt),
        "hr_qcascode_mv": (vxq - params["mirror_vcq"]) - (vxq - vbpc - vt),
        "hr_pstarver_mv": params["ring_hr_ps"] + swing,
        "hr_nstarver_mv": params["ring_hr_ns"] - swing,
        "hr_input_mv": min(fingers),
        "hr_sink_mv": params["vi_src"] - vbref + nvt,
        "hr_dac_mv": min(units),
    }
    return {name: value * 1e3 for name, value in volts.items()}


# The ring stand-in swings each starver margin by 50 mV in step with n3, so a starver read on the
# wrong edge is 100 mV off. The least figure sits first, last and four times in between. The worst
# input finger moves from the first to the last and the worst DAC unit from bit 0 to bit 2, so a
# deck that reads one finger or unit only, or the greatest, is off by 10 mV or more.
@pytest.mark.parametrize("least, overrides", [
    ("hr_mirror_mv", dict(mirror_vx=1.33, ring_hr_ps=0.073, ring_hr_ns=0.18, vi_worst_finger=1,
                          dac_r0=1.03, dac_r1=0.995, dac_r2=0.97)),
    ("hr_qcascode_mv", dict(mirror_vx=1.28, mirror_vxq=1.3, mirror_vcq=1.25, vi_worst_finger=8)),
    ("hr_nstarver_mv", dict(dac_r0=0.97, dac_r1=1.02, dac_r2=0.995)),
    ("hr_input_mv", dict(vi_finger_drop=0.15, vi_worst_finger=5)),
    ("hr_sink_mv", dict(vi_src=0.1, vi_worst_finger=7, dac_r0=0.97, dac_r1=1.02, dac_r2=0.995)),
    ("hr_dac_mv", dict(dac_drop=0.82, dac_r0=0.97, dac_r1=0.995, dac_r2=1.03, vi_worst_finger=2)),
])
def test_ring_headroom(tmp_path, least, overrides):
    expected = headroom_expected(dict(BASE, **overrides))
    assert min(expected, key=expected.get) == least
    values = sorted(expected.values())
    assert min(b - a for a, b in zip(values, values[1:])) > 5

    printed = run_deck(tmp_path, "ring.sp", RING, vi_vbref_slope=0.0, **overrides)
    ran_to_end(printed)
    for name, value in expected.items():
        assert number(printed, name) == pytest.approx(value, abs=0.5), name
    assert number(printed, "hr_min_mv") == pytest.approx(expected[least], abs=0.5)


@pytest.fixture(scope="module")
def stopped_ring(tmp_path_factory):
    printed = run_deck(tmp_path_factory.mktemp("stopped"), "ring.sp",
                       ["vco_vi.spice", "vco_dac.spice", "vco_mirror.spice", "vco_ring_stopped.spice",
                        "vco_buf.spice"])
    # the deck must still reach its print lines
    number(printed, "pd_leak_ua")
    return printed


def test_ring_stopped_prints_no_frequency(stopped_ring):
    ran_to_end(stopped_ring)
    for name in ("f80_mhz", "f110_mhz", "f135_mhz", "f160_mhz", "fmax_mhz", "gain110_mhz_per_ua",
                 "ring_gain_ratio", "supply110_ua", "duty_pct"):
        assert unprinted(stopped_ring, name), f"{name} = {stopped_ring.get(name)}"


def test_ring_stopped_prints_no_wake(stopped_ring):
    ran_to_end(stopped_ring)
    assert unprinted(stopped_ring, "wake_ns"), f"wake_ns = {stopped_ring.get('wake_ns')}"


HEADROOM = ("hr_mirror_mv", "hr_cascode_mv", "hr_qmirror_mv", "hr_qcascode_mv", "hr_pstarver_mv",
            "hr_nstarver_mv", "hr_input_mv", "hr_sink_mv", "hr_dac_mv", "hr_min_mv")


def test_ring_stopped_prints_no_headroom(stopped_ring):
    ran_to_end(stopped_ring)
    for name in HEADROOM:
        assert unprinted(stopped_ring, name), f"{name} = {stopped_ring.get(name)}"


@pytest.fixture(scope="module")
def dead_vi(tmp_path_factory):
    printed = run_deck(tmp_path_factory.mktemp("dead_vi"), "ring.sp",
                       ["vco_vi_dead.spice", "vco_dac.spice", "vco_mirror.spice", "vco_ring_biased.spice",
                        "vco_buf.spice"])
    # the first chain runs on its own bias and is unaffected
    number(printed, "f110_mhz")
    return printed


# a ring that never starts, and a V-to-I whose reference never starts
@pytest.mark.parametrize("case", ["stopped_ring", "dead_vi"])
def test_ring_prints_no_code7(case, request):
    printed = request.getfixturevalue(case)
    ran_to_end(printed)
    for name in ("f_code7_mhz", "i_code7_ua"):
        assert unprinted(printed, name), f"{name} = {printed.get(name)}"


def standin_without(folder, standin, prefixes, count):
    """A copy of a stand-in, written to the folder, without the lines that start with the prefixes."""
    with open(os.path.join(STANDINS, standin)) as handle:
        lines = handle.read().splitlines()
    kept = [line for line in lines if not line.startswith(prefixes)]
    assert len(kept) == len(lines) - count
    path = folder / standin.replace(".spice", "_cut.spice")
    path.write_text("\n".join(kept) + "\n")
    return str(path)


# One probed device taken out of its stand-in leaves its own figure and the least unprinted, and
# every other figure printed. The finger and the unit sit inside their groups.
@pytest.mark.parametrize("standin, device, figure", [
    ("vco_ring_biased.spice", "xps3 ", "hr_pstarver_mv"),
    ("vco_vi.spice", "xin5 ", "hr_input_mv"),
    ("vco_vi.spice", "xsink ", "hr_sink_mv"),
    ("vco_dac.spice", "xu3 ", "hr_dac_mv"),
])
def test_ring_missing_device_prints_no_headroom(tmp_path, standin, device, figure):
    standins = [standin_without(tmp_path, name, device, 1) if name == standin else name for name in RING]
    printed = run_deck(tmp_path, "ring.sp", standins)
    ran_to_end(printed)
    for name in (figure, "hr_min_mv"):
        assert unprinted(printed, name), f"{name} = {printed.get(name)}"
    for name in HEADROOM:
        if name not in (figure, "hr_min_mv"):
            number(printed, name)


# ring_cap.sp

RING_CAP = ["vco_vi.spice", "vco_dac.spice", "vco_mirror.spice", "vco_ring.spice", "vco_buf.spice"]


@pytest.mark.parametrize("freq, current", [(400e6, 216e-6), (350e6, 180e-6)])
def test_ring_cap(tmp_path, freq, current):
    # The stand-in runs 10% fast on more current for its first 40 ns, which the window must skip,
    # and its ripple averages out only over whole periods. The buffer's supply must not count.
    printed = run_deck(tmp_path, "ring_cap.sp", RING_CAP, ring_f=freq, ring_i=current)
    bias = 0.5 * BASE["pfet_kp"] * (40 / 0.5) * (BASE["mirror_drop"] - BASE["pfet_vt"]) ** 2
    assert number(printed, "freq_mhz") == pytest.approx(freq / 1e6, rel=1e-4)
    assert number(printed, "iring_ua") == pytest.approx(current * 1e6, rel=1e-3)
    assert number(printed, "ibias_ua") == pytest.approx(bias * 1e6, rel=1e-4)
    assert number(printed, "ceff_ff") == pytest.approx(current / (freq * VDD) * 1e15, rel=1e-3)


def test_ring_cap_stopped_prints_nothing(tmp_path):
    printed = run_deck(tmp_path, "ring_cap.sp", RING_CAP[:3] + ["vco_ring_stopped.spice", "vco_buf.spice"])
    ran_to_end(printed)
    for name in ("freq_mhz", "iring_ua", "ibias_ua", "ceff_ff"):
        assert unprinted(printed, name), f"{name} = {printed.get(name)}"


# vi_dac.sp

VI_DAC = ["vco_vi.spice", "vco_dac.spice"]
VI_DAC_FIGURES = (
    "i_0v8_ua", "i_1v0_ua", "i_1v2_ua", "g_0v8_uav", "g_1v0_uav", "g_1v2_uav", "g_ratio",
    "i_ref_ua", "i_sink_ua", "vbref_mv", "vsrc_mv",
    *(f"dac_ua_code{code}" for code in range(8)), "dac_unit_ua",
    "headroom_input_mv", "headroom_sink_mv", "headroom_dac_mv",
    "pd_current_ua", "pd_vbref_mv", "wake_vbref_ns", "wake_iout_ns",
)
CONTROL_POINTS = {"0v8": 0.8, "1v0": 1.0, "1v2": 1.2}


def vi_transfer(offset, slope, curvature):
    """Output current in uA and gain in uA/V of the V-to-I stand-in at the three control points."""
    figures = {}
    for label, vctrl in CONTROL_POINTS.items():
        x = vctrl - 1.0
        figures[f"i_{label}_ua"] = (offset + slope * x + curvature * x ** 2) * 1e6
        figures[f"g_{label}_uav"] = (slope + 2 * curvature * x) * 1e6
    return figures


# The ends sit 2 x 24 uA or 2 x 16 uA apart, so a swapped end, a swapped sign or a halved slope shows.
@pytest.mark.parametrize("offset, slope", [(40e-6, 120e-6), (60e-6, -80e-6)])
def test_vi_dac_linear_transfer(tmp_path, offset, slope):
    printed = run_deck(tmp_path, "vi_dac.sp", VI_DAC, vi_i0=offset, vi_g=slope, vi_a=0.0)
    for name, value in vi_transfer(offset, slope, 0.0).items():
        assert number(printed, name) == pytest.approx(value, rel=1e-4), name
    assert number(printed, "g_ratio") == pytest.approx(1.0, abs=1e-4)


# The gain rises with vctrl for a positive curvature and falls for a negative one, so the
# highest and lowest gain swap ends. Newton stops within its tolerance of the curved source, about
# 150 uA/V^2 x (5 mV)^2 = 4 nA off, so the currents get 10 nA.
@pytest.mark.parametrize("curvature", [150e-6, -150e-6])
def test_vi_dac_curved_transfer(tmp_path, curvature):
    slope = 147.5e-6
    expected = vi_transfer(BASE["vi_i0"], slope, curvature)
    ends = (expected["g_0v8_uav"], expected["g_1v2_uav"])
    assert max(ends) / min(ends) > 2

    printed = run_deck(tmp_path, "vi_dac.sp", VI_DAC, vi_g=slope, vi_a=curvature)
    for name, value in expected.items():
        tolerance = dict(abs=0.01) if name.startswith("i_") else dict(rel=1e-4)
        assert number(printed, name) == pytest.approx(value, **tolerance), name
    assert number(printed, "g_ratio") == pytest.approx(max(ends) / min(ends), rel=1e-4)


def dac_current(code, ratios, leak):
    """Current of the DAC stand-in in uA at a code, with vbref at its starting value."""
    unit = 0.5 * BASE["nfet_kp"] * 4 * (BASE["vi_vbref"] - BASE["nfet_vt"]) ** 2
    weight = sum(2 ** bit * ratios[bit] for bit in range(3) if code >> bit & 1)
    return (unit * weight + leak) * 1e6


# The bit weights are unequal, so a code read with its bits swapped shows. The deck takes the least
# headroom of the seven units at code 7 with iout at 0.75 V, and the least sits on bit 0, 1 and 2 in
# turn. A unit's drain falls dac_drop x its ratio below iout only while its bit is set.
@pytest.mark.parametrize("ratios, leak, worst", [
    ((1.03, 0.995, 0.97), 50e-9, 0),
    ((0.97, 1.02, 0.995), 0.0, 1),
    ((0.97, 0.995, 1.03), 0.0, 2),
])
def test_vi_dac_band_dac(tmp_path, ratios, leak, worst):
    margins = [0.75 - BASE["dac_drop"] * ratio - (BASE["vi_vbref"] - BASE["nfet_vt"]) for ratio in ratios]
    assert margins.index(min(margins)) == worst
    assert sorted(margins)[1] - min(margins) > 4e-3

    printed = run_deck(tmp_path, "vi_dac.sp", VI_DAC, dac_r0=ratios[0], dac_r1=ratios[1], dac_r2=ratios[2],
                       dac_leak=leak)
    for code in range(8):
        assert number(printed, f"dac_ua_code{code}") == pytest.approx(dac_current(code, ratios, leak), abs=1e-4)
    assert number(printed, "dac_unit_ua") == pytest.approx(dac_current(7, ratios, leak) / 7, abs=1e-4)
    assert number(printed, "headroom_dac_mv") == pytest.approx(min(margins) * 1e3, abs=0.5)


# The bias op reads the reference diode and the standing sink by their device names. The stand-in's
# diode is twice the sink's width, so the two currents differ by 2 and a swapped probe shows, and
# vbref and src sit apart in both cases.
@pytest.mark.parametrize("vbref, src", [(0.55, 0.5), (0.60, 0.35)])
def test_vi_dac_bias(tmp_path, vbref, src):
    standin = standin_with_diode(tmp_path)
    printed = run_deck(tmp_path, "vi_dac.sp", [standin, "vco_dac.spice"], vi_vbref=vbref, vi_src=src,
                       vi_vbref_slope=0.0)
    overdrive = vbref - BASE["nfet_vt"]
    assert number(printed, "i_ref_ua") == pytest.approx(0.5 * BASE["nfet_kp"] * 8 * overdrive ** 2 * 1e6, rel=1e-4)
    assert number(printed, "i_sink_ua") == pytest.approx(0.5 * BASE["nfet_kp"] * 4 * overdrive ** 2 * 1e6, rel=1e-4)
    assert number(printed, "vbref_mv") == pytest.approx(vbref * 1e3, abs=1e-3)
    assert number(printed, "vsrc_mv") == pytest.approx(src * 1e3, abs=1e-3)


def standin_with_diode(folder):
    """The V-to-I stand-in with a reference diode xdiode, W=8 L=1, on vbref."""
    with open(os.path.join(STANDINS, "vco_vi.spice")) as handle:
        text = handle.read()
    assert "xdiode" not in text
    path = folder / "vco_vi_with_diode.spice"
    path.write_text(text.replace(".ends vco_vi",
                                 "xdiode vbref vbref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1\n.ends vco_vi"))
    return str(path)


# At 1.2 V control and the mirror input at 0.75 V, finger k's margin is
# 0.75 - drop - step x m - src - (1.2 - src - vt), least on the finger with m = 7, and the sink's
# src - (vbref - vt). With the least finger first or last, a deck that read one finger only would be
# off by a step or more.
@pytest.mark.parametrize("worst, drop, src", [(3, 0.02, 0.5), (8, -0.15, 0.3), (1, 0.0, 0.45)])
def test_vi_dac_input_and_sink_headroom(tmp_path, worst, drop, src):
    printed = run_deck(tmp_path, "vi_dac.sp", VI_DAC, vi_worst_finger=worst, vi_finger_drop=drop, vi_src=src,
                       vi_vbref_slope=0.0)
    vt = BASE["nfet_vt"]
    fingers = []
    for k in range(1, 9):
        m = (k + 7 - worst) % 8
        fingers.append(0.75 - drop - BASE["vi_finger_step"] * m - src - (1.2 - src - vt))
    assert fingers.index(min(fingers)) == worst - 1
    assert number(printed, "headroom_input_mv") == pytest.approx(min(fingers) * 1e3, abs=0.01)
    assert number(printed, "headroom_sink_mv") == pytest.approx((src - (BASE["vi_vbref"] - vt)) * 1e3, abs=0.01)


def standin_with_switched_reference(folder):
    """The V-to-I stand-in with a reference that follows en: vbref rises from vi_vbref_off to vi_vbref
    through an RC of vi_ref_tau after en, the reference current flows only while en is high, and
    vi_pd_leak flows from vdd to vss at all times."""
    with open(os.path.join(STANDINS, "vco_vi.spice")) as handle:
        text = handle.read()
    fixed = ("vref vbref vss pwl(0 {vi_vbref} 1 {vi_vbref + vi_vbref_slope})\n"
             "iref vdd vbref {vi_iref}\n")
    assert fixed in text
    switched = (
        "eref_drive ref_drive vss en vss 1\n"
        "rref_rc ref_drive ref_rc 1k\n"
        "cref_rc ref_rc vss {vi_ref_tau / 1k}\n"
        "bref vbref vss v = {vi_vbref_off} + ({vi_vbref} - {vi_vbref_off}) * v(ref_rc, vss) / v(vdd, vss)\n"
        "bref_i vdd vbref i = {vi_iref} * v(en, vss) / v(vdd, vss)\n"
        "ileak vdd vss {vi_pd_leak}\n")
    path = folder / "vco_vi_switched.spice"
    path.write_text(text.replace(fixed, switched))
    return str(path)


SWITCHED = dict(vi_vbref_off=3e-3, vi_pd_leak=0.3e-6, vi_ref_tau=8e-9)


# In power-down the reference is off, so the DAC units carry only their leak; the deck adds the
# supply's current and the mirror input's. Both sources are unequal, so one left out shows.
@pytest.mark.parametrize("leak, dac_leak", [(0.3e-6, 50e-9), (20e-9, 0.4e-6)])
def test_vi_dac_power_down(tmp_path, leak, dac_leak):
    standin = standin_with_switched_reference(tmp_path)
    params = dict(SWITCHED, vi_pd_leak=leak, dac_leak=dac_leak)
    printed = run_deck(tmp_path, "vi_dac.sp", [standin, "vco_dac.spice"], **params)
    assert number(printed, "pd_current_ua") == pytest.approx((leak + dac_leak) * 1e6, abs=1e-4)
    assert number(printed, "pd_vbref_mv") == pytest.approx(3.0, abs=1e-3)


def rc_after_ramp(t, tau, ramp=200e-12):
    """Share of its final value that an RC driven by a linear ramp from t = 0 has reached."""
    if t <= 0:
        return 0.0
    if t < ramp:
        return (t - tau * (1 - math.exp(-t / tau))) / ramp
    return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-t / tau)


def last_late_ns(wave, final, stop):
    """Time in ns from the edge to the last instant more than 1% from the final value, on a 10 ps grid."""
    late = [k * 10e-12 for k in range(int(stop / 10e-12) + 1) if abs(wave(k * 10e-12) / final - 1) > 0.01]
    return late[-1] * 1e9


# en rises at 200 ns. vbref follows the reference's RC and the mirror input carries the V-to-I
# output, with its own RC, and the seven DAC units on vbref's square law. The two time constants
# swap between the cases, so a swapped figure shows.
@pytest.mark.parametrize("ref_tau, vi_tau", [(8e-9, 20e-9), (20e-9, 5e-9)])
def test_vi_dac_wake(tmp_path, ref_tau, vi_tau):
    standin = standin_with_switched_reference(tmp_path)
    params = dict(SWITCHED, vi_ref_tau=ref_tau, vi_tau=vi_tau, dac_leak=0.0)
    printed = run_deck(tmp_path, "vi_dac.sp", [standin, "vco_dac.spice"], **params)

    off, on, vt = SWITCHED["vi_vbref_off"], BASE["vi_vbref"], BASE["nfet_vt"]

    def vbref(t):
        return off + (on - off) * rc_after_ramp(t, ref_tau)

    def iout(t):
        dac = 0.5 * BASE["nfet_kp"] * 4 * max(vbref(t) - vt, 0) ** 2 * 7
        return BASE["vi_i0"] * rc_after_ramp(t, vi_tau) + dac

    expected_v = last_late_ns(vbref, on, 400e-9)
    expected_i = last_late_ns(iout, iout(400e-9), 400e-9)
    assert abs(expected_v - expected_i) > 10
    assert number(printed, "wake_vbref_ns") == pytest.approx(expected_v, abs=0.1)
    assert number(printed, "wake_iout_ns") == pytest.approx(expected_i, abs=0.1)


def standin_failing(folder, standin, cell, condition):
    """A copy of a stand-in whose op has no solution while condition holds: a source that is then
    1/0. (The square root of -1 is no use here: it stops every op, whichever branch is taken.)"""
    with open(os.path.join(STANDINS, standin)) as handle:
        text = handle.read()
    end = f".ends {cell}"
    assert text.count(end) == 1
    path = folder / f"failing_{standin}"
    path.write_text(text.replace(end, f"bfail fail vss v = ({condition}) ? 1/0 : 0\nrfail fail vss 1k\n{end}"))
    return str(path)


# An op that fails after an earlier one solved leaves the earlier state in every probe, so each
# op's figures must stay unprinted while the figures of the ops around it still print.
def test_vi_dac_failed_power_down_prints_nothing(tmp_path):
    vi = standin_failing(tmp_path, "vco_vi.spice", "vco_vi", f"v(en, vss) < {VDD / 2}")
    printed = run_deck(tmp_path, "vi_dac.sp", [vi, "vco_dac.spice"])
    ran_to_end(printed)
    number(printed, "headroom_sink_mv")
    number(printed, "dac_ua_code7")
    for name in ("pd_current_ua", "pd_vbref_mv", "wake_vbref_ns", "wake_iout_ns"):
        assert unprinted(printed, name), f"{name} = {printed.get(name)}"


@pytest.mark.parametrize("failing", [5, 7])
def test_vi_dac_failed_code_prints_nothing(tmp_path, failing):
    code = (f"(v(b0, vss) > {VDD / 2} ? 1 : 0) + (v(b1, vss) > {VDD / 2} ? 2 : 0) + "
            f"(v(b2, vss) > {VDD / 2} ? 4 : 0)")
    dac = standin_failing(tmp_path, "vco_dac.spice", "vco_dac", f"abs({code} - {failing}) < 0.5")
    printed = run_deck(tmp_path, "vi_dac.sp", ["vco_vi.spice", dac])
    ran_to_end(printed)
    for code_number in range(7):
        if code_number != failing:
            number(printed, f"dac_ua_code{code_number}")
    assert unprinted(printed, f"dac_ua_code{failing}")
    if failing == 7:
        assert unprinted(printed, "dac_unit_ua"), f"dac_unit_ua = {printed.get('dac_unit_ua')}"
    else:
        number(printed, "dac_ua_code7")
        number(printed, "dac_unit_ua")


def test_vi_dac_failed_bias_prints_nothing(tmp_path):
    # No solution at 1.0 V control: the sweep stops there and the bias op fails after the sweep's
    # earlier points solved; the headroom op at 1.2 V still solves.
    vi = standin_failing(tmp_path, "vco_vi.spice", "vco_vi", "abs(v(vctrl, vss) - 1.0) < 1e-3")
    printed = run_deck(tmp_path, "vi_dac.sp", [vi, "vco_dac.spice"])
    ran_to_end(printed)
    number(printed, "headroom_sink_mv")
    for name in ("i_ref_ua", "i_sink_ua", "vbref_mv", "vsrc_mv", "i_1v0_ua", "i_1v2_ua", "g_1v2_uav", "g_ratio"):
        assert unprinted(printed, name), f"{name} = {printed.get(name)}"


def test_vi_gain_stopped_sweep_prints_nothing(tmp_path):
    # The sweep stops after its third point, and the fourth would otherwise read the third.
    vi = standin_failing(tmp_path, "vco_vi.spice", "vco_vi", "v(vctrl, vss) > 1.005")
    printed = run_deck(tmp_path, "vi_gain.sp", [vi, "vco_mirror.spice", "vco_dac.spice"])
    ran_to_end(printed)
    for name in ("g_uav", "vbref_mv", "vbp_mv"):
        assert unprinted(printed, name), f"{name} = {printed.get(name)}"


def test_vi_dac_unsolved_circuit_prints_nothing(tmp_path):
    printed = run_deck(tmp_path, "vi_dac.sp", ["vco_vi_shorted.spice", "vco_dac.spice"])
    ran_to_end(printed)
    for name in VI_DAC_FIGURES:
        assert unprinted(printed, name), f"{name} = {printed.get(name)}"


def test_vi_dac_unread_probes_print_nothing(tmp_path):
    # The V-to-I copy lacks its input fingers, its sink and the source that holds src, and the DAC
    # copy lacks xu6.
    vi = standin_without(tmp_path, "vco_vi.spice", ("xin", "xsink ", "vsource "), 10)
    dac = standin_without(tmp_path, "vco_dac.spice", "xu6 ", 1)

    printed = run_deck(tmp_path, "vi_dac.sp", [vi, dac])
    ran_to_end(printed)
    number(printed, "dac_ua_code7")
    for name in ("i_ref_ua", "i_sink_ua", "vsrc_mv", "headroom_input_mv", "headroom_sink_mv", "headroom_dac_mv"):
        assert unprinted(printed, name), f"{name} = {printed.get(name)}"


def test_vi_dac_wake_without_enable_prints_nothing(tmp_path):
    printed = run_deck(tmp_path, "vi_dac.sp", VI_DAC, vi_enable_wired=0, vi_vbref_slope=0.0)
    ran_to_end(printed)
    for name in ("wake_vbref_ns", "wake_iout_ns"):
        assert unprinted(printed, name), f"{name} = {printed.get(name)}"


# decks that stop early

BLOCK_DECKS = {"vi_gain.sp": VI_GAIN, "dac_ratio.sp": DAC_RATIO, "ring.sp": RING, "ring_cap.sp": RING_CAP,
               "vi_dac.sp": VI_DAC}


@pytest.mark.parametrize("deck", sorted(BLOCK_DECKS))
def test_cut_deck_is_reported_stopped(tmp_path, deck):
    # ngspice warns of the missing .endc, runs the half that is left and still exits with 0.
    with open(os.path.join(BENCHES, deck)) as handle:
        lines = handle.read().splitlines()
    start, stop = lines.index(".control"), lines.index(".endc")
    cut = tmp_path / deck
    cut.write_text("\n".join(lines[:(start + stop) // 2]) + "\n")
    for folder in ("whole", "cut"):
        (tmp_path / folder).mkdir()

    whole = run_deck(tmp_path / "whole", deck, BLOCK_DECKS[deck])
    ran_to_end(whole)
    printed = run_deck(tmp_path / "cut", str(cut), BLOCK_DECKS[deck])
    assert not printed.ended
    assert set(printed) < set(whole)


@pytest.mark.parametrize("deck", sorted(BLOCK_DECKS))
def test_aborted_deck_is_reported_stopped(tmp_path, deck):
    # A V-to-I stand-in that names an undefined cell stops ngspice before the control section, so
    # every figure is left unprinted, as for an unsolved circuit.
    with open(os.path.join(STANDINS, "vco_vi.spice")) as handle:
        text = handle.read()
    standin = tmp_path / "vco_vi_undefined_cell.spice"
    standin.write_text(text.replace(".ends vco_vi", "xspare vdd vss vco_spare\n.ends vco_vi"))

    standins = [str(standin) if name == "vco_vi.spice" else name for name in BLOCK_DECKS[deck]]
    assert str(standin) in standins

    printed = run_deck(tmp_path, deck, standins)
    assert printed == {}
    assert not printed.ended
