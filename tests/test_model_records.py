"""Tests of the model records writer on made-up runs."""

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

HERE = Path(__file__).parent
SPEC = importlib.util.spec_from_file_location("model_records", HERE.parent / "scripts" / "model_records.py")
model_records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_records)


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "records"
    shutil.copytree(HERE / "cases" / "records", folder)
    return folder


def write_records(case, expect_failure=False):
    args = [str(case / "runs"), str(case / "transistors"), "--into", str(case / "records.rst"), "--out",
            str(case / "out")]
    if expect_failure:
        with pytest.raises(model_records.RecordError) as error:
            model_records.main(args)
        return (case / "records.rst").read_text(), str(error.value)
    model_records.main(args)
    return (case / "records.rst").read_text(), ""


def section(text, name):
    return text.split(f".. begin {name}", 1)[1].split(f".. end {name}", 1)[0]


def check_row(text, setting):
    """Cells of one setting's row in the checks at tt."""
    rows = section(text, "edge against vtune").split("   * - ")
    row = next(row for row in rows if row.startswith(f"{setting} MHz\n"))
    return [cell.strip() for cell in row.split("     - ")]


def test_edge_table_csv_and_checks_at_tt(case):
    print("writing the records of the made-up runs")
    text, _ = write_records(case)
    edge = section(text, "edge against vtune")
    assert "   * - 1.40\n     - 40.00\n     - 42.00\n     - 44.00\n     - 46.00\n" in edge
    assert "- tt, vtune 0.80 to 1.00 V: vdd at or below the fitted threshold sum" in edge
    assert "at commit abc1234" in edge and "at commit def5678" in edge
    assert "- tt, vtune 1.05 to 1.15 V: from the fit at vddq 1.2 V" in edge

    # model at the held rails: vddq 1.40 V, vdd 4 mV below the lossless point, 0.5 MHz per mV
    row = check_row(text, 40)
    assert row[1] == "1.4300" and float(row[2]) == pytest.approx(40.0, abs=0.02)
    assert row[3] == "1.4000 / 1.3860"
    assert row[4:9] == ["40.000", "40.000", "-4.0", "38.000", row[8]]
    assert float(row[8]) == pytest.approx(-5.0, abs=0.06)
    assert check_row(text, 45)[7] == "42.500"
    assert "more than 2% at the 25 MHz" in edge

    lines = (case / "out" / "edge_vtune.csv").read_text().splitlines()
    assert lines[0] == "corner,vtune_v,vddq_v,edge_mhz"
    assert "ss_hot,1.40,1.4000,44.0000" in lines
    assert not any(line.startswith("tt,1.00,") for line in lines)
    assert "corner = tt, ss_cold, ss_hot, ff_hot" in (case / "out" / "edge_vtune.run.txt").read_text()


def test_a_halved_transistor_edge_is_caught(case):
    print("replacing the 40 MHz run's AC by a response with its edge at 20 MHz")
    ac = case / "transistors" / "tuned40" / "spec" / "tuned40" / "tt" / "tuned40_settle1_ac.txt"
    data = np.loadtxt(ac, skiprows=1)
    gain = model_records.measure.gain_at(data[:, 0], data[:, 1], 1e6)
    freq = data[:, 0]
    # the same curve on a frequency axis scaled by one half
    halved = np.interp(np.log(freq * 2), np.log(freq), data[:, 1], right=data[-1, 1])
    ac.write_text("frequency vdb(outp,outn)\n" + "\n".join(f"{f:.10e} {g:.10e}" for f, g in zip(freq, halved)))
    assert model_records.measure.gain_at(freq, halved, 1e6) == pytest.approx(gain, abs=0.01)
    text, _ = write_records(case)
    row = check_row(text, 40)
    assert float(row[2]) == pytest.approx(20.0, abs=0.05)
    assert float(row[8]) == pytest.approx(90.0, abs=0.5)
    assert "40 MHz (+" in section(text, "edge against vtune")


def test_distortion_spectrum_and_ripple(case):
    print("checking the other three records")
    text, _ = write_records(case)
    distortion = section(text, "distortion")
    assert "   * - 200\n     - -72.00\n     - -84.00\n     - -0.510\n" in distortion
    assert "the model's HD3 lies 14.5 dB below the core's alone" in distortion
    assert "The macro's HD3 lies 7.0 dB above the core's alone and 21.5 dB above the model's." in distortion
    assert "output term is 44.8 uA/V³" in distortion
    assert (case / "out" / "hd3.csv").read_text() == ("level_mvpp,hd3_dbc,im3_dbc\n100,-84.000,-96.000\n"
                                                     "200,-72.000,-84.000\n400,-60.000,-72.000\n")
    assert "Highest other (harmonic 7)" in section(text, "long spectrum")

    ripple = section(text, "ripple spread")
    assert "   * - Median ripple\n     - 0.900 dB\n     - 0.572 dB\n" in ripple
    assert "   * - Within 1.5 dB\n     - 3 of 4\n     - 2 of 3\n" in ripple
    assert "model misses with 3 of 4" in ripple
    assert text.startswith("Records\n=======\n\nOpening text.\n") and text.endswith("\nClosing text.\n")
    assert "old edge" not in text


def test_a_rerun_gives_the_same_file(case):
    first, _ = write_records(case)
    second, _ = write_records(case)
    assert first == second


def test_a_failed_run_is_recorded_and_fails(case):
    print("removing the distortion run's log")
    (case / "runs" / "distortion" / "spec" / "distortion" / "tt" / "command.log").unlink()
    text, error = write_records(case, expect_failure=True)
    assert "distortion: distortion at tt left no log" in error
    assert "This record was not made. Its run failed or left no figures" in section(text, "distortion")
    assert "   * - 1.40\n" in section(text, "edge against vtune")


def test_a_failed_transistor_run_leaves_the_model_figures(case):
    print("removing the 45 MHz run's settles")
    for path in (case / "transistors" / "wakeup45").rglob("*_settle*"):
        path.unlink()
    text, error = write_records(case, expect_failure=True)
    assert "checks at tt" in error
    edge = section(text, "edge against vtune")
    assert "   * - 1.40\n" in edge and "The checks were not made" in edge


@pytest.mark.parametrize("garble", [
    ("runs/edge_vtune_ss_cold/spec/edge_vtune/ss_cold/edge_vtune.csv", "1.4,0,1.4,1.39,", "1.4,0,1.4,1.39,4o.1"),
    ("runs/distortion/spec/distortion/tt/command.log", "hd3_dbc = -72", "hd3_dbc = -7.2.1"),
    ("transistors/tuned40/spec/tuned40/tt/tuned40_settle1.log", "held_vdd = ", "held_vdd_x = "),
    ("records.rst", "     - 0.300 / 2.384", "     - fast / 2.384"),
])
def test_garbled_input_fails_and_writes_nothing(case, garble):
    path, old, new = garble
    print(f"garbling {path}")
    target = case / path
    content = target.read_text()
    assert old in content
    target.write_text(content.replace(old, new, 1))
    before = (case / "records.rst").read_text()
    with pytest.raises(model_records.RecordError):
        model_records.main([str(case / "runs"), str(case / "transistors"), "--into", str(case / "records.rst"),
                            "--out", str(case / "out")])
    assert (case / "records.rst").read_text() == before
    assert not (case / "out").exists()


def test_missing_run_file_or_markers_fail(case):
    (case / "runs" / "long_spectrum" / "run.txt").unlink()
    with pytest.raises(model_records.RecordError, match="run.txt: missing"):
        write_records(case)
    shutil.copy(HERE / "cases" / "records" / "runs" / "long_spectrum" / "run.txt", case / "runs" / "long_spectrum")
    records = case / "records.rst"
    records.write_text(records.read_text().replace(".. end ripple spread\n", ""))
    with pytest.raises(model_records.RecordError, match="needs one"):
        write_records(case)


def test_settle_ripples_are_read():
    commit, ripples = model_records.settle_ripples(HERE / "cases" / "records" / "records.rst")
    assert commit == "4449198"
    assert list(ripples) == [0.572, 0.3, 1.7]


def test_bilinear_known_answer_and_edges():
    xs, ys = np.array([1.0, 2.0]), np.array([0.0, 10.0])
    values = np.array([[1.0, 3.0], [5.0, 7.0]])
    assert model_records.bilinear(xs, ys, values, 1.5, 5.0) == pytest.approx(4.0)
    assert model_records.bilinear(xs, ys, values, 2.0, 0.0) == pytest.approx(5.0)
    with pytest.raises(model_records.RecordError, match="outside"):
        model_records.bilinear(xs, ys, values, 2.5, 5.0)
    values[1, 1] = np.nan
    with pytest.raises(model_records.RecordError, match="without an edge"):
        model_records.bilinear(xs, ys, values, 1.5, 5.0)


def test_vtune_ranges():
    assert model_records.vtune_ranges([0.82, 0.8, 0.81, 1.0], 0.01) == "0.80 to 0.82, 1.00 V"
    assert model_records.vtune_ranges([0.8, 0.85, 1.0], 0.05) == "0.80 to 0.85, 1.00 V"
    assert model_records.vtune_ranges([1.25], 0.01) == "1.25 V"
