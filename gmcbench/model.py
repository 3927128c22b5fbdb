"""Verilog-A model of the filter against the transistors."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure
from .spice import ROOT, SimulationError, drive_and_load, log, run, subcircuit, table

OSDI = ROOT / "build/model/gm_unit.osdi"
LADDER = ROOT / "model/filter_model.spice"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# rail offsets of the block sweeps around the held point
VDD_OFFSETS_MV = [-60, -30, 0, 30, 60]
VDDQ_OFFSETS_MV = [-30, 0, 30]
# differential DC sweep for the cubic term, past the 0.1 V peak of full scale
CUBIC_SPAN_V = 0.25
CUBIC_STEP_V = 0.01
# a unit's linear fits must hold within these shares of the swept range
LINEAR_RESIDUAL = 0.02

# filter nodes of the extracted core, each as (positive, negative) net
NODES = {"c1": ("xfilter_n1p", "xfilter_n1n"), "cl": ("xfilter_nlp", "xfilter_nln"), "c3": ("outp", "outn")}
NOTCH = ("c1", "c3")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# parameters of a fit as printed: key, scale and the unit in the figure's name
PARAMETER_FIGURES = [("k", 1e3, "ms_per_v"), ("vt", 1, "v"), ("kshunt", 1e3, "ms_per_v"), ("kcross", 1e3, "ms_per_v"),
                     ("gout", 1e6, "us"), ("cubic", 1, "per_v2"), ("cubic_out", 1e6, "ua_per_v3"),
                     ("cin", 1e15, "ff"), ("cout", 1e15, "ff"), ("tau", 1e12, "ps"),
                     ("c1", 1e12, "pf"), ("cl", 1e12, "pf"), ("c3", 1e12, "pf"), ("c2", 1e12, "pf")]


class FitError(ValueError):
    """A fit or netlist reading that cannot give a model parameter."""


def _vectors(name, *columns, least=3):
    arrays = [np.asarray(c, dtype=float) for c in columns]
    if any(a.ndim != 1 or a.shape != arrays[0].shape for a in arrays) or arrays[0].size < least:
        raise FitError(f"{name}: need equal vectors of {least} points or more")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise FitError(f"{name}: input holds nan or inf")
    return arrays


def fit_transconductance(vdd, gm):
    """k and the threshold sum vt of gm_d = k (vdd - vt), by least squares."""
    vdd, gm = _vectors("transconductance", vdd, gm)
    if np.ptp(vdd) <= 0:
        raise FitError("transconductance: vdd does not vary")
    slope, intercept = np.polyfit(vdd, gm, 1)
    if slope <= 0:
        raise FitError("transconductance: gm does not rise with vdd")
    residual = np.max(np.abs(np.polyval([slope, intercept], vdd) - gm))
    if residual > LINEAR_RESIDUAL * np.ptp(gm):
        raise FitError(f"transconductance: not linear in vdd (residual {residual:.3g} S)")
    return float(slope), float(-intercept / slope)


def fit_conductance(vdd, vddq, go, vt):
    """kshunt, kcross and gout of go = kshunt (vddq - vt) - kcross (vdd - vt) + gout, by least squares."""
    vdd, vddq, go = _vectors("conductance", vdd, vddq, go, least=4)
    matrix = np.column_stack([vddq - vt, -(vdd - vt), np.ones_like(vdd)])
    if np.linalg.matrix_rank(matrix) < 3:
        raise FitError("conductance: vdd and vddq must both vary, apart")
    (shunt, cross, offset), *_ = np.linalg.lstsq(matrix, go, rcond=None)
    if shunt <= 0 or cross <= 0:
        raise FitError(f"conductance: the shunt ({shunt:.3g}) and cross ({cross:.3g}) slopes must be positive")
    residual = np.max(np.abs(matrix @ [shunt, cross, offset] - go))
    if residual > LINEAR_RESIDUAL * np.ptp(go):
        raise FitError(f"conductance: not linear in the rails (residual {residual:.3g} S)")
    return float(shunt), float(cross), float(offset)


def odd_terms(x, y, name="odd terms"):
    """First- and third-order coefficients of an odd curve, fitted with fifth-order, even and offset terms.

    The fifth-order term keeps the wider swings from bending the cubic one.
    """
    x, y = _vectors(name, x, y, least=7)
    if x.min() >= 0 or x.max() <= 0:
        raise FitError(f"{name}: the sweep must span both signs")
    matrix = np.column_stack([x, x ** 3, x ** 5, np.ones_like(x), x ** 2])
    (first, third, _, _, _), *_ = np.linalg.lstsq(matrix, y, rcond=None)
    return float(first), float(third)


def fit_cubic(vid, current):
    """Small-signal slope and relative cubic term of an odd transfer, current = a (vid - cubic vid^3)."""
    first, third = odd_terms(vid, current, "cubic")
    if first <= 0:
        raise FitError("cubic: the current does not rise with the input")
    return first, -third / first


def fit_output_cubic(vod, current):
    """Slope and cubic coefficient (A/V^3) of a cell's differential output current against its output swing."""
    vod, current = _vectors("output cubic", vod, current, least=7)
    if np.ptp(current) <= 0:
        raise FitError("output cubic: the current does not move with the output")
    return odd_terms(vod, current, "output cubic")


def excess_delay(admittance, freq):
    """Time constant of one pole that gives the transadmittance its phase lag at freq."""
    admittance = complex(admittance)
    if not np.isfinite(admittance) or admittance.real <= 0 or freq <= 0:
        raise FitError("excess phase: need a finite transadmittance with a positive real part")
    lag = -np.angle(admittance)
    if not 0 <= lag < np.pi / 4:
        raise FitError(f"excess phase: {np.degrees(lag):.2f} deg is no small lag")
    return float(np.tan(lag) / (2 * np.pi * freq))


def capacitance(admittance, freq):
    """Capacitance of a measured admittance at freq."""
    admittance = complex(admittance)
    if not np.isfinite(admittance) or freq <= 0:
        raise FitError("capacitance: need a finite admittance")
    value = admittance.imag / (2 * np.pi * freq)
    if value <= 0:
        raise FitError(f"capacitance: {value:.3g} F is not positive")
    return float(value)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise FitError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def mim_unit(fields):
    """Nets and (w, l) in um of a MIM unit's instance line, split into fields."""
    where = fields.index(MIM)
    sizes = dict(f.lower().split("=", 1) for f in fields[where + 1:] if "=" in f)
    if where != 3 or "w" not in sizes or "l" not in sizes or "m" in sizes or "mult" in sizes:
        raise FitError(f"unread MIM unit: {' '.join(fields)}")
    return fields[1:3], (round(spice_number(sizes["w"]), 4), round(spice_number(sizes["l"]), 4))


def capacitors(lines, unit_farads):
    """Each capacitor of a flat netlist as (net, net, farads), MIM units by their size."""
    found = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower() in (".subckt", ".ends"):
            continue
        kind = fields[0][0].lower()
        if kind == "c" and len(fields) >= 4:
            found.append((fields[1], fields[2], spice_number(fields[3])))
        elif kind == "x" and MIM in fields:
            (first, second), size = mim_unit(fields)
            if size not in unit_farads:
                raise FitError(f"no measured unit of {size[0]} by {size[1]} um for: {line.strip()}")
            found.append((first, second, unit_farads[size]))
        elif kind == "x" and any("fet" in f for f in fields):
            continue
        else:
            raise FitError(f"unread netlist line: {line.strip()}")
    return found


def mim_sizes(lines):
    """The (w, l) of every MIM unit in a netlist, in um."""
    return sorted({mim_unit(line.split())[1] for line in lines if MIM in line.split()})


def node_capacitances(found):
    """Per-side capacitances of the filter's nodes for a differential signal.

    A capacitor between the two sides of a node counts twice on each side. The notch takes every
    capacitor between node 1 and node 3 of the same sign, less those of opposite sign, which count
    twice to ground instead. Capacitors to any other net count once to ground.
    """
    side = {}
    for key, (positive, negative) in NODES.items():
        side[positive] = (key, +1)
        side[negative] = (key, -1)
    totals = {key: 0.0 for key in NODES}
    notch = 0.0
    for first, second, farads in found:
        ends = [side.get(first), side.get(second)]
        if ends[0] is None and ends[1] is None:
            continue
        if ends[0] is not None and ends[1] is not None:
            (key_a, sign_a), (key_b, sign_b) = ends
            if key_a == key_b:
                totals[key_a] += 2 * farads
                continue
            if {key_a, key_b} == set(NOTCH):
                if sign_a == sign_b:
                    notch += farads / 2
                else:
                    notch -= farads / 2
                    totals[key_a] += farads
                    totals[key_b] += farads
                continue
        for end in ends:
            if end is not None:
                totals[end[0]] += farads / 2
    for key, (positive, negative) in NODES.items():
        if totals[key] <= 0:
            raise FitError(f"no capacitance on {positive} and {negative}")
    if notch <= 0:
        raise FitError("no notch capacitance between node 1 and node 3")
    return {**totals, "c2": notch}


@dataclass
class Unit:
    """Parameters of the Verilog-A unit cell and the node capacitances, at one corner."""
    values: dict = field(default_factory=dict)
    gm: float = float("nan")
    go: float = float("nan")
    go_edge: float = float("nan")
    mim: dict = field(default_factory=dict)

    def line(self):
        return " ".join(f"{name}={value:.9g}" for name, value in self.values.items())


def characterise(corner, vdd, vddq, freq, name="model_cell", cell="gm_cell"):
    """DC and AC runs of one gm cell around the held rails, and of each MIM unit of the core."""
    unit = characterise_rails(corner, [(vdd, vddq)], freq, name, cell)[0]
    if isinstance(unit, FitError):
        raise unit
    return unit


def characterise_rails(corner, rails, freq, name="model_cell", cell="gm_cell"):
    """One gm cell fitted around each (vdd, vddq) of rails in one run, with each MIM unit of the core.

    Each entry of the list returned is the Unit at those rails, or the FitError that stopped its fit.
    """
    core = subcircuit(Path(corner.netlist).read_text(), "gmc_core")
    sizes = mim_sizes(core)
    if not sizes:
        raise SimulationError("gmc_core holds no MIM unit")
    if not rails:
        raise SimulationError(f"{name}: no rails to fit at")
    units = "\n".join(f"vmim{index} mim{index} 0 dc 0 ac 1\nxmim{index} mim{index} 0 {MIM} w={w} l={l}"
                      for index, (w, l) in enumerate(sizes))
    vdd, vddq = rails[0]
    body = f"""
vq vddq 0 {vddq}
vd vdd 0 {vdd}
xvcm vdd 0 vc vcm_ref

* transconductance, differential input about vc and the outputs shorted to each other
vid in_diff 0 dc 0 ac 1
ein_p inp vc in_diff 0 0.5
ein_n inn vc in_diff 0 -0.5
xgm inp inn gmp gmn vdd vddq 0 {cell}
vshort gmp gmn dc 0

* output admittance, inputs held at vc and a differential test current
* The inductor ties the outputs together at DC only, so that a mismatch sample does not latch where
* the cell's conductance is negative. It is an open circuit at the test frequencies.
ehold vch 0 vc 0 1
xgo vch vch gop gon vdd vddq 0 {cell}
itest gon gop dc 0 ac 1u
lhold gop gon 1e9

* common mode, the same test current into both outputs
xcm vch vch cmp cmn vdd vddq 0 {cell}
icm_p 0 cmp dc 0 ac 1u
icm_n 0 cmn dc 0 ac 1u

* output swing, inputs held at vc and the outputs driven about the buffered copy of vc
* The sources sit on vch, not vc, so that the cell's output current does not load vcm_ref and move
* the operating point of the other cells.
vod od 0 dc 0
eop op vch od 0 0.5
eon on vch od 0 -0.5
vop op odp dc 0
von on odn dc 0
xod vch vch odp odn vdd vddq 0 {cell}

{units}
"""
    span = f"{-CUBIC_SPAN_V} {CUBIC_SPAN_V + CUBIC_STEP_V / 2:.6f} {CUBIC_STEP_V}"
    points = [(d, q) for q in VDDQ_OFFSETS_MV for d in VDD_OFFSETS_MV]
    control = []
    for rail, (vdd, vddq) in enumerate(rails):
        for index, (offset, offset_q) in enumerate(points):
            control += [f"alter vd dc = {vdd + offset / 1e3:.6f}", f"alter vq dc = {vddq + offset_q / 1e3:.6f}",
                        "ac lin 1 1k 1k",
                        f"let gm{rail}_{index} = 2 * real(i(vshort))",
                        f"let go{rail}_{index} = real(2u / (v(gop) - v(gon)))",
                        f"print gm{rail}_{index} go{rail}_{index}"]
        control += [f"alter vd dc = {vdd:.6f}", f"alter vq dc = {vddq:.6f}",
                    "op",
                    f"let middle{rail} = (v(gop) + v(gon)) / 2",
                    f"print middle{rail}",
                    f"ac lin 1 {freq:.9g} {freq:.9g}",
                    f"let y21_re{rail} = 2 * real(i(vshort))", f"let y21_im{rail} = 2 * imag(i(vshort))",
                    f"let yin_im{rail} = -2 * imag(i(ein_p))",
                    f"let y22_re{rail} = real(2u / (v(gop) - v(gon)))",
                    f"let y22_im{rail} = imag(2u / (v(gop) - v(gon)))",
                    f"let gcm{rail} = real(1u / v(cmp))",
                    f"print y21_re{rail} y21_im{rail} yin_im{rail} y22_re{rail} y22_im{rail} gcm{rail}"]
        if rail == 0:
            control += [f"let ymim{index} = imag(i(vmim{index}))" for index in range(len(sizes))]
            control += [f"print {' '.join(f'ymim{index}' for index in range(len(sizes)))}"]
        control += [f"dc vid {span}", f"wrdata {name}_dc{rail}.txt i(vshort)",
                    f"dc vod {span}", f"wrdata {name}_out{rail}.txt i(vop) i(von)"]
    values = run(corner, name, body, "\n".join(control))
    wanted = [f"ymim{index}" for index in range(len(sizes))]
    for rail in range(len(rails)):
        wanted += ([f"gm{rail}_{index}" for index in range(len(points))]
                   + [f"go{rail}_{index}" for index in range(len(points))]
                   + [f"{key}{rail}" for key in ("middle", "y21_re", "y21_im", "yin_im", "y22_re", "y22_im", "gcm")])
    missing = [key for key in wanted if key not in values]
    if missing:
        raise SimulationError(f"{name}: not printed: {', '.join(missing[:8])}")

    # the source's current runs against the capacitor's
    unit_farads = {size: capacitance(complex(0, -values[f"ymim{index}"]), freq) for index, size in enumerate(sizes)}
    nodes = node_capacitances(capacitors(core, unit_farads))
    found = []
    for rail, (vdd, vddq) in enumerate(rails):
        figures = {key: values[f"{key}{rail}"]
                   for key in ("middle", "y21_re", "y21_im", "yin_im", "y22_re", "y22_im", "gcm")}
        for index in range(len(points)):
            figures[f"gm{index}"] = values[f"gm{rail}_{index}"]
            figures[f"go{index}"] = values[f"go{rail}_{index}"]
        try:
            unit = fit_unit(corner, figures, points, vdd, vddq, freq, f"{name}_dc{rail}.txt", f"{name}_out{rail}.txt")
        except FitError as error:
            log(f"{corner.name}: {cell} at vdd {vdd:.4f} V, vddq {vddq:.4f} V: no fit, {error}")
            found.append(FitError(f"{name} at vdd {vdd:.4f} V, vddq {vddq:.4f} V: {error}"))
            continue
        unit.mim = unit_farads
        unit.values.update(nodes)
        log(f"{corner.name}: {cell} at vdd {vdd:.4f} V, vddq {vddq:.4f} V: gm {1e3 * unit.gm:.4f} mS, "
            f"go {1e6 * unit.go:.2f} uS, excess delay {1e12 * unit.values['tau']:.1f} ps, "
            f"output cubic {1e6 * unit.values['cubic_out']:.1f} uA/V^3")
        found.append(unit)
    return found


def fit_unit(corner, values, points, vdd, vddq, freq, input_sweep, output_sweep):
    """The unit's parameters at one pair of rails, from that pair's printed figures and DC sweeps."""
    rails = np.array([(vdd + d / 1e3, vddq + q / 1e3) for d, q in points])
    gm = np.array([values[f"gm{index}"] for index in range(len(points))])
    go = np.array([values[f"go{index}"] for index in range(len(points))])
    held_vddq = np.array([offset_q == 0 for _, offset_q in points])
    k, vt = fit_transconductance(rails[held_vddq, 0], gm[held_vddq])
    shunt, cross, offset = fit_conductance(rails[:, 0], rails[:, 1], go, vt)

    sweep = table(corner.workdir / input_sweep)
    _, cubic = fit_cubic(sweep[next(iter(sweep))], 2 * sweep["i(vshort)"])
    sweep = table(corner.workdir / output_sweep)
    _, cubic_out = fit_output_cubic(sweep[next(iter(sweep))], (sweep["i(vop)"] - sweep["i(von)"]) / 2)

    omega = 2 * np.pi * freq
    tau = excess_delay(complex(values["y21_re"], values["y21_im"]), freq)
    overdrive = vdd - vt
    if overdrive <= 0:
        raise FitError(f"vdd {vdd:.4f} V lies at or below the fitted threshold sum {vt:.4f} V")
    unit = Unit(gm=k * overdrive, go=shunt * (vddq - vt) - cross * overdrive + offset, go_edge=values["y22_re"])
    unit.values = {"k": k, "vt": vt, "cubic": cubic, "kshunt": shunt, "kcross": cross, "gout": offset,
                   "cubic_out": cubic_out, "kcommon": values["gcm"] / overdrive, "middle": values["middle"] / vdd,
                   "cin": values["yin_im"] / omega, "cout": values["y22_im"] / omega, "tau": tau}
    for key in ("cin", "cout", "kcommon"):
        if unit.values[key] <= 0:
            raise FitError(f"{key} is {unit.values[key]:.3g}, not positive")
    return unit


def pre_osdi():
    """The control line that loads the compiled unit, which must have been built."""
    if not OSDI.exists():
        raise SimulationError(f"{OSDI.relative_to(ROOT)} is missing: run make model")
    return f"pre_osdi {OSDI}"


def simulate(corner, unit, vdd, vddq, name="model_ac"):
    """AC of the Verilog-A ladder at the held rails, with the macro bench's source and load."""
    body = f"""
.include {LADDER}
vd vdd 0 {vdd}
vq vddq 0 {vddq}
vcm vcm 0 {unit.values['middle'] * vdd:.6f}

{drive_and_load()}
xmodel inp inn outp outn vdd vddq 0 filter_model {unit.line()}
"""
    control = f"{pre_osdi()}\nac dec 100 0.5meg 1g\nwrdata {name}.txt vdb(outp,outn)"
    run(corner, name, body, control)
    ac = table(corner.workdir / f"{name}.txt")
    return ac["frequency"], ac["vdb(outp,outn)"]


def compare(freq, gain_db, model_freq, model_gain_db):
    """Edges and gains of the transistors and the model, each at the transistors' edge."""
    edge = measure.edge_hz(freq, gain_db)
    model_edge = measure.edge_hz(model_freq, model_gain_db)
    gain = measure.gain_at(freq, gain_db, edge)
    model_gain = measure.gain_at(model_freq, model_gain_db, edge)
    return {"edge_mhz": edge / 1e6, "gain_db": gain, "model_edge_mhz": model_edge / 1e6,
            "model_gain_db": model_gain,
            "model_gain_at_model_edge_db": measure.gain_at(model_freq, model_gain_db, model_edge),
            "gain_difference_db": model_gain - gain, "gain_error_db": abs(model_gain - gain)}
