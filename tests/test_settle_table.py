"""Tests of the settle comparison record"""

import importlib.util
import shutil
from pathlib import Path

import pytest

HERE = Path(__file__).parent
SPEC = importlib.util.spec_from_file_location("settle_table", HERE.parent / "scripts" / "settle_table.py")
settle_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(settle_table)

RECORDS = """Records
=======

Opening text.

.. begin settle comparison
old text
.. end settle comparison

Another record
--------------

Kept as it is.
"""


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "settle"
    shutil.copytree(HERE / "cases" / "settle", folder)
    records = tmp_path / "records.rst"
    records.write_text(RECORDS)
    return folder, records


def write_record(folder, records, samples=2):
    settle_table.main([str(folder), "--samples", str(samples), "--commit", "abc1234", "--into", str(records)])
    return records.read_text()


def log_of(folder, sample):
    return folder / "spec" / "settle_comparison" / f"ss_cold_sample_{sample}" / "command.log"


def test_both_settles_stand_side_by_side(case):
    print("writing the record of two samples")
    text = write_record(*case)
    assert "   * - 1\n     - 1.4574\n     - 0.03 / 0.81\n     - 0.146 / 0.140\n     - -0.00 / +9.50\n" in text
    assert "     - 1.4250 / 1.4310\n     - +0.037 / +0.052\n     - -0.01 / -0.01\n     - 24.837 / 25.312\n" in text
    assert "     - 0.572 / 0.912\n     - yes / yes\n" in text
    assert "     - 25.214 / none\n     - 0.573 / none\n     - yes / no, vddm still moving\n" in text
    assert "- 2 us settle, edge, sample 2: f3db: the gain never falls 3 dB below its 1 MHz value" in text
    assert "- 2 us settle, ripple, sample 2: no edge" in text
    assert "at\ncommit abc1234." in text


def test_summary_counts_and_signed_differences(case):
    print("checking the summary of two samples")
    text = write_record(*case)
    assert "   * - 2 us settles accepted\n     - 1 of 2\n" in text
    assert "   * - Largest ripple difference\n     - +0.340 dB (from the 1 of 2 samples with both)\n     - 1\n" in text
    assert "   * - Largest held vddm difference\n     - -611.70 mV\n     - 2\n" in text
    assert "   * - Largest gain at 1 MHz difference\n     - -41.24 dB\n     - 2\n" in text
    assert ("After 2 us the held vddm lay between 0.815 and 1.431 V and the gain at 1 MHz between -41.25 and -0.01 dB.\n"
            "After 5 us the held vddm lay between 1.425 and 1.427 V and the gain at 1 MHz between -0.01 and -0.01 dB.\n"
            ) in text


def test_sample_numbers_read_as_runs():
    assert settle_table.spans([3]) == "sample 3"
    assert settle_table.spans([7, 1, 2, 3, 4]) == "samples 1 to 4 and 7"
    assert settle_table.spans([1, 5, 9, 11, 12, 15, 17, 18, 19, 20]) == "samples 1, 5, 9, 11, 12, 15 and 17 to 20"


def test_largest_difference_in_both_orders():
    print("picking the largest difference with the samples in both orders")
    small = ({"settle5_ripple_db": 0.5, "settle2_ripple_db": 0.6}, {})
    large = ({"settle5_ripple_db": 0.9, "settle2_ripple_db": 0.4}, {})
    assert settle_table.largest({1: small, 2: large}, "ripple_db") == ((2, pytest.approx(-0.5)), 2)
    assert settle_table.largest({1: large, 2: small}, "ripple_db") == ((1, pytest.approx(-0.5)), 2)
    held = ({"settle5_held_vddm_v": 1.425, "settle2_held_vddm_v": 1.427}, {})
    assert settle_table.largest({3: held}, "held_vddm_v", 1e3) == ((3, pytest.approx(2.0)), 1)
    assert settle_table.largest({3: ({"settle5_ripple_db": 0.5}, {})}, "ripple_db") == (None, 0)


def test_other_records_are_kept_and_a_rerun_gives_the_same_file(case):
    print("rewriting the section twice")
    first = write_record(*case)
    assert first.startswith("Records\n=======\n\nOpening text.\n\n.. begin settle comparison\n")
    assert "old text" not in first
    assert first.endswith(".. end settle comparison\n\nAnother record\n--------------\n\nKept as it is.\n")
    assert write_record(*case) == first


def test_missing_log_fails(case):
    print("removing the log of sample 2")
    folder, records = case
    log_of(folder, 2).unlink()
    with pytest.raises(settle_table.RecordError, match="missing"):
        write_record(folder, records)
    with pytest.raises(settle_table.RecordError, match="missing"):
        write_record(folder, records, samples=3)
    assert records.read_text() == RECORDS


def test_garbled_or_cut_log_fails(case):
    print("garbling and cutting the log of sample 1")
    folder, records = case
    log = log_of(folder, 1)
    original = log.read_text()
    log.write_text(original.replace("settle2_held_vddm_v = 1.43104", "settle2_held_vddm_v = 1.43.104"))
    with pytest.raises(settle_table.RecordError, match="not a number"):
        write_record(folder, records)
    log.write_text(original.replace("settle2_hold_error_mv = 0.052", "settle2_hold_error_mv = nan"))
    with pytest.raises(settle_table.RecordError, match="not finite"):
        write_record(folder, records)
    log.write_text(original.split("settle2_accepted")[0] + "[gmcbench] short25: ngspice exited with 1\n")
    with pytest.raises(settle_table.RecordError, match="ngspice exited with 1"):
        write_record(folder, records)
    log.write_text(original.replace("settle2_edge_mhz = 25.312", "settle2_edge_mhz: 25.312"))
    with pytest.raises(settle_table.RecordError, match="settle2_edge_mhz"):
        write_record(folder, records)
    assert records.read_text() == RECORDS


def test_record_file_without_markers_fails(case):
    print("writing into a file without markers")
    folder, records = case
    records.write_text("Records\n=======\n")
    with pytest.raises(settle_table.RecordError, match="needs one"):
        write_record(folder, records)
    records.write_text(RECORDS.replace(".. end settle comparison\n", "") + ".. begin settle comparison\n")
    with pytest.raises(settle_table.RecordError, match="needs one"):
        write_record(folder, records)
