"""Tests of the datasheet plots on made-up runs and records."""

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("datasheet_plots", Path(__file__).parent.parent / "scripts" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

CASES = Path(__file__).parent / "cases"
RUN = "command = signoff sim x\ncorner = tt\ncommit = 0000000\nnetlist = made-up figures\n"
TRANSIENT_COLUMNS = ["time", "v(xdut.vddm)", "v(xdut.vdd)", "v(xdut.vddq)", "v(outp)", "v(outn)"]


def write_table(path, columns, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" ".join(columns)] + [" ".join(f"{value:.10e}" for value in row) for row in np.column_stack(data)]
    path.write_text("\n".join(lines) + "\n")


def make_run(folder, bench, setting, edges, accepted=True):
    """A run folder with one settle per edge, each with its AC from the prototype and a short transient."""
    work = folder / "spec" / "bench" / "tt"
    freq = np.logspace(np.log10(0.5e6), 9, 400)
    for index, edge in enumerate(edges):
        write_table(work / f"{bench}{setting}_settle{index}_ac.txt", ["frequency", "vdb(outp,outn)"],
                    [freq, plots.prototype_db(freq, edge)])
        time = np.arange(0, 3e-6, 0.2e-9)
        rail = 1.5 * np.clip((time - 0.5e-6) / 0.3e-6, 0, 1)
        tone = 0.05 * np.sin(2 * np.pi * setting * 1e6 * time) * (time > 1e-6)
        write_table(work / f"{bench}{setting}_settle{index}.txt", TRANSIENT_COLUMNS,
                    [time, rail, rail, rail, 0.6 + tone / 2, 0.6 - tone / 2])
        write_table(work / f"{bench}{setting}_tone.txt", TRANSIENT_COLUMNS,
                    [time, rail, rail, rail, 0.6 + tone / 2, 0.6 - tone / 2])
    (work / "command.log").write_text("ripple_db = 0.3\n" + ("vtune_v = 1.4\n" if accepted else ""))
    (folder / "run.txt").write_text(RUN)
    return folder


def test_prototype_known_points():
    edge = 40e6
    gain = plots.prototype_db([0.0, edge, plots.measure.EDGE_FACTOR * edge, 2.45 * edge], edge)
    assert gain[0] == pytest.approx(0.0, abs=1e-9)
    assert gain[1] == pytest.approx(-0.25, abs=0.01)
    assert gain[2] == pytest.approx(-3.01, abs=0.05)
    assert gain[3] == pytest.approx(-34.0, abs=0.2)


def test_prototype_zero_and_ripple_scale_with_the_edge():
    for edge in (25e6, 45e6):
        freq = np.linspace(2 * edge, 4 * edge, 20001)
        assert freq[np.argmin(plots.prototype_db(freq, edge))] / edge == pytest.approx(2.798, abs=0.002)
        band = plots.prototype_db(np.linspace(0, edge, 5001), edge)
        assert band.max() - band.min() == pytest.approx(0.25, abs=0.005)
        assert band.max() <= 1e-9


def test_records_are_read():
    records = plots.read_records(CASES / "hd3.csv", ["level_mvpp", "hd3_dbc", "im3_dbc"])
    assert list(records["level_mvpp"]) == [50, 100, 200, 400]
    assert records["hd3_dbc"][2] == pytest.approx(-50.2)
    edges = plots.read_records(CASES / "edge_vtune.csv", ["corner", "vtune_v", "edge_mhz"])
    assert edges["corner"].count("ff_hot") == 4


def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_records(tmp_path / "hd3.csv", ["level_mvpp"])
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_records(CASES / "hd3_garbled.csv", ["level_mvpp", "hd3_dbc", "im3_dbc"])
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_records(CASES / "hd3.csv", ["level_mvpp", "hd5_dbc"])
    (tmp_path / "short.csv").write_text("level_mvpp,hd3_dbc,im3_dbc\n50,-70,-60\n")
    with pytest.raises(plots.PlotError, match="fewer than two"):
        plots.read_records(tmp_path / "short.csv", ["level_mvpp", "hd3_dbc", "im3_dbc"])


def test_run_file_must_name_the_run(tmp_path):
    assert plots.read_run(CASES / "hd3.run.txt")["corner"] == "tt"
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_run(tmp_path / "run.txt")
    (tmp_path / "run.txt").write_text("command = x\ncorner = tt\nnetlist = model\n")
    with pytest.raises(plots.PlotError, match="commit"):
        plots.read_run(tmp_path / "run.txt")
    (tmp_path / "run.txt").write_text(RUN + "stray line\n")
    with pytest.raises(plots.PlotError, match="line 5"):
        plots.read_run(tmp_path / "run.txt")


def test_model_plots_from_the_cases(tmp_path):
    plots.plot_edge_vtune(tmp_path / "edge_vtune.png", CASES / "edge_vtune.csv")
    plots.plot_hd3(tmp_path / "hd3.png", CASES / "hd3.csv")
    for name in ("edge_vtune.png", "hd3.png"):
        assert 5_000 < (tmp_path / name).stat().st_size < 60_000


def test_edge_plot_needs_one_drop_from_vtune_to_vddq(tmp_path):
    shutil.copy(CASES / "edge_vtune.run.txt", tmp_path / "edge_vtune.run.txt")
    text = (CASES / "edge_vtune.csv").read_text().replace("tt,1.2,1.17,", "tt,1.2,1.2,")
    (tmp_path / "edge_vtune.csv").write_text(text)
    with pytest.raises(plots.PlotError, match="one drop"):
        plots.plot_edge_vtune(tmp_path / "edge_vtune.png", tmp_path / "edge_vtune.csv")


def test_model_plots_fail_without_a_plot(tmp_path):
    shutil.copy(CASES / "edge_vtune.run.txt", tmp_path / "edge_vtune_no_ff.run.txt")
    shutil.copy(CASES / "edge_vtune_no_ff.csv", tmp_path)
    with pytest.raises(plots.PlotError, match="ff_hot"):
        plots.plot_edge_vtune(tmp_path / "edge_vtune.png", tmp_path / "edge_vtune_no_ff.csv")
    shutil.copy(CASES / "hd3.csv", tmp_path / "hd3_orphan.csv")
    with pytest.raises(plots.PlotError, match="hd3_orphan.run.txt: missing"):
        plots.plot_hd3(tmp_path / "hd3.png", tmp_path / "hd3_orphan.csv")
    shutil.copy(CASES / "hd3_garbled.csv", tmp_path)
    shutil.copy(CASES / "hd3.run.txt", tmp_path / "hd3_garbled.run.txt")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.plot_hd3(tmp_path / "hd3.png", tmp_path / "hd3_garbled.csv")
    with pytest.raises(SystemExit):
        plots.main(["hd3", str(tmp_path / "hd3.png"), str(tmp_path / "absent.csv")])
    assert not list(tmp_path.glob("*.png"))


def test_hd3_limit_comes_from_the_locked_row():
    assert plots.limit("tuned40.hd3_dbc", "max") == -40
    with pytest.raises(plots.PlotError):
        plots.limit("tuned40.no_such_figure", "max")


def test_last_settle_is_taken_and_its_edge_measured(tmp_path):
    edges = [41.5e6] + [39.0e6] * 9 + [40.1e6]
    run = make_run(tmp_path / "tuned40", "tuned", 40, edges)
    setting, path, transient = plots.last_settle(run)
    assert (setting, path.name, transient.name) == (40, "tuned40_settle10_ac.txt", "tuned40_settle10.txt")
    setting, edge, _, _ = plots.measured_gain(run)
    assert edge == pytest.approx(40.1e6, rel=0.002)


def test_unaccepted_or_mixed_runs_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="accepted no setting"):
        plots.last_settle(make_run(tmp_path / "a", "wakeup", 45, [45e6], accepted=False))
    with pytest.raises(plots.PlotError, match="not within 1%"):
        plots.measured_gain(make_run(tmp_path / "b", "wakeup", 45, [45e6, 46e6]))
    mixed = make_run(tmp_path / "c", "wakeup", 25, [25e6])
    make_run(mixed, "wakeup", 45, [45e6])
    with pytest.raises(plots.PlotError, match="more than one"):
        plots.last_settle(mixed)
    with pytest.raises(plots.PlotError, match="no settle"):
        plots.last_settle(tmp_path / "empty")


def test_garbled_transient_fails(tmp_path):
    run = make_run(tmp_path / "wakeup45", "wakeup", 45, [45e6])
    transient = run / "spec" / "bench" / "tt" / "wakeup45_tone.txt"
    lines = transient.read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[3], "garbage")
    transient.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError):
        plots.plot_wakeup(tmp_path / "wakeup.png", run)


def test_envelope_follows_a_stepped_tone():
    time = np.arange(0, 2e-6, 0.1e-9)
    amplitude = np.where(time < 1e-6, 0.02, 0.05)
    times, envelope = plots.output_envelope(time, amplitude * np.sin(2 * np.pi * 45e6 * time), 45e6)
    assert envelope[times < 0.9e-6] == pytest.approx(0.02, rel=0.01)
    assert envelope[times > 1.1e-6] == pytest.approx(0.05, rel=0.01)


def test_transistor_plots_from_made_up_runs(tmp_path):
    runs = [make_run(tmp_path / f"wakeup{setting}", "wakeup", setting, [setting * 1e6]) for setting in (45, 25)]
    plots.plot_gain(tmp_path / "gain.png", runs)
    plots.plot_wakeup(tmp_path / "wakeup.png", runs[0])
    for name in ("gain.png", "wakeup.png"):
        assert 5_000 < (tmp_path / name).stat().st_size < 60_000


def test_wakeup_plot_needs_the_tone_run(tmp_path):
    run = make_run(tmp_path / "wakeup45", "wakeup", 45, [45e6])
    (run / "spec" / "bench" / "tt" / "wakeup45_tone.txt").unlink()
    with pytest.raises(plots.PlotError, match="wakeup45_tone.txt was not written"):
        plots.plot_wakeup(tmp_path / "wakeup.png", run)
