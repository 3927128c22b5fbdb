#!/usr/bin/env python3
"""Model records"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gmcbench import measure  # noqa: E402
from gmcbench.records import (CENTRE_VDD, CENTRE_VDDQ, FIT_VDDQ, RECORD_STEP, RIPPLE_LIMIT_DB,  # noqa: E402
                              SPECTRUM_HARMONICS, VTUNE_DROP, RecordError, read_figures, read_run)
from gmcbench.spice import SimulationError, table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
CONDITIONS = {"tt": "3.3 V, 27 C", "ss_cold": "3.0 V, -40 C", "ss_hot": "3.0 V, 85 C", "ff_hot": "3.6 V, 85 C"}
MODEL = "Verilog-A model, fitted to the schematic gm_cell and gm_cell_master and the extracted core's capacitors"
MACRO = "extracted core in the schematic macro"
SCRIPT = "``scripts/model_records.py``"
# transistor runs at tt, by the setting each found
SETTINGS = {25: "wakeup25", 40: "tuned40", 45: "wakeup45"}
SETTLE = re.compile(r"^([a-z]+)(\d+)_settle(\d+)_ac\.txt$")
HELD = re.compile(r"^held_(vdd|vddq) = (\S+)$", re.MULTILINE)
LIMITS = ROOT / "signoff" / "gmc_filter.limits.toml"
SETTLE_MARKERS = (".. begin settle comparison", ".. end settle comparison")
# a model fitted at the centre rails was expected within this of the transistors' edge at tt
EXPECTED_EDGE_PCT = 2.0


class Failed(RecordError):
    """A record whose run failed or left no figures, to be written as such."""


def markers(name):
    return f".. begin {name}", f".. end {name}"


def last_complaint(log):
    if not log.is_file():
        return "no log"
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.startswith("[gmcbench]")]
    return lines[-1] if lines else "no message from the bench"


def bench_figures(folder, bench, corner, needed):
    """Figures of one bench run, failing with the bench's own complaint when any is missing."""
    log = Path(folder) / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise Failed(f"{bench} at {corner} left no log ({log})")
    figures = read_figures(log)
    missing = [name for name in needed if name not in figures]
    if missing:
        raise Failed(f"{bench} at {corner} printed no {', '.join(missing)}; the bench said: {last_complaint(log)}")
    return figures


def read_csv(path, columns, text=()):
    """Rows of a CSV file, with every column but those in text as floats (empty as nan)."""
    path = Path(path)
    if not path.is_file():
        raise Failed(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
            raise RecordError(f"{path}: needs the columns {', '.join(columns)}")
        rows = []
        for number, row in enumerate(reader, 2):
            values = {}
            for column in columns:
                word = (row[column] or "").strip()
                if column in text:
                    values[column] = word
                    continue
                try:
                    values[column] = float(word) if word else float("nan")
                except ValueError:
                    raise RecordError(f"{path}, line {number}: {column} '{word}' is not a number") from None
            rows.append(values)
    if not rows:
        raise RecordError(f"{path}: no rows")
    return rows


def csv_text(columns, rows):
    return "\n".join(",".join(str(cell) for cell in row) for row in [columns] + rows) + "\n"


def run_text(command, corner, commit):
    return f"command = {command}\ncorner = {corner}\ncommit = {commit}\nnetlist = {MODEL}\n"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell != "" else "     -" for cell in row[1:]]
    return lines


def number(value, style):
    return style.format(value) if np.isfinite(value) else "none"


def span(values, unit, style="{:.2f}"):
    values = [value for value in values if np.isfinite(value)]
    if not values:
        return "none"
    low, high = min(values), max(values)
    gap = "" if unit == "%" else " "
    if style.format(low) == style.format(high):
        return f"{style.format(low)}{gap}{unit}"
    return f"{style.format(low)}{gap}{unit} to {style.format(high)}{gap}{unit}" if gap == "" else \
        f"{style.format(low)} to {style.format(high)}{gap}{unit}"


def runs_sentence(runs):
    """The command of each run and their commit, as a sentence's object."""
    commits = sorted({run["commit"] for run in runs})
    commands = " and ".join(f"``{run['command']}``" for run in runs)
    if len(commits) == 1:
        return f"{commands} at commit {commits[0]}"
    return f"{commands} at commits {', '.join(commits[:-1])} and {commits[-1]}"


# edge against vtune

def vtune_ranges(points, step):
    """vtune values as runs of a grid of the given step, for example 0.80 to 0.95, 1.10 V."""
    words = []
    start = previous = None
    for value in sorted(points):
        if previous is not None and value - previous <= 1.01 * step:
            previous = value
            continue
        if start is not None:
            words.append(f"{start:.2f}" if start == previous else f"{start:.2f} to {previous:.2f}")
        start = previous = value
    if start is not None:
        words.append(f"{start:.2f}" if start == previous else f"{start:.2f} to {previous:.2f}")
    return ", ".join(words) + " V"


def grid(rows):
    """vddq values, vdd offsets, the edge in MHz on both, and the lossless vdd at each vddq."""
    vtunes = np.array(sorted({row["vddq_v"] for row in rows}))
    offsets = np.array(sorted({row["vdd_offset_mv"] for row in rows}))
    edges = np.full((vtunes.size, offsets.size), np.nan)
    vdd = np.full(vtunes.size, np.nan)
    for row in rows:
        i = int(np.searchsorted(vtunes, row["vddq_v"]))
        j = int(np.searchsorted(offsets, row["vdd_offset_mv"]))
        edges[i, j] = row["edge_mhz"]
        if row["vdd_offset_mv"] == 0:
            vdd[i] = row["vdd_v"]
    if 0 not in offsets or not np.all(np.isfinite(vdd)):
        raise RecordError("the edge grid has no vdd at the lossless point for every vtune")
    return vtunes, offsets, edges, vdd


def bilinear(xs, ys, values, x, y):
    """Bilinear interpolation on a grid, failing outside it or next to a missing value."""
    if not (xs[0] <= x <= xs[-1] and ys[0] <= y <= ys[-1]):
        raise RecordError(f"({x:.4f}, {y:.2f}) lies outside the model's grid")
    i = min(max(int(np.searchsorted(xs, x)) - 1, 0), xs.size - 2)
    j = min(max(int(np.searchsorted(ys, y)) - 1, 0), ys.size - 2)
    corners = values[i:i + 2, j:j + 2]
    if not np.all(np.isfinite(corners)):
        raise RecordError(f"({x:.4f}, {y:.2f}) lies next to a grid point without an edge")
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - u) * (1 - v) * corners[0, 0] + u * (1 - v) * corners[1, 0]
                 + (1 - u) * v * corners[0, 1] + u * v * corners[1, 1])


def model_at(rows, vddq, vdd=None):
    """Model edge (MHz) at a vddq, with vdd at the master's lossless point or given, and that lossless vdd."""
    vtunes, offsets, edges, lossless_vdd = grid(rows)
    if not vtunes[0] <= vddq <= vtunes[-1]:
        raise RecordError(f"vddq {vddq:.4f} V lies outside the model's grid")
    lossless = float(np.interp(vddq, vtunes, lossless_vdd))
    offset = 0.0 if vdd is None else 1e3 * (vdd - lossless)
    return bilinear(vtunes, offsets, edges, vddq, offset), lossless


def transistor_setting(folder):
    """Setting, vtune, AC edge, held rails and figures of the accepted settle of one transistor run."""
    folder = Path(folder)
    run = read_run(folder / "run.txt")
    found = [(path, SETTLE.match(path.name)) for path in folder.rglob("*_settle*_ac.txt")]
    found = [(path, match) for path, match in found if match]
    if not found:
        raise Failed(f"{folder}: no settle with an AC file; the bench said: "
                     f"{last_complaint(next(folder.rglob('command.log'), folder / 'command.log'))}")
    path, match = max(found, key=lambda item: int(item[1].group(3)))
    figures = read_figures(path.parent / "command.log")
    if "vtune_v" not in figures:
        raise Failed(f"{folder}: the bench accepted no setting; it said: {last_complaint(path.parent / 'command.log')}")
    try:
        ac = table(path)
        edge = measure.edge_hz(ac["frequency"], ac["vdb(outp,outn)"])
    except (SimulationError, KeyError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None
    log = path.with_name(path.name.replace("_ac.txt", ".log"))
    held = dict(HELD.findall(log.read_text(errors="replace"))) if log.is_file() else {}
    if set(held) != {"vdd", "vddq"}:
        raise RecordError(f"{log}: no held vdd and vddq")
    return {"run": run, "setting": int(match.group(2)), "vtune": figures["vtune_v"], "edge_mhz": edge / 1e6,
            "vdd": float(held["vdd"]), "vddq": float(held["vddq"]), "figures": figures}


def edge_section(runs_folder, transistors, out, outputs, problems):
    runs, curves, fits, failures, extrapolated = [], {}, {}, [], []
    for corner in CORNERS:
        folder = runs_folder / f"edge_vtune_{corner}"
        runs.append(read_run(folder / "run.txt"))
        print(f"reading the edge against vtune at {corner}", file=sys.stderr)
        fits[corner] = bench_figures(folder, "edge_vtune", corner,
                                     ["model_vt_v", "master_lossless_minus_vddq_mv", "unit_lossless_minus_master_mv",
                                      "points", "points_measured", "fits_unit", "fits_master", "fit_lowest_vddq_v",
                                      "fit_highest_vddq_v"])
        curves[corner] = read_csv(folder / "spec" / "edge_vtune" / corner / "edge_vtune.csv",
                                  ["vtune_v", "vdd_offset_mv", "vddq_v", "vdd_v", "edge_mhz", "fit", "reason"],
                                  ["fit", "reason"])
    record_vtunes = [round(0.8 + RECORD_STEP * k, 2) for k in range(21)]

    # table of the lossless curve at every 0.05 V, and the CSV of the plot
    lossless = {corner: {round(row["vtune_v"], 2): row for row in rows if row["vdd_offset_mv"] == 0}
                for corner, rows in curves.items()}
    csv_rows, table_rows = [], []
    for vtune in record_vtunes:
        cells = [f"{vtune:.2f}"]
        for corner in CORNERS:
            row = lossless[corner].get(vtune)
            if row is None:
                raise RecordError(f"edge_vtune at {corner}: no point at vtune {vtune:.2f} V")
            cells.append(number(row["edge_mhz"], "{:.2f}"))
            if np.isfinite(row["edge_mhz"]):
                csv_rows.append([corner, f"{vtune:.2f}", f"{row['vddq_v']:.4f}", f"{row['edge_mhz']:.4f}"])
        table_rows.append(cells)
    for corner in CORNERS:
        step = float(np.min(np.diff(sorted(lossless[corner]))))
        reasons, outside = {}, {}
        ends = (fits[corner]["fit_lowest_vddq_v"], fits[corner]["fit_highest_vddq_v"])
        for vtune, row in lossless[corner].items():
            if not np.isfinite(row["edge_mhz"]):
                reasons.setdefault(row["reason"] or "no reason printed", []).append(vtune)
            elif row["fit"] != "within":
                outside.setdefault(ends[0] if row["vddq_v"] < (ends[0] + ends[1]) / 2 else ends[1], []).append(vtune)
        failures += [f"- {corner}, vtune {vtune_ranges(points, step)}: {reason}" for reason, points in reasons.items()]
        extrapolated += [f"- {corner}, vtune {vtune_ranges(points, step)}: from the fit at vddq {end:.1f} V"
                         for end, points in outside.items()]
        measured = [row for row in lossless[corner].values() if np.isfinite(row["edge_mhz"])]
        if len(measured) < 2:
            raise Failed(f"edge_vtune at {corner}: fewer than two points with an edge")
    outputs[out / "edge_vtune.csv"] = csv_text(["corner", "vtune_v", "vddq_v", "edge_mhz"], csv_rows)
    outputs[out / "edge_vtune.run.txt"] = run_text(
        "make records, signoff sim records/records.toml edge_vtune at each corner", ", ".join(CORNERS),
        runs[0]["commit"])

    # fit of each corner
    fit_rows = []
    for corner in CORNERS:
        figures = fits[corner]
        settings = " / ".join(number(figures.get(f"vtune_{target}_v", float("nan")), "{:.3f}")
                              for target in (25, 40, 45))
        fit_rows.append([f"{corner} ({CONDITIONS[corner]})",
                         f"{figures['fit_lowest_vddq_v']:.1f} to {figures['fit_highest_vddq_v']:.1f}",
                         f"{figures['model_vt_v']:.3f}",
                         f"{figures['master_lossless_minus_vddq_mv']:+.1f}",
                         f"{figures['unit_lossless_minus_master_mv']:+.1f}", settings])

    # checks against the transistors at tt
    check_rows, errors, offsets, held_below = [], [], [], []
    transistor_runs = []
    try:
        settings = {setting: transistor_setting(transistors / name) for setting, name in SETTINGS.items()}
    except Failed as error:
        problems.append(f"edge against vtune, checks at tt: {error}")
        settings = {}
    for setting, found in settings.items():
        transistor_runs.append(found["run"])
        at_pin, _ = model_at(curves["tt"], found["vtune"] - VTUNE_DROP)
        at_vddq, lossless_vdd = model_at(curves["tt"], found["vddq"])
        at_rails, _ = model_at(curves["tt"], found["vddq"], found["vdd"])
        error = 100 * (at_rails / found["edge_mhz"] - 1)
        errors.append(error)
        offsets.append(1e3 * (found["vtune"] - found["vddq"]))
        held_below.append(1e3 * (found["vdd"] - lossless_vdd))
        check_rows.append([f"{setting} MHz", f"{found['vtune']:.4f}", f"{found['edge_mhz']:.3f}",
                           f"{found['vddq']:.4f} / {found['vdd']:.4f}", f"{at_pin:.3f}", f"{at_vddq:.3f}",
                           f"{held_below[-1]:+.1f}", f"{at_rails:.3f}", f"{error:+.2f}"])

    drop = f"{1e3 * VTUNE_DROP:.0f} mV"
    fit_step = f"{1e3 * (FIT_VDDQ[1] - FIT_VDDQ[0]):.0f} mV"
    lines = [
        "Passband edge against vtune",
        "---------------------------",
        "",
        "The Verilog-A model gives the passband edge over the whole range of ``vtune`` at the four corners.",
        f"At every 10 mV of vtune from 0.8 to 1.8 V, vddq is set to vtune less {drop}, the drop of the pin's",
        "1 uA pull-down through a 10 kOhm source and the input limit's 20 kOhm, and vdd is set to the",
        "small-signal lossless point of the master's cell at that vddq. The curve therefore holds for a pin",
        "driven through 10 kOhm, as in the datasheet. With another source resistance R, vddq moves by",
        "1 uA times the change in R. The model has no supply buffers, so buffer B's own offset is not in",
        "the curve, and the checks at tt below measure it.",
        "",
        f"Each corner's model is fitted by the model bench's code at every {fit_step} of vddq from "
        f"{FIT_VDDQ[0]:.1f} to {FIT_VDDQ[-1]:.1f} V, with vdd",
        f"{1e3 * (CENTRE_VDDQ - CENTRE_VDD):.0f} mV lower, to DC and AC runs of the schematic ``gm_cell`` and "
        "``gm_cell_master``, and with the node",
        "capacitances of the extracted core. Between two fits every parameter is interpolated linearly in",
        "vddq. A fit fails where gm is no longer linear in vdd near the threshold sum, and below the lowest",
        "fit the model extrapolates that fit's linear laws. The edge is f_3dB / 1.2218 of the model's AC,",
        "with the macro benches' source and load.",
        "",
        f"The figures come from the model, run by ``make records`` ({runs_sentence(runs[:1])}, and the same at",
        "ss_cold, ss_hot and ff_hot). The checks at tt come from the extracted core in the schematic macro.",
        f"This section is written by {SCRIPT}, and edits by hand are lost on its next run. The",
        "points at every 0.05 V are kept in ``build/records/edge_vtune.csv`` and drawn in ``doc/edge_vtune.png``.",
        "",
    ]
    lines += list_table(["vtune (V)"] + [f"Edge at {corner} (MHz)" for corner in CORNERS], table_rows)
    if failures:
        lines += ["", "A figure shown as none was not measured:", ""] + failures
    if extrapolated:
        lines += ["", "These figures lie outside the fitted span of vddq and extrapolate the nearest fit:", ""]
        lines += extrapolated
    lines += ["", "The fits of each corner set the model's threshold sum and its lossless points, and with them the",
              "model's settings. The parameters shown are those at vddq 1.5 V.", ""]
    lines += list_table(["Corner", "Fitted vddq (V)", "vt (V)", "Master's lossless vdd less vddq (mV)",
                         "Filter unit's lossless vdd less the master's (mV)", "vtune of 25 / 40 / 45 MHz (V)"],
                        fit_rows)
    spread = [fits[corner]["unit_lossless_minus_master_mv"] for corner in CORNERS]
    lines += [
        "",
        "On transistors the Q loop does not hold vddm at a small-signal lossless point. The master settles",
        "where its cells are lossless at their own amplitude, 5 to 12 mV below the filter cell's small-signal",
        "lossless vdd, as the README's Known issues describe. The model's vdd, the master cell's own",
        f"small-signal point, lies {span(spread, 'mV', '{:.1f}')} below the filter cell's at vddq 1.5 V, so the",
        "model's vdd stands a few mV above the transistors' held vdd, which the checks below measure.",
        "",
        "Checks at tt",
        "^^^^^^^^^^^^",
        "",
        "The transistor runs found the 25, 40 and 45 MHz settings and held their rails for AC. The model is",
        "read from its grid at tt (vddq in 10 mV steps, vdd in 5 mV steps from the lossless point) by",
        f"bilinear interpolation: at the run's vtune (vddq {drop} lower), at the run's held vddq with vdd at",
        "the model's lossless point, and at both held rails. The difference is the last of these against",
        "the transistors' edge.",
        "",
    ]
    if settings:
        lines += [f"The transistor figures come from the extracted core in the schematic macro, run by "
                  f"{runs_sentence(transistor_runs)}.", ""]
    if not settings:
        return lines + [f"The checks were not made: {problems[-1].split(': ', 2)[-1]}"]
    lines += list_table(["Setting", "vtune (V)", "Edge, transistors (MHz)", "Held vddq / vdd (V)",
                         "Model at the run's vtune (MHz)", "Model at the held vddq (MHz)",
                         "Held vdd less the model's (mV)", "Model at the held rails (MHz)", "Difference (%)"],
                        check_rows)
    lines += [
        "",
        f"In the macro vddq sits {span(offsets, 'mV', '{:.1f}')} below vtune, {drop} from the pull-down and the "
        "rest from buffer B,",
        "which sits a few mV low. The model's curve leaves out buffer B's part, so at a given vtune it",
        "stands that much vddq above the macro's.",
        f"The held vdd lies {span(held_below, 'mV', '{:+.1f}')} from the model's lossless vdd at the same vddq,",
        f"and at the held rails the model's edge lies {span(errors, '%', '{:+.2f}')} from the transistors'.",
    ]
    beyond = [f"{row[0]} ({error:+.2f}%)" for row, error in zip(check_rows, errors) if abs(error) > EXPECTED_EDGE_PCT]
    if beyond:
        lines += [
            "",
            f"The model and the transistors disagree by more than {EXPECTED_EDGE_PCT:g}% at the "
            f"{' and '.join(beyond)} setting{'s' if len(beyond) > 1 else ''}.",
            f"Between fits {fit_step} apart the model's parameters are straight lines in vddq, and each fit's",
            "laws are straight lines in vdd, which the transistors follow only near the fit.",
        ]
    return lines


# distortion and spectrum

def transistor_hd3(transistors):
    found = transistor_setting(transistors / SETTINGS[40])
    if "hd3_dbc" not in found["figures"]:
        raise Failed("tuned40 printed no hd3_dbc")
    return found["figures"]["hd3_dbc"], found


def distortion_section(runs_folder, transistors, out, outputs, problems):
    folder = runs_folder / "distortion"
    run = read_run(folder / "run.txt")
    print("reading the distortion record", file=sys.stderr)
    figures = bench_figures(folder, "distortion", "tt",
                            ["vtune_v", "vdd_v", "edge_mhz", "tone_mhz", "tone_first_mhz", "tone_second_mhz",
                             "hd3_dbc", "im3_dbc", "core_hd3_dbc", "cell_input_cubic_ua_per_v3",
                             "cell_output_cubic_ua_per_v3", "vddq_v", "setting_cubic_out_ua_per_v3"])
    rows = read_csv(folder / "spec" / "distortion" / "tt" / "distortion.csv",
                    ["level_mvpp", "hd3_dbc", "im3_dbc", "gain_db"])
    if any(not np.all(np.isfinite(list(row.values()))) for row in rows):
        raise RecordError("distortion.csv: a level without a figure")
    outputs[out / "hd3.csv"] = csv_text(
        ["level_mvpp", "hd3_dbc", "im3_dbc"],
        [[f"{row['level_mvpp']:g}", f"{row['hd3_dbc']:.3f}", f"{row['im3_dbc']:.3f}"] for row in rows])
    outputs[out / "hd3.run.txt"] = run_text(run["command"], "tt", run["commit"])
    core_gap = figures["core_hd3_dbc"] - figures["hd3_dbc"]

    lines = [
        "HD3 and IM3 against input level",
        "-------------------------------",
        "",
        "The Verilog-A model was driven at tt at its own 40 MHz setting: vtune "
        f"{figures['vtune_v']:.4f} V, vddq {figures['vddq_v']:.4f} V,",
        f"vdd {figures['vdd_v']:.4f} V at the master cell's small-signal lossless point, edge {figures['edge_mhz']:.3f} MHz. One tone at a third "
        f"of the edge ({figures['tone_mhz']:.3f} MHz)",
        "gives HD3. Two tones of half the level each, so that their sum peaks at the level of the single",
        f"tone, at {figures['tone_first_mhz']:.1f} and {figures['tone_second_mhz']:.1f} MHz give IM3, the larger "
        "product at 2 f1 - f2 or 2 f2 - f1 against the smaller",
        "tone. Each is read from the transient after 1 us, over whole periods with a Hann window, and every",
        "level and test runs as its own copy of the model in one transient.",
        "",
        f"The figures come from the model, run by ``make records`` ({runs_sentence([run])}).",
        f"This section is written by {SCRIPT}, and edits by hand are lost on its next run. The",
        "figures are kept in ``build/records/hd3.csv`` and drawn in ``doc/hd3.png``.",
        "",
    ]
    lines += list_table(["Level (mVpp)", "HD3 (dBc)", "IM3 (dBc)", "Gain at the tone (dB)"],
                        [[f"{row['level_mvpp']:g}", f"{row['hd3_dbc']:.2f}", f"{row['im3_dbc']:.2f}",
                          f"{row['gain_db']:.3f}"] for row in rows])
    lines += [
        "",
        "Check at tt",
        "^^^^^^^^^^^",
        "",
    ]
    checks = [["Verilog-A model, rails from ideal sources", f"{figures['hd3_dbc']:.2f}", "above"],
              ["extracted core alone, the model's rails from ideal sources",
               f"{figures['core_hd3_dbc']:.2f}", "the distortion run above"]]
    macro_lines = []
    try:
        macro_hd3, tuned = transistor_hd3(transistors)
        checks.append([f"{MACRO}, rails from the supply buffers", f"{macro_hd3:.2f}",
                       f"``{tuned['run']['command']}`` at commit {tuned['run']['commit']}"])
        macro_lines = [
            f"The macro's HD3 lies {macro_hd3 - figures['core_hd3_dbc']:.1f} dB above the core's alone and "
            f"{macro_hd3 - figures['hd3_dbc']:.1f} dB above the model's.",
            "In the macro vdd and vddq come from the supply buffers and carry their ripple, and the master",
            "runs at 40 MHz. Neither the model nor the core alone with ideal rails holds those paths, so their",
            "HD3 stands for the cells and the ladder only. The datasheet gives the macro's HD3 from tuned40.",
        ]
    except Failed as error:
        problems.append(f"distortion, check against tuned40: {error}")
        checks.append([f"{MACRO}, rails from the supply buffers", "none", f"not made: {error}"])
    lines += list_table(["Netlist", "HD3 at 200 mVpp (dBc)", "Run"], checks)
    lines += [
        "",
        "Like is compared with like in the first two rows. Both hold vdd and vddq from ideal sources at",
        f"the model's setting, and the model's HD3 lies {abs(core_gap):.1f} dB "
        f"{'below' if core_gap > 0 else 'above'} the core's alone.",
        "The unit has two odd terms, each fitted at the rails of every fit from a DC sweep of ``gm_cell``:",
        "the relative cubic of its V-I pair against the input swing with its outputs held together, and the",
        "cubic of its output current against the differential output swing with its inputs at vc, from the",
        f"shunt and cross pairs. At the setting the model's output term is "
        f"{figures['setting_cubic_out_ua_per_v3']:.1f} uA/V³, and the cell's own",
        f"sweeps at the same rails give {figures['cell_output_cubic_ua_per_v3']:.1f} uA/V³ against the output "
        f"swing and {figures['cell_input_cubic_ua_per_v3']:.1f} uA/V³ against the",
        "input swing. The rest of the gap comes from the cells' higher-order and cross terms, which the",
        "unit leaves out.",
    ]
    if macro_lines:
        lines += [""] + macro_lines
    return lines


def spectrum_section(runs_folder, transistors, out, outputs, problems):
    folder = runs_folder / "long_spectrum"
    run = read_run(folder / "run.txt")
    print("reading the long spectrum", file=sys.stderr)
    needed = ["vtune_v", "vdd_v", "edge_mhz", "tone_mhz", "periods", "transient_us", "fundamental_mv", "gain_db",
              "other_mhz", "other_dbc", "resolution_khz"] + [f"hd{order}_dbc" for order in SPECTRUM_HARMONICS]
    figures = bench_figures(folder, "long_spectrum", "tt", needed)
    tone = figures["tone_mhz"]
    other = figures["other_mhz"] / tone
    what = f"harmonic {round(other)}" if abs(other - round(other)) < 1e-3 else "not a harmonic"
    rows = [["Fundamental", f"{tone:.4f}",
             f"{figures['fundamental_mv']:.2f} mV peak, gain {figures['gain_db']:.3f} dB"]]
    rows += [[f"HD{order}", f"{order * tone:.4f}", f"{figures[f'hd{order}_dbc']:.1f} dBc"]
             for order in SPECTRUM_HARMONICS]
    rows.append([f"Highest other ({what})", f"{figures['other_mhz']:.4f}", f"{figures['other_dbc']:.1f} dBc"])

    lines = [
        "Long spectrum",
        "-------------",
        "",
        f"A 200 mVpp tone at a third of the edge ({tone:.4f} MHz) drove the Verilog-A model at tt at its 40 MHz",
        f"setting (vtune {figures['vtune_v']:.4f} V, vdd {figures['vdd_v']:.4f} V, edge {figures['edge_mhz']:.3f} MHz) "
        f"for {figures['transient_us']:.2f} us. One FFT with a Hann",
        f"window spans the {int(figures['periods'])} whole periods after the first 1 us, "
        f"{figures['resolution_khz']:.1f} kHz a bin. The highest other",
        "component is the largest bin outside two bins of DC, the fundamental and HD2 to HD5.",
        "",
        f"The figures come from the model, run by ``make records`` ({runs_sentence([run])}).",
        f"This section is written by {SCRIPT}, and edits by hand are lost on its next run.",
        "",
    ]
    lines += list_table(["Component", "Frequency (MHz)", "Level"], rows)
    lines += [
        "",
        "The model holds no noise and its two halves match exactly, so the even harmonics and the other",
        "components show the numerical floor of the transient and of its interpolation onto the FFT grid,",
        "not the macro's.",
    ]
    try:
        macro_hd3, tuned = transistor_hd3(transistors)
    except Failed as error:
        problems.append(f"long spectrum, check against tuned40: {error}")
        return lines + ["", f"The check against the macro's HD3 was not made: {error}"]
    lines += [
        "",
        f"The HD3 of the same tone in the macro's tuned40 run at tt was {macro_hd3:.2f} dBc, "
        f"{macro_hd3 - figures['hd3_dbc']:.1f} dB above the model's",
        f"(``{tuned['run']['command']}`` at commit {tuned['run']['commit']}, extracted core in the schematic macro).",
        "The record on HD3 and IM3 above says why.",
    ]
    return lines


# ripple spread

def settle_ripples(document):
    """Commit and 5 us ripples of the settle comparison's samples, from its section of the records."""
    text = Path(document).read_text()
    begin, end = SETTLE_MARKERS
    if text.count(begin) != 1 or text.count(end) != 1:
        raise RecordError(f"{document}: no single settle comparison section")
    section = text.split(begin, 1)[1].split(end, 1)[0]
    commit = re.search(r"at\s+commit\s+(\w+)\.", section)
    if not commit:
        raise RecordError(f"{document}: the settle comparison names no commit")
    rows, current = [], None
    for line in section.split(".. list-table::", 2)[1].splitlines():
        if line.startswith("   * - "):
            current = [line[7:].strip()]
            rows.append(current)
        elif line.startswith("     -") and current is not None:
            current.append(line[6:].strip())
        elif line.strip() and not line.startswith("   :"):
            break
    if len(rows) < 2 or "Ripple (dB)" not in rows[0]:
        raise RecordError(f"{document}: the settle comparison's table has no ripple column")
    column = rows[0].index("Ripple (dB)")
    ripples = []
    for row in rows[1:]:
        if len(row) != len(rows[0]):
            raise RecordError(f"{document}: sample {row[0]} has {len(row)} cells, not {len(rows[0])}")
        word = row[column].split("/")[0].strip()
        try:
            ripples.append(float(word))
        except ValueError:
            raise RecordError(f"{document}: sample {row[0]}: 5 us ripple '{word}' is not a number") from None
    return commit.group(1), np.array(ripples)


def mismatch_share():
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", [])
            if row.get("figure") == "mismatch.ripple_ok"]
    if len(rows) != 1 or "min" not in rows[0] or "samples" not in rows[0]:
        raise RecordError(f"{LIMITS}: no single row with a min and samples for mismatch.ripple_ok")
    return float(rows[0]["min"]), int(rows[0]["samples"])


def ripple_section(runs_folder, document, out, outputs, problems):
    folder = runs_folder / "ripple_spread"
    run = read_run(folder / "run.txt")
    samples_run = read_run(runs_folder / "unit_mismatch" / "run.txt")
    print("reading the ripple spread", file=sys.stderr)
    figures = bench_figures(folder, "ripple_spread", "ss_cold",
                            ["samples", "sigma_k_pct", "sigma_kshunt_pct", "sigma_kcross_pct", "sigma_go_us",
                             "sigma_kshunt_slope_pct", "sigma_kcross_slope_pct", "vtune_v", "vddq_v", "vdd_v",
                             "edge_mhz",
                             "nominal_ripple_db", "draws", "draws_measured", "ripple_min_db", "ripple_median_db",
                             "ripple_max_db", "ripple_within", "edge_min_mhz", "edge_max_mhz"])
    draws = read_csv(folder / "spec" / "ripple_spread" / "ss_cold" / "ripple_spread.csv",
                     ["draw", "edge_mhz", "ripple_db", "reason"], ["reason"])
    if len(draws) != int(figures["draws"]) + 1:
        raise RecordError(f"ripple_spread.csv holds {len(draws)} rows, not {int(figures['draws'])} draws "
                          "and the nominal")
    ripples = np.array([row["ripple_db"] for row in draws[1:]])
    if not np.isclose(np.nanmax(ripples), figures["ripple_max_db"], rtol=1e-4):
        raise RecordError("ripple_spread.csv does not match the bench's printed figures")
    unmeasured = [f"- draw {int(row['draw'])}: {row['reason']}" for row in draws[1:]
                  if not np.isfinite(row["ripple_db"])]
    share, limit_samples = mismatch_share()
    commit, transistor = settle_ripples(document)
    count = int(figures["draws"])
    within = int(figures["ripple_within"])
    transistor_within = int(np.sum(transistor <= RIPPLE_LIMIT_DB))

    mim = [name for name in figures if name.startswith("sigma_mim_")]
    capacitors = [name for name in figures if name.startswith("sigma_c") and name.endswith("_ff")]
    sigma_rows = [
        ["k of each unit", f"{figures['sigma_k_pct']:.3f}%", "spread of gm at the centre rails"],
        ["kshunt of each unit", f"{figures['sigma_kshunt_pct']:.3f}%",
         f"half the variance of go at the centre rails (sigma {figures['sigma_go_us']:.2f} uS), over the shunt pair's "
         f"slope ({figures['sigma_kshunt_slope_pct']:.3f}% by itself)"],
        ["kcross of each unit", f"{figures['sigma_kcross_pct']:.3f}%",
         f"the other half, over the cross pair's slope ({figures['sigma_kcross_slope_pct']:.3f}% by itself)"],
    ]
    sigma_rows += [[f"MIM unit {name[10:-4].replace('p', '.').replace('x', ' by ')} um", f"{figures[name]:.4f}%",
                    "spread of the unit's capacitance"] for name in mim]
    sigma_rows += [[f"{name[6:-3]}", f"{figures[name]:.3f} fF", "its MIM units' sigmas added in power"]
                   for name in capacitors]
    result_rows = [
        ["Ripple without mismatch", f"{figures['nominal_ripple_db']:.3f} dB", ""],
        ["Least ripple", f"{figures['ripple_min_db']:.3f} dB", f"{transistor.min():.3f} dB"],
        ["Median ripple", f"{figures['ripple_median_db']:.3f} dB", f"{np.median(transistor):.3f} dB"],
        ["Greatest ripple", f"{figures['ripple_max_db']:.3f} dB", f"{transistor.max():.3f} dB"],
        [f"Within {RIPPLE_LIMIT_DB:g} dB", f"{within} of {count}", f"{transistor_within} of {transistor.size}"],
        ["Edge", f"{figures['edge_min_mhz']:.3f} to {figures['edge_max_mhz']:.3f} MHz", "each sample's own setting"],
    ]
    verdict = "meets" if within >= share * count else "misses"
    lines = [
        "Ripple spread over mismatch draws",
        "---------------------------------",
        "",
        f"The Verilog-A model was drawn {count} times at ss_cold (ss, -40 C, 3.0 V) at its own 25 MHz setting: vtune",
        f"{figures['vtune_v']:.4f} V (vddq {figures['vddq_v']:.4f} V), edge {figures['edge_mhz']:.3f} MHz without mismatch. Each draw gives "
        "each of the eight units its own k,",
        "kshunt and kcross and each of the eight node capacitors its own value, independently, with a fixed",
        "NumPy seed. The vdd of every draw stays at the nominal master cell's small-signal lossless point",
        f"({figures['vdd_v']:.4f} V), so the draws hold no mismatch of the master or of buffer A. The ripple is the",
        "span of the gain from 1 MHz to each draw's own edge.",
        "",
        f"The sigmas come from {int(figures['samples'])} fixed-seed mismatch samples of the unit's characterisation at "
        f"ss_cold at vddq {CENTRE_VDDQ} V and",
        f"vdd {CENTRE_VDD} V (schematic ``gm_cell`` and the kit's MIM units). A fit puts a unit's mismatch into its "
        "offset gout, not",
        "into its slopes, so the sigmas of kshunt and kcross are referred from the spread of the output",
        "conductance, shared equally between the two pairs, whose devices have equal areas.",
        "",
        f"The figures come from the model, run by ``make records`` ({runs_sentence([run])}),",
        f"with the samples from ``{samples_run['command']}``. This section is written by {SCRIPT},",
        "and edits by hand are lost on its next run.",
        "",
    ]
    lines += list_table(["Parameter", "Sigma", "From"], sigma_rows)
    if unmeasured:
        lines += ["", "A draw without a ripple was not measured:", ""] + unmeasured
    lines += [
        "",
        "Check at ss_cold",
        "^^^^^^^^^^^^^^^^",
        "",
        f"The transistor column holds the 20 mismatch samples of the settle comparison above, after their 5 us",
        f"settles (commit {commit}, extracted core in the schematic macro).",
        "",
    ]
    lines += list_table(["Figure", f"Model, {count} draws", f"Transistors, {transistor.size} samples"], result_rows)
    lines += [
        "",
        f"The specification's limit is a share of {share:g} of the samples within {RIPPLE_LIMIT_DB:g} dB "
        f"({round(share * limit_samples)} of {limit_samples}), which the",
        f"model {verdict} with {within} of {count}. The model's ripple spans {figures['ripple_min_db']:.2f} to "
        f"{figures['ripple_max_db']:.2f} dB, with a median of {figures['ripple_median_db']:.2f} dB,",
        f"against {transistor.min():.2f} to {transistor.max():.2f} dB and {np.median(transistor):.2f} dB for the "
        "transistors. Their samples also carry the mismatch of",
        "the master, buffer A and the qbias copy, and a Q loop that settles below the small-signal lossless",
        "point, which the draws leave out.",
    ]
    return lines


def replace_section(text, name, lines):
    begin, end = markers(name)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise RecordError(f"the record file needs one '{begin}' line followed by one '{end}' line")
    head, rest = text.split(begin, 1)
    tail = rest.split(end, 1)[1]
    return head + "\n".join([begin, ""] + lines + ["", end]) + tail


def failure_lines(title, error):
    return [title, "-" * len(title), "", f"This record was not made. Its run failed or left no figures: {error}"]


TITLES = {"edge against vtune": "Passband edge against vtune", "distortion": "HD3 and IM3 against input level",
          "long spectrum": "Long spectrum", "ripple spread": "Ripple spread over mismatch draws"}


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the model records into the records file")
    parser.add_argument("runs", type=Path, help="folder of the model runs, one run.txt in each")
    parser.add_argument("transistors", type=Path, help="folder of the tuned40, wakeup25 and wakeup45 runs at tt")
    parser.add_argument("--into", type=Path, required=True, help="record file with each section's markers")
    parser.add_argument("--out", type=Path, required=True, help="folder for the CSV files of the plots")
    args = parser.parse_args(argv)
    if not args.into.is_file():
        raise RecordError(f"{args.into}: missing")

    text = args.into.read_text()
    makers = {"edge against vtune": lambda *rest: edge_section(args.runs, args.transistors, *rest),
              "distortion": lambda *rest: distortion_section(args.runs, args.transistors, *rest),
              "long spectrum": lambda *rest: spectrum_section(args.runs, args.transistors, *rest),
              "ripple spread": lambda *rest: ripple_section(args.runs, args.into, *rest)}
    outputs, problems = {}, []
    for name, make in makers.items():
        try:
            lines = make(args.out, outputs, problems)
        except Failed as error:
            problems.append(f"{name}: {error}")
            lines = failure_lines(TITLES[name], error)
        text = replace_section(text, name, lines)

    # write nothing until every input has been read
    args.out.mkdir(parents=True, exist_ok=True)
    for path, content in outputs.items():
        path.write_text(content)
        print(f"wrote {path}", file=sys.stderr)
    args.into.write_text(text)
    print(f"wrote {len(makers)} records into {args.into}", file=sys.stderr)
    if problems:
        raise RecordError("records written with failures:\n" + "\n".join(problems))


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"model_records: {error}")
