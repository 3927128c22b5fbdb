"""Copy error of qbias's x4 copy against its replica pair, from the drawn block's operating point."""

import os
import sys
from pathlib import Path

from .spice import SimulationError, emit, log, net, read_operating_point, subcircuit, transistors

REPLICA_GATES = ("vb_p", "vb_n")
REPLICA_MODEL = "sky130_fd_pr__nfet_01v8_lvt"


def replica_devices(netlist, cell="qbias"):
    """The replica pair's two nMOS, found by their gate nets, because extraction renumbers devices."""
    devices = [fields[0] for _, fields in transistors(subcircuit(netlist, cell)[1:-1])
               if fields[5] == REPLICA_MODEL and net(fields[2]) in REPLICA_GATES]
    if len(devices) != 2:
        raise SimulationError(f"{cell}: {len(devices)} nMOS on vb_p and vb_n, expected the replica pair's two")
    return devices


def copy_error(point, devices, instance="xdut"):
    """Replica current in A and the copy into vddm against four times it, less one, in %."""
    try:
        replica = sum(abs(point[f"i(@m.{instance}.{name}.m{REPLICA_MODEL}[id])"]) for name in devices)
        copy = point["i(vhold)"]
    except KeyError as error:
        raise SimulationError(f"operating point has no {error}") from error
    if replica <= 0:
        raise SimulationError("the replica pair carries no current")
    return replica, 100 * (copy / (4 * replica) - 1)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    devices = replica_devices((folder / "cells.spice").read_text())
    log(f"replica devices {' '.join(devices)}")
    replica, error = copy_error(read_operating_point(folder / "qbias_op.raw"), devices)
    emit("replica_ua", 1e6 * replica)
    emit("copy_error_pct", error)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError) as error:
        sys.exit(f"[gmcbench] {error}")
