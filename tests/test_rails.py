"""Known-answer tests of the rail spread over the core's transistors."""

import pytest

from gmcbench import rails
from gmcbench.spice import SimulationError

# two working units and one dummy, extracted with resistance
NETLIST = """* gmc_core, extracted by Magic
.subckt gmc_core inp inn outp outn osc_p osc_n y_p y_n vdd vddq vddm vss
X0 vdd__t1 inp outn vdd__t2 sky130_fd_pr__pfet_01v8_lvt w=36 l=1
X1 outn inp vss__t1 vss__t2 sky130_fd_pr__nfet_01v8_lvt w=12 l=1
X2 vddq__t1 outp outp vddq__t2 sky130_fd_pr__pfet_01v8_lvt w=34.2 l=1
X3 vdd__t3 inn outp vdd__t4 sky130_fd_pr__pfet_01v8_lvt w=36 l=1
X4 outp inn vss vss__t4 sky130_fd_pr__nfet_01v8_lvt w=12 l=1
X5 vddm__t1 osc_p y_n vddm__t2 sky130_fd_pr__pfet_01v8_lvt w=36 l=1
X6 vddq__t3 y_n y_n vddq__t4 sky130_fd_pr__pfet_01v8_lvt w=33.84 l=1
X7 y_n osc_p vss__t5 vss__t6 sky130_fd_pr__nfet_01v8_lvt w=12 l=1
X8 vss__t7 vss__t8 vss__t7 vss__t9 sky130_fd_pr__nfet_01v8_lvt w=12 l=1
X9 outp vss sky130_fd_pr__cap_mim_m3_1 l=7.62 w=7.62
Rw0 vdd vdd__t1 1.5
.ends
"""

VOLTAGES = {
    "v(vdd)": 1.46, "v(vddq)": 1.5, "v(vddm)": 1.46,
    "v(xdut.vdd__t1)": 1.4435, "v(xdut.vdd__t2)": 1.4592, "v(xdut.vdd__t3)": 1.4437, "v(xdut.vdd__t4)": 1.4590,
    "v(xdut.vddq__t1)": 1.4805, "v(xdut.vddq__t2)": 1.4993, "v(xdut.vddq__t3)": 1.4980, "v(xdut.vddq__t4)": 1.4995,
    "v(xdut.vddm__t1)": 1.4440, "v(xdut.vddm__t2)": 1.4593,
    "v(xdut.vss__t1)": 0.0030, "v(xdut.vss__t2)": 0.0021, "v(xdut.vss__t4)": 0.0027,
    "v(xdut.vss__t5)": 0.0036, "v(xdut.vss__t6)": 0.0025,
    "v(xdut.vss__t7)": 0.0090, "v(xdut.vss__t8)": 0.0090, "v(xdut.vss__t9)": 0.0090,
}


def raw_text(values):
    names = list(values)
    lines = ["Title: core", "Plotname: Operating Point", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[names[0]]:.15e}"] + [f"\t{values[name]:.15e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


def test_terminals_skip_dummies_and_capacitors():
    taps, sources = rails.rail_terminals(NETLIST)
    assert taps["vss"] == {"vss__t2", "vss__t4", "vss__t6"}
    assert sources["vss"] == {"vss__t1", "vss", "vss__t5"}
    assert sources["vddq"] == {"vddq__t1", "vddq__t3"}
    assert taps["vdd"] == {"vdd__t2", "vdd__t4"}


def test_spreads_have_known_values(tmp_path):
    path = tmp_path / "rails_op.raw"
    path.write_text(raw_text(VOLTAGES))
    voltages = rails.read_operating_point(path)
    taps, sources = rails.rail_terminals(NETLIST)
    tap_spreads = rails.spreads_mv(taps, voltages)
    source_spreads = rails.spreads_mv(sources, voltages)
    assert tap_spreads["vdd"] == pytest.approx(0.2, abs=1e-6)
    assert tap_spreads["vddq"] == pytest.approx(0.2, abs=1e-6)
    assert tap_spreads["vddm"] == pytest.approx(0.0, abs=1e-6)
    assert tap_spreads["vss"] == pytest.approx(0.6, abs=1e-6)
    # the port piece of vss sits at the bench's ground
    assert source_spreads["vss"] == pytest.approx(3.6, abs=1e-6)
    assert source_spreads["vddq"] == pytest.approx(17.5, abs=1e-6)


@pytest.mark.parametrize("wide", ["vdd__t4", "vss__t4"])
def test_worst_rail_is_found_in_either_place(tmp_path, wide):
    values = dict(VOLTAGES)
    values[f"v(xdut.{wide})"] += 0.005
    path = tmp_path / "rails_op.raw"
    path.write_text(raw_text(values))
    taps, _ = rails.rail_terminals(NETLIST)
    spreads = rails.spreads_mv(taps, rails.read_operating_point(path))
    worst = max(spreads, key=spreads.get)
    assert worst == wide.split("__")[0]


def test_missing_node_fails(tmp_path):
    values = dict(VOLTAGES)
    del values["v(xdut.vss__t6)"]
    path = tmp_path / "rails_op.raw"
    path.write_text(raw_text(values))
    taps, _ = rails.rail_terminals(NETLIST)
    with pytest.raises(SimulationError):
        rails.spreads_mv(taps, rails.read_operating_point(path))


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "rails_op.raw"
    path.write_text(raw_text(VOLTAGES).replace("1.500000000000000e+00", "1.5x"))
    with pytest.raises(SimulationError):
        rails.read_operating_point(path)
    path.write_text("Title: core\nVariables:\n")
    with pytest.raises(SimulationError):
        rails.read_operating_point(path)


def test_rail_without_transistor_fails():
    netlist = "\n".join(line for line in NETLIST.splitlines() if "vddm__" not in line)
    with pytest.raises(SimulationError):
        rails.rail_terminals(netlist)


def test_missing_cell_fails():
    with pytest.raises(SimulationError):
        rails.rail_terminals(NETLIST.replace("gmc_core", "other"))
