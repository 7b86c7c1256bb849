"""Quasi-static response of the test-mode detector"""

import numpy as np
from scipy.interpolate import RegularGridInterpolator

PHASES = 64
STEPS = 40


class Detector:
    """Follower XMf with its sink and filter: det settles where the mean follower current
    over one RF period equals the sink current."""

    def __init__(self, table):
        self.gate_bias = table["gate_bias_v"]
        self.idle = table["idle_v"]
        self.sources = np.asarray(table["source_v"])
        self.follower = RegularGridInterpolator(
            (np.asarray(table["gate_v"]), self.sources), np.asarray(table["current_a"]),
            bounds_error=False, fill_value=None)
        self.sink_det = np.asarray(table["sink_det_v"])
        self.sink = np.asarray(table["sink_a"])
        self.theta = 2 * np.pi * (np.arange(PHASES) + 0.5) / PHASES

    def mismatch(self, amplitude, det):
        """Mean follower current less the sink current, for arrays of amplitude and det."""
        gate = self.gate_bias + amplitude[..., None] * np.cos(self.theta)
        source = np.broadcast_to(det[..., None], gate.shape)
        mean = self.follower(np.stack([gate, source], axis=-1)).mean(axis=-1)
        return mean - np.interp(det, self.sink_det, self.sink)

    def level(self, amplitude):
        """det for an RF amplitude at the follower gate, by bisection inside the table."""
        amplitude = np.asarray(amplitude, dtype=float)
        low = np.full(amplitude.shape, self.sources[0] - 0.05)
        high = np.full(amplitude.shape, self.sources[-1])
        for _ in range(STEPS):
            middle = 0.5 * (low + high)
            above = self.mismatch(amplitude, middle) > 0
            low = np.where(above, middle, low)
            high = np.where(above, high, middle)
        return 0.5 * (low + high)

    def rise(self, amplitude):
        """Rise of det above its level with no signal, in volts."""
        amplitude = np.asarray(amplitude, dtype=float)
        return self.level(amplitude) - self.level(np.zeros_like(amplitude))
