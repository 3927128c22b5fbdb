"""Known-answer tests of the measurement functions."""

import numpy as np
import pytest

from gmcbench import measure
from gmcbench.measure import MeasureError

# doubly terminated Cauer prototype, normalised to 1 Ohm and 1 rad/s at the edge
C1 = C3 = 1.2123
L2 = 1.0283
C2 = 0.1242


def prototype_gain_db(freq, edge_hz):
    """Gain of the ladder with 0 dB in the passband, as the filter's G1 doubles it."""
    gains = []
    for f in freq:
        s = 1j * f / edge_hz
        series = 1 / (s * L2) + s * C2
        matrix = np.array([[1 + s * C1 + series, -series], [-series, 1 + s * C3 + series]])
        node = np.linalg.solve(matrix, np.array([1.0, 0.0]))
        gains.append(20 * np.log10(abs(2 * node[1])))
    return np.array(gains)


SWEEP = np.logspace(np.log10(0.5e6), 9, 2001)


@pytest.mark.parametrize("edge", [25e6, 40e6, 45e6])
def test_edge_of_prototype_is_design_edge(edge):
    gain = prototype_gain_db(SWEEP, edge)
    assert measure.edge_hz(SWEEP, gain) == pytest.approx(edge, rel=1e-3)


def test_edge_follows_a_halved_design():
    gain = prototype_gain_db(SWEEP, 20e6)
    assert measure.edge_hz(SWEEP, gain) == pytest.approx(20e6, rel=1e-3)


def test_edge_ignores_gain_offset():
    gain = prototype_gain_db(SWEEP, 40e6) - 6.0
    assert measure.edge_hz(SWEEP, gain) == pytest.approx(40e6, rel=1e-3)


def test_ripple_and_stopband_of_prototype():
    gain = prototype_gain_db(SWEEP, 40e6)
    assert measure.ripple_db(SWEEP, gain, 40e6) == pytest.approx(0.25, abs=0.01)
    assert measure.stopband_db(SWEEP, gain, 40e6) == pytest.approx(34.0, abs=0.1)


def test_ripple_sees_a_peak_of_either_sign():
    gain = prototype_gain_db(SWEEP, 40e6)
    bump = np.where((SWEEP > 10e6) & (SWEEP < 12e6), 1.0, 0.0)
    assert measure.ripple_db(SWEEP, gain + bump, 40e6) == pytest.approx(1.0 + 0.25, abs=0.3)
    assert measure.ripple_db(SWEEP, gain - bump, 40e6) >= 1.0


def test_falling_response_needs_a_crossing():
    with pytest.raises(MeasureError):
        measure.edge_hz(SWEEP, np.zeros_like(SWEEP))


@pytest.mark.parametrize("freq, gain", [
    (SWEEP, np.full_like(SWEEP, np.nan)),
    (SWEEP[:10], np.zeros(9)),
    (SWEEP[::-1], np.zeros_like(SWEEP)),
    ([], []),
])
def test_garbled_response_fails(freq, gain):
    with pytest.raises(MeasureError):
        measure.edge_hz(freq, gain)


TIME = np.linspace(0, 2e-6, 40001)


def test_tone_amplitude_and_phase():
    signal = 0.3 * np.sin(2 * np.pi * 13.3e6 * TIME + 0.4)
    amplitude, phase = measure.tone(TIME, signal, 13.3e6, 0.5e-6, 2e-6)
    assert amplitude == pytest.approx(0.3, rel=1e-3)
    assert phase == pytest.approx(0.4 - np.pi / 2, abs=1e-2)


@pytest.mark.parametrize("level_db", [-40.0, -55.0])
def test_hd3_of_known_harmonic(level_db):
    third = 10 ** (level_db / 20)
    signal = np.sin(2 * np.pi * 10e6 * TIME) + third * np.sin(2 * np.pi * 30e6 * TIME + 1.0)
    signal += 0.01 * np.sin(2 * np.pi * 20e6 * TIME)
    assert measure.hd3_dbc(TIME, signal, 10e6, 0.2e-6, 2e-6) == pytest.approx(level_db, abs=0.1)


def test_hd3_is_relative_to_the_fundamental():
    signal = 0.5 * np.sin(2 * np.pi * 10e6 * TIME) + 0.05 * np.sin(2 * np.pi * 30e6 * TIME)
    assert measure.hd3_dbc(TIME, signal, 10e6, 0.2e-6, 2e-6) == pytest.approx(-20.0, abs=0.05)


def test_hd3_ignores_slow_drift():
    third = 10 ** (-50.0 / 20)
    signal = np.sin(2 * np.pi * 10e6 * TIME) + third * np.sin(2 * np.pi * 30e6 * TIME)
    signal += 0.05 * np.exp(-TIME / 1e-6)
    assert measure.hd3_dbc(TIME, signal, 10e6, 0.2e-6, 2e-6) == pytest.approx(-50.0, abs=0.3)


def test_tone_window_outside_fails():
    with pytest.raises(MeasureError):
        measure.tone(TIME, np.sin(TIME), 10e6, 1.5e-6, 2.5e-6)


def test_frequency_and_amplitude():
    signal = 0.2 * np.sin(2 * np.pi * 41e6 * TIME + 1.1) + 0.7
    centred = signal - 0.7
    assert measure.frequency_hz(TIME, centred, 0.5e-6, 2e-6) == pytest.approx(41e6, rel=1e-4)
    assert measure.amplitude(TIME, signal, 0.5e-6, 2e-6) == pytest.approx(0.2, rel=1e-3)


def test_frequency_of_flat_signal_fails():
    with pytest.raises(MeasureError):
        measure.frequency_hz(TIME, np.ones_like(TIME), 0, 2e-6)


def test_settled_after_exponential():
    value = 1 - np.exp(-TIME / 0.1e-6)
    # within 10% of final after 0.1 us * ln(10)
    assert measure.settled_after(TIME, value, 1.0, 0.1) == pytest.approx(0.1e-6 * np.log(10), rel=1e-3)


def test_settled_after_sees_late_excursion():
    value = np.where((TIME > 1.2e-6) & (TIME < 1.3e-6), 2.0, 1.0)
    assert measure.settled_after(TIME, value, 1.0, 0.1) == pytest.approx(1.3e-6, rel=1e-3)


def test_settled_after_still_moving_fails():
    with pytest.raises(MeasureError):
        measure.settled_after(TIME, TIME, 0.0, 1e-9)


def two_pole_loop(freq, dc_gain, first, second):
    s = 1j * freq
    return dc_gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(2, 10, 4001)
    loop = two_pole_loop(freq, 1000.0, 1e4, 1e7)
    # crossing near 1e7 Hz * 0.786, margin 180 - 90 - atan(f/1e7)
    crossing = freq[np.argmin(abs(abs(loop) - 1))]
    expected = 90.0 - np.degrees(np.arctan(crossing / 1e7))
    assert measure.phase_margin_deg(freq, loop) == pytest.approx(expected, abs=0.5)


def test_phase_margin_falls_with_a_closer_pole():
    freq = np.logspace(2, 10, 4001)
    wide = measure.phase_margin_deg(freq, two_pole_loop(freq, 1000.0, 1e4, 1e8))
    close = measure.phase_margin_deg(freq, two_pole_loop(freq, 1000.0, 1e4, 1e6))
    assert wide > 80 > 40 > close


def injected_loop(freq):
    """An inverting transconductor whose input is driven back through 47 kOhm, broken at its input.

    Returns the true loop gain and the four quantities of the two injection runs, from nodal analysis.
    """
    s = 2j * np.pi * freq
    gm, r_out, c_out, r_feedback = 10e-3, 10e3, 1e-12, 47e3
    z_input = 1 / (1 / 100e3 + s * 1e-12)
    z_output = 1 / (1 / r_out + s * c_out)
    true = gm * (1 / (1 / z_output + 1 / (r_feedback + z_input))) * z_input / (r_feedback + z_input)
    results = []
    for vinj, iinj in ((1.0, 0.0), (0.0, 1.0)):
        ret, inp, out = [], [], []
        for k, f in enumerate(freq):
            # unknowns: v_out, v_return, v_input, i_source (return -> input through the source)
            a = np.array([[1 / z_output[k] + 1 / r_feedback, -1 / r_feedback, gm, 0],
                          [-1 / r_feedback, 1 / r_feedback, 0, 1],
                          [0, 0, 1 / z_input[k], -1],
                          [0, -1, 1, 0]], dtype=complex)
            v_out, v_return, v_input, i_source = np.linalg.solve(a, np.array([0, iinj, 0, vinj], dtype=complex))
            ret.append(v_return)
            inp.append(v_input)
            out.append(i_source)
        results.append((np.array(ret), np.array(inp), np.array(out)))
    (ret_v, inp_v, _), (_, _, i_input) = results
    return true, ret_v, inp_v, 1 - i_input, i_input


def test_double_injection_gives_true_loop_gain():
    freq = np.logspace(3, 10, 141)
    true, ret_v, inp_v, ret_i, inp_i = injected_loop(freq)
    assert np.allclose(measure.double_injection(ret_v, inp_v, ret_i, inp_i), true, rtol=1e-9)


def test_double_injection_sees_what_voltage_alone_misses():
    freq = np.logspace(3, 10, 141)
    true, ret_v, inp_v, _, _ = injected_loop(freq)
    voltage_only = -ret_v / inp_v
    assert np.max(abs(voltage_only - true) / abs(true)) > 0.3


def test_phase_margin_without_crossing_fails():
    freq = np.logspace(2, 6, 101)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(freq, np.full(freq.shape, 10.0 + 0j))


@pytest.mark.parametrize("values", [[0.5, 1.2, 0.9], [1.2, 0.9, 0.5], [0.9, 0.5, 1.2]])
def test_worst_in_any_order(values):
    assert measure.worst(values, highest_is_worse=True) == 1.2
    assert measure.worst(values, highest_is_worse=False) == 0.5


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_of_garbled_list_fails(values):
    with pytest.raises(MeasureError):
        measure.worst(values, highest_is_worse=True)


def square(duty, freq=40e6, periods=20, points=400, low=0.0, high=1.8):
    time = np.arange(periods * points) / (points * freq)
    phase = (time * freq) % 1.0
    return time, np.where(phase < duty, high, low)


@pytest.mark.parametrize("duty", [0.3, 0.5, 0.62])
def test_duty_cycle_of_a_square_wave(duty):
    time, value = square(duty)
    assert measure.duty_cycle(time, value, 0.9, 0, time[-1]) == pytest.approx(duty, abs=0.01)


def test_duty_cycle_sees_an_inverted_wave():
    time, value = square(0.3)
    assert measure.duty_cycle(time, 1.8 - value, 0.9, 0, time[-1]) == pytest.approx(0.7, abs=0.01)


def test_duty_cycle_of_a_sine_at_its_mean_is_half():
    time = np.linspace(0, 1e-6, 20001)
    value = 0.2 * np.sin(2 * np.pi * 25e6 * time + 0.3)
    assert measure.duty_cycle(time, value, 0.0, 0, 1e-6) == pytest.approx(0.5, abs=0.005)


def test_duty_cycle_needs_edges():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        measure.duty_cycle(time, np.zeros_like(time), 0.9, 0, 1e-6)
    with pytest.raises(MeasureError):
        measure.duty_cycle(time, np.full_like(time, np.nan), 0.9, 0, 1e-6)
