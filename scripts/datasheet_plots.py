#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gmcbench import measure  # noqa: E402
from gmcbench.macro import RELEASE  # noqa: E402
from gmcbench.records import RecordError, read_run as read_run_file  # noqa: E402
from gmcbench.spice import SimulationError, table  # noqa: E402

# normalised 0.25 dB Cauer ladder between equal terminations, edge at 1 rad/s
C1 = C3 = 1.2123
L2 = 1.0283
C2 = 0.1242

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
TEXT_COLUMNS = {"corner"}
LIMITS = ROOT / "signoff" / "gmc_filter.limits.toml"
WIDTH_PX, HEIGHT_PX, DPI = 600, 400, 100
# the benches accept a setting whose edge lies within 1% of its target
SETTING_TOLERANCE = 0.01
WAKE_END = 5e-6
SETTLE = re.compile(r"^([a-z]+)(\d+)_settle(\d+)_ac\.txt$")


class PlotError(ValueError):
    """An input that cannot give a plot."""


def prototype_db(freq_hz, edge_hz):
    """Gain of the doubly terminated prototype, scaled to an edge, with 0 dB at dc."""
    s = 1j * np.asarray(freq_hz, dtype=float) / edge_hz
    notch = 1 + s * s * L2 * C2
    # node equations multiplied through by s L2, so that dc needs no limit
    gain = 2 * notch / ((1 + s * C1) * (1 + s * C3) * s * L2 + notch * (2 + s * (C1 + C3)))
    return 20 * np.log10(np.maximum(np.abs(gain), 1e-15))


def read_run(path):
    """Command, corner, commit and netlist of the run that made a data set."""
    try:
        return read_run_file(path)
    except RecordError as error:
        raise PlotError(str(error)) from None


def read_records(path, columns):
    """Columns of a CSV file as float arrays, failing on a missing column or an unparsed value."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not set(columns) <= set(reader.fieldnames):
            raise PlotError(f"{path}: needs the columns {', '.join(columns)}, has {reader.fieldnames}")
        rows = list(reader)
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two records")
    records = {}
    for column in columns:
        values = []
        for number, row in enumerate(rows, 2):
            text = (row[column] or "").strip()
            if column in TEXT_COLUMNS:
                values.append(text)
                continue
            try:
                value = float(text)
            except ValueError:
                raise PlotError(f"{path}, line {number}: {column} '{text}' is not a number") from None
            if not np.isfinite(value):
                raise PlotError(f"{path}, line {number}: {column} is {text}")
            values.append(value)
        records[column] = values if column in TEXT_COLUMNS else np.array(values)
    return records


def read_wave(path, columns):
    """Columns of a wrdata file, failing on a missing file, column or a non-finite value."""
    try:
        data = table(path)
    except (SimulationError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    missing = [column for column in columns if column not in data]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    for column in columns:
        if not np.all(np.isfinite(data[column])):
            raise PlotError(f"{path}: {column} holds nan or inf")
    return data


def last_settle(folder):
    """The setting, the accepted settle's AC file and its transient in one run folder."""
    folder = Path(folder)
    found = [(path, SETTLE.match(path.name)) for path in folder.rglob("*_settle*_ac.txt")]
    found = [(path, match) for path, match in found if match]
    if not found:
        raise PlotError(f"{folder}: no settle with an AC file")
    if len({path.parent for path, _ in found}) != 1 or len({match.group(1, 2) for _, match in found}) != 1:
        raise PlotError(f"{folder}: settles of more than one bench or setting")
    path, match = max(found, key=lambda item: int(item[1].group(3)))
    log = path.parent / "command.log"
    # the benches print vtune_v only after a setting has been accepted
    if not log.is_file() or not re.search(r"^vtune_v = ", log.read_text(), re.MULTILINE):
        raise PlotError(f"{folder}: the bench accepted no setting (no vtune_v in {log})")
    transient = path.with_name(path.name.replace("_ac.txt", ".txt"))
    return float(match.group(2)), path, transient


def measured_gain(folder):
    """Setting, edge and AC gain of the accepted settle of one run."""
    setting, ac_path, _ = last_settle(folder)
    print(f"reading {ac_path}")
    ac = read_wave(ac_path, ["frequency", "vdb(outp,outn)"])
    freq, gain = ac["frequency"], ac["vdb(outp,outn)"]
    try:
        edge = measure.edge_hz(freq, gain)
    except measure.MeasureError as error:
        raise PlotError(f"{ac_path}: {error}") from None
    if abs(edge / (setting * 1e6) - 1) > SETTING_TOLERANCE:
        raise PlotError(f"{ac_path}: edge {edge / 1e6:.3f} MHz is not within 1% of the {setting:g} MHz setting")
    return setting, edge, freq, gain


def output_envelope(time, output, tone_hz):
    """Half the peak-to-peak output over two tone periods, stepped by one period."""
    period = 1 / tone_hz
    starts = np.arange(time[0], time[-1] - 2 * period, period)
    if starts.size < 2:
        raise PlotError("the transient is shorter than three tone periods")
    envelope = [measure.amplitude(time, output, start, start + 2 * period) for start in starts]
    return starts + period, np.array(envelope)


def limit(figure, bound):
    """One bound of the locked row that judges a figure."""
    rows = [row for row in tomllib.loads(LIMITS.read_text()).get("spec", []) if row.get("figure") == figure]
    if len(rows) != 1 or bound not in rows[0]:
        raise PlotError(f"{LIMITS}: no single row with a {bound} for {figure}")
    return float(rows[0][bound])


def caption_lines(runs):
    lines = [f"{run['command']} (commit {run['commit']})" for run in runs]
    corners = sorted({run["corner"] for run in runs})
    netlists = sorted({run["netlist"] for run in runs})
    return lines + [f"corner {'; '.join(corners)}, {'; '.join(netlists)}"]


def figure():
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    return plt.figure(figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI)


def save(fig, path, caption):
    fig.text(0.01, 0.01, "\n".join(caption), fontsize=6, va="bottom", ha="left")
    # leave about 10 px a caption line under the axis label
    fig.subplots_adjust(bottom=(56 + 10 * len(caption)) / HEIGHT_PX, top=0.92, left=0.1, right=0.9)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # a palette of 64 colours keeps each picture near a third of its full-colour size
    fig.canvas.draw()
    picture = Image.fromarray(np.asarray(fig.canvas.buffer_rgba())).convert("RGB")
    picture.quantize(colors=64).save(path, optimize=True)
    plt.close(fig)
    print(f"wrote {path}, {path.stat().st_size // 1024} kB")


def plot_gain(output, folders):
    # read every run before drawing, so that a bad run leaves no picture
    runs = [read_run(Path(folder) / "run.txt") for folder in folders]
    curves = sorted((measured_gain(folder) for folder in folders), key=lambda curve: curve[0])

    # draw each setting with its prototype
    fig = figure()
    axes = fig.add_subplot()
    for index, (setting, edge, freq, gain) in enumerate(curves):
        colour = f"C{index}"
        print(f"{setting:g} MHz setting: edge {edge / 1e6:.3f} MHz, gain {measure.gain_at(freq, gain, 1e6):.2f} dB"
              f" at 1 MHz")
        axes.semilogx(freq / 1e6, gain, color=colour, label=f"{setting:g} MHz setting, edge {edge / 1e6:.2f} MHz")
        axes.semilogx(freq / 1e6, prototype_db(freq, edge), color=colour, linestyle="--", linewidth=0.8)
    axes.plot([], [], color="grey", linestyle="--", linewidth=0.8, label="prototype at the same edge")
    axes.set_xlim(1, 1000)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential gain (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left")
    axes.xaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_title("Gain at tt against the prototype")
    save(fig, output, caption_lines(runs))


def plot_wakeup(output, folder):
    run = read_run(Path(folder) / "run.txt")
    setting, ac_path, _ = last_settle(folder)
    # the tone runs in a wake-up of its own at the accepted setting, after the quiet settles
    transient = ac_path.with_name(f"{ac_path.name.split('_settle')[0]}_tone.txt")
    print(f"reading {transient}")
    rails = {"vdd": "v(xdut.vdd)", "vddq": "v(xdut.vddq)", "vddm": "v(xdut.vddm)"}
    waves = read_wave(transient, ["time", "v(outp)", "v(outn)"] + list(rails.values()))
    # keep the wake-up, before the 45 MHz run goes on to drop vtune
    kept = waves["time"] <= WAKE_END
    waves = {name: values[kept] for name, values in waves.items()}
    time = waves["time"]
    # the settle's tone runs at the setting's edge from the start of the transient
    envelope_time, envelope = output_envelope(time, waves["v(outp)"] - waves["v(outn)"], setting * 1e6)
    print(f"{setting:g} MHz setting: settled rails "
          + ", ".join(f"{name} {waves[node][-1]:.3f} V" for name, node in rails.items())
          + f", output envelope {1e3 * envelope[-1]:.1f} mV")

    # draw the rails, then the envelope on its own axis
    fig = figure()
    axes = fig.add_subplot()
    after = time >= RELEASE
    for (name, node), colour in zip(rails.items(), ["C0", "C1", "C2"]):
        axes.plot(1e6 * (time[after] - RELEASE), waves[node][after], color=colour, label=name)
    axes.set_xlabel("time from pd release (us)")
    axes.set_ylabel("rail (V)")
    axes.set_ylim(0, 2)
    axes.grid(True, linewidth=0.3)
    envelope_axes = axes.twinx()
    kept = envelope_time >= RELEASE
    envelope_axes.plot(1e6 * (envelope_time[kept] - RELEASE), 1e3 * envelope[kept], color="C3",
                       label="output envelope")
    envelope_axes.set_ylabel("output envelope, peak (mV)")
    envelope_axes.set_ylim(0, 1e3 * 1.25 * envelope.max())
    handles = axes.get_legend_handles_labels()
    extra = envelope_axes.get_legend_handles_labels()
    axes.legend(handles[0] + extra[0], handles[1] + extra[1], loc="lower right")
    axes.set_xlim(0, 1e6 * (time[-1] - RELEASE))
    axes.set_title(f"Wake-up at tt, {setting:g} MHz setting, tone at the edge")
    save(fig, output, caption_lines([run]))


def plot_edge_vtune(output, path):
    path = Path(path)
    print(f"reading {path}")
    records = read_records(path, ["corner", "vtune_v", "vddq_v", "edge_mhz"])
    run = read_run(path.with_suffix(".run.txt"))
    drops = records["vtune_v"] - records["vddq_v"]
    if np.ptp(drops) > 1e-3:
        raise PlotError(f"{path}: vddq does not follow vtune by one drop ({1e3 * drops.min():.1f} to "
                        f"{1e3 * drops.max():.1f} mV)")
    drop_mv = 1e3 * float(np.mean(drops))
    corners = records["corner"]
    unknown = sorted(set(corners) - set(CORNERS))
    missing = [corner for corner in CORNERS if corner not in corners]
    if unknown or missing:
        raise PlotError(f"{path}: unknown corners {unknown}, missing corners {missing}")

    # draw one curve for each corner
    fig = figure()
    axes = fig.add_subplot()
    for corner in CORNERS:
        chosen = np.array([name == corner for name in corners])
        vtune, edge = records["vtune_v"][chosen], records["edge_mhz"][chosen]
        order = np.argsort(vtune)
        if vtune.size < 2 or np.any(np.diff(vtune[order]) <= 0):
            raise PlotError(f"{path}: {corner} needs two or more distinct vtune values")
        print(f"{corner}: edge {edge.min():.2f} to {edge.max():.2f} MHz over vtune {vtune.min():.2f} to "
              f"{vtune.max():.2f} V")
        axes.plot(vtune[order], edge[order], marker="o", markersize=3, label=corner)
    axes.axhspan(25, 45, color="grey", alpha=0.12, label="tuning range")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("passband edge (MHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left")
    axes.set_title(f"Passband edge against vtune, model with vddq = vtune - {drop_mv:.0f} mV")
    save(fig, output, caption_lines([run]))


def plot_hd3(output, path):
    path = Path(path)
    print(f"reading {path}")
    records = read_records(path, ["level_mvpp", "hd3_dbc", "im3_dbc"])
    run = read_run(path.with_suffix(".run.txt"))
    level = records["level_mvpp"]
    if np.any(level <= 0) or np.unique(level).size != level.size:
        raise PlotError(f"{path}: levels must be positive and distinct")
    order = np.argsort(level)
    ceiling = limit("tuned40.hd3_dbc", "max")
    print(f"HD3 {records['hd3_dbc'].min():.1f} to {records['hd3_dbc'].max():.1f} dBc, IM3 "
          f"{records['im3_dbc'].min():.1f} to {records['im3_dbc'].max():.1f} dBc over {level.min():g} to "
          f"{level.max():g} mVpp")

    # draw both products against the locked HD3 limit
    fig = figure()
    axes = fig.add_subplot()
    axes.plot(level[order], records["hd3_dbc"][order], marker="o", markersize=3, label="HD3")
    axes.plot(level[order], records["im3_dbc"][order], marker="s", markersize=3, label="IM3")
    axes.axhline(ceiling, color="black", linewidth=0.8, linestyle=":", label="specification's HD3 limit, 200 mVpp")
    axes.set_xscale("log")
    axes.set_xlabel("differential input level (mVpp)")
    axes.set_ylabel("distortion (dBc)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper left")
    axes.xaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.xaxis.set_minor_formatter(ticker.FuncFormatter(
        lambda value, _: f"{value:g}" if f"{value:e}"[0] in "245" else ""))
    axes.set_title("Distortion against input level")
    save(fig, output, caption_lines([run]))


def main(argv):
    parser = argparse.ArgumentParser(description="datasheet plots from named runs and model records")
    parser.add_argument("plot", choices=["gain", "wakeup", "edge_vtune", "hd3"])
    parser.add_argument("output")
    parser.add_argument("inputs", nargs="+", help="run folders (gain, wakeup) or a records file")
    args = parser.parse_args(argv)
    try:
        if args.plot == "gain":
            plot_gain(args.output, args.inputs)
        elif len(args.inputs) != 1:
            raise PlotError(f"{args.plot} takes one input")
        elif args.plot == "wakeup":
            plot_wakeup(args.output, args.inputs[0])
        elif args.plot == "edge_vtune":
            plot_edge_vtune(args.output, args.inputs[0])
        else:
            plot_hd3(args.output, args.inputs[0])
    except PlotError as error:
        sys.exit(f"datasheet_plots: {args.plot}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
