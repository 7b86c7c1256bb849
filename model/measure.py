"""Measurements on sweeps, spectra and S-parameter files"""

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


def gradient_series(x, y, slope_x, slope_y, at=(0.0, 0.0), degree=3):
    """Taylor coefficients of q(x, y) from its partial derivatives at scattered points.

    Gives the charge of a terminal from small-signal capacitances over a bias grid.
    Keys as in power_series_2d; the constant is left out.
    """
    x = np.asarray(x, dtype=float).ravel() - at[0]
    y = np.asarray(y, dtype=float).ravel() - at[1]
    slope_x = np.asarray(slope_x, dtype=float).ravel()
    slope_y = np.asarray(slope_y, dtype=float).ravel()
    powers = [(i, j) for i in range(degree + 1) for j in range(degree + 1 - i) if i + j >= 1]
    if len(x) * 2 < 2 * len(powers):
        raise MeasureError(f"charge series of degree {degree} needs {len(powers)} points")
    scale = max(np.max(np.abs(x)), np.max(np.abs(y)))
    u, v = x / scale, y / scale
    by_x = np.stack([i * u ** max(i - 1, 0) * v ** j if i else 0 * u for i, j in powers], axis=1)
    by_y = np.stack([j * u ** i * v ** max(j - 1, 0) if j else 0 * u for i, j in powers], axis=1)
    basis = np.concatenate([by_x, by_y]) / scale
    solution = np.linalg.lstsq(basis, np.concatenate([slope_x, slope_y]), rcond=None)[0]
    return {f"{i}{j}": solution[k] / scale ** (i + j) for k, (i, j) in enumerate(powers)}


def worst(values, largest=True, axis=None):
    """Worst of a set of figures: the largest (S11) or the least (gain)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.any(np.isnan(values)):
        raise MeasureError("no value, or a missing value, to pick the worst from")
    return np.max(values, axis=axis) if largest else np.min(values, axis=axis)


def homogeneous(series, order, controls):
    """Terms of one order of a power series (keys "ij": powers of the two controls)."""
    return sum(value * controls[0] ** int(key[0]) * controls[1] ** int(key[1])
               for key, value in series.items() if int(key[0]) + int(key[1]) == order)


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
