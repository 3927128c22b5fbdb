"""ngspice runs of the whole macro."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["ip/gmc_filter.spice"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(RuntimeError):
    """An ngspice run that failed or left out a result."""


def log(message):
    print(f"[gmcbench] {message}", file=sys.stderr, flush=True)


def emit(name, value):
    """One figure as 'name = number' on standard output, which signoff judges."""
    print(f"{name} = {value:.6g}", flush=True)


@dataclass
class Corner:
    name: str
    vpp: float
    vccd: float
    temp: float
    header: str
    netlist: str
    workdir: Path
    seed: str

    @classmethod
    def from_environment(cls):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(key)]
        if missing:
            raise SimulationError("missing environment: " + ", ".join(missing))
        return cls(
            name=os.environ.get("SIGNOFF_CORNER", "unknown"),
            vpp=float(os.environ["SIGNOFF_VDD"]),
            vccd=float(os.environ.get("SIGNOFF_VCCD", "1.8")),
            temp=float(os.environ.get("SIGNOFF_TEMP", "27")),
            header=os.environ["SIGNOFF_HEADER"],
            netlist=os.environ["SIGNOFF_NETLIST"],
            workdir=Path(os.environ["SIGNOFF_DIR"]),
            seed=os.environ.get("SIGNOFF_SEED", ""),
        )


def includes(corner, levels=LEVELS):
    """The kit's header, the extracted cells and the schematic levels above them."""
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / level}" for level in levels]
    return "\n".join(lines)


def drive_and_load(input_source=""):
    """Differential input from vcm through 100 Ohm per side, and 100 fF on each output.

    vshift moves the input common mode away from vcm, and stays at 0 V unless altered.
    """
    return f"""* differential input, 100 Ohm per side, biased from vcm
vin in_diff 0 dc 0 ac 1 {input_source}
vshift vcm_shifted vcm dc 0
ein_p src_p vcm_shifted in_diff 0 0.5
ein_n src_n vcm_shifted in_diff 0 -0.5
rin_p src_p inp 100
rin_n src_n inn 100

* output load
cout_p outp 0 100f
cout_n outn 0 100f
"""


def macro(corner, vtune_source, input_source="", extra="", top="gmc_filter", extra_nodes="", vtune_ohms=10e3):
    """Sources, loads and the macro as a user's chip connects them."""
    return f"""
* supplies
vpp vpp 0 {corner.vpp}
vccd vccd 0 {corner.vccd}

* pd driver at vccd level, 1 ns edges
vpd pd_drive 0 dc 0 pwl(0 {corner.vccd} 50n {corner.vccd} 51n 0)
rpd pd_drive pd 50

* vtune through its source resistance
{vtune_source}
rtune vtune_source vtune {vtune_ohms:g}

{drive_and_load(input_source)}cout_osc osc_out 0 100f

xdut vpp vccd 0 pd vtune inp inn outp outn vcm osc_out {extra_nodes} {top}
xdut_wires xdut.vdd xdut.vddq xdut.vddm xdut.en xdut.en_b xdut.ibias xdut.osc_p xdut.osc_n xdut.y_p xdut.y_n osc_out xdut.vref xdut.ready xdut.ready_b 0 gmc_filter_wires
{extra}
"""


def run(corner, name, body, control, timeout_s=3000, levels=LEVELS):
    """Write a deck, run ngspice once and return its printed figures.

    levels is empty where the netlist already defines the whole macro, as a flat extraction does.
    """
    corner.workdir.mkdir(parents=True, exist_ok=True)
    deck = corner.workdir / f"{name}.spice"
    deck.write_text(f"* {name}\n{includes(corner, levels)}\n.option num_threads=1\n{body}\n.control\n"
                    f"set wr_singlescale\nset wr_vecnames\noption numdgt=10\n{control}\n.endc\n.end\n")
    log(f"{corner.name}: running {name}")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.workdir, capture_output=True,
                                text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout_s} s") from error
    (corner.workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        # ngspice falls back to true gmin stepping and says so if that fails too
        if lowered.startswith("warning: dynamic gmin stepping failed"):
            continue
        if lowered.startswith("error") or "fatal" in lowered or "failed" in lowered:
            raise SimulationError(f"{name}: {line.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def table(path):
    """Columns of a wrdata file with vector names, as a dict of arrays."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path.name}: garbled table")
    return {name.lower(): data[:, k] for k, name in enumerate(names)}


def read_operating_point(path):
    """Node voltages of an ASCII raw file of one operating point, by lower-case name."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        first = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"{Path(path).name}: not an ASCII raw file") from error
    names = [line.split()[1].lower() for line in lines[start:start + count]]
    values = lines[first:first + count]
    if len(values) != count:
        raise SimulationError(f"{Path(path).name}: {len(values)} values for {count} variables")
    try:
        numbers = [float(values[0].split()[1])] + [float(line.split()[0]) for line in values[1:]]
    except (ValueError, IndexError) as error:
        raise SimulationError(f"{Path(path).name}: garbled value") from error
    return dict(zip(names, numbers))


def subcircuit(text, name):
    """The lines of one subcircuit definition in a netlist."""
    lines = text.splitlines()
    start = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(start) != 1:
        raise SimulationError(f"subcircuit {name} found {len(start)} times")
    end = next((k for k in range(start[0], len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise SimulationError(f"subcircuit {name} has no .ends")
    return lines[start[0]:end + 1]


def net(node):
    """The net of a node of an extraction with wire resistance, whose pieces are named NET__SUFFIX."""
    return node.split("__")[0]


def transistors(lines):
    """(index, lower-case fields) of each transistor instance among netlist lines, its model sixth."""
    for k, line in enumerate(lines):
        fields = [field.lower() for field in line.split()]
        if not fields or not fields[0].startswith("x") or not any("fet" in field for field in fields):
            continue
        if len(fields) < 6 or "fet" not in fields[5]:
            raise SimulationError(f"transistor line without four nets and a model: {line}")
        yield k, fields


def break_at_gate(text, name, device, schematic=None):
    """A copy of a subcircuit whose device gate is cut from its net, with both sides brought out.

    An extracted subcircuit has its devices renumbered, so there the device is found by its model and
    nets in the schematic text, drain and source either way round, and every finger of it is cut.
    """
    lines = subcircuit(text, name)
    hits = [k for k, line in enumerate(lines) if line.split() and line.split()[0].lower() == device.lower()]
    if not hits and schematic is not None:
        wanted = [line.split() for line in subcircuit(schematic, name)
                  if line.split() and line.split()[0].lower() == device.lower()]
        if len(wanted) != 1:
            raise SimulationError(f"{name}: device {device} found {len(wanted)} times in the schematic")
        drain, gate, source, body, model = (field.lower() for field in wanted[0][1:6])
        hits = [k for k, fields in transistors(lines)
                if fields[5] == model and fields[2] == gate and {fields[1], fields[3]} == {drain, source}
                and fields[4] == body]
    if not hits or (schematic is None and len(hits) != 1):
        raise SimulationError(f"{name}: device {device} found {len(hits)} times")
    net = lines[hits[0]].split()[2]
    for k in hits:
        fields = lines[k].split()
        fields[2] = "loop_in"
        lines[k] = " ".join(fields)
    lines[0] = " ".join(lines[0].split()[:1] + [f"{name}_open"] + lines[0].split()[2:] + ["loop_in", net])
    lines[-1] = f".ends {name}_open"
    return "\n".join(lines)


def open_top(text, instances, name):
    """A copy of the top level with the named instances replaced by their opened versions."""
    lines = subcircuit(text, "gmc_filter")
    ports = []
    for instance in instances:
        hits = [k for k, line in enumerate(lines) if line.split() and line.split()[0].lower() == instance]
        if len(hits) != 1:
            raise SimulationError(f"gmc_filter: instance {instance} found {len(hits)} times")
        fields = lines[hits[0]].split()
        nets = [f"{instance}_in", f"{instance}_return"]
        lines[hits[0]] = " ".join(fields[:-1] + nets + [fields[-1] + "_open"])
        ports += nets
    lines[0] = " ".join(lines[0].split()[:1] + [name] + lines[0].split()[2:] + ports)
    lines[-1] = f".ends {name}"
    return "\n".join(lines), ports
