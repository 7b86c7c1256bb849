"""Measurements on sweeps, spectra and S-parameter files"""

import itertools
import os

import numpy as np

Z0 = 50.0


class MeasureError(ValueError):
    pass


def db(value):
    return 20 * np.log10(np.abs(value))


def dbm_from_amplitude(amplitude, resistance=Z0):
    """Available power of a source of this EMF amplitude, in dBm."""
    return 10 * np.log10(np.square(amplitude) / (8 * resistance) * 1e3)


def amplitude_from_dbm(power, resistance=Z0):
    """EMF amplitude of a source with this available power."""
    return np.sqrt(8 * resistance * 1e-3 * 10 ** (np.asarray(power) / 10))


def power_series_2d(x, y, z, at=(0.0, 0.0), degree=5):
    """Taylor coefficients of z(x, y) about a point, up to third order.

    Returns a dict keyed by the powers of x and y, "10" for dz/dx, "21" for the x^2 y term,
    from a least-squares polynomial of the given total degree over all points.
    """
    x = np.asarray(x, dtype=float).ravel() - at[0]
    y = np.asarray(y, dtype=float).ravel() - at[1]
    z = np.asarray(z, dtype=float).ravel()
    if not (x.shape == y.shape == z.shape):
        raise MeasureError("power series needs three equal sweeps")
    powers = [(i, j) for i in range(degree + 1) for j in range(degree + 1 - i)]
    if len(x) < 2 * len(powers):
        raise MeasureError(f"power series of degree {degree} needs {2 * len(powers)} points")
    scale_x, scale_y = np.max(np.abs(x)), np.max(np.abs(y))
    if scale_x == 0 or scale_y == 0:
        raise MeasureError("power series needs a sweep in both variables")
    basis = np.stack([(x / scale_x) ** i * (y / scale_y) ** j for i, j in powers], axis=1)
    solution = np.linalg.lstsq(basis, z, rcond=None)[0]
    return {f"{i}{j}": solution[k] / (scale_x ** i * scale_y ** j)
            for k, (i, j) in enumerate(powers) if 1 <= i + j <= 3}


def gradient_series(controls, slopes, at=None, degree=3):
    """Taylor coefficients of q from its partial derivatives at scattered points.

    Gives the charge of a terminal from small-signal capacitances over a bias grid, or a
    current from conductances, with one sweep and one slope a control. Keys give the power
    of each control in turn, as in power_series_2d ("012" for the y z^2 term of three
    controls); the constant is left out.
    """
    at = [0.0] * len(controls) if at is None else at
    points = np.stack([np.asarray(control, dtype=float).ravel() - point
                       for control, point in zip(controls, at)], axis=1)
    slopes = np.stack([np.asarray(slope, dtype=float).ravel() for slope in slopes], axis=1)
    if slopes.shape != points.shape:
        raise MeasureError("charge series needs one slope a control at every point")
    powers = [power for power in itertools.product(range(degree + 1), repeat=len(controls))
              if 1 <= sum(power) <= degree]
    if len(points) < len(powers):
        raise MeasureError(f"charge series of degree {degree} needs {len(powers)} points")
    scale = np.max(np.abs(points))
    if scale == 0:
        raise MeasureError("charge series needs a bias grid that moves")
    unit = points / scale

    # d/du_k of each monomial, stacked control by control
    rows = []
    for k in range(len(controls)):
        columns = []
        for power in powers:
            lower = np.array(power) - np.eye(len(power), dtype=int)[k]
            term = power[k] * np.prod(unit ** np.maximum(lower, 0), axis=1)
            columns.append(term if power[k] else np.zeros(len(unit)))
        rows.append(np.stack(columns, axis=1))
    basis = np.concatenate(rows) / scale
    solution = np.linalg.lstsq(basis, slopes.T.ravel(), rcond=None)[0]
    return {"".join(map(str, power)): solution[k] / scale ** sum(power)
            for k, power in enumerate(powers)}


def worst(values, largest=True, axis=None):
    """Worst of a set of figures: the largest (S11) or the least (gain)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(np.isnan(values)):
        raise MeasureError("no value, or a missing value, to pick the worst from")
    return np.max(values, axis=axis) if largest else np.min(values, axis=axis)


def homogeneous(series, order, controls):
    """Terms of one order of a power series (keys: the power of each control in turn)."""
    total = 0
    for powers, value in series.items():
        exponents_of = [int(digit) for digit in powers]
        if sum(exponents_of) == order:
            term = value
            for control, exponent in zip(controls, exponents_of):
                term = term * control ** exponent
            total = total + term
    return total


def bilinear(series, first, second):
    """Symmetric bilinear form of the second-order terms, by polarization."""
    square = lambda u: homogeneous(series, 2, u)
    return (square(first + second) - square(first) - square(second)) / 2


def trilinear(series, first, second, third):
    """Symmetric trilinear form of the third-order terms, by polarization."""
    cube = lambda u: homogeneous(series, 3, u)
    return (cube(first + second + third) - cube(first + second) - cube(first + third)
            - cube(second + third) + cube(first) + cube(second) + cube(third)) / 6


def notch(frequency, gain_db):
    """Frequency and depth of the least gain, refined by a parabola through three points.

    Works along the last axis. A minimum on the edge of the window is no notch: NaN.
    """
    gain_db = np.asarray(gain_db, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    index = np.argmin(gain_db, axis=-1)
    inside = (index > 0) & (index < gain_db.shape[-1] - 1)
    middle = np.clip(index, 1, gain_db.shape[-1] - 2)
    take = lambda offset: np.take_along_axis(gain_db, (middle + offset)[..., None], -1)[..., 0]
    below, centre, above = take(-1), take(0), take(1)
    curvature = below - 2 * centre + above
    with np.errstate(divide="ignore", invalid="ignore"):
        shift = np.where(curvature > 0, 0.5 * (below - above) / curvature, 0.0)
    step = frequency[1] - frequency[0]
    position = frequency[middle] + shift * step
    least = centre - 0.25 * (below - above) * shift
    return np.where(inside, position, np.nan), np.where(inside, least, np.nan)


def read_touchstone(path):
    """Two-port S-parameters of a touchstone file: frequency in Hz and S (points, 2, 2)."""
    import skrf

    if not os.path.exists(path):
        raise MeasureError(f"no touchstone file {path}")
    try:
        network = skrf.Network(path)
    except Exception as error:
        raise MeasureError(f"unreadable touchstone file {path}: {error}") from None
    if network.nports != 2 or len(network.f) == 0:
        raise MeasureError(f"{path}: {network.nports} ports and {len(network.f)} points,"
                           " not a two-port sweep")
    if not np.all(np.isfinite(network.s)):
        raise MeasureError(f"{path}: values that are not numbers")
    return network.f, network.s


def at_frequency(frequency, values, wanted):
    """Value of a sweep at one of its own points."""
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(frequency - wanted)))
    if abs(frequency[index] - wanted) > 1e-6 * wanted:
        raise MeasureError(f"the sweep has no point at {wanted / 1e9:g} GHz")
    return values[index]
