"""Tests of the crossings table writer on made-up signoff tables."""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("crossings_table", Path(__file__).parent.parent / "scripts" / "crossings_table.py")
crossings_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings_table)

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| current from all supplies in power-down | at most 5 | 0.1 | uA | sf_cold | 0.1 | 0.1 | met on the schematic |
| gain at 5 MHz less gain at 200 MHz | at least 25 | 21 | dB | sf_cold | 21 | 21 | not met |
| phase margin of buffer A | at least 45 |  | deg |  |  |  | not measured |
"""


def write(folder, crossing, text):
    table = folder / crossing / "benches" / "spec" / "table.md"
    table.parent.mkdir(parents=True)
    table.write_text(text)


def test_rows_keep_their_figures_and_status(tmp_path, capsys):
    write(tmp_path, "sf_cold", TABLE)
    crossings_table.main(tmp_path, ["sf_cold"])
    out = capsys.readouterr().out
    assert "current from all supplies in power-down (at most 5)\n     - 0.1\n     - uA\n     - met on the schematic" in out
    assert "gain at 5 MHz less gain at 200 MHz (at least 25)\n     - 21\n     - dB\n     - not met" in out


def test_missing_table_is_listed_as_failed(tmp_path, capsys):
    (tmp_path / "fs_hot" / "benches").mkdir(parents=True)
    (tmp_path / "fs_hot" / "benches" / "run.log").write_text("starting\nngspice error: singular matrix\n")
    crossings_table.main(tmp_path, ["fs_hot", "sf_hot"])
    out = capsys.readouterr().out
    assert "fs_hot\n     - run benches" in out
    assert "failed: ngspice error: singular matrix" in out
    assert "sf_hot\n     - every bench\n     -\n     -\n     - failed: no run" in out


def test_garbled_table_fails(tmp_path):
    write(tmp_path, "sf_hot", "| Row | Limit |\n| one | two |\n")
    with pytest.raises(ValueError):
        crossings_table.main(tmp_path, ["sf_hot"])
    write(tmp_path, "fs_cold", TABLE.replace("| met on the schematic |", "|"))
    with pytest.raises(ValueError):
        crossings_table.main(tmp_path, ["fs_cold"])


def test_rows_of_other_runs_are_left_out_and_failures_are_kept(tmp_path, capsys):
    write(tmp_path, "sf_cold", TABLE)
    (tmp_path / "sf_cold.benches.log").write_text(
        "row pm_vdd, not measured: 1 of 1 runs gave no value: at sf_cold, the command of bench loop exited"
        " with 1; see build/crossings/sf_cold/benches\n")
    crossings_table.main(tmp_path, ["sf_cold"])
    out = capsys.readouterr().out
    assert "phase margin of buffer A" not in out
    assert "pm_vdd\n     -\n     -\n     - not measured: 1 of 1 runs gave no value: at sf_cold, the command of bench loop" in out
