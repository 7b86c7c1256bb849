"""Small-signal equations of the dual-band LNA"""

import numpy as np
from scipy.interpolate import CubicSpline

from .circuit import CAPACITORS, INDUCTORS, NODES, NONLINEAR, RESISTORS, STATES, TRANSISTORS
from .measure import Z0, bilinear, dbm_from_amplitude, trilinear
from .parameters import from_complex_list

BOLTZMANN = 1.380649e-23
REFERENCE_K = 290.0


class Model:
    """Nodal equations of the circuit at the operating point of one gain state, with named
    elements.

    In low gain the devices and resistors are those measured at the low-gain operating point.
    Each nonlinear group has one power series, taken in the state in which it is nonlinear.
    The noise and the test mode are measured in high gain only.
    """

    def __init__(self, parameters, low_gain=False):
        self.parameters = parameters
        self.state = "low_gain" if low_gain else "high_gain"
        if low_gain and "low_gain" not in parameters:
            raise ValueError("no low-gain parameters")
        # take the state's devices and resistors, which for high gain are at the top level
        self.values = parameters["low_gain"] if low_gain else parameters
        grid = np.asarray(parameters["frequency_hz"])
        self.splines = {role: CubicSpline(grid, from_complex_list(device["y"]), axis=0)
                        for role, device in self.values["devices"].items()}
        self.resistor_splines = {role: CubicSpline(grid, from_complex_list(values), axis=0)
                                 for role, values in self.values["resistor_y"].items()}
        self.index = {net: k for k, net in enumerate(NODES)}
        self.kelvin = parameters["temperature_c"] + 273.15

    def node(self, net):
        return self.index.get(net)

    def inductor(self, role, omega, factor):
        """Admittance of ind_q12: L with its series loss, across its shunt loss."""
        inductance = self.parameters["inductors_h"][role] * factor
        series = self.parameters["inductor_series_ohm_per_h"] * inductance
        shunt = self.parameters["inductor_shunt_ohm_per_h"] * inductance
        return 1 / (1j * omega * inductance + series) + 1 / shunt, series, shunt, inductance

    def admittance(self, frequency, factors=None, test_mode=False, dies=1):
        """Nodal admittance matrix (dies, frequencies, nodes, nodes).

        factors maps an inductor or capacitor role to an array of one factor a die.
        """
        if test_mode and self.state != "high_gain":
            raise ValueError("the test mode is measured in high gain only")
        factors = factors or {}
        p = self.parameters
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)[None, :]
        size = len(NODES)
        matrix = np.zeros((dies, omega.shape[1], size, size), complex)

        def factor(role):
            return np.asarray(factors.get(role, 1.0), dtype=float).reshape(-1, 1)

        def branch(first, second, value):
            value = np.broadcast_to(value, matrix.shape[:2])
            a, b = self.node(first), self.node(second)
            if a is not None:
                matrix[:, :, a, a] += value
            if b is not None:
                matrix[:, :, b, b] += value
            if a is not None and b is not None:
                matrix[:, :, a, b] -= value
                matrix[:, :, b, a] -= value

        def stamp(nets, values):
            terminals = [net for net in dict.fromkeys(nets) if net != "0"]
            for row, first in enumerate(terminals):
                for column, second in enumerate(terminals):
                    a, b = self.node(first), self.node(second)
                    if a is not None and b is not None:
                        matrix[:, :, a, b] += values[None, :, row, column]

        # input network, load and coupling: inductors and capacitors
        for role, (first, second) in INDUCTORS.items():
            branch(first, second, self.inductor(role, omega, factor(role))[0])
        for role, (first, second) in CAPACITORS.items():
            branch(first, second, 1j * omega * p["capacitors_f"][role] * factor(role))

        # bias, de-Q and damping resistors, with their substrate capacitance
        for role, nets in RESISTORS.items():
            stamp(nets, self.resistor_splines[role](frequency))

        # extracted and estimated wiring
        for first, second, value in p["wiring_f"]["coupling"]:
            branch(first, second, 1j * omega * value)
        for net, value in p["wiring_f"]["ground"].items():
            branch(net, "0", 1j * omega * value)

        # transistors as measured at their operating points
        for role, nets in TRANSISTORS.items():
            stamp(nets, self.splines["mftest" if role == "mf" and test_mode else role](frequency))

        # pads, supply wire and the two 50 ohm ports
        fixture = p["fixture"]
        branch("rfin", "0", 1j * omega * fixture["pad_in_f"])
        branch("rfout", "0", 1j * omega * fixture["pad_out_f"])
        branch("vdd", "0", 1 / (fixture["supply_ohm"] + 1j * omega * fixture["supply_h"]))
        branch("rfin", "0", 1 / Z0)
        branch("rfout", "0", 1 / Z0)
        return matrix

    def response(self, frequency, factors=None, test_mode=False, dies=1):
        """Node voltages for 1 V of source EMF behind the 50 ohm input port."""
        matrix = self.admittance(frequency, factors, test_mode, dies)
        drive = np.zeros(matrix.shape[:3], complex)
        drive[:, :, self.node("rfin")] = 1 / Z0
        return np.linalg.solve(matrix, drive[..., None])[..., 0]

    def voltage(self, response, net):
        return response[..., self.node(net)]

    def s21(self, response):
        return 2 * self.voltage(response, "rfout")

    def s11(self, response):
        return 2 * self.voltage(response, "rfin") - 1

    def gate_source_gain(self, response):
        """Voltage gain from the source EMF to M1's gate-source."""
        return self.voltage(response, "gate") - self.voltage(response, "src")

    def effective_transconductance(self, frequency, response):
        """M1's drain current over its gate voltage, degenerated by Ls."""
        device = self.splines["m1"](frequency)
        terminals = [self.voltage(response, net) for net in TRANSISTORS["m1"]]
        drain = sum(device[:, 1, k] * terminals[k] for k in range(3))
        return drain / self.voltage(response, "gate")

    def load_impedance(self, frequency):
        """Impedance at out with the input EMF at zero: load, follower and detector."""
        matrix = self.admittance(frequency)
        drive = np.zeros(matrix.shape[:3], complex)
        drive[:, :, self.node("out")] = 1
        return np.linalg.solve(matrix, drive[..., None])[0, :, self.node("out"), 0]

    def follower_gain(self, response):
        return self.voltage(response, "rfout") / self.voltage(response, "xbuffer_gate")

    def noise_figure(self, frequency):
        """Noise figure in dB against a 290 K source, and the share of each element."""
        if self.state != "high_gain":
            raise ValueError("the noise is measured in high gain only")
        p = self.parameters
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        matrix = self.admittance(frequency)[0]
        omega = 2 * np.pi * frequency
        unit = np.zeros((len(frequency), len(NODES)), complex)
        unit[:, self.node("rfout")] = 1
        # transfer from a current into each node to the output voltage
        transfer = np.linalg.solve(np.swapaxes(matrix, -1, -2), unit[..., None])[..., 0]
        four_kt = 4 * BOLTZMANN * self.kelvin

        def across(first, second):
            a, b = self.node(first), self.node(second)
            value = np.zeros(len(frequency), complex)
            if a is not None:
                value += transfer[:, a]
            if b is not None:
                value -= transfer[:, b]
            return value

        power = {}
        for role, (first, second) in INDUCTORS.items():
            _, series, shunt, inductance = self.inductor(role, omega, 1.0)
            gain = np.abs(across(first, second)) ** 2
            power["x" + role] = four_kt * gain * (1 / shunt + series /
                                                  np.abs(1j * omega * inductance + series) ** 2)
        for role, (first, second) in RESISTORS.items():
            power[role] = four_kt / p["resistors_ohm"][role] * np.abs(across(first, second)) ** 2
        fixture = p["fixture"]
        wire = fixture["supply_ohm"] + 1j * omega * fixture["supply_h"]
        power["rsup"] = (four_kt * fixture["supply_ohm"] / np.abs(wire) ** 2
                         * np.abs(across("vdd", "0")) ** 2)

        noise = p["device_noise"]
        hertz = np.asarray(p["noise_hz"])
        for role, nets in TRANSISTORS.items():
            if role not in noise:
                continue
            gate, drain, source = nets
            density = {kind: np.interp(frequency, hertz, values)
                       for kind, values in noise[role].items()}
            total = density["drain"] * np.abs(across(drain, source)) ** 2
            total += density["gate_current"] * np.abs(across(gate, source)) ** 2
            device = self.splines[role](frequency)
            terminals = [net for net in dict.fromkeys(nets) if net != "0"]
            gate_voltage = sum(device[:, k, 0] * across(net, "0") for k, net in enumerate(terminals))
            total += density["gate_voltage"] * np.abs(gate_voltage) ** 2
            power[role] = total

        gain = np.abs(transfer[:, self.node("rfin")] / Z0) ** 2
        source = 4 * BOLTZMANN * REFERENCE_K * Z0 * gain
        added = sum(power.values())
        figure = 10 * np.log10(1 + added / source)
        shares = {name: value / (added + source) for name, value in power.items()}
        return figure, shares

    def nonlinear_elements(self):
        """Nonlinear parts of the gain state: the core (M1, M2), the follower (M3, M4) and in
        low gain the bypass switches.

        Each part is a list of (controls as pairs of nets, power series, charge or current,
        nets whose current the part draws (+1) or returns (-1)). Terminal charges come from
        small-signal capacitances of each group's own copy over a grid of bias, and drain
        currents from DC sweeps of the copy or, for the bypass switches, from the conductances
        of the same grid, both in the group's controls.
        """
        parts = {}
        for part, groups in STATES[self.state]["parts"].items():
            parts[part] = []
            for group in groups:
                controls = NONLINEAR[group]["controls"]
                nets = [net for net in dict.fromkeys(TRANSISTORS[group]) if net != "0"]
                drain, source = TRANSISTORS[group][1], TRANSISTORS[group][2]
                parts[part].append((controls, self.parameters["currents"][group], False,
                                    {drain: 1, source: -1}))
                for net, series in zip(nets, self.parameters["charges"][group]):
                    parts[part].append((controls, series, True, {net: 1}))
        return parts

    def intercept(self, frequency, spacing=20e6):
        """IIP3 in dBm at a band centre: each part alone, the rest linear, and all together."""
        parts = self.nonlinear_elements()
        result = {name: self.third_order(frequency, elements, spacing)
                  for name, elements in parts.items()}
        result["cascade"] = self.third_order(frequency, sum(parts.values(), []), spacing)
        return result

    def third_order(self, frequency, elements, spacing):
        """Input intercept in dBm of the given nonlinear parts, the rest of the circuit linear.

        Two tones at the centre less and plus half the spacing, carried to third order by
        nonlinear currents in the linear network. Second-order products at the difference and
        at twice the lower tone return through the network to every control (at 2f the input
        network of the other band is resonant, and the follower's gate sees the core's
        products at out) and mix with the tones again.
        """
        lower, upper = frequency - spacing / 2, frequency + spacing / 2
        points = np.array([lower, upper, 2 * lower, spacing, 2 * lower - upper])
        omega = 2 * np.pi * points
        impedance = np.linalg.inv(self.admittance(points)[0])
        signal = impedance[..., self.node("rfin")] / Z0

        def controls(voltages, pairs):
            value = lambda net: voltages[self.node(net)] if net != "0" else 0.0
            return np.array([value(first) - value(second) for first, second in pairs])

        def injection(currents, angular):
            vector = np.zeros(len(NODES), complex)
            for (pairs, series, charge, nets), current in zip(elements, currents):
                scale = 1j * angular if charge else 1.0
                for net, sign in nets.items():
                    if net != "0":
                        vector[self.node(net)] -= sign * scale * current
            return vector

        first = [controls(signal[0], pairs) for pairs, *_ in elements]
        second = [np.conj(controls(signal[1], pairs)) for pairs, *_ in elements]

        # second order at the difference (lower less upper) and at twice the lower tone
        difference = np.conj(impedance[3]) @ injection(
            [bilinear(series, a, b) for (_, series, *_), a, b in zip(elements, first, second)],
            -omega[3])
        double = impedance[2] @ injection(
            [bilinear(series, a, a) / 2 for (_, series, *_), a in zip(elements, first)], omega[2])

        # third order at twice the lower tone less the upper
        currents = []
        for (pairs, series, *_), a, b in zip(elements, first, second):
            currents.append(0.75 * trilinear(series, a, a, b)
                            + bilinear(series, a, controls(difference, pairs))
                            + bilinear(series, b, controls(double, pairs)))
        output = self.node("rfout")
        product = abs((impedance[4] @ injection(currents, omega[4]))[output])
        if product == 0:
            return np.inf
        return float(dbm_from_amplitude(np.sqrt(abs(signal[0, output]) / product)))
