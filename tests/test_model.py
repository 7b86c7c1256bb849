"""Tests of the model's measurements and readers"""

import math
import os

import numpy as np
import pytest

from model import bench, measure, netlist, screen, spice
from model.circuit import CAPACITORS, CIRCUITS, INDUCTORS, NODES, RESISTORS, TRANSISTORS, Circuit
from model.detector import Detector
from model.measure import MeasureError
from model.network import Model
from model.parameters import complex_list

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

# series RLC between the ports of model_rlc_series.s2p
RESISTANCE = 10.0
INDUCTANCE = 5e-9
CAPACITANCE = 0.5e-12


def case(name):
    return os.path.join(CASES, name)


def series_impedance(frequency):
    omega = 2 * math.pi * frequency
    return complex(RESISTANCE, omega * INDUCTANCE - 1 / (omega * CAPACITANCE))


# S-parameter files

def test_series_rlc_match_at_a_sweep_point():
    frequency, s = measure.read_touchstone(case("model_rlc_series.s2p"))
    impedance = series_impedance(3.0e9)
    s11 = measure.at_frequency(frequency, s[:, 0, 0], 3.0e9)
    s21 = measure.at_frequency(frequency, s[:, 1, 0], 3.0e9)
    assert s11 == pytest.approx(impedance / (impedance + 100), abs=1e-6)
    assert s21 == pytest.approx(100 / (impedance + 100), abs=1e-6)


def test_series_rlc_resonance_from_the_least_s11():
    frequency, s = measure.read_touchstone(case("model_rlc_series.s2p"))
    resonance = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE))
    position, least = measure.notch(frequency, measure.db(s[:, 0, 0]))
    assert position == pytest.approx(resonance, abs=5e6)
    assert least == pytest.approx(20 * math.log10(RESISTANCE / (RESISTANCE + 100)), abs=0.5)


def test_garbled_touchstone_fails():
    with pytest.raises(MeasureError, match="unreadable touchstone file"):
        measure.read_touchstone(case("model_garbled.s2p"))


def test_missing_touchstone_fails():
    with pytest.raises(MeasureError, match="no touchstone file"):
        measure.read_touchstone(case("model_absent.s2p"))


def test_point_outside_the_sweep_fails():
    frequency, s = measure.read_touchstone(case("model_rlc_series.s2p"))
    with pytest.raises(MeasureError, match="no point at 2.46 GHz"):
        measure.at_frequency(frequency, s[:, 1, 0], 2.46e9)


# worst of a set and the notch

@pytest.mark.parametrize("values", [[-12.0, -8.5], [-8.5, -12.0]])
def test_worst_match_is_the_largest_in_either_order(values):
    assert measure.worst(values) == -8.5


def test_worst_match_of_each_die():
    bands = np.array([[-12.0, -8.5, -10.0], [-7.5, -9.0, -11.0]])
    assert list(measure.worst(bands, axis=1)) == [-8.5, -7.5]
    assert list(measure.worst(bands[:, ::-1], axis=1)) == [-8.5, -7.5]


@pytest.mark.parametrize("values", [[9.0, 11.0], [11.0, 9.0]])
def test_least_gain_in_either_order(values):
    assert measure.worst(values, largest=False) == 9.0


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")])


@pytest.mark.parametrize("order", [1, -1])
def test_notch_takes_the_deeper_of_two_dips(order):
    frequency = np.linspace(3.0e9, 4.0e9, 101)
    shallow, deep = (3.3e9, 3.7e9)[::order]
    gain = (-10 * np.exp(-((frequency - shallow) / 20e6) ** 2)
            - 30 * np.exp(-((frequency - deep) / 20e6) ** 2))
    position, least = measure.notch(frequency, gain)
    assert position == pytest.approx(deep, abs=1e6)
    assert least == pytest.approx(-30, abs=0.5)


def test_minimum_on_the_edge_is_no_notch():
    frequency = np.linspace(3.0e9, 4.0e9, 11)
    position, least = measure.notch(frequency, np.linspace(0, -10, 11))
    assert np.isnan(position) and np.isnan(least)


# power series and the products of two tones

SAMPLES = 4096
TIME = np.arange(SAMPLES) / SAMPLES


def phasor(signal, cycles):
    """Complex amplitude of a component with a whole number of cycles in the record."""
    return 2 * np.mean(signal * np.exp(-2j * np.pi * cycles * TIME))


def two_tones(first, second, lower=90, upper=100):
    return np.real(first * np.exp(2j * np.pi * lower * TIME)
                   + second * np.exp(2j * np.pi * upper * TIME))


def test_power_series_2d_of_a_known_polynomial():
    x, y = np.meshgrid(np.linspace(-0.1, 0.1, 11), np.linspace(-0.3, 0.3, 13))
    z = 0.04 * x + 0.02 * y + 0.17 * x ** 2 - 0.01 * x * y + 0.2 * x ** 3 - 0.05 * x * y ** 2
    series = measure.power_series_2d(x + 0.6, y - 0.2, z, at=(0.6, -0.2))
    expected = {"10": 0.04, "01": 0.02, "20": 0.17, "11": -0.01, "02": 0.0, "30": 0.2,
                "21": 0.0, "12": -0.05, "03": 0.0}
    for key, value in expected.items():
        assert series[key] == pytest.approx(value, abs=1e-9)


def test_charge_from_its_slopes():
    x, y = np.meshgrid(np.linspace(-0.06, 0.06, 5), np.linspace(-0.1, 0.1, 5))
    # q = 2x + 3y + 5x^2 + 7xy - 4y^2 + 11x^3 - 2x^2y
    slope_x = 2 + 10 * x + 7 * y + 33 * x ** 2 - 4 * x * y
    slope_y = 3 + 7 * x - 8 * y - 2 * x ** 2
    series = measure.gradient_series([x, y], [slope_x, slope_y])
    expected = {"10": 2, "01": 3, "20": 5, "11": 7, "02": -4, "30": 11, "21": -2, "12": 0, "03": 0}
    for key, value in expected.items():
        assert series[key] == pytest.approx(value, abs=1e-9)


def test_current_of_three_controls_from_its_conductances():
    x, y, z = np.meshgrid(*[np.array([-0.01, 0.0, 0.01])] * 3, indexing="ij")
    x, y, z = x + 0.9, y, z + 0.24
    u, v, w = x - 0.9, y, z - 0.24
    # i = 0.06v + 0.14uv - 0.02vw + 0.03vw^2 - 0.05u^2v - 0.2v^3 + 0.001uvw
    slopes = [0.14 * v - 0.1 * u * v + 0.001 * v * w,
              0.06 + 0.14 * u - 0.02 * w + 0.03 * w ** 2 - 0.05 * u ** 2 - 0.6 * v ** 2
              + 0.001 * u * w,
              -0.02 * v + 0.06 * v * w + 0.001 * u * v]
    series = measure.gradient_series([x, y, z], slopes, at=(0.9, 0.0, 0.24))
    expected = {"010": 0.06, "110": 0.14, "011": -0.02, "012": 0.03, "210": -0.05,
                "030": -0.2, "111": 0.001, "100": 0.0, "001": 0.0, "003": 0.0, "021": 0.0}
    for key, value in expected.items():
        assert series[key] == pytest.approx(value, abs=1e-9)


def test_charge_series_without_a_slope_for_each_control_fails():
    x, y, z = np.meshgrid(*[np.array([-0.01, 0.0, 0.01])] * 3, indexing="ij")
    with pytest.raises(MeasureError, match="one slope a control"):
        measure.gradient_series([x, y, z], [x, y])


def test_two_tone_through_a_polynomial_has_its_known_intercept():
    # y = 2x + 0.3x^2 - 0.5x^3 meets its third-order product at sqrt(4/3 * 2/0.5) per tone
    series = {"10": 2.0, "20": 0.3, "30": -0.5}
    tone = np.array([1.0, 0.0])
    product = 0.75 * measure.trilinear(series, tone, tone, np.conj(tone))
    assert product == pytest.approx(-0.375)
    assert math.sqrt(2.0 / abs(product)) == pytest.approx(math.sqrt(16 / 3), rel=1e-12)

    # the same product from a record of two tones through the polynomial
    amplitude = 0.05
    x = two_tones(amplitude, amplitude)
    y = 2.0 * x + 0.3 * x ** 2 - 0.5 * x ** 3
    measured = phasor(y, 80) / phasor(y, 90) * 2.0 / amplitude ** 2
    assert measured == pytest.approx(product, rel=0.01)


def test_products_of_two_controls_keep_their_phase():
    # y = 3 u^2 v - 2 u v with v a shifted and scaled copy of u
    series = {"21": 3.0, "11": -2.0}
    lower, upper = 0.04 * np.exp(0.3j), 0.05 * np.exp(-1.1j)
    shift = 0.7 * np.exp(2.0j)
    u = two_tones(lower, upper)
    v = two_tones(shift * lower, shift * upper)
    y = 3.0 * u ** 2 * v - 2.0 * u * v
    first = np.array([lower, shift * lower])
    second = np.array([upper, shift * upper])
    third_order = 0.75 * measure.trilinear(series, first, first, np.conj(second))
    difference = measure.bilinear(series, first, np.conj(second))
    double = measure.bilinear(series, first, first) / 2
    assert phasor(y, 80) == pytest.approx(third_order, rel=1e-9)
    assert np.conj(phasor(y, 10)) == pytest.approx(difference, rel=1e-9)
    assert phasor(y, 180) == pytest.approx(double, rel=1e-9)


def test_products_of_three_controls_keep_their_phase():
    # y = 0.03 v w^2 + 0.14 u v - 0.2 v^3 with u, w shifted and scaled copies of v
    series = {"012": 0.03, "110": 0.14, "030": -0.2}
    lower, upper = 0.05 * np.exp(0.4j), 0.04 * np.exp(-0.9j)
    shifts = np.array([0.3 * np.exp(1.2j), 1.0, 3.7 * np.exp(-0.3j)])
    u, v, w = [two_tones(shift * lower, shift * upper) for shift in shifts]
    y = 0.03 * v * w ** 2 + 0.14 * u * v - 0.2 * v ** 3
    first, second = shifts * lower, shifts * upper
    third_order = 0.75 * measure.trilinear(series, first, first, np.conj(second))
    difference = measure.bilinear(series, first, np.conj(second))
    assert phasor(y, 80) == pytest.approx(third_order, rel=1e-9)
    assert np.conj(phasor(y, 10)) == pytest.approx(difference, rel=1e-9)


def test_intercept_in_dbm():
    # 1 V of EMF behind 50 ohm is 2.5 mW, 3.98 dBm
    assert measure.dbm_from_amplitude(1.0) == pytest.approx(3.9794, abs=1e-4)
    assert measure.amplitude_from_dbm(-25.0) == pytest.approx(35.57e-3, rel=1e-3)


# detector

def test_square_law_detector_rise():
    # Id = k (vg - vs - vt)^2 settles where k (vov^2 + a^2/2) = sink
    k, threshold, sink, bias = 5e-3, 0.4, 50e-6, 0.6
    gates = np.linspace(bias - 0.3, bias + 0.3, 301)
    sources = np.linspace(0.0, 0.15, 31)
    overdrive = np.maximum(gates[:, None] - sources[None, :] - threshold, 0)
    table = {"gate_v": gates.tolist(), "source_v": sources.tolist(),
             "current_a": (k * overdrive ** 2).tolist(), "sink_det_v": [0.0, 0.2],
             "sink_a": [sink, sink], "gate_bias_v": bias, "idle_v": 0.1}
    detector = Detector(table)
    amplitude = 0.08
    expected = math.sqrt(sink / k) - math.sqrt(sink / k - amplitude ** 2 / 2)
    assert detector.rise(np.array([amplitude]))[0] == pytest.approx(expected, rel=0.01)
    assert detector.rise(np.array([0.0]))[0] == pytest.approx(0.0, abs=1e-9)


# netlist reader

NETLIST = """* test cells
.subckt cell a b g VSS
X1 a n1 VSS rppd w=1u l=5u
X2 n1 n2 VSS rppd w=1u l=5u
X3 n2 b VSS rppd w=1u l=5u
Cw0 n1 VSS 1e-16
X4 b g a VSS sg13_lv_nmos w=2u l=0.13u
X5 a g b VSS sg13_lv_nmos w=2u
+ l=0.13u
C7 a b 4.5f
.ends cell
.subckt top a b g VSS
xinner a b g VSS cell
.ends top
"""


def test_resistor_chain_and_fingers_either_way():
    cells = netlist.read_subcircuits(NETLIST)
    elements = netlist.flatten(cells, "top")
    chains = netlist.resistor_chain(elements, "a", "b")
    assert [[element.name for element in chain] for chain in chains] == [
        ["xinner_x1", "xinner_x2", "xinner_x3"]]
    assert len(netlist.transistors(elements, "g", ("a", "b"))) == 2
    assert netlist.wiring(elements) == {("a", "b"): pytest.approx(4.5e-15),
                                        ("0", "xinner_n1"): pytest.approx(1e-16)}


@pytest.mark.parametrize("text, value", [("4.8n", 4.8e-9), ("1meg", 1e6), ("25f", 25e-15),
                                         ("0.5", 0.5), ("32.01u", 32.01e-6), ("2k", 2e3)])
def test_numbers_with_suffixes(text, value):
    assert netlist.number(text) == pytest.approx(value)


def test_unreadable_netlist_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.read_subcircuits(".subckt cell a b\nR1 a b 1k\n")
    with pytest.raises(netlist.NetlistError):
        netlist.number("{vdd}")


# screening and bench

def test_random_dies_repeat_with_their_seed():
    first = screen.random_dies(500, seed=3)
    second = screen.random_dies(500, seed=3)
    assert np.array_equal(first[0], second[0]) and np.array_equal(first[1], second[1])
    assert np.all(np.abs(first[0] - 1) <= 0.1) and np.all(np.abs(first[1] - 1) <= 0.1)
    assert not np.array_equal(first[0], screen.random_dies(500, seed=4)[0])


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in bench.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "model bench failed: not set: SIGNOFF_HEADER" in capsys.readouterr().err


# the model's elements in the schematics

LEAF_CELLS = ["lna_core", "sf_buffer", "bias_gen", "power_detector", "test_switch",
              "mode_control", "bypass"]


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    path = tmp_path_factory.mktemp("schematic") / "leaves.spice"
    text = ""
    for cell in LEAF_CELLS:
        with open(os.path.join(CIRCUITS, cell + ".spice")) as handle:
            text += handle.read() + "\n"
    path.write_text(text)
    return Circuit(str(path))


def test_every_element_of_the_equations_is_in_the_schematics(schematic):
    for role in CAPACITORS:
        assert schematic.capacitance(role)[0] > 0, role
    for role in INDUCTORS:
        assert schematic.inductance(role) > 0, role
    for role in RESISTORS:
        assert schematic.resistor(role), role
    for role in TRANSISTORS:
        assert schematic.transistor(role), role


def test_divider_alone_sets_the_channel_bias(schematic):
    assert [element.name for element in schematic.resistor("rdivider_top")] == ["xbypass_xrtop"]
    assert [element.name for element in schematic.resistor("rdivider_bottom")] == ["xbypass_xrbot"]
    devices = [element.name for element in schematic.elements
               if element.kind.startswith("sg13_lv") and "xbypass_channel_bias" in element.nets]
    assert devices == []


def test_middle_is_held_by_its_capacitor_alone(schematic):
    value, plates = schematic.capacitance("cmiddle")
    assert plates == 1
    assert value == pytest.approx(0.3e-12, rel=0.02)
    devices = [element.name for element in schematic.elements
               if element.kind.startswith("sg13_lv") and "xbypass_middle" in element.nets]
    assert sorted(devices) == ["xbypass_xs1", "xbypass_xs2"]


# gain states of the equations

# grid of the made-up parameters: the values hold at every frequency
GRID_HZ = [10e6, 1e9, 5e9, 11e9]
SHORT_F = 1e-6


def terminals(nets):
    return len([net for net in dict.fromkeys(nets) if net != "0"])


def constant_y(matrix):
    return complex_list(np.broadcast_to(np.asarray(matrix, complex),
                                        (len(GRID_HZ),) + np.shape(matrix)))


def link(count, first, second, conductance):
    """Y of a conductance between two terminals of a group."""
    matrix = np.zeros((count, count))
    matrix[first, first] = matrix[second, second] = conductance
    matrix[first, second] = matrix[second, first] = -conductance
    return matrix


def bypass_parameters(conductance, cubic=0.0):
    """Parameters in which only the bypass joins RFIN to RFOUT.

    Every element is open but the bypass's and the follower's coupling capacitors, which are
    shorts, and the follower, a short from its gate to its source. In low gain each series
    switch is a conductance, the first with a cubic term in its Vds.
    """
    devices = {role: {"y": constant_y(np.zeros((terminals(nets),) * 2))}
               for role, nets in TRANSISTORS.items()}
    devices["m3"] = {"y": constant_y(link(3, 0, 2, 1e3))}
    low_devices = dict(devices)
    for role in ("ms1", "ms2"):
        low_devices[role] = {"y": constant_y(link(3, 1, 2, conductance))}
    devices["mftest"] = devices["mf"]
    capacitors = {role: 0.0 for role in CAPACITORS}
    capacitors.update({role: SHORT_F for role in ("cblock_in", "cblock_out", "cc_buffer", "cout")})
    resistor_y = {role: constant_y(np.zeros((terminals(nets),) * 2))
                  for role, nets in RESISTORS.items()}
    currents = {"m3": {}, "m4": {}, "ms1": {"010": conductance, "030": cubic},
                "ms2": {"010": conductance}}
    charges = {group: [{}] * terminals(TRANSISTORS[group]) for group in currents}
    return {
        "frequency_hz": GRID_HZ,
        "temperature_c": 27.0,
        "inductors_h": {role: 1.0 for role in INDUCTORS},
        "inductor_series_ohm_per_h": 8.7465e8,
        "inductor_shunt_ohm_per_h": 5.8057e11,
        "capacitors_f": capacitors,
        "resistor_y": resistor_y,
        "wiring_f": {"coupling": [], "ground": {net: 1e-15 for net in NODES}},
        "fixture": {"pad_in_f": 0.0, "pad_out_f": 0.0, "supply_ohm": 0.5, "supply_h": 0.5e-9},
        "devices": devices,
        "currents": currents,
        "charges": charges,
        "low_gain": {"devices": low_devices, "resistor_y": resistor_y},
    }


def test_low_gain_passes_the_bypass_and_high_gain_blocks_it():
    # two 10 ohm switches between the 50 ohm ports
    parameters = bypass_parameters(conductance=0.1)
    low = Model(parameters, low_gain=True)
    high = Model(parameters)
    assert abs(low.s21(low.response([2.45e9])[0, 0])) == pytest.approx(100 / 120, rel=1e-3)
    assert abs(high.s21(high.response([2.45e9])[0, 0])) < 1e-3


def test_low_gain_intercept_of_a_cubic_switch():
    # i = G v + k v^3 in a loop of D = 50 + 2/G + 50 ohm. The product reaches the loop
    # divided by G D, so the tone meets it at E^2 = (4/3) G^4 D^3 / |k|.
    conductance, cubic = 0.1, -0.2
    model = Model(bypass_parameters(conductance, cubic), low_gain=True)
    loop = 100 + 2 / conductance
    emf = math.sqrt(4 / 3 * conductance ** 4 * loop ** 3 / abs(cubic))
    intercept = model.intercept(2.45e9)
    assert intercept["bypass"] == pytest.approx(measure.dbm_from_amplitude(emf), abs=0.02)
    assert intercept["cascade"] == pytest.approx(intercept["bypass"], abs=1e-9)


def test_middle_capacitor_holds_the_middle():
    # series switches left on in high gain, so that only the middle's capacitor stops the signal
    parameters = bypass_parameters(conductance=0.1)
    for role in ("ms1", "ms2"):
        parameters["devices"][role] = {"y": constant_y(link(3, 1, 2, 0.1))}
    model = Model(parameters)
    floating = abs(model.s21(model.response([2.45e9])[0, 0]))
    parameters["capacitors_f"]["cmiddle"] = 1e-6
    held = abs(model.s21(model.response([2.45e9])[0, 0]))
    assert floating == pytest.approx(100 / 120, rel=0.01)
    assert held < 0.05


def test_low_gain_without_its_parameters_fails():
    parameters = bypass_parameters(conductance=0.1)
    del parameters["low_gain"]
    with pytest.raises(ValueError, match="no low-gain parameters"):
        Model(parameters, low_gain=True)


def test_noise_in_low_gain_fails():
    model = Model(bypass_parameters(conductance=0.1), low_gain=True)
    with pytest.raises(ValueError, match="noise is measured in high gain only"):
        model.noise_figure([2.45e9])


# ngspice logs
STEPPED_LOG = """Warning: singular matrix:  check node xdut.n1

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Circuit: operating point
"""


def test_singular_first_attempt_solved_by_stepping_is_no_failure():
    assert spice.problems_in(STEPPED_LOG) == []


def test_singular_matrix_without_stepping_fails():
    log = "Warning: singular matrix:  check node xdut.n1\n\nNo. of Data Rows : 1\n"
    assert spice.problems_in(log) == ["Warning: singular matrix:  check node xdut.n1"]


def test_singular_matrix_whose_stepping_fails_fails():
    log = STEPPED_LOG.replace("Note: Dynamic gmin stepping completed",
                              "Warning: Dynamic gmin stepping failed")
    assert spice.problems_in(log) == ["Warning: singular matrix:  check node xdut.n1",
                                      "Warning: Dynamic gmin stepping failed"]
