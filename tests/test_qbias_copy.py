"""Known-answer tests of qbias's copy error."""

import pytest

from gmcbench import qbias
from gmcbench.spice import SimulationError

NETLIST = """.subckt qbias vpp vddq vddm vss ibias en
X0 pair_out vb_p__n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1
X1 vc vc vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1
X2 vrep vb_p pair_out vrep sky130_fd_pr__pfet_01v8_lvt w=36 l=1
X3 vss vb_n pair_out vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1
X4 vddm gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=150 l=1
.ends
"""

CURRENT = "i(@m.xdut.{}.msky130_fd_pr__nfet_01v8_lvt[id])"


def test_pair_found_by_gate_and_model():
    assert qbias.replica_devices(NETLIST) == ["x0", "x3"]


@pytest.mark.parametrize("first, second", [(100e-6, 92e-6), (92e-6, 100e-6)])
def test_copy_error_has_known_value(first, second):
    point = {CURRENT.format("x0"): first, CURRENT.format("x3"): -second, "i(vhold)": 4 * 192e-6 * 1.005}
    replica, error = qbias.copy_error(point, ["x0", "x3"])
    assert replica == pytest.approx(192e-6)
    assert error == pytest.approx(0.5, abs=1e-9)


def test_copy_below_four_times_is_negative():
    point = {CURRENT.format("x0"): 50e-6, CURRENT.format("x3"): 50e-6, "i(vhold)": 2 * 100e-6}
    assert qbias.copy_error(point, ["x0", "x3"])[1] == pytest.approx(-50)


def test_wrong_device_count_fails():
    with pytest.raises(SimulationError):
        qbias.replica_devices(NETLIST.replace("vb_n", "vb_x"))
    with pytest.raises(SimulationError):
        qbias.replica_devices(NETLIST.replace("X1 vc vc", "X1 vc vb_n"))


def test_missing_current_fails():
    with pytest.raises(SimulationError):
        qbias.copy_error({CURRENT.format("x0"): 1e-4, "i(vhold)": 4e-4}, ["x0", "x3"])
    with pytest.raises(SimulationError):
        qbias.copy_error({CURRENT.format("x0"): 0.0, CURRENT.format("x3"): 0.0, "i(vhold)": 4e-4}, ["x0", "x3"])
