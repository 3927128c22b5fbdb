"""Tests of the edge ratio and gain tables read from a signoff run."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import edge_ratio  # noqa: E402
from gmcbench.records import RecordError  # noqa: E402


def write(spec, bench, folder, figures):
    path = spec / bench / folder / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("[gmcbench] tt: bench\n" + "".join(f"{k} = {v}\n" for k, v in figures.items()))


GAINS = {"gain_1mhz_db": -0.762, "gain_cm_up_change_db": 0.462, "gain_cm_down_change_db": -0.561}


def run_folder(tmp_path, samples=(1.01, 0.99, 1.02)):
    spec = tmp_path / "spec"
    write(spec, "tuned40", "tt", {"edge_mhz": 39.7, "edge_to_master": 0.9905, **GAINS})
    write(spec, "tuned40", "ff_hot", {"edge_mhz": 40.2, "edge_to_master": 0.9790, **GAINS})
    write(spec, "wakeup", "tt_edge_mhz_25", {"edge_mhz": 25.07, "edge_to_master": 1.0030})
    write(spec, "wakeup", "ss_hot_edge_mhz_45", {"edge_mhz": 44.8, "edge_to_master": 0.9760})
    for number, ratio in enumerate(samples, 1):
        write(spec, "mismatch", f"ss_cold_sample_{number}", {"edge_mhz": 25.0, "edge_to_master": ratio})
    return spec


def test_ratios_land_at_their_setting_and_corner(tmp_path):
    ratios, samples, gains = edge_ratio.collect(run_folder(tmp_path))
    assert ratios[(40, "tt")] == pytest.approx(0.9905)
    assert ratios[(25, "tt")] == pytest.approx(1.0030)
    assert ratios[(45, "ss_hot")] == pytest.approx(0.9760)
    assert samples == pytest.approx([1.01, 0.99, 1.02])
    assert gains["tt"]["gain_cm_down_change_db"] == pytest.approx(-0.561)


@pytest.mark.parametrize("samples", [(1.01, 0.99, 1.02), (1.02, 1.01, 0.99)])
def test_range_and_spread_do_not_depend_on_order(tmp_path, samples):
    text = edge_ratio.tables(run_folder(tmp_path, samples))
    assert "0.9760 to 1.0030" in text
    # sample sigma of 0.99, 1.01 and 1.02 is 0.01528, 1.51% of the mean 1.00667
    assert "mean 1.0067, sigma 1.52%, 0.9900 to 1.0200" in text
    assert "| ss_cold | not run |" not in text


def test_corner_and_sample_from_folder():
    assert edge_ratio.corner_of("ss_cold_sample_12") == ("ss_cold", 12)
    assert edge_ratio.corner_of("ss_hot_edge_mhz_45") == ("ss_hot", None)
    with pytest.raises(RecordError):
        edge_ratio.corner_of("nokit_hot")


def test_missing_figure_fails(tmp_path):
    spec = run_folder(tmp_path)
    write(spec, "wakeup", "ff_hot_edge_mhz_25", {"edge_mhz": 25.1})
    with pytest.raises(RecordError):
        edge_ratio.collect(spec)


def test_garbled_figure_fails(tmp_path):
    spec = run_folder(tmp_path)
    (spec / "tuned40" / "tt" / "command.log").write_text("edge_to_master = 0.99x\n")
    with pytest.raises(RecordError):
        edge_ratio.collect(spec)


def test_missing_bench_fails(tmp_path):
    spec = run_folder(tmp_path)
    for log in (spec / "mismatch").glob("*/command.log"):
        log.unlink()
    with pytest.raises(RecordError):
        edge_ratio.collect(spec)
