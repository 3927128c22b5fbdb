"""Known-answer tests of the rail drops over the flat extracted macro."""

import pytest

from gmcbench import drops
from gmcbench.spice import Corner, SimulationError, includes, macro

# buffer A's sense resistor, a filter unit, a master unit, qbias's replica and bystanders, extracted flat
NETLIST = """* gmc_filter, extracted flat by Magic
.subckt gmc_filter vpp vccd vss pd vtune inp inn outp outn vcm osc_out
X0 vdd__s1 xbuffer_d_feedback__a_12_40t3 vss sky130_fd_pr__res_high_po_0p35 l=50
X1 xbuffer_q_feedback vddq__b1 vss sky130_fd_pr__res_high_po_0p35 l=50
X2 vdd__f1 inp xcore_xfilter_n1n__a_4730_228t63 vdd__f2 sky130_fd_pr__pfet_01v8_lvt w=36 l=1
X3 xcore_xfilter_n1p inn vdd__f3 vdd__f4 sky130_fd_pr__pfet_01v8_lvt w=36 l=1
X4 outn__a_1 outp vdd__f5 vdd__f6 sky130_fd_pr__pfet_01v8_lvt w=36 l=1
X5 vddq__f1 outp__a_2 outp__a_2 vddq__f2 sky130_fd_pr__pfet_01v8_lvt w=34.2 l=1
X6 xcore_xfilter_nln xcore_xfilter_nln vddq__f3 vddq__f4 sky130_fd_pr__pfet_01v8_lvt w=34.2 l=1
X7 outn inp vss__f1 vss__f2 sky130_fd_pr__nfet_01v8_lvt w=12 l=1
X8 vdd__d1 vdd__d2 outp vdd__d3 sky130_fd_pr__pfet_01v8_lvt w=36 l=1
X9 vss__d1 vss__d2 xcore_xfilter_n1p vss__d3 sky130_fd_pr__nfet_01v8_lvt w=12 l=1
X10 vddm__m1 osc_p y_n vddm__m2 sky130_fd_pr__pfet_01v8_lvt w=36 l=1
X11 vddq__m1 y_n y_n vddq__m2 sky130_fd_pr__pfet_01v8_lvt w=33.84 l=1
X12 osc_p__a_7 osc_p__a_7 vddq__m3 vddq__m4 sky130_fd_pr__pfet_01v8_lvt w=33.84 l=1
X13 xqbias_amp_mir xqbias_vrep xqbias_tail vss sky130_fd_pr__nfet_05v0_nvt w=8 l=4
X14 xqbias_tail vddq__r1 xqbias_gate__a_9 vss sky130_fd_pr__nfet_05v0_nvt w=8 l=4
X15 xqbias_vc xqbias_vc vddq__r2 vddq__r3 sky130_fd_pr__pfet_01v8_lvt w=36 l=1
X16 xqbias_vrep xqbias_gate vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=150 l=1
X17 vddq__r4 vddq__r5 xqbias_str_p vddq__r6 sky130_fd_pr__pfet_01v8_lvt w=108 l=1
X18 vcm vcm vdd__v1 vdd__v2 sky130_fd_pr__pfet_01v8_lvt w=2 l=1
X19 xosc_buffer_a_left osc_p xosc_buffer_a_tail vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5
X20 outp__a_2 vss sky130_fd_pr__cap_mim_m3_1 l=7.62 w=7.62
X21 xbuffer_q_drain xbuffer_q_gate vddq__b3 vss sky130_fd_pr__nfet_05v0_nvt w=100 l=1
R0 vdd__s1 vdd__f2 0.42
R1 vddq__f2 vddq__m2 0.61
.ends
"""

SENSE = "vdd__s1"
PIECES = {
    "filter_vdd": {"vdd__f2", "vdd__f4", "vdd__f6"},
    "filter_vddq": {"vddq__f2", "vddq__f4"},
    "master_vddq": {"vddq__m2", "vddq__m4"},
    "replica_vddq": {"vddq__r1", "vddq__r3"},
}


def without(text, device):
    return "\n".join(line for line in text.splitlines() if not line.startswith(device + " "))


def test_groups_and_sense_point():
    print("classifying the hand-written flat macro")
    sense, pieces = drops.classify(NETLIST)
    assert sense == SENSE
    assert pieces == PIECES


def test_working_gate_makes_a_dummy_count():
    netlist = NETLIST.replace("X8 vdd__d1 vdd__d2 outp", "X8 vdd__d1 inn outp")
    _, pieces = drops.classify(netlist)
    assert pieces["filter_vdd"] == PIECES["filter_vdd"] | {"vdd__d3"}


def test_sense_resistor_found_either_way_round():
    netlist = NETLIST.replace("X0 vdd__s1 xbuffer_d_feedback__a_12_40t3", "X0 xbuffer_d_feedback__a_12_40t3 vdd__s1")
    assert drops.classify(netlist)[0] == SENSE


@pytest.mark.parametrize("netlist", [
    without(NETLIST, "X0"),
    NETLIST.replace("R0 ", "X30 vdd__s7 xbuffer_d_feedback vss sky130_fd_pr__res_high_po_0p35 l=50\nR0 "),
    NETLIST.replace("X0 vdd__s1 xbuffer_d_feedback", "X0 vddq__s1 xbuffer_d_feedback"),
], ids=["missing", "two", "on_vddq"])
def test_sense_resistor_must_be_found_once(netlist):
    with pytest.raises(SimulationError):
        drops.classify(netlist)


@pytest.mark.parametrize("line", [
    "X40 vdd__f9 inp sky130_fd_pr__pfet_01v8_lvt w=36 l=1",
    "X40 vdd__f9 xbuffer_d_feedback sky130_fd_pr__res_high_po_0p35 l=50",
], ids=["transistor", "resistor"])
def test_garbled_line_fails(line):
    with pytest.raises(SimulationError):
        drops.classify(NETLIST.replace("R0 ", line + "\nR0 "))


@pytest.mark.parametrize("devices", [("X2", "X3", "X4"), ("X5", "X6"), ("X11", "X12"), ("X14", "X15", "X17")],
                         ids=["filter_vdd", "filter_vddq", "master_vddq", "replica_vddq"])
def test_empty_group_fails(devices):
    netlist = NETLIST
    for device in devices:
        netlist = without(netlist, device)
    with pytest.raises(SimulationError):
        drops.classify(netlist)


def test_capacitance_only_extraction_fails():
    print("a flat macro whose rails are single nodes must not read as zero drop")
    netlist = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("R"))
    for rail in ("vddq", "vdd"):
        for suffix in ("s1", "f1", "f2", "f3", "f4", "f5", "f6", "m1", "m2", "m3", "m4", "r1", "r2", "r3", "r4",
                       "r5", "r6", "d1", "d2", "d3", "b1", "b3", "v1", "v2"):
            netlist = netlist.replace(f"{rail}__{suffix}", rail)
    with pytest.raises(SimulationError, match="without wire resistance"):
        drops.classify(netlist)


def test_missing_cell_fails():
    with pytest.raises(SimulationError):
        drops.classify(NETLIST.replace("gmc_filter", "gmc_core"))


@pytest.mark.parametrize("first, second, tap, difference_mv", [
    (1.4990, 1.4985, "vdd__f4", -1.5),
    (1.4985, 1.4990, "vdd__f2", -1.5),
    (1.5004, 1.5007, "vdd__f4", 0.7),
    (1.5007, 1.5004, "vdd__f2", 0.7),
    (1.5008, 1.4991, "vdd__f4", -0.9),
    (1.4991, 1.5008, "vdd__f2", -0.9),
    (1.5012, 1.4991, "vdd__f2", 1.2),
    (1.4991, 1.5012, "vdd__f4", 1.2),
])
def test_farthest_tap_is_signed_tap_minus_sense(first, second, tap, difference_mv):
    levels = {SENSE: 1.5, "vdd__f2": first, "vdd__f4": second, "vdd__f6": 1.5001}
    found, difference = drops.farthest(levels, SENSE, {"vdd__f2", "vdd__f4", "vdd__f6"})
    assert found == tap
    assert 1e3 * difference == pytest.approx(difference_mv, abs=1e-9)


LEVELS = {
    SENSE: 1.5000,
    "vdd__f2": 1.4998, "vdd__f4": 1.4990, "vdd__f6": 1.4995,
    "vddq__f2": 1.5000, "vddq__f4": 1.5020,
    "vddq__m2": 1.5035, "vddq__m4": 1.5045,
    "vddq__r1": 1.4990, "vddq__r3": 1.4970,
}


def test_figures_have_known_values():
    tap, found = drops.figures(LEVELS, SENSE, PIECES)
    assert tap == "vdd__f4"
    assert found["vdd_far_minus_sense_mv"] == pytest.approx(-1.0, abs=1e-9)
    assert found["vddq_master_minus_filter_mv"] == pytest.approx(3.0, abs=1e-9)
    assert found["vddq_replica_minus_filter_mv"] == pytest.approx(-3.0, abs=1e-9)
    assert found["vdd_sense_v"] == pytest.approx(1.5)
    assert found["vddq_filter_v"] == pytest.approx(1.501, abs=1e-12)
    assert found["filter_vdd_pieces"] == 3
    assert found["replica_vddq_pieces"] == 2
    assert found["filter_vdd_spread_mv"] == pytest.approx(0.8, abs=1e-9)
    assert found["filter_vddq_spread_mv"] == pytest.approx(2.0, abs=1e-9)
    assert found["master_vddq_spread_mv"] == pytest.approx(1.0, abs=1e-9)
    assert found["replica_vddq_spread_mv"] == pytest.approx(2.0, abs=1e-9)


def test_control_measures_every_piece_over_the_last_window():
    nodes = {SENSE, "vddq__f2"}
    text = drops.control(nodes, 4.0505e-6)
    assert "save v(xdut.vdd__s1) v(xdut.vddq__f2)" in text
    names = drops.measure_names(nodes)
    for node, name in names.items():
        assert f"meas tran {name} avg v(xdut.{node}) from=3.5505e-06 to=4.0505e-06" in text
        assert f"print {name}" in text


def test_missing_measure_fails():
    names = drops.measure_names(LEVELS)
    values = {name: LEVELS[node] for node, name in names.items()}
    assert drops.read_levels(values, set(LEVELS)) == LEVELS
    del values[names["vddq__m4"]]
    with pytest.raises(SimulationError):
        drops.read_levels(values, set(LEVELS))


def corner_in(folder):
    netlist = folder / "gmc_filter.spice"
    netlist.write_text(NETLIST)
    return Corner("ff_hot", 3.6, 1.98, 85, "/kit/header.spice", str(netlist), folder / "run", "")


def fake_run(found, calls):
    """An ngspice stand-in that prints the means of the pieces in found."""
    def run(corner, name, body, control, timeout_s=3000, levels=None):
        calls.append((body, control, levels))
        names = drops.measure_names(set(LEVELS))
        return {names[node]: value for node, value in found.items()}
    return run


def test_bench_prints_the_rows(tmp_path, monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(drops, "run", fake_run(LEVELS, calls))
    drops.rail_drops(corner_in(tmp_path))
    body, control, levels = calls[0]
    assert levels == ()
    assert "vtune_source vtune_source 0 dc 1.8" in body
    assert "rtune vtune_source vtune 10000" in body
    assert "tran 0.8n 4.0505e-06 0 0.8n" in control
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vdd_far_minus_sense_mv"]) == pytest.approx(-1.0, abs=1e-6)
    assert float(printed["vddq_master_minus_filter_mv"]) == pytest.approx(3.0, abs=1e-6)
    assert float(printed["vddq_replica_minus_filter_mv"]) == pytest.approx(-3.0, abs=1e-6)


def test_bench_fails_on_a_missing_measure(tmp_path, monkeypatch):
    kept = {node: value for node, value in LEVELS.items() if node != "vddq__r3"}
    monkeypatch.setattr(drops, "run", fake_run(kept, []))
    with pytest.raises(SimulationError):
        drops.rail_drops(corner_in(tmp_path))


def test_flat_deck_leaves_out_the_schematic_levels(tmp_path):
    corner = corner_in(tmp_path)
    assert "ip/gmc_filter.spice" in includes(corner)
    assert "ip/gmc_filter.spice" not in includes(corner, levels=())
    assert includes(corner, levels=()).splitlines() == [".include /kit/header.spice", f".include {corner.netlist}"]


def test_macro_hangs_the_wire_loads_on_its_instance(tmp_path):
    print("the macro's deck carries the wire-load cell on the instance's inner nets")
    body = macro(corner_in(tmp_path), "vtune_source vtune_source 0 dc 1.8")
    line = next(line for line in body.splitlines() if line.endswith(" gmc_filter_wires"))
    nodes = line.split()[1:-1]
    assert nodes[:3] == ["xdut.vdd", "xdut.vddq", "xdut.vddm"]
    assert nodes[10] == "osc_out" and nodes[-1] == "0"
    assert len(nodes) == 15
