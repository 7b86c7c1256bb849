"""Figures of many dies at one corner, for the screening run"""

import numpy as np

from .circuit import CAPACITORS, INDUCTORS
from .detector import Detector
from .measure import amplitude_from_dbm, db, notch, worst
from .network import Model

BANDS = {"low": np.linspace(2.40e9, 2.4835e9, 18), "high": np.linspace(5.15e9, 5.35e9, 41)}
CENTRES = (2.45e9, 5.25e9)
# wider than the sparam bench's window, so that a moved notch is still found
NOTCH_WINDOW = np.arange(2.9e9, 4.4e9 + 1, 10e6)
# detector tones: in-band at -25 dBm and the sort tones at -10 dBm
TONES = {"rise_2g45_mv": (2.45e9, -25.0), "rise_5g25_mv": (5.25e9, -25.0),
         "rise_3g3_mv": (3.3e9, -10.0), "rise_3g9_mv": (3.9e9, -10.0)}
CHUNK = 200
# bypass capacitors, drawn after every other element
BYPASS_CAPACITORS = ("cblock_in", "cmiddle", "cblock_out")


def random_dies(count, seed, spread=0.10, local=0.01):
    """One capacitor and one inductor factor a die, uniform within the spread, and a
    Gaussian local factor for every element."""
    generator = np.random.default_rng(seed)
    capacitor = generator.uniform(1 - spread, 1 + spread, count)
    inductor = generator.uniform(1 - spread, 1 + spread, count)
    roles = [role for role in list(CAPACITORS) + list(INDUCTORS) if role not in BYPASS_CAPACITORS]
    elements = {role: generator.normal(1.0, local, count)
                for role in roles + list(BYPASS_CAPACITORS)}
    return capacitor, inductor, elements


def detector_rises(model, detector, factors=None, dies=1):
    """Detector rise in mV of each tone in TONES, one value a die."""
    tones = [hertz for hertz, _ in TONES.values()]
    powers = np.array([power for _, power in TONES.values()])
    test = model.response(tones, factors, test_mode=True, dies=dies)
    gate = np.abs(model.voltage(test, "xdetector_gate") - model.voltage(test, "det"))
    rises = detector.rise(gate * amplitude_from_dbm(powers)) * 1e3
    return {name: rises[:, column] for column, name in enumerate(TONES)}


def figures(parameters, capacitor_factor, inductor_factor, local=None):
    """S21, S11, notch and detector figures of each die (arrays of one value a die)."""
    model = Model(parameters)
    detector = Detector(parameters["detector"])
    capacitor_factor = np.atleast_1d(np.asarray(capacitor_factor, dtype=float))
    inductor_factor = np.broadcast_to(np.asarray(inductor_factor, dtype=float),
                                      capacitor_factor.shape)
    dies = len(capacitor_factor)
    local = local or {}
    spread = {role: np.broadcast_to(np.asarray(local.get(role, 1.0), dtype=float), (dies,))
              for role in list(CAPACITORS) + list(INDUCTORS)}
    frequency = np.concatenate([CENTRES, BANDS["low"], BANDS["high"], NOTCH_WINDOW])
    result = {}
    for start in range(0, dies, CHUNK):
        part = slice(start, min(start + CHUNK, dies))
        count = part.stop - part.start
        factors = {role: capacitor_factor[part] * spread[role][part] for role in CAPACITORS}
        factors.update({role: inductor_factor[part] * spread[role][part] for role in INDUCTORS})
        response = model.response(frequency, factors, dies=count)
        gain = db(model.s21(response))
        match = db(model.s11(response))
        low = slice(2, 2 + len(BANDS["low"]))
        high = slice(low.stop, low.stop + len(BANDS["high"]))
        window = slice(high.stop, None)
        position, least = notch(NOTCH_WINDOW, gain[:, window])
        chunk = {
            "s21_2g45_db": gain[:, 0],
            "s21_5g25_db": gain[:, 1],
            "s11_low_band_db": worst(match[:, low], axis=1),
            "s11_high_band_db": worst(match[:, high], axis=1),
            "notch_ghz": position / 1e9,
            "notch_depth_db": gain[:, 0] - least,
        }
        chunk.update(detector_rises(model, detector, factors, dies=count))
        for name, values in chunk.items():
            result.setdefault(name, []).append(values)
    return {name: np.concatenate(values) for name, values in result.items()}
