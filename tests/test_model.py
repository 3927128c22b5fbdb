"""Known-answer tests of the model bench's fits and netlist reading."""

import numpy as np
import pytest

from gmcbench import model
from gmcbench.model import FitError

K = 2.5e-3
VT = 0.95


def test_transconductance_fit_gives_slope_and_threshold():
    vdd = np.linspace(1.3, 1.45, 5)
    k, vt = model.fit_transconductance(vdd, K * (vdd - VT))
    assert k == pytest.approx(K, rel=1e-6)
    assert vt == pytest.approx(VT, abs=1e-6)


def test_transconductance_fit_follows_a_doubled_cell():
    vdd = np.linspace(1.3, 1.45, 5)
    k, vt = model.fit_transconductance(vdd, 2 * K * (vdd - VT))
    assert k == pytest.approx(2 * K, rel=1e-6)
    assert vt == pytest.approx(VT, abs=1e-6)


@pytest.mark.parametrize("vdd, gm", [
    ([1.3, 1.4], [1e-3, 1.1e-3]),
    ([1.3, 1.4, np.nan], [1e-3, 1.1e-3, 1.2e-3]),
    ([1.4, 1.4, 1.4], [1e-3, 1.1e-3, 1.2e-3]),
    ([1.3, 1.4, 1.5], [1.2e-3, 1.1e-3, 1e-3]),
    ([1.3, 1.35, 1.4, 1.45, 1.5], [1e-3, 1.2e-3, 1e-3, 1.2e-3, 1e-3]),
    ([1.3, 1.4, 1.5], [1e-3, 1.1e-3]),
])
def test_garbled_transconductance_fails(vdd, gm):
    with pytest.raises(FitError):
        model.fit_transconductance(vdd, gm)


def conductance(vdd, vddq, shunt=2.3e-3, cross=2.4e-3, offset=-15e-6):
    return shunt * (vddq - VT) - cross * (vdd - VT) + offset


GRID = np.array([(d, q) for q in (1.36, 1.39, 1.42) for d in (1.31, 1.34, 1.37, 1.40, 1.43)])


def test_conductance_fit_gives_both_slopes_and_offset():
    shunt, cross, offset = model.fit_conductance(GRID[:, 0], GRID[:, 1], conductance(GRID[:, 0], GRID[:, 1]), VT)
    assert shunt == pytest.approx(2.3e-3, rel=1e-6)
    assert cross == pytest.approx(2.4e-3, rel=1e-6)
    assert offset == pytest.approx(-15e-6, abs=1e-9)


def test_conductance_fit_keeps_the_rails_apart():
    # the shunt pair at the cross pair's size moves the lossless vdd up by the whole offset
    go = conductance(GRID[:, 0], GRID[:, 1], shunt=2.4e-3)
    shunt, cross, _ = model.fit_conductance(GRID[:, 0], GRID[:, 1], go, VT)
    assert shunt == pytest.approx(2.4e-3, rel=1e-6)
    assert cross == pytest.approx(2.4e-3, rel=1e-6)


def test_conductance_fit_needs_both_rails_to_move():
    vdd = GRID[:, 0]
    vddq = np.full_like(vdd, 1.39)
    with pytest.raises(FitError):
        model.fit_conductance(vdd, vddq, conductance(vdd, vddq), VT)


def test_conductance_with_a_swapped_sign_fails():
    go = -conductance(GRID[:, 0], GRID[:, 1])
    with pytest.raises(FitError):
        model.fit_conductance(GRID[:, 0], GRID[:, 1], go, VT)


def test_conductance_with_nan_fails():
    go = conductance(GRID[:, 0], GRID[:, 1])
    go[3] = np.nan
    with pytest.raises(FitError):
        model.fit_conductance(GRID[:, 0], GRID[:, 1], go, VT)


VID = np.arange(-0.25, 0.2501, 0.01)


@pytest.mark.parametrize("cubic", [0.25, 0.5])
def test_cubic_fit_gives_the_relative_term(cubic):
    current = 1e-3 * (VID - cubic * VID ** 3 + 0.3 * VID ** 5) + 2e-6
    slope, found = model.fit_cubic(VID, current)
    assert slope == pytest.approx(1e-3, rel=1e-6)
    assert found == pytest.approx(cubic, rel=1e-4)


def test_cubic_fit_sees_an_expanding_cell():
    slope, found = model.fit_cubic(VID, 1e-3 * (VID + 0.5 * VID ** 3))
    assert found == pytest.approx(-0.5, rel=1e-4)


@pytest.mark.parametrize("third", [45e-6, 90e-6, -45e-6])
def test_output_cubic_fit_gives_the_coefficient(third):
    current = -10e-6 * VID + third * VID ** 3 + 20e-6 * VID ** 5 + 1e-7 + 3e-6 * VID ** 2
    slope, found = model.fit_output_cubic(VID, current)
    assert slope == pytest.approx(-10e-6, rel=1e-6)
    assert found == pytest.approx(third, rel=1e-4)


@pytest.mark.parametrize("vod, current", [
    (VID[VID >= 0], 1e-5 * VID[VID >= 0]),
    (VID[:5], 1e-5 * VID[:5]),
    (VID, np.zeros_like(VID)),
    (VID, np.full_like(VID, np.nan)),
    (VID, 1e-5 * VID[:-1]),
])
def test_garbled_output_sweep_fails(vod, current):
    with pytest.raises(FitError):
        model.fit_output_cubic(vod, current)


@pytest.mark.parametrize("vid, current", [
    (VID[VID >= 0], 1e-3 * VID[VID >= 0]),
    (VID, -1e-3 * VID),
    (VID[:5], 1e-3 * VID[:5]),
    (VID, np.full_like(VID, np.inf)),
])
def test_garbled_cubic_sweep_fails(vid, current):
    with pytest.raises(FitError):
        model.fit_cubic(vid, current)


@pytest.mark.parametrize("tau", [20e-12, 70e-12])
def test_excess_delay_of_one_pole(tau):
    freq = 40e6
    admittance = 1e-3 / (1 + 2j * np.pi * freq * tau)
    assert model.excess_delay(admittance, freq) == pytest.approx(tau, rel=1e-6)


@pytest.mark.parametrize("admittance", [1e-3 * np.exp(0.1j), -1e-3, complex(np.nan, 0), 1e-3 * np.exp(-1.0j)])
def test_lead_or_garbled_transadmittance_fails(admittance):
    with pytest.raises(FitError):
        model.excess_delay(admittance, 40e6)


def test_capacitance_of_admittance():
    assert model.capacitance(2j * np.pi * 40e6 * 250e-15, 40e6) == pytest.approx(250e-15, rel=1e-9)
    with pytest.raises(FitError):
        model.capacitance(-2j * np.pi * 40e6 * 250e-15, 40e6)


UNIT = (7.62, 7.62)
HALF = (5.2, 22.91)
UNITS = {UNIT: 120e-15, HALF: 250e-15}


def core(units=2, extra=""):
    lines = [".subckt gmc_core inp inn outp outn vdd vddq vss",
             "X5 vdd xfilter_n1n xfilter_n1p vdd sky130_fd_pr__pfet_01v8_lvt ad=10.44 pd=72.58 w=36 l=1"]
    for node in ("xfilter_n1p", "xfilter_n1n", "xfilter_nlp", "xfilter_nln", "outp", "outn"):
        lines += [f"X{node}_{k} {node} vss sky130_fd_pr__cap_mim_m3_1 l=7.62 w=7.62" for k in range(units)]
    lines += ["Xa xfilter_n1p outp sky130_fd_pr__cap_mim_m3_1 l=22.91 w=5.2",
              "Xb outp xfilter_n1p sky130_fd_pr__cap_mim_m3_1 l=22.91 w=5.2",
              "Xc xfilter_n1n outn sky130_fd_pr__cap_mim_m3_1 l=22.91 w=5.2",
              "Xd outn xfilter_n1n sky130_fd_pr__cap_mim_m3_1 l=22.91 w=5.2",
              "Cw0 xfilter_n1p vss 200f",
              "Cw1 xfilter_n1n vdd 1.8e-13",
              "Cw2 xfilter_n1n xfilter_n1p 50e-15",
              "Cw3 outp xfilter_n1n 10f",
              "Cw4 outn xfilter_n1p 10f",
              "Cw5 xfilter_nlp xfilter_n1p 4f"]
    return lines + ([extra] if extra else []) + [".ends gmc_core"]


def test_node_capacitances_of_a_small_core():
    found = model.node_capacitances(model.capacitors(core(), UNITS))
    # node 1: two units, wiring 200 and 180 fF over two sides, 50 fF across counted twice,
    # 10 fF of opposite sign to node 3 counted twice to ground, 4 fF to node L once
    assert found["c1"] == pytest.approx(240e-15 + 190e-15 + 100e-15 + 20e-15 + 2e-15, rel=1e-9)
    assert found["cl"] == pytest.approx(240e-15 + 2e-15, rel=1e-9)
    assert found["c3"] == pytest.approx(240e-15 + 20e-15, rel=1e-9)
    assert found["c2"] == pytest.approx(500e-15 - 10e-15, rel=1e-9)


def test_node_capacitances_follow_doubled_units():
    single = model.node_capacitances(model.capacitors(core(units=2), UNITS))
    double = model.node_capacitances(model.capacitors(core(units=4), UNITS))
    assert double["cl"] - 2e-15 == pytest.approx(2 * (single["cl"] - 2e-15), rel=1e-9)


def test_mim_sizes_are_read():
    assert model.mim_sizes(core()) == [HALF, UNIT]


@pytest.mark.parametrize("extra", [
    "R1 outp outn 1k",
    "Cw9 outp vss lots",
    "X9 outp vss sky130_fd_pr__cap_mim_m3_1 l=3 w=3",
    "X9 outp vss sky130_fd_pr__cap_mim_m3_1 l=7.62 w=7.62 m=2",
])
def test_unread_netlist_line_fails(extra):
    with pytest.raises(FitError):
        model.capacitors(core(extra=extra), UNITS)


def test_missing_node_fails():
    lines = [line for line in core() if "xfilter_nl" not in line]
    with pytest.raises(FitError):
        model.node_capacitances(model.capacitors(lines, UNITS))


def test_spice_numbers():
    assert model.spice_number("3.3f") == pytest.approx(3.3e-15)
    assert model.spice_number("2meg") == pytest.approx(2e6)
    assert model.spice_number("1.5e-13") == pytest.approx(1.5e-13)


def ladder_gain_db(freq, edge_hz):
    """Doubly terminated Cauer prototype, 0 dB in the passband."""
    gains = []
    for f in freq:
        s = 1j * f / edge_hz
        series = 1 / (s * 1.0283) + s * 0.1242
        matrix = np.array([[1 + s * 1.2123 + series, -series], [-series, 1 + s * 1.2123 + series]])
        node = np.linalg.solve(matrix, np.array([1.0, 0.0]))
        gains.append(20 * np.log10(abs(2 * node[1])))
    return np.array(gains)


SWEEP = np.logspace(np.log10(0.5e6), 9, 1001)


def test_compare_of_equal_responses():
    gain = ladder_gain_db(SWEEP, 40e6)
    figures = model.compare(SWEEP, gain, SWEEP, gain)
    assert figures["edge_mhz"] == pytest.approx(40, rel=1e-3)
    assert figures["gain_error_db"] == pytest.approx(0, abs=1e-9)


def test_compare_keeps_the_sign_and_takes_the_magnitude():
    gain = ladder_gain_db(SWEEP, 40e6)
    higher = model.compare(SWEEP, gain, SWEEP, gain + 0.3)
    lower = model.compare(SWEEP, gain + 0.3, SWEEP, gain)
    assert higher["gain_difference_db"] == pytest.approx(0.3, abs=1e-6)
    assert lower["gain_difference_db"] == pytest.approx(-0.3, abs=1e-6)
    assert higher["gain_error_db"] == lower["gain_error_db"] == pytest.approx(0.3, abs=1e-6)


def test_compare_reads_the_model_at_the_transistors_edge():
    transistors = ladder_gain_db(SWEEP, 40e6)
    shifted = ladder_gain_db(SWEEP, 44e6)
    figures = model.compare(SWEEP, transistors, SWEEP, shifted)
    assert figures["model_edge_mhz"] == pytest.approx(44, rel=1e-3)
    assert figures["model_gain_db"] == pytest.approx(np.interp(np.log(figures["edge_mhz"] * 1e6), np.log(SWEEP),
                                                               shifted), abs=1e-9)
    assert figures["gain_error_db"] > 0.1


def test_compare_of_a_garbled_model_fails():
    gain = ladder_gain_db(SWEEP, 40e6)
    with pytest.raises(ValueError):
        model.compare(SWEEP, gain, SWEEP, np.full_like(gain, np.nan))
