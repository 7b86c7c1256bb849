"""The circuit as the model sees it: nets, elements and their values"""

import os
import re

from . import netlist
from .netlist import NetlistError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CIRCUITS = os.path.join(ROOT, "circuits")
BENCHES = os.path.join(ROOT, "benches")

# files the decks need, in order, each included only where the netlist lacks its cells
CIRCUIT_FILES = ["ind_q12.spice", "lna_inductors.spice", "dualband_top.spice",
                 "dualband_lna.spice"]

# nets the equations solve for, in the flat names of dualband_top
NODES = ["rfin", "lg_in", "tank_in", "gate", "src", "xcore_mid", "xcore_cas", "out", "ld_in",
         "l2_in", "vdd", "xcore_damp", "xcore_switch_gate", "xbuffer_gate", "xbuffer_src",
         "rfout", "xdetector_gate", "ibias_buf", "det", "xbypass_inner_in", "xbypass_middle",
         "xbypass_inner_out", "xbypass_gate_in", "xbypass_gate_out", "xbypass_channel_bias"]

# elements by the nets they join
INDUCTORS = {
    "lg": ("lg_in", "tank_in"),
    "l1": ("tank_in", "gate"),
    "ls": ("src", "0"),
    "ld": ("out", "ld_in"),
    "l2": ("l2_in", "vdd"),
}
CAPACITORS = {
    "cin": ("rfin", "lg_in"),
    "c1": ("tank_in", "gate"),
    "cgs": ("gate", "src"),
    "ccas": ("xcore_cas", "0"),
    "c2": ("out", "l2_in"),
    "cdec": ("vdd", "0"),
    "cdamp": ("vdd", "xcore_damp"),
    "cc_buffer": ("out", "xbuffer_gate"),
    "cout": ("rfout", "xbuffer_src"),
    "cc_detector": ("xdetector_gate", "out"),
    "cm4": ("ibias_buf", "0"),
    "cf": ("det", "0"),
    "cblock_in": ("rfin", "xbypass_inner_in"),
    "cmiddle": ("xbypass_middle", "0"),
    "cblock_out": ("xbypass_inner_out", "out"),
}
RESISTORS = {
    "rb": ("gate", "ibias_core"),
    "rcas": ("vdd", "xcore_cas"),
    "rd": ("vdd", "ld_in"),
    "rq": ("vdd", "out"),
    "rdamp": ("xcore_damp", "0"),
    "rg_buffer": ("vdd", "xbuffer_gate"),
    "rg_detector": ("xdetector_gate", "ibias_det"),
    "rg_bypass_in": ("xbypass_gate_in", "bypass_on"),
    "rg_bypass_out": ("xbypass_gate_out", "bypass_on"),
    "rdivider_top": ("xbypass_channel_bias", "bypass_on"),
    "rdivider_bottom": ("xbypass_channel_bias", "0"),
    "rchannel_in": ("xbypass_channel_bias", "xbypass_inner_in"),
    "rchannel_middle": ("xbypass_channel_bias", "xbypass_middle"),
    "rchannel_out": ("xbypass_channel_bias", "xbypass_inner_out"),
    "rsw": ("xcore_switch_gate", "m1_off"),
}
# gate, then the two channel nets
TRANSISTORS = {
    "m1": ("gate", "xcore_mid", "src"),
    "m2": ("xcore_cas", "out", "xcore_mid"),
    "m3": ("xbuffer_gate", "vdd", "xbuffer_src"),
    "m4": ("ibias_buf", "xbuffer_src", "0"),
    "m4d": ("ibias_buf", "ibias_buf", "0"),
    "mf": ("xdetector_gate", "xdetector_drain", "det"),
    "mgsw": ("xcore_switch_gate", "gate", "0"),
    "ms1": ("xbypass_gate_in", "xbypass_inner_in", "xbypass_middle"),
    "ms2": ("xbypass_gate_out", "xbypass_middle", "xbypass_inner_out"),
}
# nonlinear groups: the gain state whose operating point they are measured at, the terminals
# their sweeps move, how far each way (V), the controls, and whether the current series comes
# from a DC sweep or from the small-signal conductances of the charge grid
NONLINEAR = {
    "m1": {"state": "high_gain", "terminals": (0, 1), "spans": (0.1, 0.15), "current": "sweep",
           "controls": [("gate", "src"), ("xcore_mid", "src")]},
    "m2": {"state": "high_gain", "terminals": (2, 1), "spans": (0.15, 0.3), "current": "sweep",
           "controls": [("xcore_mid", "0"), ("out", "0")]},
    "m3": {"state": "high_gain", "terminals": (0, 2), "spans": (0.15, 0.15), "current": "sweep",
           "controls": [("xbuffer_gate", "xbuffer_src"), ("xbuffer_src", "0")]},
    "m4": {"state": "high_gain", "terminals": (0, 1), "spans": (0.05, 0.15), "current": "sweep",
           "controls": [("ibias_buf", "0"), ("xbuffer_src", "0")]},
    # An on switch has its gate riding the channel and its channel swinging against the body,
    # so it takes three controls. At zero Vds its second-order terms nearly cancel, and a
    # polynomial fit of swept currents left its third-order terms in error, so they come from
    # the conductances over a 10 mV grid.
    "ms1": {"state": "low_gain", "terminals": (0, 1, 2), "spans": (0.01, 0.01, 0.01),
            "current": "grid",
            "controls": [("xbypass_gate_in", "xbypass_middle"),
                         ("xbypass_inner_in", "xbypass_middle"), ("xbypass_middle", "0")]},
    "ms2": {"state": "low_gain", "terminals": (0, 1, 2), "spans": (0.01, 0.01, 0.01),
            "current": "grid",
            "controls": [("xbypass_gate_out", "xbypass_inner_out"),
                         ("xbypass_middle", "xbypass_inner_out"), ("xbypass_inner_out", "0")]},
}

# gain states: the suffix of their device copies, and the nonlinear groups of each part
# In low gain M1 and M2 carry no signal current and are left linear. The follower keeps the
# power series of high gain, because its bias moves only by the supply wire's drop.
STATES = {
    "high_gain": {"suffix": "", "parts": {"core": ("m1", "m2"), "follower": ("m3", "m4")}},
    "low_gain": {"suffix": "_lg", "parts": {"bypass": ("ms1", "ms2"), "follower": ("m3", "m4")}},
}

# detector sink in test mode
SINK = {
    "ms": ("xdetector_mirror", "det", "xdetector_sink_tail"),
    "ss": ("test_en", "xdetector_sink_tail", "0"),
}

CAP_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
# cap_cmim: area density at typical and the side-wall term, which the kit does not scale
CMIM_AREA = 1.5e-15
CMIM_SIDE = 40e-18


def copy_name(group, state):
    """Name of a group's copy at the operating point of a gain state (m1, m1_lg)."""
    return group + STATES[state]["suffix"]


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None


def bench_lines(name):
    """Element and option lines of a bench include, without its includes."""
    lines = []
    for line in netlist.logical_lines(read(os.path.join(BENCHES, name))):
        if not line.lower().startswith(".include"):
            lines.append(line)
    return lines


def inductor_coefficients():
    """Series and shunt resistance of ind_q12 per henry."""
    text = read(os.path.join(CIRCUITS, "ind_q12.spice"))
    series = re.search(r"^rseries\s+\S+\s+\S+\s+\{l\*([0-9.eE+-]+)\}", text, re.M | re.I)
    shunt = re.search(r"^rshunt\s+\S+\s+\S+\s+\{l\*([0-9.eE+-]+)\}", text, re.M | re.I)
    if not series or not shunt:
        raise NetlistError("ind_q12.spice: no rseries or rshunt of the form {l*K}")
    return float(series.group(1)), float(shunt.group(1))


class Circuit:
    """Flattened dualband_lna from the netlist signoff hands over and the circuit files."""

    def __init__(self, netlist_path, cap="typ"):
        self.netlist_path = netlist_path
        cells = netlist.read_subcircuits(read(netlist_path), netlist_path)
        if not cells:
            raise NetlistError(f"{netlist_path}: no subcircuits")
        self.flat = "dualband_top" in cells
        self.includes = []
        subcircuits = dict(cells)
        for name in CIRCUIT_FILES:
            path = os.path.join(CIRCUITS, name)
            defined = netlist.read_subcircuits(read(path), path)
            if not set(defined) <= set(cells):
                self.includes.append(path)
                for cell, definition in defined.items():
                    subcircuits.setdefault(cell, definition)
        self.subcircuits = subcircuits
        self.top_ports = subcircuits["dualband_top"].ports
        self.lna_ports = subcircuits["dualband_lna"].ports

        # dualband_top names the nets; dualband_lna adds the inductors and wiring
        lna = subcircuits["dualband_lna"]
        top_instance = [line.split()[0].lower() for line in lna.lines
                        if line.split()[-1].lower() == "dualband_top"]
        self.elements = netlist.flatten(subcircuits, "dualband_top")
        self.elements += netlist.flatten(subcircuits, "dualband_lna", skip=top_instance)
        self.cap_scale = CAP_SCALE[cap]

    def probe(self, net, base="xdut"):
        """ngspice name of a flat net when dualband_lna is instance base."""
        if net in ("0", "vss"):
            return "0"
        if net in self.lna_ports:
            return net
        if net in self.top_ports:
            return f"{base}.{net}"
        inner = f"{base}.xtop"
        if not self.flat:
            for line in self.subcircuits["dualband_top"].lines:
                instance = line.split()[0].lower()
                if net.startswith(instance + "_"):
                    return f"{inner}.{instance}.{net[len(instance) + 1:]}"
        return f"{inner}.{net}"

    def capacitance(self, role):
        first, second = CAPACITORS[role]
        found = netlist.capacitors_between(self.elements, first, second)
        if not found:
            raise NetlistError(f"no cap_cmim between {first} and {second} ({role})")
        total = 0.0
        for element in found:
            width = netlist.number(element.params["w"]) * 1e6
            length = netlist.number(element.params["l"]) * 1e6
            total += CMIM_AREA * self.cap_scale * width * length + CMIM_SIDE * 2 * (width + length)
        return total, len(found)

    def inductance(self, role):
        first, second = INDUCTORS[role]
        found = [element for element in self.elements if element.kind == "ind_q12"
                 and set(element.nets) == {first, second}]
        if len(found) != 1:
            raise NetlistError(f"{len(found)} ind_q12 between {first} and {second} ({role})")
        return netlist.number(found[0].params["l"])

    def resistor(self, role):
        first, second = RESISTORS[role]
        chains = netlist.resistor_chain(self.elements, first, second)
        if len(chains) != 1:
            raise NetlistError(f"{len(chains)} rppd paths between {first} and {second} ({role})")
        return chains[0]

    def transistor(self, role, table=TRANSISTORS):
        gate, drain, source = table[role]
        found = netlist.transistors(self.elements, gate, (drain, source))
        if not found:
            raise NetlistError(f"no transistor with gate {gate} between {drain} and {source}"
                               f" ({role})")
        return found

    def wiring(self):
        """Wiring capacitance between model nodes, and from each node to the rest."""
        floating = self.floating_nets()
        coupling, to_ground = {}, {}
        for (first, second), value in netlist.wiring(self.elements, self.cap_scale).items():
            if first in floating or second in floating:
                continue
            inside = [net for net in (first, second) if net in NODES]
            if len(inside) == 2:
                coupling[(first, second)] = coupling.get((first, second), 0.0) + value
            elif len(inside) == 1:
                to_ground[inside[0]] = to_ground.get(inside[0], 0.0) + value
        return coupling, to_ground

    def floating_nets(self):
        """Extraction nets that only capacitors and leak resistors touch."""
        touched = {}
        for element in self.elements:
            for net in element.nets:
                touched.setdefault(net, set()).add(element.kind)
        floating = set()
        for net, kinds in touched.items():
            if kinds <= {"capacitor", "resistor"}:
                leaks = [element for element in self.elements if element.kind == "resistor"
                         and net in element.nets]
                if all(netlist.number(element.params["value"]) >= 1e12 for element in leaks):
                    floating.add(net)
        return floating
