"""Parameters of one corner, from the model's own simulations"""

import json
import os
import re

import numpy as np

from . import extract, measure, spice
from .circuit import (CAPACITORS, INDUCTORS, NODES, NONLINEAR, RESISTORS, SINK, STATES,
                      TRANSISTORS, Circuit, bench_lines, copy_name, inductor_coefficients)
from .netlist import number
from .spice import SimulationError

NOISE_SOURCE = re.compile(r"^onoise_n\.x(\w+?)_\d+\.nsg13_lv_[np]mos_(\w+)$")


def fixture_value(include, name, position=3):
    for line in bench_lines(include):
        tokens = line.split()
        if tokens[0].lower() == name:
            return number(tokens[position])
    raise SimulationError(f"{include}: no element {name}")


def y_matrices(folder, groups, suffix=""):
    """Y-parameters of every group over frequency, from one run per driven terminal."""
    runs = len(max(groups.values(), key=len))
    plots = []
    for terminal in range(runs):
        low = spice.read_raw(os.path.join(folder, f"y{terminal}{suffix}_low.raw"))[0]
        grid = spice.read_raw(os.path.join(folder, f"y{terminal}{suffix}.raw"))[0]
        plots.append({key: np.concatenate([low[key], grid[key]]) for key in grid
                      if key != "plotname"})
    frequency = np.real(plots[0]["frequency"])
    result = {}
    for group, indices in groups.items():
        count = len(indices)
        voltages = np.empty((len(frequency), count, count), complex)
        currents = np.empty_like(voltages)
        for column, terminal in enumerate(indices):
            plot = plots[terminal]
            for row, index in enumerate(indices):
                voltages[:, row, column] = plot[f"v({group}_{index})"]
                currents[:, row, column] = -plot[f"i(v{group}_{index})"]
        # Y = I V^-1, which takes out the series sense resistors
        result[group] = currents @ np.linalg.inv(voltages)
    return frequency, result


def noise_densities(folder):
    """Noise current densities (A^2/Hz) of each group by kind, at each noise frequency."""
    result = {}
    for group, terminal, output in extract.NOISE_OUTPUTS:
        for count in range(len(extract.NOISE_HZ)):
            plot = spice.read_raw(os.path.join(folder, f"noise_{group}_{terminal}_{count}.raw"))[0]
            kinds = {}
            for key, value in plot.items():
                match = NOISE_SOURCE.match(key)
                if match and match.group(1) == group:
                    kinds[match.group(2)] = kinds.get(match.group(2), 0.0) + float(value[0]) ** 2
            if not kinds:
                raise SimulationError(f"no noise contributions of {group}")
            # the sense resistor is 1 milliohm
            densities = {kind: power / 1e-6 for kind, power in kinds.items()}
            result.setdefault(group, {}).setdefault(output, []).append((terminal, densities))
    return result


def device_noise(densities, y, frequency):
    """Drain, gate-current and gate-voltage noise of each group at the noise frequencies.

    Where the gate is sensed on its own (M1), the gate resistance and induced gate noise
    are taken out of the drain noise and kept as a gate voltage and a gate current.
    """
    result = {}
    for group, outputs in densities.items():
        separate = "gate" in outputs
        entry = {"drain": [], "gate_current": [], "gate_voltage": []}
        for count, hertz in enumerate(extract.NOISE_HZ):
            terminal, at_drain = outputs["drain"][count]
            entry["drain"].append(sum(value for kind, value in at_drain.items()
                                      if not (separate and kind in ("rgate", "igig"))))
            if separate:
                index = int(np.argmin(np.abs(frequency - hertz)))
                transfer = abs(y[group][index, terminal, 0]) ** 2
                entry["gate_voltage"].append(at_drain.get("rgate", 0.0) / transfer)
                entry["gate_current"].append(outputs["gate"][count][1].get("igig", 0.0))
            else:
                entry["gate_voltage"].append(0.0)
                entry["gate_current"].append(0.0)
        result[group] = entry
    return result


def small_signal(y, frequency, nets):
    """Named small-signal parameters of a three-terminal group from its low-frequency Y."""
    low = y[0]
    omega = 2 * np.pi * frequency[0]
    names = {}
    terminals = [net for net in dict.fromkeys(nets) if net != "0"]
    if len(terminals) == 3:
        gate, drain, source = 0, 1, 2
        names["gm"] = float(np.real(low[drain, gate]))
        names["gds"] = float(np.real(low[drain, drain]))
        names["gmb"] = float(-np.real(low[drain, :].sum()))
        names["cgs"] = float(-np.imag(low[gate, source]) / omega)
        names["cgd"] = float(-np.imag(low[gate, drain]) / omega)
        names["cgg"] = float(np.imag(low[gate, gate]) / omega)
    return names


def control_matrix(group):
    """How each control of a group moves with its swept terminals."""
    nets = [net for net in dict.fromkeys(TRANSISTORS[group]) if net != "0"]
    swept = [nets[k] for k in NONLINEAR[group]["terminals"]]
    return np.array([[(net == first) - (net == second) for net in swept]
                     for first, second in NONLINEAR[group]["controls"]], dtype=float)


def controls_of(group, voltages):
    """Control voltages of a group from its terminal voltages (net -> array)."""
    value = lambda net: voltages[net] if net != "0" else 0.0
    return [value(first) - value(second) for first, second in NONLINEAR[group]["controls"]]


def current_series(folder, group, volts):
    """Power series of a group's drain current in its two controls, from its DC sweep."""
    plot = spice.read_raw(os.path.join(folder, f"sweep_{group}.raw"))[0]
    nets = [net for net in dict.fromkeys(TRANSISTORS[group]) if net != "0"]
    voltages = {net: np.real(plot[f"v({group}_{k})"]) for k, net in enumerate(nets)}
    current = -np.real(plot[f"i(v{group}_1)"])
    x, y = controls_of(group, voltages)
    at = controls_of(group, volts)
    return measure.power_series_2d(x, y, current, at=at)


def grid_series(folder, group):
    """Charge of each terminal of a group over its controls, from a bias grid of Y, and the
    drain current's series from the conductances of the same grid."""
    count = len([net for net in dict.fromkeys(TRANSISTORS[group]) if net != "0"])
    swept = list(NONLINEAR[group]["terminals"])
    spans = np.asarray(NONLINEAR[group]["spans"])
    # slopes by control from slopes by swept terminal
    by_terminal = np.linalg.inv(control_matrix(group))
    omega = 2 * np.pi * extract.LOW_HZ
    points, capacitances, conductances = [], [], []
    for index, steps in enumerate(extract.charge_points(group)):
        voltages = np.empty((count, count), complex)
        currents = np.empty((count, count), complex)
        for terminal in range(count):
            plot = spice.read_raw(os.path.join(
                folder, f"charge_{group}_{index}_{terminal}.raw"))[0]
            for k in range(count):
                voltages[k, terminal] = plot[f"v({group}_{k})"][0]
                currents[k, terminal] = -plot[f"i(v{group}_{k})"][0]
        y = currents @ np.linalg.inv(voltages)
        points.append(control_matrix(group) @ (np.asarray(steps) * spans))
        capacitances.append(np.imag(y[:, swept]) / omega @ by_terminal)
        conductances.append(np.real(y[1, swept]) @ by_terminal)
    controls = list(np.array(points).T)
    charges = [measure.gradient_series(controls, list(np.array(capacitances)[:, k].T))
               for k in range(count)]
    return charges, measure.gradient_series(controls, list(np.array(conductances).T))


def detector_tables(folder, test):
    """Follower current over gate and source voltage, and the sink over det, in test mode."""
    plot = spice.read_raw(os.path.join(folder, "detector.raw"))[0]
    gate = np.real(plot["v(detect_gate)"])
    source = np.real(plot["v(detect_source)"])
    current = -np.real(plot["i(vdetect_drain)"])
    gates = np.unique(np.round(gate, 9))
    sources = np.unique(np.round(source, 9))
    table = np.empty((len(gates), len(sources)))
    for column, value in enumerate(sources):
        rows = np.abs(source - value) < 1e-9
        table[:, column] = np.interp(gates, gate[rows], current[rows])
    plot = spice.read_raw(os.path.join(folder, "sink.raw"))[0]
    sink_det = np.real(plot["v(sink_det)"])
    sink = -np.real(plot["i(vsink_det)"])
    return {"gate_v": gates.tolist(), "source_v": sources.tolist(), "current_a": table.tolist(),
            "sink_det_v": sink_det.tolist(), "sink_a": sink.tolist(),
            "gate_bias_v": test[TRANSISTORS["mf"][0]], "idle_v": test[TRANSISTORS["mf"][2]]}


def complex_list(array):
    array = np.asarray(array)
    return np.stack([array.real, array.imag], axis=-1).tolist()


def from_complex_list(values):
    array = np.asarray(values, dtype=float)
    return array[..., 0] + 1j * array[..., 1]


def simulate(folder, header, netlist_path, cap, temperature):
    """Run the model's simulations in a folder and return the corner's parameters."""
    circuit = Circuit(netlist_path, cap)
    print(f"model: netlist {'flat dualband_top' if circuit.flat else 'of leaf cells'},"
          f" circuit files {', '.join(os.path.basename(path) for path in circuit.includes)}")

    print("model: operating points, S-parameters and noise of the whole circuit in both gains")
    spice.run_all(folder, {
        "circuit": (extract.circuit_deck(circuit, header),
                    ["normal.raw", "circuit.s2p", "low.raw", "circuit_lg.s2p"]),
        "noise": (extract.noise_deck(circuit, header),
                  [f"circuit_noise_{k}.raw" for k in range(len(extract.NOISE_HZ))]),
        "test_mode": (extract.test_mode_deck(circuit, header), ["test.raw"]),
    })
    nets = set(NODES) | {net for table in (TRANSISTORS, RESISTORS, SINK)
                         for names in table.values() for net in names}
    states = {}
    for state, raw in (("high_gain", "normal.raw"), ("low_gain", "low.raw")):
        states[state] = extract.operating_voltages(circuit, spice.read_raw(
            os.path.join(folder, raw))[0], nets)
    test = extract.operating_voltages(circuit, spice.read_raw(
        os.path.join(folder, "test.raw"))[0], nets)

    print("model: device copies at their operating points, their sweeps and the detector")
    decks, groups = {}, {}
    for state, volts in states.items():
        suffix = STATES[state]["suffix"]
        deck, groups[state] = extract.device_deck(circuit, header, state, volts, test)
        decks[f"devices{suffix}"] = (deck, [f"devices{suffix}_op.raw"])
    decks["detector"] = (extract.detector_deck(circuit, header, test), ["detector.raw", "sink.raw"])
    for group, entry in NONLINEAR.items():
        volts = states[entry["state"]]
        if entry["current"] == "sweep":
            decks[f"sweep_{group}"] = (extract.sweep_deck(circuit, header, group, volts),
                                       [f"sweep_{group}.raw"])
        decks[f"charge_{group}"] = (extract.charge_deck(circuit, header, group, volts), [])
    spice.run_all(folder, decks)

    y, op = {}, {}
    for state, members in groups.items():
        suffix = STATES[state]["suffix"]
        frequency, matrices = y_matrices(folder, members, suffix)
        y.update(matrices)
        op.update(spice.read_raw(os.path.join(folder, f"devices{suffix}_op.raw"))[0])
    resistors = {}
    for role in RESISTORS:
        # low-frequency resistance of the whole chain, substrate terms aside
        resistors[role] = float(1 / np.real(y[role][0, 0, 0]))
    densities = noise_densities(folder)
    series_per_henry, shunt_per_henry = inductor_coefficients()
    coupling, to_ground = circuit.wiring()

    def devices(state, roles):
        result = {}
        for role, nets in roles:
            name = copy_name(role, state) if role in TRANSISTORS else role
            current = op.get(f"i(v{name}_1)")
            result[role] = {
                "nets": [net for net in dict.fromkeys(nets) if net != "0"],
                "fingers": len(circuit.transistor("mf" if role == "mftest" else role)),
                "drain_current_a": None if current is None else float(-np.real(current[0])),
                "small_signal": small_signal(y[name], frequency, nets),
                "y": complex_list(y[name]),
            }
        return result

    low_gain = {
        "devices": devices("low_gain", TRANSISTORS.items()),
        "resistor_y": {role: complex_list(y[copy_name(role, "low_gain")]) for role in RESISTORS},
    }
    currents, charges = {}, {}
    for group, entry in NONLINEAR.items():
        charges[group], grid_current = grid_series(folder, group)
        if entry["current"] == "sweep":
            currents[group] = current_series(folder, group, states[entry["state"]])
        else:
            currents[group] = grid_current
    return {
        "temperature_c": temperature,
        "cap_scale": circuit.cap_scale,
        "netlist": "flat" if circuit.flat else "leaves",
        "frequency_hz": frequency.tolist(),
        "inductors_h": {role: circuit.inductance(role) for role in INDUCTORS},
        "inductor_series_ohm_per_h": series_per_henry,
        "inductor_shunt_ohm_per_h": shunt_per_henry,
        "capacitors_f": {role: circuit.capacitance(role)[0] for role in CAPACITORS},
        "resistors_ohm": resistors,
        "resistor_y": {role: complex_list(y[role]) for role in RESISTORS},
        "wiring_f": {"coupling": [[a, b, value] for (a, b), value in sorted(coupling.items())],
                     "ground": dict(sorted(to_ground.items()))},
        "fixture": {"pad_in_f": fixture_value("chip.inc", "cpad_in"),
                    "pad_out_f": fixture_value("chip.inc", "cpad_out"),
                    "supply_ohm": fixture_value("supply.inc", "rsup"),
                    "supply_h": fixture_value("supply.inc", "lsup")},
        "operating_v": {"normal": states["high_gain"], "test": test,
                        "low_gain": states["low_gain"]},
        "devices": devices("high_gain", list(TRANSISTORS.items())
                           + [("mftest", TRANSISTORS["mf"])]),
        "noise_hz": list(extract.NOISE_HZ),
        "device_noise": device_noise(densities, y, frequency),
        "currents": currents,
        "charges": charges,
        "detector": detector_tables(folder, test),
        "low_gain": low_gain,
    }


def save(parameters, path):
    with open(path, "w") as handle:
        json.dump(parameters, handle, indent=1)


def load(path):
    with open(path) as handle:
        return json.load(handle)
