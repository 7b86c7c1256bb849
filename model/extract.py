"""Simulations that give the model its parameters at one corner"""

import itertools

import numpy as np

from .circuit import NONLINEAR, RESISTORS, SINK, STATES, TRANSISTORS, bench_lines, copy_name
from .spice import SimulationError

# frequencies of the device Y-parameters: one low point, then the RF grid
LOW_HZ = 10e6
GRID_HZ = np.arange(1, 111) * 0.1e9
NOISE_HZ = (2.45e9, 5.25e9)

# S-parameters of the whole circuit for the comparison
SWEEP = "sp lin 81 2e9 6e9"

# span of the detector sweeps
DETECTOR_SPAN = 0.7
DETECTOR_STEP = 0.0025
DETECTOR_RISES = np.arange(0, 0.2001, 0.025)

# steps each side of the bias in a current sweep, and the bias grid of a charge sweep by the
# number of swept terminals
SWEEP_STEPS = 10
CHARGE_GRID = {2: np.array([-1, -1 / 3, 1 / 3, 1]), 3: np.array([-1, 0, 1])}

# noise outputs: group, terminal and what it gives
NOISE_OUTPUTS = [("m1", 1, "drain"), ("m1", 0, "gate"), ("m2", 1, "drain"), ("m3", 2, "drain"),
                 ("m4", 1, "drain"), ("m4d", 0, "drain")]


def head(title, header, circuit):
    lines = [title, f".include {header}", f".include {circuit.netlist_path}"]
    lines += [f".include {path}" for path in circuit.includes]
    return lines


def fixture(mode):
    return bench_lines("chip.inc") + bench_lines("supply.inc") + bench_lines(mode)


def circuit_deck(circuit, header):
    lines = head("Model operating point and S-parameters", header, circuit)
    lines += fixture("normal_mode.inc")
    lines += ["xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna",
              ".csparam low_gain_level={vdd}",
              "vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50",
              "vport2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50",
              ".control", "set num_threads=1", "set filetype=ascii",
              "op", "write normal.raw",
              SWEEP, "let Rbase = 50", "wrs2p circuit.s2p",
              # raise LG as low_gain=1 does, without the reset that rebuilds the circuit
              "alter vlg dc = $&low_gain_level",
              "op", "write low.raw",
              SWEEP, "let Rbase = 50", "wrs2p circuit_lg.s2p",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(circuit, header):
    lines = head("Model comparison noise figure", header, circuit)
    lines += fixture("normal_mode.inc")
    lines += ["xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna",
              "vsource source 0 dc 0 ac 1",
              "rsource source RFIN 50 noisy=0",
              "rload RFOUT 0 50 noisy=0",
              ".control", "set num_threads=1", "set filetype=ascii", "option sparse"]
    for index, frequency in enumerate(NOISE_HZ):
        lines += [f"noise v(RFOUT) vsource lin 1 {frequency:g} {frequency:g} 1",
                  f"write circuit_noise_{index}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_mode_deck(circuit, header):
    lines = head("Model operating point in test mode", header, circuit)
    lines += fixture("test_mode.inc")
    lines += ["xdut RFIN RFOUT TEST TEST_EN EN LG VDD 0 dualband_lna",
              "rport1 RFIN 0 50", "rport2 RFOUT 0 50",
              ".control", "set num_threads=1", "set filetype=ascii",
              "op", "write test.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def voltage(plot, name):
    for key in (f"v({name})", name):
        if key in plot:
            return float(np.real(plot[key][0]))
    if name == "0":
        return 0.0
    raise SimulationError(f"no voltage {name} in the operating point")


def operating_voltages(circuit, plot, nets):
    return {net: voltage(plot, circuit.probe(net)) for net in nets}


def copy_line(element, name, nets):
    params = " ".join(f"{key}={value}" for key, value in element.params.items())
    return f"{name} {' '.join(nets)} {element.kind} {params}"


class DeviceDeck:
    """Copies of the netlist's own devices, each terminal held by a source at its operating voltage."""

    def __init__(self):
        self.lines = []
        self.groups = {}

    def add(self, group, elements, nets, volts):
        names = {}
        terminals = [net for net in dict.fromkeys(nets) if net != "0"]
        for index, net in enumerate(terminals):
            node = f"{group}_{index}"
            names[net] = node
            self.lines += [f"v{node} {node}_hold 0 dc {volts[net]:.6f} ac 0",
                           f"r{node} {node}_hold {node} 1m noisy=0"]
        inner = 0
        for count, element in enumerate(elements):
            mapped = []
            for net in element.nets:
                if net == "0":
                    mapped.append("0")
                elif net in names:
                    mapped.append(names[net])
                else:
                    # the inner nets of a resistor chain
                    names[net] = f"{group}_inner{inner}"
                    inner += 1
                    mapped.append(names[net])
            self.lines.append(copy_line(element, f"x{group}_{count}", mapped))
        self.groups[group] = list(range(len(terminals)))


def device_deck(circuit, header, state, volts, test=None):
    """Y-parameters and currents of every group and resistor chain at the operating point of a
    gain state (copies m1, m1_lg). High gain adds the detector follower in test mode and the
    noise runs."""
    suffix = STATES[state]["suffix"]
    deck = DeviceDeck()
    for role, nets in TRANSISTORS.items():
        deck.add(copy_name(role, state), circuit.transistor(role), nets, volts)
    if state == "high_gain":
        deck.add("mftest", circuit.transistor("mf"), TRANSISTORS["mf"], test)
    for role, nets in RESISTORS.items():
        deck.add(copy_name(role, state), circuit.resistor(role), nets, volts)
    terminals = max(len(indices) for indices in deck.groups.values())

    lines = head("Model device parameters", header, circuit) + deck.lines
    lines += [".control", "set num_threads=1", "set filetype=ascii", "op",
              f"write devices{suffix}_op.raw"]
    sources = [(group, index) for group, indices in deck.groups.items() for index in indices]
    for terminal in range(terminals):
        for group, index in sources:
            lines.append(f"alter @v{group}_{index}[acmag] = {1 if index == terminal else 0}")
        lines += [f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}", f"write y{terminal}{suffix}_low.raw",
                  f"ac lin {len(GRID_HZ)} {GRID_HZ[0]:g} {GRID_HZ[-1]:g}",
                  f"write y{terminal}{suffix}.raw"]
    if state == "high_gain":
        lines.append("option sparse")
        for group, index, _ in NOISE_OUTPUTS:
            for count, frequency in enumerate(NOISE_HZ):
                lines += [f"noise v({group}_{index}) v{group}_{index} lin 1 {frequency:g} {frequency:g} 1",
                          f"write noise_{group}_{index}_{count}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", deck.groups


def held_group(circuit, group, volts):
    """A group's own copy held at its operating point, its nets and its swept terminals."""
    deck = DeviceDeck()
    deck.add(group, circuit.transistor(group), TRANSISTORS[group], volts)
    nets = [net for net in dict.fromkeys(TRANSISTORS[group]) if net != "0"]
    return deck, nets, NONLINEAR[group]["terminals"], NONLINEAR[group]["spans"]


def sweep_deck(circuit, header, group, volts):
    """DC sweep of a group's current over two of its terminals, the rest held."""
    deck, nets, (first, second), spans = held_group(circuit, group, volts)
    probes = " ".join(f"v({group}_{k})" for k in range(len(nets)))
    sweeps = []
    for terminal, span in zip((first, second), spans):
        bias = volts[nets[terminal]]
        sweeps.append(f"v{group}_{terminal} {bias - span:.6f} {bias + span:.6f} {span / SWEEP_STEPS:g}")
    lines = head(f"Model current sweep of {group}", header, circuit) + deck.lines
    lines += [".control", "set num_threads=1", "set filetype=ascii",
              "dc " + " ".join(sweeps),
              f"write sweep_{group}.raw {probes} i(v{group}_1)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def charge_points(group):
    """Bias steps of a charge sweep, one a swept terminal, as fractions of its span."""
    terminals = NONLINEAR[group]["terminals"]
    return list(itertools.product(CHARGE_GRID[len(terminals)], repeat=len(terminals)))


def charge_deck(circuit, header, group, volts):
    """Small-signal Y of a group over a grid of bias on its swept terminals."""
    deck, nets, terminals, spans = held_group(circuit, group, volts)
    bias = [volts[net] for net in nets]
    probes = " ".join(f"v({group}_{k}) i(v{group}_{k})" for k in range(len(nets)))
    lines = head(f"Model charge sweep of {group}", header, circuit) + deck.lines
    lines += [".control", "set num_threads=1", "set filetype=ascii"]
    for index, point in enumerate(charge_points(group)):
        lines += [f"alter @v{group}_{terminal}[dc] = {bias[terminal] + step * span:.6f}"
                  for terminal, span, step in zip(terminals, spans, point)]
        for terminal in range(len(nets)):
            lines += [f"alter @v{group}_{k}[acmag] = {1 if k == terminal else 0}"
                      for k in range(len(nets))]
            lines += [f"ac lin 1 {LOW_HZ:g} {LOW_HZ:g}",
                      f"write charge_{group}_{index}_{terminal}.raw {probes}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def detector_deck(circuit, header, test):
    """Detector follower over gate and source, and its sink over det, in test mode."""
    lines = head("Model detector in test mode", header, circuit)
    gate, drain, source = TRANSISTORS["mf"]
    lines += [f"vdetect_gate detect_gate 0 dc {test[gate]:.6f}",
              f"vdetect_drain detect_drain 0 dc {test[drain]:.6f}",
              f"vdetect_source detect_source 0 dc {test[source]:.6f}"]
    for count, element in enumerate(circuit.transistor("mf")):
        nets = [{gate: "detect_gate", drain: "detect_drain", source: "detect_source"}.get(net, net)
                for net in element.nets]
        lines.append(copy_line(element, f"xdetect_{count}", nets))
    mirror, det, tail = SINK["ms"]
    enable = SINK["ss"][0]
    lines += [f"vsink_mirror sink_mirror 0 dc {test[mirror]:.6f}",
              f"vsink_enable sink_enable 0 dc {test[enable]:.6f}",
              f"vsink_det sink_det 0 dc {test[det]:.6f}"]
    rename = {mirror: "sink_mirror", det: "sink_det", tail: "sink_tail", enable: "sink_enable"}
    for role in SINK:
        for count, element in enumerate(circuit.transistor(role, SINK)):
            nets = [rename.get(net, net) for net in element.nets]
            lines.append(copy_line(element, f"x{role}_{count}", nets))
    vg, vs = test[gate], test[source]
    lines += [".control", "set num_threads=1", "set filetype=ascii",
              f"dc vdetect_gate {vg - DETECTOR_SPAN:.6f} {vg + DETECTOR_SPAN:.6f} {DETECTOR_STEP:g}"
              f" vdetect_source {vs:.6f} {vs + DETECTOR_RISES[-1]:.6f} {DETECTOR_RISES[1]:g}",
              "write detector.raw v(detect_gate) v(detect_source) i(vdetect_drain)",
              f"dc vsink_det {vs:.6f} {vs + DETECTOR_RISES[-1]:.6f} {DETECTOR_RISES[1]:g}",
              "write sink.raw v(sink_det) i(vsink_det)", ".endc", ".end"]
    return "\n".join(lines) + "\n"
