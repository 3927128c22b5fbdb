"""Spread of the drawn core's rails over its transistors' terminals."""

import os
import sys
from pathlib import Path

from .spice import SimulationError, emit, log, net, read_operating_point, subcircuit, transistors

RAILS = ("vdd", "vddq", "vddm", "vss")
# the core bench ties each rail port to a source node of the same name, and vss to ground
BENCH_NETS = {"vdd": "vdd", "vddq": "vddq", "vddm": "vddm", "vss": "0"}


def rail_terminals(netlist, cell="gmc_core"):
    """Pieces of each rail at the working transistors' terminals, as (taps, sources) by rail.

    A transistor whose gate sits on a rail belongs to a dummy unit and carries no current. The taps are
    the body terminals, which Magic places on the well and substrate ties where each unit meets its rail.
    """
    taps = {rail: set() for rail in RAILS}
    sources = {rail: set() for rail in RAILS}
    for _, fields in transistors(subcircuit(netlist, cell)[1:-1]):
        drain, gate, source, body = fields[1:5]
        if net(gate) in RAILS:
            continue
        for node, found in ((drain, sources), (source, sources), (body, taps)):
            rail = net(node)
            if rail in found:
                found[rail].add(node)
    empty = [rail for rail in RAILS if not taps[rail] or not sources[rail]]
    if empty:
        raise SimulationError(f"{cell}: no working transistor on " + ", ".join(empty))
    return taps, sources


def spreads_mv(pieces, voltages, instance="xdut", nets=BENCH_NETS):
    """Highest less lowest voltage over each rail's pieces, in mV."""
    spreads = {}
    for rail, nodes in pieces.items():
        levels = []
        for node in sorted(nodes):
            if node == rail and nets[rail] == "0":
                levels.append(0.0)
                continue
            name = f"v({nets[rail]})" if node == rail else f"v({instance}.{node})"
            if name not in voltages:
                raise SimulationError(f"operating point has no {name}")
            levels.append(voltages[name])
        spreads[rail] = 1e3 * (max(levels) - min(levels))
    return spreads


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    taps, sources = rail_terminals((folder / "cells.spice").read_text())
    voltages = read_operating_point(folder / "rails_op.raw")
    tap_spreads = spreads_mv(taps, voltages)
    source_spreads = spreads_mv(sources, voltages)
    for rail in RAILS:
        log(f"{rail}: {len(taps[rail])} taps spread {tap_spreads[rail]:.3f} mV, "
            f"{len(sources[rail])} sources spread {source_spreads[rail]:.3f} mV")
        emit(f"{rail}_spread_mv", tap_spreads[rail])
        emit(f"{rail}_source_spread_mv", source_spreads[rail])
    emit("rail_spread_mv", max(tap_spreads.values()))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError) as error:
        sys.exit(f"[gmcbench] {error}")
