"""Waveform builders shared by the tests."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

PS = 1e-12
NS = 1e-9


def ragged_time(stop, step, seed=1):
    """Time axis with steps spread between half and one and a half of step, like ngspice's."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def sine(t, freq, amp=1.0, phase=0.0, offset=0.0):
    return offset + amp * np.sin(2 * np.pi * freq * t + phase)
