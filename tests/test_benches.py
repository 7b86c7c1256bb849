"""Bench measurements on ideal devices."""

import math
import os
import re
import subprocess

import numpy as np
import pytest
from scipy.optimize import minimize_scalar

TESTS = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(os.path.dirname(TESTS), "benches")
CASES = os.path.join(TESTS, "cases")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

KELVIN = 300.15
Z0 = 50.0
SUPPLY = 1.2
SUPPLY_RESISTANCE = 0.5
SUPPLY_INDUCTANCE = 0.5e-9

# ideal amplifier defaults
AMPLIFIER = dict(rin=100.0, lin=3e-9, cin=1e-6, gain_in=4.0, gain_out=2.0, trap_hz=3.6022e9,
                 trap_l=2e-9, trap_r=1.0, feedback=10e3, detector_load=2e3)
INPUTS = {
    "inductive": {},
    "capacitive": dict(lin=1e-12, cin=0.7e-12),
}
OPEN_TRAP = dict(trap_r=1e6)

# ideal bias defaults
BIAS = dict(bias_gm=1e-3, bias_r=200e3, bias_c=1e-12, supply_load=12e3, irep_current=50e-6)

# ideal detector defaults
DETECTOR = dict(input_c=1e-12, detector_gain=10.0, idle_level=0.25)


class Result:
    def __init__(self, figures, errors, log):
        self.figures = figures
        self.errors = errors
        self.log = log

    def __getitem__(self, name):
        assert name in self.figures, f"no value for {name}\n{self.log}"
        return self.figures[name]

    def missing(self, name):
        return name not in self.figures


def run_bench(tmp_path, bench, case, **params):
    """Run a bench on an ideal device and return the figures it prints."""
    with open(os.path.join(BENCHES, bench + ".sp")) as handle:
        lines = handle.read().splitlines()

    # swap the chip for the ideal device and point the other includes home; the test's
    # parameters go last, before .end, so they override the case's and the deck's own, as
    # signoff's --at does
    deck = [lines[0], f".param vdd={SUPPLY}", ".temp 27"]
    for line in lines[1:]:
        words = line.split()
        if words[:2] == [".include", "chip.inc"]:
            deck.append(".include " + os.path.join(CASES, case))
        elif words[:1] == [".include"]:
            deck.append(".include " + os.path.join(BENCHES, words[1]))
        elif words[:1] == [".end"]:
            continue
        else:
            deck.append(line)
    deck += [f".param {name}={value!r}" for name, value in params.items()]
    deck.append(".end")
    path = tmp_path / (bench + ".sp")
    path.write_text("\n".join(deck) + "\n")

    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    log = done.stdout + done.stderr

    # keep finite numbers only, so -INF or nan counts as no value
    figures = {}
    for text in done.stdout.splitlines():
        match = FIGURE.match(text.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            figures[match.group(1)] = value
    errors = [text for text in log.splitlines() if "error" in text.lower()]
    if done.returncode:
        errors.append(f"ngspice exit status {done.returncode}")
    print(f"{bench} on {case} {params}: {figures}")
    return Result(figures, errors, log)


def db(value):
    return 20 * np.log10(np.abs(value))


def amplifier_y(frequency, params, detector=True, pad=0.0):
    """Y-parameters of the ideal amplifier, with the bench's pads when given."""
    s = 2j * np.pi * np.asarray(frequency, float)
    branch = 1 / (params["rin"] + s * params["lin"] + 1 / (s * params["cin"]))
    trap_c = 1 / ((2 * np.pi * params["trap_hz"]) ** 2 * params["trap_l"])
    trap = params["trap_r"] + s * params["trap_l"] + 1 / (s * trap_c)
    if detector:
        trap = 1 / (1 / trap + 1 / params["detector_load"])
    transfer = params["gain_in"] * params["gain_out"] * trap / (50 + trap) / 50
    reverse = 1 / params["feedback"]
    return (branch + reverse + s * pad, -reverse + 0 * s,
            -reverse - transfer, 1 / 50 + reverse + s * pad)


def s_from_y(y):
    y11, y12, y21, y22 = (Z0 * value for value in y)
    determinant = (1 + y11) * (1 + y22) - y12 * y21
    return (((1 - y11) * (1 + y22) + y12 * y21) / determinant,
            -2 * y12 / determinant,
            -2 * y21 / determinant,
            ((1 + y11) * (1 - y22) + y12 * y21) / determinant)


def amplifier(variant, **changes):
    return {**AMPLIFIER, **INPUTS[variant], **changes}


def s21_db(frequency, params):
    return db(s_from_y(amplifier_y(frequency, params))[2])


def source_amplitude(dbm):
    """Open-circuit amplitude of a 50 ohm source with the given available power."""
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (dbm / 10))


@pytest.mark.parametrize("variant", INPUTS)
def test_sparam_gain_and_notch(tmp_path, variant):
    params = amplifier(variant)
    result = run_bench(tmp_path, "sparam", "ideal_amplifier.spice", **INPUTS[variant])
    assert result["s21_2g45_db"] == pytest.approx(s21_db(2.45e9, params), abs=0.001)
    assert result["s21_5g25_db"] == pytest.approx(s21_db(5.25e9, params), abs=0.001)

    # place the exact minimum over 1 MHz off the grid, so a wrong shift shows
    notch = minimize_scalar(lambda ghz: s21_db(ghz * 1e9, params), bounds=(3.2, 4.0),
                            method="bounded", options=dict(xatol=1e-9))
    assert abs(notch.x * 200 - round(notch.x * 200)) * 5 > 1
    assert result["notch_ghz"] == pytest.approx(notch.x, abs=2e-4)
    assert result["notch_depth_db"] == pytest.approx(s21_db(2.45e9, params) - notch.fun, abs=0.002)


@pytest.mark.parametrize("variant, edge", [("inductive", -1), ("capacitive", 0)])
def test_sparam_worst_match_in_each_band(tmp_path, variant, edge):
    params = amplifier(variant)
    result = run_bench(tmp_path, "sparam", "ideal_amplifier.spice", **INPUTS[variant])
    for name, low, high, points in (("s11_low_band_db", 2.40e9, 2.4835e9, 18),
                                    ("s11_high_band_db", 5.15e9, 5.35e9, 41)):
        s11 = db(s_from_y(amplifier_y(np.linspace(low, high, points), params))[0])
        assert np.argmax(s11) == edge % points
        assert s11.max() - s11.min() > 0.05
        assert result[name] == pytest.approx(s11.max(), abs=0.001)


@pytest.mark.parametrize("variant, index", [("inductive", -1), ("capacitive", 0)])
def test_sparam_least_stability_factors(tmp_path, variant, index):
    frequency = np.linspace(0.1e9, 15e9, 597)
    s11, s12, s21, s22 = s_from_y(amplifier_y(frequency, amplifier(variant)))
    delta = s11 * s22 - s12 * s21
    rollett = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    edwards = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    assert np.argmin(rollett) == index % len(frequency)
    assert np.argmin(edwards) == index % len(frequency)

    result = run_bench(tmp_path, "sparam", "ideal_amplifier.spice", **INPUTS[variant])
    assert result["k_min"] == pytest.approx(rollett.min(), abs=2e-3)
    assert result["mu_min"] == pytest.approx(edwards.min(), abs=2e-3)


@pytest.mark.parametrize("trap_hz", [3.0e9, 4.5e9])
def test_sparam_notch_outside_window_gives_no_frequency(tmp_path, trap_hz):
    params = amplifier("inductive", trap_hz=trap_hz)
    result = run_bench(tmp_path, "sparam", "ideal_amplifier.spice", trap_hz=trap_hz)
    assert result["s21_2g45_db"] == pytest.approx(s21_db(2.45e9, params), abs=0.001)
    assert result.missing("notch_ghz"), f"notch_ghz = {result.figures['notch_ghz']} with no notch"


def test_sparam_open_output_gives_no_gain(tmp_path):
    result = run_bench(tmp_path, "sparam", "ideal_open_output.spice")
    for name in ("s21_2g45_db", "s21_5g25_db", "notch_ghz", "notch_depth_db", "k_min", "mu_min"):
        assert result.missing(name)


@pytest.mark.parametrize("variant, lesser", [("inductive", "gain_2g45_db"),
                                             ("capacitive", "gain_5g25_db")])
def test_function_gain_takes_the_lesser_tone(tmp_path, variant, lesser):
    params = amplifier(variant, **OPEN_TRAP)
    expected = {"gain_2g45_db": s21_db(2.45e9, params), "gain_5g25_db": s21_db(5.25e9, params)}
    assert min(expected, key=expected.get) == lesser

    result = run_bench(tmp_path, "function", "ideal_amplifier.spice",
                       **INPUTS[variant], **OPEN_TRAP)
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, abs=0.02)
    assert result["gain_min_db"] == pytest.approx(expected[lesser], abs=0.02)


def test_function_open_output_gives_no_gain(tmp_path):
    result = run_bench(tmp_path, "function", "ideal_open_output.spice")
    for name in ("gain_2g45_db", "gain_5g25_db", "gain_min_db"):
        assert result.missing(name)


@pytest.mark.parametrize("detector_load", [2e3, -2e3])
def test_loading_change_of_s21(tmp_path, detector_load):
    params = amplifier("inductive", detector_load=detector_load)
    frequency = [2.45e9, 5.25e9]
    loaded = db(s_from_y(amplifier_y(frequency, params))[2])
    bare = db(s_from_y(amplifier_y(frequency, params, detector=False, pad=80e-15))[2])
    change = abs(loaded - bare)
    assert abs(change[1] - change[0]) > 0.005

    result = run_bench(tmp_path, "loading", "ideal_amplifier.spice", detector_load=detector_load)
    assert result["ds21_2g45_db"] == pytest.approx(change[0], abs=0.002)
    assert result["ds21_5g25_db"] == pytest.approx(change[1], abs=0.002)


def test_loading_open_output_gives_no_change(tmp_path):
    result = run_bench(tmp_path, "loading", "ideal_open_output.spice")
    assert result.missing("ds21_2g45_db")
    assert result.missing("ds21_5g25_db")


def test_noise_figure_of_the_input_branch(tmp_path):
    result = run_bench(tmp_path, "noise", "ideal_amplifier.spice")
    for name, frequency in (("nf_2g45_db", 2.45e9), ("nf_5g25_db", 5.25e9)):
        s = 2j * np.pi * frequency
        branch = 1 / (AMPLIFIER["rin"] + s * AMPLIFIER["lin"] + 1 / (s * AMPLIFIER["cin"]))
        factor = 1 + KELVIN / 290 * Z0 * branch.real
        assert result[name] == pytest.approx(10 * math.log10(factor), abs=0.001)
    assert result["nf_2g45_db"] - result["nf_5g25_db"] > 0.3
    assert (tmp_path / "noise_2g45.txt").exists() and (tmp_path / "noise_5g25.txt").exists()


def test_noise_without_gain_gives_no_figure(tmp_path):
    result = run_bench(tmp_path, "noise", "ideal_open_output.spice")
    for name in ("nf_2g45_db", "nf_5g25_db"):
        assert result.missing(name), f"{name} = {result.figures[name]} with no path to RFOUT"


def settling_time(ramp, tau, band=0.1):
    """Last time an RC-filtered supply ramp lies outside the band, after the ramp ends."""
    time = tau * math.log((tau / ramp) * (math.exp(ramp / tau) - 1) / band)
    assert time > ramp
    return time


def bias_supply_current(params):
    load = 1 / params["supply_load"] + params["bias_gm"]
    vdd = (SUPPLY - SUPPLY_RESISTANCE * params["irep_current"]) / (1 + SUPPLY_RESISTANCE * load)
    return vdd * load + params["irep_current"]


@pytest.mark.parametrize("irep_current", [50e-6, -20e-6])
def test_startup_after_fast_ramp(tmp_path, irep_current):
    params = {**BIAS, "irep_current": irep_current}
    result = run_bench(tmp_path, "startup", "ideal_startup.spice", irep_current=irep_current)
    tau = params["bias_r"] * params["bias_c"]
    assert result["startup_us"] == pytest.approx(settling_time(1e-6, tau) * 1e6, abs=0.005)
    assert result["power_mw"] == pytest.approx(SUPPLY * bias_supply_current(params) * 1e3, rel=1e-4)
    assert result["irep_ua"] == pytest.approx(irep_current * 1e6, rel=1e-4)


def test_startup_past_the_run_gives_100(tmp_path):
    result = run_bench(tmp_path, "startup", "ideal_startup.spice", bias_c=60e-12)
    assert result["startup_us"] == 100


def test_slow_ramp_settles_after_the_ramp(tmp_path):
    result = run_bench(tmp_path, "slow_ramp", "ideal_startup.spice", bias_c=60e-12)
    tau = BIAS["bias_r"] * 60e-12
    assert result["slow_ramp_us"] == pytest.approx((settling_time(100e-6, tau) - 100e-6) * 1e6,
                                                   abs=0.03)


def test_slow_ramp_inside_the_ramp_gives_0(tmp_path):
    result = run_bench(tmp_path, "slow_ramp", "ideal_startup.spice")
    assert result["slow_ramp_us"] == 0


@pytest.mark.parametrize("bench, figure", [("startup", "startup_us"), ("slow_ramp", "slow_ramp_us")])
def test_low_current_gives_100(tmp_path, bench, figure):
    result = run_bench(tmp_path, bench, "ideal_startup.spice", bias_gm=0.5e-3)
    assert result["iop"] == pytest.approx(0.6e-3, rel=1e-3)
    assert result[figure] == 100


@pytest.mark.parametrize("bench, figure", [("startup", "startup_us"), ("slow_ramp", "slow_ramp_us")])
def test_no_coil_gives_no_time(tmp_path, bench, figure):
    result = run_bench(tmp_path, bench, "ideal_amplifier.spice")
    assert any("lcoil#branch" in line for line in result.errors)
    assert result.missing(figure)


# ideal loop released from its clamp, gate_n charged through bias_r
LOOP = dict(bias_gm=10e-3, bias_r=100e3, bias_c=2e-12)

# The switch opens about 5 ns after 0.5 us and the bench reads the last step
# outside the band, up to 5 ns early, so the time is held to 10 ns.
TIME_TOLERANCE_US = 0.01


@pytest.mark.parametrize("bias_c", [2e-12, 6e-12])
def test_zero_state_start_time(tmp_path, bias_c):
    result = run_bench(tmp_path, "zero_state", "ideal_zero_state.spice", bias_c=bias_c)
    tau = LOOP["bias_r"] * bias_c
    assert result["held_ma"] == pytest.approx(0, abs=1e-3)
    assert result["zero_state_us"] == pytest.approx(tau * math.log(10) * 1e6,
                                                    abs=TIME_TOLERANCE_US)


def test_dead_loop_gives_100(tmp_path):
    result = run_bench(tmp_path, "zero_state", "ideal_zero_state.spice", bias_r=1e15)
    assert result["zero_state_us"] == 100


def test_loop_past_the_run_gives_100(tmp_path):
    result = run_bench(tmp_path, "zero_state", "ideal_zero_state.spice", bias_c=2e-11)
    assert result["zero_state_us"] == 100


def test_clamp_off_its_net_gives_100(tmp_path):
    result = run_bench(tmp_path, "zero_state", "ideal_zero_state_missed.spice")
    assert result["held_ma"] > 1
    assert result["zero_state_us"] == 100


def detector_rise_mv(dbm, frequency, params):
    node = 1 / (1 / 100 + 2j * np.pi * frequency * params["input_c"])
    amplitude = source_amplitude(dbm) * abs(node / (Z0 + node))
    return params["detector_gain"] * amplitude ** 2 / 2 * 1e3


def test_detector_rises_in_each_band(tmp_path):
    result = run_bench(tmp_path, "detector", "ideal_detector.spice")
    assert result["idle_v"] == pytest.approx(DETECTOR["idle_level"], abs=1e-6)
    for name, frequency in (("rise_2g45_mv", 2.45e9), ("rise_5g25_mv", 5.25e9)):
        assert result[name] == pytest.approx(detector_rise_mv(-25, frequency, DETECTOR), rel=0.01)


@pytest.mark.parametrize("step_db", [18.0, 12.0])
def test_gain_step_through_the_detector(tmp_path, step_db):
    # the ideal detector's power drops by step_db in low gain, read 16 dB apart in level
    result = run_bench(tmp_path, "gain_step", "ideal_detector.spice",
                       low_gain_power=10 ** (-step_db / 10))
    for band, frequency in (("2g45", 2.45e9), ("5g25", 5.25e9)):
        high = detector_rise_mv(-31, frequency, DETECTOR)
        low = detector_rise_mv(-15, frequency, DETECTOR) * 10 ** (-step_db / 10)
        assert result[f"rise_{band}_hg_mv"] == pytest.approx(high, rel=0.01)
        assert result[f"rise_{band}_lg_mv"] == pytest.approx(low, rel=0.01)
        assert result[f"step_{band}_db"] == pytest.approx(step_db, abs=0.1)


def test_gain_step_without_a_low_gain_rise_gives_no_step(tmp_path):
    # a dead bypass leaves no rise in low gain, so the bench prints no step
    result = run_bench(tmp_path, "gain_step", "ideal_detector.spice", low_gain_power=0)
    assert result.missing("step_2g45_db")
    assert "no rise in low gain" in result.log


@pytest.mark.parametrize("input_c", [1e-12, 3e-12])
def test_sort_tones_and_their_ratio(tmp_path, input_c):
    params = {**DETECTOR, "input_c": input_c}
    result = run_bench(tmp_path, "sort_tones", "ideal_detector.spice", input_c=input_c)
    expected = {"rise_3g3_mv": detector_rise_mv(-10, 3.3e9, params),
                "rise_3g9_mv": detector_rise_mv(-10, 3.9e9, params)}
    assert result["idle_v"] == pytest.approx(DETECTOR["idle_level"], abs=1e-6)
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, rel=0.01)
    ratio = 10 * math.log10(expected["rise_3g3_mv"] / expected["rise_3g9_mv"])
    assert abs(ratio) > 0.1
    assert result["sort_ratio_db"] == pytest.approx(ratio, abs=0.03)


@pytest.mark.parametrize("smooth_c", [2.5e-12, 3e-12])
def test_sort_tones_extrapolate_a_slow_detector(tmp_path, smooth_c):
    # 25 and 30 ns time constants leave 4 and 7% of the rise to come at the last window
    result = run_bench(tmp_path, "sort_tones", "ideal_detector.spice", smooth_c=smooth_c)
    for name, frequency in (("rise_3g3_mv", 3.3e9), ("rise_3g9_mv", 3.9e9)):
        assert result[name] == pytest.approx(detector_rise_mv(-10, frequency, DETECTOR), rel=0.01)
    assert 0.6 < result["settling_ratio_3g3"] < 0.8


def test_dead_detector_gives_no_sort_ratio(tmp_path):
    result = run_bench(tmp_path, "sort_tones", "ideal_detector.spice", detector_gain=0)
    assert result.missing("sort_ratio_db")


SUPPLY_LOAD = dict(supply_c=15e-12, supply_r=3.0, supply_shunt=500.0)


def supply_impedance(frequency, params):
    """VDD node impedance: bond wire in parallel with the ideal supply load."""
    s = 2j * np.pi * np.asarray(frequency, float)
    wire = SUPPLY_RESISTANCE + s * SUPPLY_INDUCTANCE
    load = 1 / (1 / (params["supply_r"] + 1 / (s * params["supply_c"])) + 1 / params["supply_shunt"])
    return np.abs(1 / (1 / wire + 1 / load))


@pytest.mark.parametrize("changes", [{}, dict(supply_c=60e-12, supply_r=0.5)])
def test_supply_peak(tmp_path, changes):
    params = {**SUPPLY_LOAD, **changes}
    result = run_bench(tmp_path, "supply", "ideal_supply.spice", **changes)

    # the bench steps 200 points a decade, 1.2% apart, so the peak is read to one step
    dense = np.geomspace(0.1e9, 15e9, 20001)
    impedance = supply_impedance(dense, params)
    assert result["supply_peak_ohm"] == pytest.approx(impedance.max(), rel=2e-3)
    assert result["supply_peak_ghz"] == pytest.approx(dense[impedance.argmax()] / 1e9, rel=0.012)


def test_supply_without_the_device_fails(tmp_path):
    (tmp_path / "no_device.spice").write_text("* no device under test\n")
    result = run_bench(tmp_path, "supply", str(tmp_path / "no_device.spice"))
    assert result.missing("supply_peak_ohm")
    assert result.missing("supply_peak_ghz")
    assert result.errors


# each tone's open-circuit amplitude in the linearity bench
TONE_SOURCE = 11.25e-3


def cubic_two_tone(gain, cubic):
    """Gain and intercept that the bench must read for y = gain*x - cubic*x^3.

    Each tone has amplitude a at the matched 50 ohm input. The fundamental
    out is gain*a - (9/4)*cubic*a^3 and each third-order product (3/4)*|cubic|*a^3.
    """
    a = TONE_SOURCE / 2
    fundamental = gain * a - 9 / 4 * cubic * a ** 3
    product = 3 / 4 * abs(cubic) * a ** 3
    tone_dbm = 10 * math.log10(TONE_SOURCE ** 2 / (8 * Z0) * 1e3)
    return 20 * math.log10(fundamental / a), tone_dbm + 10 * math.log10(fundamental / product)


@pytest.mark.parametrize("cubic", [2000.0, -2000.0, 500.0])
def test_linearity_intercept_of_a_cubic(tmp_path, cubic):
    gain_db, iip3_dbm = cubic_two_tone(4.0, cubic)
    result = run_bench(tmp_path, "linearity", "ideal_cubic.spice", cubic=cubic)
    for band in ("2g45", "5g25"):
        assert result[f"gain_{band}_db"] == pytest.approx(gain_db, abs=0.02)
        assert result[f"iip3_{band}_dbm"] == pytest.approx(iip3_dbm, abs=0.05)


def test_linearity_without_distortion_gives_no_intercept(tmp_path):
    result = run_bench(tmp_path, "linearity", "ideal_cubic.spice", cubic=0)
    for band in ("2g45", "5g25"):
        assert result.missing(f"iip3_{band}_dbm") or result[f"iip3_{band}_dbm"] > 30


# available power of the compression bench's levels, and of its two tones, in dBm
COMPRESSION_LEVELS = (-20, -3, 3, 7, 11)
COMPRESSION_TWO_TONE = -15


def tone_amplitude(dbm):
    """Amplitude at a matched 50 ohm input for an available power in dBm."""
    return source_amplitude(dbm) / 2


def cubic_compression(gain, cubic):
    """Input 1 dB compression that the bench must read for y = gain*x - cubic*x^3.

    One tone of amplitude a gives a fundamental of gain*a - (3/4)*cubic*a^3. The bench takes
    the drop against its first level and interpolates in dB between the two levels around
    1 dB, so the expected figure repeats that interpolation on the exact drops.
    """
    def drop(dbm):
        return -20 * math.log10(1 - 0.75 * cubic / gain * tone_amplitude(dbm) ** 2)

    drops = [drop(level) - drop(COMPRESSION_LEVELS[0]) for level in COMPRESSION_LEVELS]
    for index in range(1, len(drops)):
        if drops[index] >= 1:
            low, high = COMPRESSION_LEVELS[index - 1], COMPRESSION_LEVELS[index]
            before = drops[index - 1] if index > 1 else 0.0
            return low + (high - low) * (1 - before) / (drops[index] - before)
    return COMPRESSION_LEVELS[-1]


@pytest.mark.parametrize("cubic", [2.0, 1.0])
def test_compression_of_a_cubic(tmp_path, cubic):
    result = run_bench(tmp_path, "compression", "ideal_cubic.spice", cubic=cubic, full_runs=1)
    a = tone_amplitude(COMPRESSION_TWO_TONE)
    fundamental = 4.0 * a - 9 / 4 * cubic * a ** 3
    product = 3 / 4 * cubic * a ** 3
    iip3 = COMPRESSION_TWO_TONE + 10 * math.log10(fundamental / product)
    for band in ("2g45", "5g25"):
        assert result[f"p1db_{band}_dbm_lg"] == pytest.approx(cubic_compression(4.0, cubic),
                                                              abs=0.05)
        assert result[f"iip3_{band}_dbm_lg"] == pytest.approx(iip3, abs=0.1)


@pytest.mark.parametrize("cubic", [2.0, 1.0])
def test_compression_in_ci_stops_past_1_db(tmp_path, cubic):
    # without full_runs the bench reads the same compression, runs no level past the first
    # beyond 1 dB, and runs neither the two tones nor high gain
    result = run_bench(tmp_path, "compression", "ideal_cubic.spice", cubic=cubic)
    expected = cubic_compression(4.0, cubic)
    past = min(level for level in COMPRESSION_LEVELS if level > expected)
    for band in ("2g45", "5g25"):
        assert result[f"p1db_{band}_dbm_lg"] == pytest.approx(expected, abs=0.05)
        assert result.missing(f"iip3_{band}_dbm_lg")
        assert result.missing(f"p1db_{band}_dbm_hg")
        for level in COMPRESSION_LEVELS[1:]:
            run = any(line.startswith(f"compression: lg _{band} ")
                      and line.endswith(f"dB at {level} dBm")
                      for line in result.log.splitlines())
            assert run == (level <= past), (band, level)


def test_compression_past_the_last_level_prints_it(tmp_path):
    # a cubic that never loses 1 dB up to the last level reads that level, a lower bound
    result = run_bench(tmp_path, "compression", "ideal_cubic.spice", cubic=0.3)
    for band in ("2g45", "5g25"):
        assert result[f"p1db_{band}_dbm_lg"] == COMPRESSION_LEVELS[-1]
    assert "under 1 dB at every level up to 11 dBm" in result.log


def test_compression_without_a_device_fails(tmp_path):
    (tmp_path / "no_device.spice").write_text("* no device under test\n")
    result = run_bench(tmp_path, "compression", str(tmp_path / "no_device.spice"))
    assert result.missing("p1db_2g45_dbm_lg")
    assert result.missing("iip3_2g45_dbm_lg")


@pytest.mark.parametrize("mid_v, out_v", [(0.5, 1.0), (0.3, 0.9)])
def test_headroom_of_the_stack(tmp_path, mid_v, out_v):
    result = run_bench(tmp_path, "headroom", "ideal_headroom.spice", mid_v=mid_v, out_v=out_v)
    assert result["m1_ma"] == pytest.approx(5.0, rel=1e-3)
    assert result["m1_vds"] == pytest.approx(mid_v, abs=1e-6)
    assert result["m2_vds"] == pytest.approx(out_v - mid_v, abs=1e-6)
    assert result["sink_vds"] == pytest.approx(0.4, abs=1e-6)


# ideal enable: state and gate time constants, M1 and the rest of the supply, a leak
POWER_DOWN = dict(tau=100e-9, gate_r=2e3, low_power=2, high_power=2, bias_v=0.5, leak=0.5e-6,
                  test_r=1e6)
GATE_C = 10e-12
FALL = 0.1e-6
RISE = 4.1e-6


def gate_response(t, params):
    """Gate voltage after a step of the enable state, as a share of its final value."""
    tau, tau_gate = params["tau"], params["gate_r"] * GATE_C
    return 1 - (tau * np.exp(-t / tau) - tau_gate * np.exp(-t / tau_gate)) / (tau - tau_gate)


def band_gain(frequency, gate_v, out_v, params):
    """Relative output of the ideal's two tanks, each fed a power of the gate."""
    total = 0
    for power, centre in ((params["low_power"], 2.45e9), (params["high_power"], 5.25e9)):
        ratio = frequency / centre
        tank = 50 / (1 + 20j * (ratio - 1 / ratio))
        total = total + power * gate_v ** (power - 1) * out_v * tank
    return total


def gate_tolerance(params, step=1e-3):
    """Gate offset that moves S21 by 1 dB, from the steeper side and band, as the bench takes it."""
    out_v = SUPPLY - SUPPLY_RESISTANCE * (20e-3 * params["bias_v"] ** 2 + 1e-3 + params["leak"])
    slopes = []
    for frequency in (2.45e9, 5.25e9):
        rest = band_gain(frequency, params["bias_v"], out_v, params)
        for shift in (step, -step):
            moved = band_gain(frequency, params["bias_v"] + shift, out_v, params)
            slopes.append(abs(db(moved) - db(rest)) / step)
    return 1 / max(slopes)


def settle_time(condition, start, stop, points=200001):
    """Last time in a window where a condition on the time still holds."""
    t = np.linspace(start, stop, points)
    held = condition(t)
    return t[held].max() if held.any() else start


@pytest.mark.parametrize("changes", [{}, dict(high_power=4), dict(tau=20e-9, gate_r=20e3),
                                     dict(low_power=2, high_power=3),
                                     dict(low_power=3, high_power=2)])
def test_power_down_entry_leak_and_wake_up(tmp_path, changes):
    params = {**POWER_DOWN, **changes}
    result = run_bench(tmp_path, "power_down", "ideal_power_down.spice", **changes)
    bias = params["bias_v"]
    tolerance = gate_tolerance(params)
    assert result["gate_tolerance_mv"] == pytest.approx(tolerance * 1e3, rel=0.01)

    # entry: M1, the rest and the leak decay from the fall until under 10 uA
    def supply(t):
        state = np.exp(-t / params["tau"])
        gate = bias * (1 - gate_response(t, params))
        return 20e-3 * gate ** 2 + 1e-3 * state + params["leak"]
    entry = settle_time(lambda t: supply(t) > 10e-6, 0, 2e-6)
    assert result["pd_entry_us"] == pytest.approx(entry * 1e6, abs=0.004)
    assert result["pd_current_ua"] == pytest.approx(params["leak"] * 1e6, rel=0.01)
    assert result["pd_test_ua"] == pytest.approx(-0.2 / (1e3 + params["test_r"]) * 1e6, rel=0.01)

    # wake-up: the latest of M1's current, the rest and the gate
    def late(t):
        gate = bias * gate_response(t, params)
        state = 1 - np.exp(-t / params["tau"])
        return ((abs(20e-3 * gate ** 2 - 20e-3 * bias ** 2) > 0.1 * 20e-3 * bias ** 2)
                | (abs(1e-3 * state - 1e-3) > 0.1 * (1e-3 + params["leak"]))
                | (abs(gate - bias) > tolerance))
    wake = settle_time(late, 0, 2.5e-6)
    assert result["wake_up_us"] == pytest.approx(wake * 1e6, abs=0.004)


def test_power_down_takes_the_latest_condition():
    # M1's current sets the wake-up of the default case, the gate that of a steeper band
    steep = {**POWER_DOWN, "high_power": 4}
    for params, gate_last in ((POWER_DOWN, False), (steep, True)):
        tolerance = gate_tolerance(params)
        current = settle_time(lambda t: gate_response(t, params) ** 2 < 0.9, 0, 2.5e-6)
        gate = settle_time(lambda t: params["bias_v"] * (1 - gate_response(t, params)) > tolerance,
                           0, 2.5e-6)
        assert (gate > current) == gate_last


@pytest.mark.parametrize("changes, current, test", [
    (dict(normal_extra=2e-6), 2.5, -0.1998), (dict(test_extra=2e-6), 2.5, -0.1998),
    (dict(test_pin=0.3e-6), 0.5, -0.1998), (dict(test_pin=0.6e-6), 0.5, 0.6 - 0.1998),
    (dict(test_pin=-0.6e-6), 0.5, -0.6 - 0.1998)])
def test_power_down_takes_the_worse_test_enable_state(tmp_path, changes, current, test):
    result = run_bench(tmp_path, "power_down", "ideal_power_down.spice", **changes)
    assert result["pd_current_ua"] == pytest.approx(current, rel=0.01)
    assert result["pd_test_ua"] == pytest.approx(test, abs=0.003)


@pytest.mark.parametrize("changes, hold", [({}, 0), (dict(hold_p=0.2), 200),
                                           (dict(hold_n=0.03), 30),
                                           (dict(hold_p=0.02, hold_n=0.07), 70)])
def test_power_down_loop_hold_takes_the_worse_gate(tmp_path, changes, hold):
    result = run_bench(tmp_path, "power_down", "ideal_power_down.spice", **changes)
    assert result["pd_hold_mv"] == pytest.approx(hold, abs=0.5)


def test_power_down_never_awake_gives_100(tmp_path):
    result = run_bench(tmp_path, "power_down", "ideal_power_down.spice", tau=5e-6)
    assert result["wake_up_us"] == 100


def test_power_down_never_off_gives_100(tmp_path):
    result = run_bench(tmp_path, "power_down", "ideal_power_down.spice", leak=20e-6)
    assert result["pd_current_ua"] == pytest.approx(20, rel=0.01)
    assert result["pd_entry_us"] == 100


def test_power_down_dead_amplifier_gives_100(tmp_path):
    result = run_bench(tmp_path, "power_down", "ideal_power_down.spice", bias_v=0.2)
    assert result["wake_up_us"] == 100


def test_power_down_without_coil_gives_no_time(tmp_path):
    result = run_bench(tmp_path, "power_down", "ideal_amplifier.spice")
    assert result.errors
    assert result.missing("wake_up_us")


# ideal overstress nets: M1's gate follows RFIN, the follower's drain is held
OVERSTRESS = dict(mid_v=1.0, gate_pd=1.0, gate_hg=3.0, drain_v=0.8, follower_gate_v=0,
                  out_v=1.1)


@pytest.mark.parametrize("follower_gate_v, worst", [(0, "m1"), (1.5, "follower")])
def test_overstress_takes_the_worst_device(tmp_path, follower_gate_v, worst):
    params = {**OVERSTRESS, "follower_gate_v": follower_gate_v}
    result = run_bench(tmp_path, "overstress", "ideal_overstress.spice",
                       follower_gate_v=follower_gate_v, hg_0dbm=1)

    # RFIN carries half the source EMF; M1's gate-drain peak is mid_v plus the gate's swing
    # the ideal circuit ignores LG, so low gain at 0 dBm reads as high gain at 0 dBm
    rfin = {"pd": source_amplitude(0) / 2, "hg": source_amplitude(-10) / 2,
            "hg_0dbm": source_amplitude(0) / 2, "lg": source_amplitude(0) / 2}
    m1 = {"pd": params["mid_v"] + params["gate_pd"] * rfin["pd"],
          "hg": params["mid_v"] + params["gate_hg"] * rfin["hg"],
          "hg_0dbm": params["mid_v"] + params["gate_hg"] * rfin["hg_0dbm"],
          "lg": params["mid_v"] + params["gate_hg"] * rfin["lg"]}

    # the PMOS supply switch holds VDD across it and the pin's gate holds EN in high gain
    floor = {"pd": SUPPLY, "hg": SUPPLY, "hg_0dbm": SUPPLY, "lg": SUPPLY}
    for mode in ("pd", "hg", "hg_0dbm", "lg"):
        expected = max(m1[mode], params["drain_v"], follower_gate_v, floor[mode],
                       params["out_v"])
        assert result[f"{mode}_v"] == pytest.approx(expected, rel=0.005), mode
    assert "overstress: pd at 2.45E+09 Hz, LG 0 open 1, worst" in result.log
    assert "overstress: pd at 2.45E+09 Hz, LG 1 open 0, worst" in result.log
    assert any(line.startswith("overstress: pd") and line.endswith(f"on {worst}")
               for line in result.log.splitlines())

    # junctions: EN in high gain is the largest reverse voltage, M1's gate the forward one
    assert result["junction_v"] == pytest.approx(SUPPLY, rel=0.005)
    assert result["junction_forward_v"] == pytest.approx(params["gate_hg"] * rfin["hg_0dbm"],
                                                         rel=0.005)


def test_overstress_leaves_0dbm_to_make_strong(tmp_path):
    # without hg_0dbm the bench runs power-down and -10 dBm only, as in CI
    result = run_bench(tmp_path, "overstress", "ideal_overstress.spice")
    assert not result.errors
    assert "pd_v" in result.figures and "hg_v" in result.figures
    assert result.missing("hg_0dbm_v")
    assert not any(line.startswith("overstress: hg0") for line in result.log.splitlines())


def test_overstress_missing_net_fails(tmp_path):
    case = (tmp_path / "missing.spice")
    text = open(os.path.join(CASES, "ideal_overstress.spice")).read()
    case.write_text(text.replace("rpass xswitch_pass VSS 1meg\n", ""))
    result = run_bench(tmp_path, "overstress", str(case))
    assert any("xswitch_pass" in line for line in result.errors)


def test_edge_tones_follow_the_gate(tmp_path):
    # a band's gain goes as the gate's DC level to the power less one, so the cubic upper band
    # falls 20 dB early and rises within 1 dB late; the bench reads 8 ns windows every 4 ns
    params = {**POWER_DOWN, "high_power": 4}
    result = run_bench(tmp_path, "edge_tones", "ideal_power_down.spice", high_power=4)
    for band, power in (("low", params["low_power"]), ("high", params["high_power"])):
        order = power - 1
        fall = settle_time(lambda t: (1 - gate_response(t, params)) ** order > 0.1, 0, 0.5e-6)
        rise = settle_time(lambda t: gate_response(t, params) ** order < 10 ** (-1 / 20), 0, 1e-6)
        assert result[f"fall_{band}_us"] == pytest.approx(fall * 1e6, abs=0.02), band
        assert result[f"rise_{band}_us"] == pytest.approx(rise * 1e6, abs=0.02), band
        assert result[f"hg_gain_{band}_db"] - result[f"pd_gain_{band}_db"] > 30
    assert result["rise_high_us"] - result["fall_high_us"] > 0.1


@pytest.mark.parametrize("tau", [10e-9, 50e-9])
def test_edge_tones_through_the_gain_edges(tmp_path, tau):
    # with gain_edges=1 LG rises at 0.1 us and falls at 0.6 us, and the ideal's gain follows
    # to a tenth with tau_lg: into low gain within 1 dB of a tenth, back within 1 dB of the
    # whole; no window that holds the second edge may count toward the first, which would
    # read about 0.5 us for the fall. An AC run of the ideal gives the step as 20.0 dB; its
    # transient at 20 points a period, under the case's gear integration, reads 20.4 and
    # 21.6 dB in the two bands, so the step is held loosely and the times to 25 ns, three
    # window steps. With tau_lg at 10 ns the gain leaves the low level within the window
    # centred on the second edge.
    result = run_bench(tmp_path, "edge_tones", "ideal_power_down.spice", gain_edges=1,
                       tau_lg=tau)
    fall = tau * np.log(0.9 / (0.1 * (10 ** (1 / 20) - 1)))
    rise = tau * np.log(0.9 / (1 - 10 ** (-1 / 20)))
    for band in ("low", "high"):
        assert result[f"hg_gain_{band}_db"] - result[f"lg_gain_{band}_db"] == pytest.approx(
            20, abs=2), band
        assert result[f"fall_{band}_us"] == pytest.approx(fall * 1e6, abs=0.025), band
        assert result[f"rise_{band}_us"] == pytest.approx(rise * 1e6, abs=0.025), band


def test_edge_tones_without_gain_change_give_no_times(tmp_path):
    # an amplifier that never settles back reads a start gain far from its end gain
    result = run_bench(tmp_path, "edge_tones", "ideal_power_down.spice", tau=2e-6)
    assert result.missing("rise_low_us")
    assert "differ by more than 1 dB" in result.log
