"""Records of the Verilog-A model, outside CI."""

import csv
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure
from .model import (CUBIC_SPAN_V, CUBIC_STEP_V, LADDER, MIM, PARAMETER_FIGURES, FitError, characterise,
                    characterise_rails, mim_unit, odd_terms as fit_odd_terms, pre_osdi)
from .spice import drive_and_load, emit, log, run, subcircuit, table

# The unit's mismatch samples sit at these rails, which lie inside the tuning range at every corner and
# keep the fit's lowest vdd (60 mV below) well above the threshold sum at ss, -40 C. The model's fits
# sit at every FIT_VDDQ with vdd the same 10 mV lower.
CENTRE_VDDQ = 1.5
CENTRE_VDD = 1.49
FIT_VDDQ = [round(0.8 + 0.1 * k, 1) for k in range(11)]
# vddq below vtune with the pin driven through 10 kOhm: the 1 uA pull-down through that source and the
# input limit's 20 kOhm
VTUNE_DROP = 0.03
VTUNE_LOW = 0.8
VTUNE_HIGH = 1.8
VTUNE_STEP = 0.01
RECORD_STEP = 0.05
# vdd of a grid point against the master's small-signal lossless vdd, for reading the model at the
# transistors' held rails
VDD_OFFSETS_MV = [5, 0, -5, -10, -15, -20, -25]
SETTING_TOLERANCE = 1e-3
# the gain at 1 MHz is the passband reference, so a lower edge is not measured
LOWEST_EDGE = 5e6

# the macro benches' source and load
SOURCE_OHMS = 100
LOAD = "100f"
AC_SWEEP = "ac dec 100 0.5meg 1g"
# vectors per wrdata file, to keep ngspice's command lines short
CHUNK = 40

# distortion at a third of the edge
LEVELS_MVPP = [50, 71, 100, 141, 200, 283, 400]
FULL_SCALE_MVPP = 200
# two tones 1 MHz apart on a 0.2 MHz grid, so that both and their third-order products fill whole
# periods of a 5 us window
TONE_SPACING = 1e6
TONE_GRID = 0.2e6
SETTLE_TIME = 1e-6
WINDOW_TIME = 5e-6
STEP_DISTORTION = "0.1n"
# long spectrum
SPECTRUM_TIME = 20e-6
SPECTRUM_POINTS = 64
SPECTRUM_HARMONICS = [2, 3, 4, 5]

# mismatch draws of the model
DRAWS = 200
DRAW_SEED = 1
# ripple of a sample within the specification's mismatch row
RIPPLE_LIMIT_DB = 1.5
# nets of the extracted core for the ladder's nodes
CORE_NETS = {"n1p": "xfilter_n1p", "n1n": "xfilter_n1n", "nlp": "xfilter_nlp", "nln": "xfilter_nln",
             "outp": "outp", "outn": "outn", "vss": "vss"}
UNIT_FIGURES = ["gm_ms", "go_us", "k_ms_per_v", "vt_v", "kshunt_ms_per_v", "kcross_ms_per_v", "gout_us"]


class RecordError(ValueError):
    """An input of a model record that cannot give a figure."""


def say(name, text):
    print(f"{name}: {text}", flush=True)


def vtune_grid(step=VTUNE_STEP):
    count = int(round((VTUNE_HIGH - VTUNE_LOW) / step))
    return np.round(VTUNE_LOW + step * np.arange(count + 1), 4)


def lossless_vdd(values, vddq):
    """vdd at which a fitted cell's differential output conductance is zero."""
    vt = values["vt"]
    if values["kcross"] <= 0:
        raise RecordError("lossless vdd: the cross pair's slope must be positive")
    return vt + (values["kshunt"] * (np.asarray(vddq, dtype=float) - vt) + values["gout"]) / values["kcross"]


def interpolate(fits, vddq):
    """Parameters at vddq, linear between the two fits around it, or those of the nearest fit outside them.

    fits is a list of (vddq, parameters) with rising vddq. Returns the parameters and whether vddq lies
    outside the fitted span.
    """
    if not fits:
        raise RecordError("interpolate: no fit")
    rails = np.array([rail for rail, _ in fits], dtype=float)
    if not np.all(np.isfinite(rails)) or np.any(np.diff(rails) <= 0):
        raise RecordError("interpolate: the fits' vddq must be finite and rising")
    keys = set(fits[0][1])
    if any(set(values) != keys for _, values in fits):
        raise RecordError("interpolate: the fits hold different parameters")
    for _, values in fits:
        if not all(np.isfinite(value) for value in values.values()):
            raise RecordError("interpolate: a fit holds nan or inf")
    if not np.isfinite(vddq):
        raise RecordError("interpolate: vddq is not finite")
    outside = not rails[0] <= vddq <= rails[-1]
    return {key: float(np.interp(vddq, rails, [values[key] for _, values in fits])) for key in fits[0][1]}, outside


@dataclass
class Fit:
    """The filter's unit and the master's cell, each fitted at every vddq of FIT_VDDQ that allowed it."""
    units: list
    masters: list
    mim: dict

    def unit(self, vddq):
        return interpolate(self.units, vddq)[0]

    def outside(self, vddq):
        return interpolate(self.units, vddq)[1] or interpolate(self.masters, vddq)[1]

    def vdd(self, vddq):
        return float(lossless_vdd(interpolate(self.masters, vddq)[0], vddq))


def fit_cells(corner, freq):
    """Characterise the master's cell and the filter's unit at every vddq of FIT_VDDQ, and print the fits."""
    rails = [(vddq + CENTRE_VDD - CENTRE_VDDQ, vddq) for vddq in FIT_VDDQ]
    masters = characterise_rails(corner, rails, freq, name="master_cell", cell="gm_cell_master")
    units = characterise_rails(corner, rails, freq, name="model_cell")
    kept_units, kept_masters, mim = [], [], {}
    for (_, vddq), unit, master in zip(rails, units, masters):
        for name, found, kept in (("unit", unit, kept_units), ("master", master, kept_masters)):
            if isinstance(found, FitError):
                say(f"{name}_fit_{vddq:.1f}_v", f"not fitted, {found}")
                continue
            kept.append((vddq, found.values))
            mim = found.mim
    if len(kept_units) < 2 or len(kept_masters) < 2:
        raise RecordError("fewer than two vddq points gave a fit of the unit and of the master")
    fit = Fit(kept_units, kept_masters, mim)
    emit("fits_unit", len(kept_units))
    emit("fits_master", len(kept_masters))
    emit("fit_lowest_vddq_v", max(kept_units[0][0], kept_masters[0][0]))
    emit("fit_highest_vddq_v", min(kept_units[-1][0], kept_masters[-1][0]))

    # parameters at the centre rails
    unit, master = fit.unit(CENTRE_VDDQ), interpolate(kept_masters, CENTRE_VDDQ)[0]
    for key, scale, suffix in PARAMETER_FIGURES:
        emit(f"model_{key}_{suffix}", scale * unit[key])
    for key, scale, suffix in (("kshunt", 1e3, "ms_per_v"), ("kcross", 1e3, "ms_per_v"), ("gout", 1e6, "us")):
        emit(f"master_{key}_{suffix}", scale * master[key])
    master_vdd = fit.vdd(CENTRE_VDDQ)
    emit("master_lossless_minus_vddq_mv", 1e3 * (master_vdd - CENTRE_VDDQ))
    emit("unit_lossless_minus_master_mv", 1e3 * (float(lossless_vdd(unit, CENTRE_VDDQ)) - master_vdd))
    return fit


@dataclass
class Ladder:
    ports: list
    units: list
    capacitors: list


def read_ladder(text):
    """Units as (name, nodes) and capacitors as (name, node, node, parameter) of the model's ladder."""
    lines = subcircuit(text, "filter_model")
    ports = lines[0].split()[2:]
    units, capacitors = [], []
    for line in lines[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith(("*", "+")) or fields[0].lower() == ".model":
            continue
        kind = fields[0][0].lower()
        if kind == "n" and len(fields) == 9:
            units.append((fields[0].lower(), [f.lower() for f in fields[1:8]]))
        elif kind == "c" and len(fields) == 4 and fields[3].startswith("{") and fields[3].endswith("}"):
            capacitors.append((fields[0].lower(), fields[1].lower(), fields[2].lower(), fields[3][1:-1].lower()))
        else:
            raise RecordError(f"unread ladder line: {line.strip()}")
    if len(units) != 8 or len(capacitors) != 8:
        raise RecordError(f"the ladder holds {len(units)} units and {len(capacitors)} capacitors, not 8 and 8")
    return Ladder(ports, units, capacitors)


UNIT_KEYS = ["k", "vt", "cubic", "kshunt", "kcross", "gout", "cubic_out", "kcommon", "middle", "cin", "cout", "tau"]


class Copies:
    """Independent copies of the model's ladder in one deck, each with its own rails, drive and parameters."""

    def __init__(self, ladder, sources=""):
        self.ladder = ladder
        self.sources = sources
        self.cards = {}
        self.lines = []
        self.tags = []

    def card(self, values):
        key = tuple(f"{name}={values[name]:.9g}" for name in UNIT_KEYS)
        if key not in self.cards:
            self.cards[key] = f"unit{len(self.cards)}"
            self.lines.append(f".model {self.cards[key]} gm_unit {' '.join(key)}")
        return self.cards[key]

    def add(self, vdd, vddq, units, capacitors, drives):
        """One copy: units maps each unit to its parameters, capacitors each capacitor to farads, and
        drives lists (net, gain) pairs whose sum is the differential input."""
        tag = f"k{len(self.tags)}"
        self.tags.append(tag)

        def net(node):
            return "0" if node == "vss" else f"{tag}_{node}"

        middle = units[self.ladder.units[0][0]]["middle"]
        lines = [f"vdd_{tag} {net('vdd')} 0 {vdd:.6f}", f"vddq_{tag} {net('vddq')} 0 {vddq:.6f}",
                 f"vcm_{tag} {net('vcm')} 0 {middle * vdd:.6f}"]

        # chain the drives on each side from vcm
        for side, sign in (("p", 1), ("n", -1)):
            previous = net("vcm")
            for index, (drive, gain) in enumerate(drives):
                node = net(f"src{side}") if index == len(drives) - 1 else net(f"src{side}{index}")
                lines.append(f"e{side}{index}_{tag} {node} {previous} {drive} 0 {sign * gain / 2:.9g}")
                previous = node
            lines.append(f"r{side}_{tag} {net('src' + side)} {net('in' + side)} {SOURCE_OHMS}")
            lines.append(f"cload{side}_{tag} {net('out' + side)} 0 {LOAD}")

        for name, nodes in self.ladder.units:
            lines.append(f"{name}_{tag} {' '.join(net(node) for node in nodes)} {self.card(units[name])}")
        for name, first, second, _ in self.ladder.capacitors:
            lines.append(f"{name}_{tag} {net(first)} {net(second)} {capacitors[name]:.9g}")
        self.lines += lines
        return tag

    def text(self):
        return "\n".join([self.sources] + self.lines) + "\n"


def nominal(ladder, values):
    """Equal units and the fitted node capacitors, as Copies.add takes them."""
    units = {name: {key: values[key] for key in UNIT_KEYS} for name, _ in ladder.units}
    capacitors = {name: values[parameter] for name, _, _, parameter in ladder.capacitors}
    return units, capacitors


def chunks(items, size=CHUNK):
    return [items[start:start + size] for start in range(0, len(items), size)]


def run_ac(corner, copies, name):
    """AC of every copy in one run, as the frequency and each copy's gain in dB."""
    control = [pre_osdi(), AC_SWEEP]
    groups = chunks(copies.tags)
    for index, group in enumerate(groups):
        control.append(f"wrdata {name}_{index}.txt " + " ".join(f"vdb({tag}_outp,{tag}_outn)" for tag in group))
    run(corner, name, copies.text(), "\n".join(control))
    gains = {}
    for index, group in enumerate(groups):
        data = table(corner.workdir / f"{name}_{index}.txt")
        freq = data["frequency"]
        for tag in group:
            gains[tag] = data[f"vdb({tag}_outp,{tag}_outn)"]
    return freq, gains


def run_transient(corner, copies, name, stop, step):
    """Transient of every copy in one run, as the time and each copy's differential output."""
    nodes = " ".join(f"{tag}_outp {tag}_outn" for tag in copies.tags)
    control = [pre_osdi(), f"save {nodes}", f"tran {step} {stop:.9g} 0 {step}"]
    groups = chunks(copies.tags, CHUNK // 2)
    for index, group in enumerate(groups):
        control.append(f"wrdata {name}_{index}.txt " + " ".join(f"v({tag}_outp) v({tag}_outn)" for tag in group))
    run(corner, name, copies.text(), "\n".join(control))
    outputs = {}
    for index, group in enumerate(groups):
        data = table(corner.workdir / f"{name}_{index}.txt")
        time = data["time"]
        for tag in group:
            outputs[tag] = data[f"v({tag}_outp)"] - data[f"v({tag}_outn)"]
    return time, outputs


def edge_or_reason(freq, gain):
    try:
        edge = measure.edge_hz(freq, gain)
    except measure.MeasureError as error:
        return float("nan"), str(error)
    if edge < LOWEST_EDGE:
        return float("nan"), f"edge below {LOWEST_EDGE / 1e6:g} MHz, where 1 MHz is no passband reference"
    return edge, ""


def edge_grid(corner, fit, ladder, vtunes, offsets_mv, name):
    """Model edge at each vtune (vddq = vtune - VTUNE_DROP) and vdd offset from the master's lossless point.

    Rows are dicts of vtune_v, vdd_offset_mv, vddq_v, vdd_v, edge_mhz, fit and reason; fit says whether
    vddq lies within the fitted span or the nearest fit is extrapolated. A point whose vdd is at or
    below the fitted threshold sum is not simulated.
    """
    copies = Copies(ladder, "vin in_diff 0 dc 0 ac 1")
    rows, tags = [], []
    for vtune in vtunes:
        vddq = float(vtune) - VTUNE_DROP
        values = fit.unit(vddq)
        units, capacitors = nominal(ladder, values)
        for offset in offsets_mv:
            vdd = fit.vdd(vddq) + offset / 1e3
            row = {"vtune_v": float(vtune), "vdd_offset_mv": float(offset), "vddq_v": vddq, "vdd_v": vdd,
                   "edge_mhz": float("nan"), "fit": "extrapolated" if fit.outside(vddq) else "within", "reason": ""}
            rows.append(row)
            if vdd - values["vt"] <= 0:
                row["reason"] = "vdd at or below the fitted threshold sum"
                tags.append(None)
                continue
            tags.append(copies.add(vdd, vddq, units, capacitors, [("in_diff", 1.0)]))
    if copies.tags:
        freq, gains = run_ac(corner, copies, name)
        for row, tag in zip(rows, tags):
            if tag is not None:
                edge, row["reason"] = edge_or_reason(freq, gains[tag])
                row["edge_mhz"] = edge / 1e6
    return rows


def crossing(vtunes, edges_hz, target_hz):
    """vtune where a rising edge curve first crosses the target, by linear interpolation."""
    vtunes = np.asarray(vtunes, dtype=float)
    edges = np.asarray(edges_hz, dtype=float)
    if vtunes.shape != edges.shape or vtunes.size < 2 or np.any(np.diff(vtunes) <= 0):
        raise RecordError("crossing: need rising vtune values with one edge each")
    for k in range(vtunes.size - 1):
        low, high = edges[k], edges[k + 1]
        if np.isfinite(low) and np.isfinite(high) and low <= target_hz <= high and high > low:
            return float(vtunes[k] + (target_hz - low) / (high - low) * (vtunes[k + 1] - vtunes[k]))
    raise RecordError(f"crossing: the edge does not rise through {target_hz / 1e6:g} MHz")


def model_setting(corner, fit, ladder, target_hz, name):
    """vtune, vddq, vdd and edge of the model's setting for a target edge: a grid, then at most three
    confirming runs, each accepted within 0.1%."""
    vtunes = vtune_grid()
    rows = edge_grid(corner, fit, ladder, vtunes, [0], f"{name}_grid")
    edges = np.array([1e6 * row["edge_mhz"] for row in rows])
    vtune = crossing(vtunes, edges, target_hz)
    slope = np.gradient(edges, vtunes)[int(np.argmin(np.abs(vtunes - vtune)))]
    for attempt in range(3):
        row = edge_grid(corner, fit, ladder, [vtune], [0], f"{name}_confirm{attempt}")[0]
        edge = 1e6 * row["edge_mhz"]
        if not np.isfinite(edge):
            raise RecordError(f"{name}: no edge at vtune {vtune:.4f} V: {row['reason']}")
        log(f"{corner.name}: model edge {edge / 1e6:.4f} MHz at vtune {vtune:.4f} V")
        if abs(edge / target_hz - 1) <= SETTING_TOLERANCE:
            return vtune, row["vddq_v"], row["vdd_v"], edge
        vtune += (target_hz - edge) / slope
    raise RecordError(f"{name}: the model's edge is still more than 0.1% from {target_hz / 1e6:g} MHz")


def write_rows(path, rows, columns):
    with Path(path).open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def edge_vtune(corner):
    """Model edge against vtune over the whole range, vdd at the master's small-signal lossless point."""
    fit = fit_cells(corner, 40e6)
    ladder = read_ladder(LADDER.read_text())
    rows = edge_grid(corner, fit, ladder, vtune_grid(), VDD_OFFSETS_MV, "edge_vtune")
    write_rows(corner.workdir / "edge_vtune.csv", rows,
               ["vtune_v", "vdd_offset_mv", "vddq_v", "vdd_v", "edge_mhz", "fit", "reason"])

    # report the lossless curve, its ends and the settings
    lossless = [row for row in rows if row["vdd_offset_mv"] == 0]
    measured = [row for row in lossless if np.isfinite(row["edge_mhz"])]
    emit("points", len(lossless))
    emit("points_measured", len(measured))
    if not measured:
        raise RecordError("the model gave no edge at any vtune")
    emit("lowest_vtune_v", measured[0]["vtune_v"])
    emit("edge_lowest_mhz", measured[0]["edge_mhz"])
    emit("edge_top_mhz", lossless[-1]["edge_mhz"])
    vtunes = np.array([row["vtune_v"] for row in lossless])
    edges = np.array([1e6 * row["edge_mhz"] for row in lossless])
    for target in (25, 40, 45):
        try:
            emit(f"vtune_{target}_v", crossing(vtunes, edges, target * 1e6))
        except RecordError as error:
            say(f"vtune_{target}_v", f"not measured, {error}")


def emit_setting(vtune, vddq, vdd, edge):
    emit("vtune_v", vtune)
    emit("vddq_v", vddq)
    emit("vdd_v", vdd)
    emit("edge_mhz", edge / 1e6)


def tone_plan(edge_hz):
    """Single-tone frequency at a third of the edge, and the two tones on the grid next to it."""
    single = edge_hz / 3
    first = TONE_GRID * round(single / TONE_GRID)
    return single, first, first + TONE_SPACING


def im3_dbc(time, value, first_hz, second_hz, start, stop):
    """Larger third-order product of two tones against the smaller tone, over the same window."""
    spacing = second_hz - first_hz
    if spacing <= 0:
        raise measure.MeasureError("im3: the second tone must lie above the first")
    tones = [measure.tone(time, value, f, start, stop)[0] for f in (first_hz, second_hz)]
    products = [measure.tone(time, value, f, start, stop)[0] for f in (first_hz - spacing, second_hz + spacing)]
    if min(tones) <= 0:
        raise measure.MeasureError("im3: a tone is missing")
    return float(20 * np.log10(max(max(products), 1e-30) / min(tones)))


def distortion(corner):
    """HD3 and IM3 of the model against input level at its 40 MHz setting."""
    fit = fit_cells(corner, 40e6)
    ladder = read_ladder(LADDER.read_text())
    vtune, vddq, vdd, edge = model_setting(corner, fit, ladder, 40e6, "setting40")
    single, first, second = tone_plan(edge)
    emit_setting(vtune, vddq, vdd, edge)
    emit("tone_mhz", single / 1e6)
    emit("tone_first_mhz", first / 1e6)
    emit("tone_second_mhz", second / 1e6)

    # one copy per level and test
    sources = "\n".join([f"vsingle single 0 dc 0 sin(0 1 {single:.9g})", f"vfirst first 0 dc 0 sin(0 1 {first:.9g})",
                         f"vsecond second 0 dc 0 sin(0 1 {second:.9g})"])
    copies = Copies(ladder, sources)
    values = fit.unit(vddq)
    emit("setting_cubic_per_v2", values["cubic"])
    emit("setting_cubic_out_ua_per_v3", 1e6 * values["cubic_out"])
    units, capacitors = nominal(ladder, values)
    tags = {}
    for level in LEVELS_MVPP:
        peak = level / 2e3
        tags[level] = (copies.add(vdd, vddq, units, capacitors, [("single", peak)]),
                       copies.add(vdd, vddq, units, capacitors, [("first", peak / 2), ("second", peak / 2)]))
    stop = SETTLE_TIME + WINDOW_TIME
    time, outputs = run_transient(corner, copies, "distortion", stop, STEP_DISTORTION)

    rows = []
    for level, (single_tag, pair_tag) in tags.items():
        row = {"level_mvpp": float(level)}
        row["hd3_dbc"] = measure.hd3_dbc(time, outputs[single_tag], single, SETTLE_TIME, stop)
        row["im3_dbc"] = im3_dbc(time, outputs[pair_tag], first, second, SETTLE_TIME, stop)
        amplitude, _ = measure.tone(time, outputs[single_tag], single, SETTLE_TIME, stop)
        row["gain_db"] = float(20 * np.log10(amplitude / (level / 2e3)))
        rows.append(row)
        log(f"{corner.name}: {level} mVpp: HD3 {row['hd3_dbc']:.2f} dBc, IM3 {row['im3_dbc']:.2f} dBc")
    write_rows(corner.workdir / "distortion.csv", rows, ["level_mvpp", "hd3_dbc", "im3_dbc", "gain_db"])
    full = next(row for row in rows if row["level_mvpp"] == FULL_SCALE_MVPP)
    emit("hd3_dbc", full["hd3_dbc"])
    emit("im3_dbc", full["im3_dbc"])

    # the same tone through the extracted core at the model's rails, and the cell's own cubic terms
    emit("core_hd3_dbc", core_hd3(corner, vdd, vddq, single))
    input_third, output_third = cell_cubics(corner, vdd, vddq)
    emit("cell_input_cubic_ua_per_v3", 1e6 * input_third)
    emit("cell_output_cubic_ua_per_v3", 1e6 * output_third)


CORE_STOP = 2.6e-6
CORE_STEP = "0.2n"


def core_hd3(corner, vdd, vddq, tone_hz, name="core_hd3"):
    """HD3 of a 200 mVpp tone through the extracted core with its rails from bench sources."""
    body = f"""
vd vdd 0 {vdd:.6f}
vq vddq 0 {vddq:.6f}
* the master's rail 40 mV low, so that the master stays quiet
vm vddm 0 {vdd - 0.04:.6f}
xvcm vdd 0 vcm vcm_ref

{drive_and_load(f"sin(0 {FULL_SCALE_MVPP / 2e3} {tone_hz:.9g})")}
xcore inp inn outp outn osc_p osc_n y_p y_n vdd vddq vddm 0 gmc_core
"""
    control = f"save v(outp) v(outn)\ntran {CORE_STEP} {CORE_STOP:.9g} 0 {CORE_STEP}\nwrdata {name}.txt v(outp) v(outn)"
    run(corner, name, body, control)
    waves = table(corner.workdir / f"{name}.txt")
    return measure.hd3_dbc(waves["time"], waves["v(outp)"] - waves["v(outn)"], tone_hz, SETTLE_TIME, CORE_STOP)


def odd_terms(x, y):
    """First- and third-order coefficients of an odd curve, as the model's fits take them."""
    try:
        return fit_odd_terms(x, y)
    except FitError as error:
        raise RecordError(str(error)) from None


def cell_cubics(corner, vdd, vddq, name="cell_cubics"):
    """Third-order differential output current of one gm_cell against its input swing (outputs at vc)
    and against its output swing (inputs at vc), from DC sweeps."""
    body = f"""
vq vddq 0 {vddq:.6f}
vd vdd 0 {vdd:.6f}
xvcm vdd 0 vc vcm_ref

* input swing, outputs held at vc
vid id 0 0
eip ip vc id 0 0.5
ein in vc id 0 -0.5
vgp vc gmp 0
vgn vc gmn 0
xgm ip in gmp gmn vdd vddq 0 gm_cell

* output swing, inputs held at vc
ehold vch 0 vc 0 1
vod od 0 0
eop op vc od 0 0.5
eon on vc od 0 -0.5
vop op gop 0
von on gon 0
xgo vch vch gop gon vdd vddq 0 gm_cell
"""
    span = f"{-CUBIC_SPAN_V} {CUBIC_SPAN_V + CUBIC_STEP_V / 2:.6f} {CUBIC_STEP_V}"
    control = (f"dc vid {span}\nwrdata {name}_in.txt i(vgp) i(vgn)\n"
               f"dc vod {span}\nwrdata {name}_out.txt i(vop) i(von)")
    run(corner, name, body, control)
    thirds = []
    for suffix, (positive, negative), sweep in (("in", ("i(vgp)", "i(vgn)"), "vid"),
                                                ("out", ("i(vop)", "i(von)"), "vod")):
        data = table(corner.workdir / f"{name}_{suffix}.txt")
        axis = next(iter(data))
        _, third = odd_terms(data[axis], (data[positive] - data[negative]) / 2)
        thirds.append(abs(third))
    return thirds


def spectrum(time, value, freq_hz, start, periods, points=SPECTRUM_POINTS):
    """Hann-windowed spectrum of whole periods of a tone from start, as bin frequencies and peak amplitudes.

    The tone falls on bin `periods` and its harmonics on multiples of it.
    """
    if periods < 8 or points < 8:
        raise measure.MeasureError("spectrum: need eight periods and eight points a period or more")
    length = periods / freq_hz
    count = periods * points
    # arange may give one sample more than count, never fewer
    _, samples = measure.uniform(time, value, start, start + length, length / count)
    samples = samples[:count]
    if samples.size != count:
        raise measure.MeasureError("spectrum: window shorter than the periods asked for")
    samples = samples - samples.mean()
    taper = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    amplitudes = 2 * np.abs(np.fft.rfft(samples * taper)) / np.sum(taper)
    return np.arange(amplitudes.size) / length, amplitudes


def components(amplitudes, periods, harmonics=SPECTRUM_HARMONICS, guard=2):
    """Fundamental, chosen harmonics (dBc) and the highest other bin of a spectrum from `spectrum`.

    Bins within guard of DC, the fundamental or a chosen harmonic do not count as other.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or not np.all(np.isfinite(amplitudes)) or amplitudes.size <= max(harmonics) * periods:
        raise measure.MeasureError("components: spectrum too short for the harmonics, or not finite")
    fundamental = amplitudes[periods]
    if fundamental <= 0:
        raise measure.MeasureError("components: no fundamental")
    found = {"fundamental": float(fundamental)}
    for order in harmonics:
        found[f"hd{order}_dbc"] = float(20 * np.log10(max(amplitudes[order * periods], 1e-30) / fundamental))
    other = amplitudes.copy()
    for centre in [0, periods] + [order * periods for order in harmonics]:
        other[max(centre - guard, 0):centre + guard + 1] = 0
    index = int(np.argmax(other))
    found["other_bin"] = index
    found["other_dbc"] = float(20 * np.log10(max(other[index], 1e-30) / fundamental))
    return found


def long_spectrum(corner):
    """A long FFT of the model's output for a 200 mVpp tone at a third of the edge, 40 MHz setting."""
    fit = fit_cells(corner, 40e6)
    ladder = read_ladder(LADDER.read_text())
    vtune, vddq, vdd, edge = model_setting(corner, fit, ladder, 40e6, "setting40")
    single = edge / 3
    periods = int(np.ceil(SPECTRUM_TIME * single))
    stop = SETTLE_TIME + periods / single
    emit_setting(vtune, vddq, vdd, edge)
    emit("tone_mhz", single / 1e6)
    emit("periods", periods)

    copies = Copies(ladder, f"vsingle single 0 dc 0 sin(0 1 {single:.9g})")
    units, capacitors = nominal(ladder, fit.unit(vddq))
    tag = copies.add(vdd, vddq, units, capacitors, [("single", FULL_SCALE_MVPP / 2e3)])
    time, outputs = run_transient(corner, copies, "spectrum", stop, STEP_DISTORTION)
    emit("transient_us", 1e6 * stop)

    freq, amplitudes = spectrum(time, outputs[tag], single, SETTLE_TIME, periods)
    found = components(amplitudes, periods)
    write_rows(corner.workdir / "spectrum.csv",
               [{"freq_mhz": float(f / 1e6), "amplitude_v": float(a)} for f, a in zip(freq, amplitudes)],
               ["freq_mhz", "amplitude_v"])
    emit("fundamental_mv", 1e3 * found["fundamental"])
    emit("gain_db", 20 * np.log10(found["fundamental"] / (FULL_SCALE_MVPP / 2e3)))
    for order in SPECTRUM_HARMONICS:
        emit(f"hd{order}_dbc", found[f"hd{order}_dbc"])
    emit("other_mhz", freq[found["other_bin"]] / 1e6)
    emit("other_dbc", found["other_dbc"])
    emit("resolution_khz", freq[1] / 1e3)


def unit_mismatch(corner):
    """One mismatch sample of the unit and of each MIM unit size, at the centre rails."""
    unit = characterise(corner, CENTRE_VDD, CENTRE_VDDQ, 25e6, name="sample_cell")
    values = unit.values
    emit("gm_ms", 1e3 * unit.gm)
    emit("go_us", 1e6 * unit.go)
    emit("k_ms_per_v", 1e3 * values["k"])
    emit("vt_v", values["vt"])
    emit("kshunt_ms_per_v", 1e3 * values["kshunt"])
    emit("kcross_ms_per_v", 1e3 * values["kcross"])
    emit("gout_us", 1e6 * values["gout"])
    for size, farads in sorted(unit.mim.items()):
        emit(mim_name(size), 1e15 * farads)


def mim_name(size):
    return "mim_" + "x".join(f"{side:g}".replace(".", "p") for side in size) + "_ff"


RUN_KEYS = ["command", "corner", "commit", "netlist"]


def read_run(path):
    """Command, corner, commit and netlist of the run that made a data set, from its run file."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing, so the run that made these figures cannot be named")
    run = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        key, equals, value = line.partition("=")
        if not equals or not value.strip():
            raise RecordError(f"{path}, line {number}: not a 'key = value' line")
        run[key.strip()] = value.strip()
    missing = [key for key in RUN_KEYS if key not in run]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return run


def read_figures(path):
    """The 'name = number' figures of one bench log."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, word = line.partition(" = ")
        if not equals or not name.replace("_", "").isalnum() or " " in word.strip():
            continue
        try:
            number = float(word)
        except ValueError:
            raise RecordError(f"{path}: {name} is not a number ({word.strip()})") from None
        if not np.isfinite(number) or name in figures:
            raise RecordError(f"{path}: {name} is not finite or printed twice")
        figures[name] = number
    return figures


def sample_logs(folder, corner_name):
    """command.log of each unit sample of a signoff sim --samples run, in sample order."""
    runs = Path(folder) / "spec" / "unit_mismatch"
    logs = {}
    for path in runs.glob(f"{corner_name}_sample_*/command.log"):
        logs[int(path.parent.name.rsplit("_", 1)[1])] = path
    if len(logs) < 10 or sorted(logs) != list(range(1, len(logs) + 1)):
        raise RecordError(f"{runs}: need samples 1 to N (N of 10 or more) at {corner_name}, found {sorted(logs)}")
    return [logs[number] for number in sorted(logs)]


def unit_sigmas(samples, vt):
    """Relative sigmas of k, kshunt and kcross and of each MIM unit size, from sample figures.

    k takes the spread of gm at the centre rails. The spread of go there is shared equally between the
    shunt and cross pairs, whose devices have equal areas, and referred to each pair's slope.
    """
    if len(samples) < 10:
        raise RecordError("sigmas: need ten samples or more")
    needed = UNIT_FIGURES
    sizes = sorted({name for sample in samples for name in sample if name.startswith("mim_")})
    for number, sample in enumerate(samples, 1):
        missing = [name for name in needed + sizes if name not in sample]
        if missing:
            raise RecordError(f"sigmas: sample {number} has no {', '.join(missing)}")

    def column(name):
        return np.array([sample[name] for sample in samples])

    gm, go = column("gm_ms"), column("go_us") * 1e-3
    shunt, cross = column("kshunt_ms_per_v").mean(), column("kcross_ms_per_v").mean()
    if np.any(gm <= 0) or shunt <= 0 or cross <= 0 or vt >= CENTRE_VDD:
        raise RecordError("sigmas: gm and both slopes must be positive, and vt below the centre rails")
    spread = go.std(ddof=1) / np.sqrt(2)
    sigmas = {"k": gm.std(ddof=1) / gm.mean(),
              "kshunt": spread / (shunt * (CENTRE_VDDQ - vt)),
              "kcross": spread / (cross * (CENTRE_VDD - vt)),
              "go_us": 1e3 * go.std(ddof=1),
              "kshunt_slope": column("kshunt_ms_per_v").std(ddof=1) / shunt,
              "kcross_slope": column("kcross_ms_per_v").std(ddof=1) / cross,
              "count": len(samples)}
    for name in sizes:
        farads = column(name)
        if np.any(farads <= 0):
            raise RecordError(f"sigmas: {name} is not positive in every sample")
        sigmas[name] = farads.std(ddof=1) / farads.mean()
    return sigmas


def mim_units(lines):
    """MIM units of a netlist, counted by pair of nets (in sorted order) and by size."""
    counts = {}
    for line in lines:
        fields = line.split()
        if MIM not in fields:
            continue
        nets, size = mim_unit(fields)
        pair = tuple(sorted(nets))
        counts.setdefault(pair, {}).setdefault(size, 0)
        counts[pair][size] += 1
    return counts


def ladder_units(ladder, counts):
    """MIM units of each ladder capacitor, by size, from the counts of the core's netlist."""
    found = {}
    for name, first, second, _ in ladder.capacitors:
        pair = tuple(sorted((CORE_NETS[first], CORE_NETS[second])))
        if not counts.get(pair):
            raise RecordError(f"no MIM unit between {pair[0]} and {pair[1]} for {name}")
        found[name] = counts[pair]
    return found


def capacitor_sigmas(units, unit_farads, relative):
    """Sigma in farads of each ladder capacitor, from its MIM units' own relative sigmas."""
    return {name: float(np.sqrt(sum(number * (relative[mim_name(size)] * unit_farads[size]) ** 2
                                    for size, number in sizes.items())))
            for name, sizes in units.items()}


def draw(rng, ladder, values, sigmas, capacitor_sigma):
    """One mismatch draw: each unit's k, kshunt and kcross and each capacitor, independently."""
    units, capacitors = nominal(ladder, values)
    for name, _ in ladder.units:
        for key in ("k", "kshunt", "kcross"):
            units[name][key] = values[key] * (1 + sigmas[key] * rng.standard_normal())
    for name in capacitors:
        capacitors[name] += capacitor_sigma[name] * rng.standard_normal()
    return units, capacitors


def ripple_spread(corner):
    """Ripple of mismatch draws of the model at its 25 MHz setting, vdd at the nominal master's lossless point."""
    folder = os.environ.get("UNIT_SAMPLES")
    if not folder:
        raise RecordError("UNIT_SAMPLES names no folder of unit_mismatch samples")
    samples = [read_figures(path) for path in sample_logs(folder, corner.name)]

    fit = fit_cells(corner, 25e6)
    sigmas = unit_sigmas(samples, fit.unit(CENTRE_VDDQ)["vt"])
    for key in ("k", "kshunt", "kcross", "kshunt_slope", "kcross_slope"):
        emit(f"sigma_{key}_pct", 100 * sigmas[key])
    emit("sigma_go_us", sigmas["go_us"])
    emit("samples", sigmas["count"])
    ladder = read_ladder(LADDER.read_text())
    units = ladder_units(ladder, mim_units(subcircuit(Path(corner.netlist).read_text(), "gmc_core")))
    capacitor_sigma = capacitor_sigmas(units, fit.mim, sigmas)
    for size in sorted({size for sizes in units.values() for size in sizes}):
        emit(f"sigma_{mim_name(size)[:-3]}_pct", 100 * sigmas[mim_name(size)])
    for name, farads in capacitor_sigma.items():
        emit(f"sigma_{name}_ff", 1e15 * farads)

    vtune, vddq, vdd, edge = model_setting(corner, fit, ladder, 25e6, "setting25")
    emit_setting(vtune, vddq, vdd, edge)
    values = fit.unit(vddq)

    # the nominal copy first, then the draws
    rng = np.random.default_rng(DRAW_SEED)
    copies = Copies(ladder, "vin in_diff 0 dc 0 ac 1")
    units, capacitors = nominal(ladder, values)
    tags = [copies.add(vdd, vddq, units, capacitors, [("in_diff", 1.0)])]
    for _ in range(DRAWS):
        units, capacitors = draw(rng, ladder, values, sigmas, capacitor_sigma)
        tags.append(copies.add(vdd, vddq, units, capacitors, [("in_diff", 1.0)]))
    freq, gains = run_ac(corner, copies, "ripple_draws")

    rows = []
    for index, tag in enumerate(tags):
        row = {"draw": index, "edge_mhz": float("nan"), "ripple_db": float("nan"), "reason": ""}
        try:
            found = measure.edge_hz(freq, gains[tag])
            row["edge_mhz"] = found / 1e6
            row["ripple_db"] = measure.ripple_db(freq, gains[tag], found)
        except measure.MeasureError as error:
            row["reason"] = str(error)
        rows.append(row)
    write_rows(corner.workdir / "ripple_spread.csv", rows, ["draw", "edge_mhz", "ripple_db", "reason"])

    emit("nominal_ripple_db", rows[0]["ripple_db"])
    ripples = np.array([row["ripple_db"] for row in rows[1:]])
    edges = np.array([row["edge_mhz"] for row in rows[1:]])
    measured = np.isfinite(ripples)
    emit("draws", DRAWS)
    emit("draws_measured", int(measured.sum()))
    if not measured.any():
        raise RecordError("no draw gave a ripple")
    emit("ripple_min_db", ripples[measured].min())
    emit("ripple_median_db", np.median(ripples[measured]))
    emit("ripple_max_db", ripples[measured].max())
    emit("ripple_within", int(np.sum(ripples[measured] <= RIPPLE_LIMIT_DB)))
    emit("edge_min_mhz", edges[measured].min())
    emit("edge_max_mhz", edges[measured].max())


RECORD_BENCHES = {"edge_vtune": edge_vtune, "distortion": distortion, "long_spectrum": long_spectrum,
                  "unit_mismatch": unit_mismatch, "ripple_spread": ripple_spread}
