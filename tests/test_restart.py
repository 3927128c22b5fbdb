"""Tests of the restart time on a made-up master waveform."""

import numpy as np
import pytest

from gmcbench.benches import restart_time
from gmcbench.measure import MeasureError

FREQUENCY = 45e6
PERIOD = 1 / FREQUENCY
BACK = 6e-6
STOP = 10e-6


def master(settled, rise_s, final=None):
    """A sine whose envelope is zero until BACK, then rises exponentially towards final."""
    time = np.arange(0, STOP, PERIOD / 64)
    final = settled if final is None else final
    envelope = np.where(time < BACK, 0.0, final * (1 - np.exp(-(time - BACK) / rise_s)))
    return time, envelope * np.sin(2 * np.pi * FREQUENCY * time)


def test_known_rise():
    # within 10% after ln(10) time constants
    time, value = master(0.2, 0.5e-6)
    assert restart_time(time, value, BACK, STOP, PERIOD, 0.2) == pytest.approx(0.5 * np.log(10), abs=0.06)


def test_slower_rise_takes_longer():
    fast = restart_time(*master(0.2, 0.3e-6), BACK, STOP, PERIOD, 0.2)
    slow = restart_time(*master(0.2, 0.6e-6), BACK, STOP, PERIOD, 0.2)
    assert slow == pytest.approx(2 * fast, rel=0.1)


def test_master_that_stays_low_gives_none():
    time, value = master(0.2, 0.5e-6, final=0.1)
    assert restart_time(time, value, BACK, STOP, PERIOD, 0.2) is None


def test_empty_waveform_fails():
    with pytest.raises(MeasureError):
        restart_time(np.array([]), np.array([]), BACK, STOP, PERIOD, 0.2)
