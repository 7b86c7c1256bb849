"""Model bench: parameters from the corner's simulations, then the model against the transistors"""

import math
import os
import sys

import numpy as np

from . import measure, parameters, screen, spice
from .detector import Detector
from .measure import MeasureError, db
from .netlist import NetlistError
from .network import BOLTZMANN, REFERENCE_K, Model
from .spice import SimulationError

CENTRES = {"2g45": 2.45e9, "5g25": 5.25e9}
ENVIRONMENT = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
               "SIGNOFF_TEMP", "SIGNOFF_CAP"]


class BenchError(RuntimeError):
    pass


def environment():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in ENVIRONMENT}


def circuit_noise_figure(folder, index):
    plot = spice.read_raw(os.path.join(folder, f"circuit_noise_{index}.raw"))[0]
    if "inoise_spectrum" not in plot:
        raise SimulationError("no input-referred noise in the transistors' noise run")
    referred = float(plot["inoise_spectrum"][0])
    if not referred > 0:
        raise SimulationError("no gain from RFIN to RFOUT in the transistors' noise run")
    return 10 * math.log10(1 + referred ** 2 / (4 * BOLTZMANN * REFERENCE_K * 50))


def compare(folder, values):
    """Figures of the model and of the transistors at the band centres, in both gains."""
    model = Model(values)
    low_gain = Model(values, low_gain=True)
    frequency, s = measure.read_touchstone(os.path.join(folder, "circuit.s2p"))
    low_frequency, low_s = measure.read_touchstone(os.path.join(folder, "circuit_lg.s2p"))
    centres = list(CENTRES.values())
    response = model.response(centres)[0]
    low_response = low_gain.response(centres)[0]
    noise, _ = model.noise_figure(centres)
    figures, notes = {}, {}

    # in-band and sort tones, printed beside the detector and sort_tones benches' rises
    rises = screen.detector_rises(model, Detector(values["detector"]))
    figures.update({name: float(value[0]) for name, value in rises.items()})
    figures["sort_ratio_db"] = 10 * math.log10(figures["rise_3g3_mv"] / figures["rise_3g9_mv"])
    for index, (band, hertz) in enumerate(CENTRES.items()):
        model_s21 = float(db(model.s21(response[index])))
        circuit_s21 = float(db(measure.at_frequency(frequency, s[:, 1, 0], hertz)))
        intercept = model.intercept(hertz)
        figures[f"iip3_{band}_dbm"] = intercept["cascade"]
        figures[f"s21_error_{band}_db"] = abs(model_s21 - circuit_s21)
        figures[f"s21_{band}_db"] = model_s21
        figures[f"circuit_s21_{band}_db"] = circuit_s21
        figures[f"core_iip3_{band}_dbm"] = intercept["core"]
        figures[f"follower_iip3_{band}_dbm"] = intercept["follower"]
        figures[f"nf_{band}_db"] = float(noise[index])
        figures[f"circuit_nf_{band}_db"] = circuit_noise_figure(folder, index)
        notes[band] = {
            "input_impedance_ohm": complex(50 * (1 + model.s11(response[index]))
                                           / (1 - model.s11(response[index]))),
            "gate_source_gain": complex(model.gate_source_gain(response[index])),
            "effective_transconductance_s": complex(
                model.effective_transconductance([hertz], response[index:index + 1])[0]),
            "load_impedance_ohm": complex(model.load_impedance([hertz])[0]),
            "follower_gain": complex(model.follower_gain(response[index])),
        }

        # compare the low gain, the bypass driving the follower
        model_s21 = float(db(low_gain.s21(low_response[index])))
        circuit_s21 = float(db(measure.at_frequency(low_frequency, low_s[:, 1, 0], hertz)))
        intercept = low_gain.intercept(hertz)
        figures[f"s21_{band}_db_lg"] = model_s21
        figures[f"circuit_s21_{band}_db_lg"] = circuit_s21
        figures[f"s21_error_{band}_db_lg"] = abs(model_s21 - circuit_s21)
        figures[f"iip3_{band}_dbm_lg"] = intercept["cascade"]
        notes[band + " lg"] = {
            "input_impedance_ohm": complex(50 * (1 + low_gain.s11(low_response[index]))
                                           / (1 - low_gain.s11(low_response[index]))),
            "follower_gain": complex(low_gain.follower_gain(low_response[index])),
        }
        notes[band + " lg"].update({f"{part}_iip3_dbm": value for part, value in intercept.items()
                                    if part != "cascade"})
    return figures, notes


def main():
    try:
        settings = environment()
        folder = settings["SIGNOFF_DIR"]
        corner = settings["SIGNOFF_CORNER"]
        start = spice.child_seconds()
        values = parameters.simulate(folder, settings["SIGNOFF_HEADER"],
                                     settings["SIGNOFF_NETLIST"], settings["SIGNOFF_CAP"].lower(),
                                     float(settings["SIGNOFF_TEMP"]))
        values["corner"] = corner
        seconds = spice.child_seconds() - start
        print(f"model: simulations took {seconds:.1f} s of CPU")
        parameters.save(values, os.path.join(folder, f"model_{corner}.json"))

        print("model: equations at the band centres")
        figures, notes = compare(folder, values)
        for band, entry in notes.items():
            for name, value in entry.items():
                if isinstance(value, complex):
                    print(f"model {band}: {name} {value.real:.4g} {value.imag:+.4g}j")
                else:
                    print(f"model {band}: {name} {value:.4g}")
        missing = [name for name, value in figures.items() if not math.isfinite(value)]
        if missing:
            raise BenchError(f"no value for {', '.join(missing)}")
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
    except (BenchError, SimulationError, MeasureError, NetlistError, OSError, KeyError,
            ValueError, np.linalg.LinAlgError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
