"""Tests of the loop opening on schematic and extracted subcircuits."""

import pytest

from gmcbench.spice import SimulationError, break_at_gate

SCHEMATIC = """.subckt buffer vpp vss ref out
xin_ref mirror ref tail vss sky130_fd_pr__nfet_05v0_nvt w=40 l=5
xin_fb gate feedback tail vss sky130_fd_pr__nfet_05v0_nvt w=40 l=5
xf1 vpp gate out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1
.ends buffer
"""

# renumbered devices, the feedback device drawn as two fingers with drain and source swapped on one
EXTRACTED = """.subckt buffer vpp vss ref out
X0 vpp gate out vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1
X1 tail feedback gate vss sky130_fd_pr__nfet_05v0_nvt w=20 l=5
X2 mirror ref tail vss sky130_fd_pr__nfet_05v0_nvt w=40 l=5
X3 gate feedback tail vss sky130_fd_pr__nfet_05v0_nvt w=20 l=5
X4 gate feedback tail vss sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
.ends
"""


def test_schematic_device_is_cut_by_name():
    opened = break_at_gate(SCHEMATIC, "buffer", "xin_fb")
    assert "xin_fb gate loop_in tail vss" in opened
    assert opened.splitlines()[0].endswith("loop_in feedback")
    assert opened.splitlines()[-1] == ".ends buffer_open"


def test_extracted_fingers_are_cut_by_nets():
    opened = break_at_gate(EXTRACTED, "buffer", "xin_fb", SCHEMATIC)
    lines = opened.splitlines()
    assert "X1 tail loop_in gate vss" in opened
    assert "X3 gate loop_in tail vss" in opened
    # another model on the same nets and the other input stay whole
    assert "X4 gate feedback tail vss" in opened
    assert "X2 mirror ref tail vss" in opened
    assert lines[0].endswith("loop_in feedback")


def test_device_missing_everywhere_fails():
    with pytest.raises(SimulationError):
        break_at_gate(EXTRACTED, "buffer", "xin_fb")
    with pytest.raises(SimulationError):
        break_at_gate(EXTRACTED, "buffer", "xin_other", SCHEMATIC)
    with pytest.raises(SimulationError):
        break_at_gate(EXTRACTED.replace("feedback", "other"), "buffer", "xin_fb", SCHEMATIC)
