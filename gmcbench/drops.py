"""Rail drops over the whole drawn macro."""

from pathlib import Path

from . import rails
from .macro import RELEASE, STEP_SEARCH, WINDOW
from .spice import SimulationError, emit, log, macro, net, run, subcircuit, transistors

VTUNE = 1.8
SETTLE = 4e-6
# a gate on any of these marks a dummy
GATE_RAILS = rails.RAILS + ("vpp", "vccd")
SUPPLIES = ("vdd", "vddq")
FILTER_PORTS = ("inp", "inn", "outp", "outn")
MASTER_NETS = ("osc_p", "osc_n", "y_p", "y_n")
SENSE_FEEDBACK = "xbuffer_d_feedback"
QBIAS = "xqbias_"
REFERENCE_DRAIN = "xqbias_gate"
RESISTOR_MODEL = "sky130_fd_pr__res_"
GROUPS = ("filter_vdd", "filter_vddq", "master_vddq", "replica_vddq")
FIGURES = ["vdd_far_minus_sense_mv", "vddq_master_minus_filter_mv", "vddq_replica_minus_filter_mv", "vdd_sense_v",
           "vddq_filter_v"] + [f"{group}_{kind}" for group in GROUPS for kind in ("pieces", "spread_mv")]


def resistors(lines):
    """Lower-case fields of each poly resistor among netlist lines, its model fifth."""
    for line in lines:
        fields = [field.lower() for field in line.split()]
        if not fields or not fields[0].startswith("x") or not any(f.startswith(RESISTOR_MODEL) for f in fields):
            continue
        if len(fields) < 5 or not fields[4].startswith(RESISTOR_MODEL):
            raise SimulationError(f"resistor line without three nets and a model: {line}")
        yield fields


def sense_point(lines):
    """The vdd piece on buffer A's feedback resistor, which its Kelvin line ties to vdd at the core."""
    found = []
    for fields in resistors(lines):
        ends = fields[1:3]
        if sorted(net(end) for end in ends) == sorted(["vdd", SENSE_FEEDBACK]):
            found.append(next(end for end in ends if net(end) == "vdd"))
    if len(found) != 1:
        raise SimulationError(f"{len(found)} resistors between vdd and {SENSE_FEEDBACK}, expected exactly one")
    return found[0]


def unit_of(nets, core):
    """filter, master or replica for a transistor's drain and source nets, or None."""
    if any(name in FILTER_PORTS or name.startswith(f"{core}xfilter_") for name in nets):
        return "filter"
    if any(name in MASTER_NETS or name in {core + master for master in MASTER_NETS} for name in nets):
        return "master"
    if any(name.startswith(QBIAS) for name in nets):
        return "replica"
    return None


def rail_pieces(lines, core="xcore_"):
    """Pieces of vdd and vddq by group, such as filter_vdd, from the transistors among netlist lines.

    core is the prefix of the core's inner nets, empty where the core is extracted on its own.
    """
    pieces = {}
    for _, fields in transistors(lines):
        drain, gate, source, body = fields[1:5]
        ends = {net(drain), net(source)}

        # take the reference input's gate, which senses vddq for qbias
        if net(gate) == "vddq" and REFERENCE_DRAIN in ends:
            pieces.setdefault("replica_vddq", set()).add(gate)

        # skip dummies and taps off the two supplies
        rail = net(body)
        if net(gate) in GATE_RAILS or rail not in SUPPLIES:
            continue
        unit = unit_of(ends, core)
        if unit is None or (unit == "replica" and rail != "vddq"):
            continue
        pieces.setdefault(f"{unit}_{rail}", set()).add(body)
    return pieces


def classify(netlist, cell="gmc_filter"):
    """The sense point and the rail pieces of each judged group, as (sense, pieces by group)."""
    lines = subcircuit(netlist, cell)[1:-1]
    sense = sense_point(lines)
    pieces = rail_pieces(lines)
    empty = [group for group in GROUPS if not pieces.get(group)]
    if empty:
        raise SimulationError(f"{cell}: no rail pieces found for " + ", ".join(empty))
    # a capacitance-only extraction leaves each rail one node, where every drop would read zero
    if not any("__" in node for group in GROUPS for node in pieces[group]):
        raise SimulationError(f"{cell}: the rails are single nodes, extracted without wire resistance, "
                              "so no drop can be read")
    extra = sorted(set(pieces) - set(GROUPS))
    if extra:
        log(f"{cell}: pieces outside the judged groups: " + ", ".join(f"{g} ({len(pieces[g])})" for g in extra))
    return sense, {group: pieces[group] for group in GROUPS}


def measure_names(nodes):
    return {node: f"level{k}" for k, node in enumerate(sorted(nodes))}


def control(nodes, stop):
    """Save the pieces, run the transient and print each piece's mean over the last window."""
    names = measure_names(nodes)
    probes = [f"v(xdut.{node})" for node in sorted(nodes)]
    lines = [f"save {' '.join(probes[k:k + 8])}" for k in range(0, len(probes), 8)]
    lines.append(f"tran {STEP_SEARCH} {stop:.9g} 0 {STEP_SEARCH}")
    for node, name in names.items():
        lines.append(f"meas tran {name} avg v(xdut.{node}) from={stop - WINDOW:.9g} to={stop:.9g}")
    lines += [f"print {name}" for name in names.values()]
    return "\n".join(lines)


def read_levels(values, nodes):
    """Mean voltage of each piece from the printed measures, failing on any measure left out."""
    names = measure_names(nodes)
    missing = [node for node, name in names.items() if name not in values]
    if missing:
        raise SimulationError(f"no mean printed for {len(missing)} pieces, first {missing[0]}")
    return {node: values[names[node]] for node in nodes}


def mean(levels, nodes):
    return sum(levels[node] for node in nodes) / len(nodes)


def farthest(levels, sense, taps):
    """The tap that differs most from the sense point, and its difference in V, tap minus sense."""
    tap = max(sorted(taps), key=lambda node: abs(levels[node] - levels[sense]))
    return tap, levels[tap] - levels[sense]


def figures(levels, sense, pieces):
    """Drops in mV against the sense point and the filter's vddq, with their diagnostics."""
    tap, difference = farthest(levels, sense, pieces["filter_vdd"])
    filter_vddq = mean(levels, pieces["filter_vddq"])
    found = {
        "vdd_far_minus_sense_mv": 1e3 * difference,
        "vddq_master_minus_filter_mv": 1e3 * (mean(levels, pieces["master_vddq"]) - filter_vddq),
        "vddq_replica_minus_filter_mv": 1e3 * (mean(levels, pieces["replica_vddq"]) - filter_vddq),
        "vdd_sense_v": levels[sense],
        "vddq_filter_v": filter_vddq,
    }
    for group, nodes in pieces.items():
        group_levels = [levels[node] for node in nodes]
        found[f"{group}_pieces"] = len(nodes)
        found[f"{group}_spread_mv"] = 1e3 * (max(group_levels) - min(group_levels))
    return tap, found


def rail_drops(corner):
    """Drops of vdd and vddq over the flat extracted macro, woken and settled at the top of vtune."""
    sense, pieces = classify(Path(corner.netlist).read_text())
    log(f"{corner.name}: sense point {sense}, " + ", ".join(f"{g} {len(pieces[g])} pieces" for g in GROUPS))

    # wake and settle at the top of vtune, reading only the pieces
    nodes = {sense}.union(*pieces.values())
    stop = RELEASE + SETTLE
    body = macro(corner, f"vtune_source vtune_source 0 dc {VTUNE}")
    # leave out the schematic levels, because the flat netlist already defines gmc_filter
    values = run(corner, "drops", body, control(nodes, stop), levels=())

    levels = read_levels(values, nodes)
    tap, found = figures(levels, sense, pieces)
    log(f"{corner.name}: farthest filter vdd tap {tap} at {levels[tap]:.6f} V, sense point at {levels[sense]:.6f} V")
    for key in FIGURES:
        emit(key, found[key])
