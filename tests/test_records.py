"""Known-answer tests of the model records' measurements, fits and draws."""

import numpy as np
import pytest

from gmcbench import records
from gmcbench.measure import MeasureError
from gmcbench.model import LADDER
from gmcbench.records import RecordError

MASTER = {"vt": 0.95, "kshunt": 2.3e-3, "kcross": 2.4e-3, "gout": -12e-6}


def test_lossless_vdd_zeroes_the_conductance():
    vdd = records.lossless_vdd(MASTER, 1.4)
    go = MASTER["kshunt"] * (1.4 - 0.95) - MASTER["kcross"] * (vdd - 0.95) + MASTER["gout"]
    assert go == pytest.approx(0, abs=1e-12)
    # a weaker shunt pair and a negative offset put the point below vddq
    assert vdd == pytest.approx(0.95 + (2.3e-3 * 0.45 - 12e-6) / 2.4e-3)
    assert vdd < 1.4
    stronger = records.lossless_vdd({**MASTER, "gout": 12e-6}, 1.4)
    assert stronger - vdd == pytest.approx(24e-6 / 2.4e-3)


def test_lossless_vdd_needs_a_cross_pair():
    with pytest.raises(RecordError):
        records.lossless_vdd({**MASTER, "kcross": 0.0}, 1.4)


def test_ladder_of_the_model_file():
    ladder = records.read_ladder(LADDER.read_text())
    assert ladder.ports == ["inp", "inn", "outp", "outn", "vdd", "vddq", "vss"]
    assert [name for name, _ in ladder.units] == ["ng1a", "ng1b", "ng2", "ng3", "ng4", "ng5", "ng6", "ng7"]
    assert ("c2p", "n1p", "outp", "c2") in ladder.capacitors
    assert len(ladder.capacitors) == 8


def test_garbled_ladder_fails():
    text = LADDER.read_text()
    with pytest.raises(RecordError, match="unread"):
        records.read_ladder(text.replace("c2n n1n outn {c2}", "r2n n1n outn 1k"))
    with pytest.raises(RecordError, match="7 units"):
        records.read_ladder(text.replace("ng7 outp outn outn outp vdd vddq vss unit", "* none"))


VALUES = {"k": 2.7e-3, "vt": 0.97, "cubic": 0.05, "kshunt": 2.4e-3, "kcross": 2.4e-3, "gout": -18e-6,
          "cubic_out": 45e-6,
          "kcommon": 5.4e-3, "middle": 0.48, "cin": 260e-15, "cout": 580e-15, "tau": 62e-12,
          "c1": 2.7e-12, "cl": 2.8e-12, "c3": 3.6e-12, "c2": 0.5e-12}


def test_copies_share_equal_cards_and_keep_their_rails():
    ladder = records.read_ladder(LADDER.read_text())
    copies = records.Copies(ladder, "vin in_diff 0 dc 0 ac 1")
    units, capacitors = records.nominal(ladder, VALUES)
    first = copies.add(1.38, 1.39, units, capacitors, [("in_diff", 1.0)])
    second = copies.add(1.48, 1.49, units, capacitors, [("one", 0.1), ("two", 0.05)])
    text = copies.text()
    assert (first, second) == ("k0", "k1")
    assert text.count(".model ") == 1
    assert "vdd_k1 k1_vdd 0 1.480000\n" in text and "vcm_k1 k1_vcm 0 0.710400\n" in text
    assert "ng2_k0 k0_n1p k0_n1n k0_n1n k0_n1p k0_vdd k0_vddq 0 unit0\n" in text
    assert "c2n_k1 k1_n1n k1_outn 5e-13\n" in text
    # two drives chain from vcm, each side with half the gain and its own sign
    assert "ep0_k1 k1_srcp0 k1_vcm one 0 0.05\n" in text and "ep1_k1 k1_srcp k1_srcp0 two 0 0.025\n" in text
    assert "en1_k1 k1_srcn k1_srcn0 two 0 -0.025\n" in text
    drawn = {name: dict(values) for name, values in units.items()}
    drawn["ng3"]["k"] *= 1.01
    copies.add(1.38, 1.39, drawn, capacitors, [("in_diff", 1.0)])
    assert copies.text().count(".model ") == 2


def test_crossing_known_answer_and_failure():
    vtunes = [1.0, 1.1, 1.2, 1.3]
    edges = [20e6, 30e6, 40e6, 50e6]
    assert records.crossing(vtunes, edges, 35e6) == pytest.approx(1.15)
    assert records.crossing(vtunes, [np.nan, 30e6, 40e6, 50e6], 40e6) == pytest.approx(1.2)
    with pytest.raises(RecordError):
        records.crossing(vtunes, edges, 60e6)
    with pytest.raises(RecordError):
        records.crossing([1.0, 1.0], [20e6, 30e6], 25e6)


def test_edge_below_the_reference_is_not_measured():
    freq = np.logspace(np.log10(0.5e6), 9, 400)
    gain = -10 * np.log10(1 + (freq / 3e6) ** 6)
    edge, reason = records.edge_or_reason(freq, gain)
    assert np.isnan(edge) and "below 5 MHz" in reason


def test_tone_plan_sits_on_the_grid():
    single, first, second = records.tone_plan(40.0086e6)
    assert single == pytest.approx(13.3362e6)
    assert first == pytest.approx(13.4e6) and second == pytest.approx(14.4e6)
    assert (first * records.WINDOW_TIME) == pytest.approx(round(first * records.WINDOW_TIME))


TIME = np.arange(0, 6e-6, 0.05e-9)


def two_tones(lower, upper, first=13.4e6, second=14.4e6):
    return (0.05 * np.sin(2 * np.pi * first * TIME) + 0.04 * np.sin(2 * np.pi * second * TIME + 0.3)
            + lower * np.sin(2 * np.pi * (2 * first - second) * TIME)
            + upper * np.sin(2 * np.pi * (2 * second - first) * TIME + 1.0))


@pytest.mark.parametrize("lower, upper", [(1e-4, 2e-4), (2e-4, 1e-4)])
def test_im3_takes_the_larger_product_against_the_smaller_tone(lower, upper):
    found = records.im3_dbc(TIME, two_tones(lower, upper), 13.4e6, 14.4e6, 1e-6, 6e-6)
    assert found == pytest.approx(20 * np.log10(2e-4 / 0.04), abs=0.05)


def test_im3_follows_a_doubled_product():
    single = records.im3_dbc(TIME, two_tones(1e-4, 0), 13.4e6, 14.4e6, 1e-6, 6e-6)
    double = records.im3_dbc(TIME, two_tones(2e-4, 0), 13.4e6, 14.4e6, 1e-6, 6e-6)
    assert double - single == pytest.approx(6.02, abs=0.05)


def test_im3_needs_rising_tones():
    with pytest.raises(MeasureError):
        records.im3_dbc(TIME, two_tones(1e-4, 1e-4), 14.4e6, 13.4e6, 1e-6, 6e-6)


def harmonic_signal(freq, third=1e-3):
    time = np.arange(0, 3.2e-6, 0.05e-9)
    value = (0.1 * np.sin(2 * np.pi * freq * time) + third * np.sin(2 * np.pi * 3 * freq * time + 0.4)
             + 1e-5 * np.sin(2 * np.pi * 5 * freq * time) + 3e-6 * np.sin(2 * np.pi * 7 * freq * time) + 0.6)
    return time, value


def test_spectrum_components_known_answer():
    freq = 13.3362e6
    time, value = harmonic_signal(freq)
    bins, amplitudes = records.spectrum(time, value, freq, 0.2e-6, 40)
    assert bins[40] == pytest.approx(freq)
    found = records.components(amplitudes, 40)
    assert found["fundamental"] == pytest.approx(0.1, rel=1e-3)
    assert found["hd3_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert found["hd5_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert found["hd2_dbc"] < -100
    assert found["other_bin"] == 7 * 40
    assert found["other_dbc"] == pytest.approx(20 * np.log10(3e-5), abs=0.2)


def test_spectrum_follows_a_doubled_harmonic():
    freq = 13.3362e6
    single = records.components(records.spectrum(*harmonic_signal(freq), freq, 0.2e-6, 40)[1], 40)
    double = records.components(records.spectrum(*harmonic_signal(freq, 2e-3), freq, 0.2e-6, 40)[1], 40)
    assert double["hd3_dbc"] - single["hd3_dbc"] == pytest.approx(6.02, abs=0.02)


def test_spectrum_outside_the_transient_fails():
    freq = 13.3362e6
    time, value = harmonic_signal(freq)
    with pytest.raises(MeasureError):
        records.spectrum(time, value, freq, 0.2e-6, 60)
    with pytest.raises(MeasureError):
        records.components(np.full(100, np.nan), 10)


def sample(gm, go, shunt=3.06, cross=3.09, unit=138.0):
    return {"gm_ms": gm, "go_us": go, "k_ms_per_v": 3.78, "vt_v": 1.243, "kshunt_ms_per_v": shunt,
            "kcross_ms_per_v": cross, "gout_us": -12.0, "mim_7p62x7p62_ff": unit}


def spread_samples():
    signs = [1, -1] * 6
    return [sample(0.94 * (1 + 0.01 * s), 10 + 4 * s, unit=138.0 * (1 + 0.001 * s)) for s in signs]


def test_unit_sigmas_known_answer():
    sigmas = records.unit_sigmas(spread_samples(), vt=1.24)
    # alternating +-1 over twelve samples has a sample sigma of sqrt(12 / 11)
    scale = np.sqrt(12 / 11)
    assert sigmas["k"] == pytest.approx(0.01 * scale, rel=1e-9)
    assert sigmas["go_us"] == pytest.approx(4 * scale, rel=1e-9)
    assert sigmas["kshunt"] == pytest.approx(4e-6 * scale / np.sqrt(2) / (3.06e-3 * (1.5 - 1.24)), rel=1e-9)
    assert sigmas["kcross"] == pytest.approx(4e-6 * scale / np.sqrt(2) / (3.09e-3 * (1.49 - 1.24)), rel=1e-9)
    assert sigmas["mim_7p62x7p62_ff"] == pytest.approx(0.001 * scale, rel=1e-9)
    assert sigmas["kshunt_slope"] == 0


def test_unit_sigmas_follow_a_doubled_spread():
    single = records.unit_sigmas(spread_samples(), vt=1.24)
    double = records.unit_sigmas([{**s, "go_us": 10 + 2 * (s["go_us"] - 10)} for s in spread_samples()], vt=1.24)
    assert double["kshunt"] == pytest.approx(2 * single["kshunt"])
    assert double["k"] == pytest.approx(single["k"])


def test_unit_sigmas_of_short_or_garbled_samples_fail():
    with pytest.raises(RecordError, match="ten samples"):
        records.unit_sigmas(spread_samples()[:9], vt=1.24)
    broken = spread_samples()
    del broken[4]["go_us"]
    with pytest.raises(RecordError, match="sample 5 has no go_us"):
        records.unit_sigmas(broken, vt=1.24)


CORE = [".subckt gmc_core inp inn outp outn",
        "X1 xfilter_n1p vss sky130_fd_pr__cap_mim_m3_1 l=7.62 w=7.62",
        "X2 xfilter_n1p vss sky130_fd_pr__cap_mim_m3_1 l=7.62 w=7.62",
        "X3 vss xfilter_n1n sky130_fd_pr__cap_mim_m3_1 l=7.62 w=7.62",
        "X4 xfilter_n1p outp sky130_fd_pr__cap_mim_m3_1 l=22.91 w=5.2",
        "X5 outp xfilter_n1p sky130_fd_pr__cap_mim_m3_1 l=22.91 w=5.2",
        "X6 vdd xfilter_n1n xfilter_n1p vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=1",
        ".ends gmc_core"]


def test_mim_units_and_capacitor_sigmas():
    counts = records.mim_units(CORE)
    assert counts[("vss", "xfilter_n1p")] == {(7.62, 7.62): 2}
    assert counts[("vss", "xfilter_n1n")] == {(7.62, 7.62): 1}
    assert counts[("outp", "xfilter_n1p")] == {(5.2, 22.91): 2}
    ladder = records.Ladder([], [], [("c1p", "n1p", "vss", "c1"), ("c2p", "n1p", "outp", "c2")])
    units = records.ladder_units(ladder, counts)
    sigmas = records.capacitor_sigmas(units, {(7.62, 7.62): 120e-15, (5.2, 22.91): 250e-15},
                                      {"mim_7p62x7p62_ff": 0.01, "mim_5p2x22p91_ff": 0.02})
    assert sigmas["c1p"] == pytest.approx(np.sqrt(2) * 1.2e-15)
    assert sigmas["c2p"] == pytest.approx(np.sqrt(2) * 5e-15)
    with pytest.raises(RecordError, match="no MIM unit"):
        records.ladder_units(records.Ladder([], [], [("clp", "nlp", "vss", "cl")]), counts)


def test_draws_repeat_with_the_seed_and_keep_their_sigmas():
    ladder = records.read_ladder(LADDER.read_text())
    sigmas = {"k": 0.01, "kshunt": 0.02, "kcross": 0.03}
    capacitor_sigma = {name: 1e-15 for name, _, _, _ in ladder.capacitors}
    first = records.draw(np.random.default_rng(1), ladder, VALUES, sigmas, capacitor_sigma)
    again = records.draw(np.random.default_rng(1), ladder, VALUES, sigmas, capacitor_sigma)
    assert first == again
    rng = np.random.default_rng(1)
    draws = [records.draw(rng, ladder, VALUES, sigmas, capacitor_sigma) for _ in range(400)]
    shunt = np.array([units["ng4"]["kshunt"] for units, _ in draws]) / VALUES["kshunt"] - 1
    cross = np.array([units["ng4"]["kcross"] for units, _ in draws]) / VALUES["kcross"] - 1
    notch = np.array([capacitors["c2n"] for _, capacitors in draws]) - VALUES["c2"]
    assert shunt.std() == pytest.approx(0.02, rel=0.15)
    assert cross.std() == pytest.approx(0.03, rel=0.15)
    assert notch.std() == pytest.approx(1e-15, rel=0.15)
    assert abs(np.corrcoef(shunt, cross)[0, 1]) < 0.2
    assert draws[0][0]["ng1a"]["tau"] == VALUES["tau"]


def test_odd_terms_known_answer():
    x = np.arange(-0.25, 0.2501, 0.01)
    first, third = records.odd_terms(x, 1e-3 * x - 4e-5 * x ** 3 + 1e-6 * x ** 2 + 2e-7)
    assert first == pytest.approx(1e-3, rel=1e-6)
    assert third == pytest.approx(-4e-5, rel=1e-4)
    with pytest.raises(RecordError):
        records.odd_terms(x[x > 0], x[x > 0])


def test_read_figures_and_sample_logs(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("[gmcbench] ss_cold: running\ngm_ms = 0.94\nbottom search stopped because x = y\n")
    assert records.read_figures(log) == {"gm_ms": 0.94}
    log.write_text("gm_ms = 0.9.4\n")
    with pytest.raises(RecordError, match="not a number"):
        records.read_figures(log)
    log.write_text("gm_ms = 0.94\ngm_ms = 0.95\n")
    with pytest.raises(RecordError, match="twice"):
        records.read_figures(log)
    with pytest.raises(RecordError, match="missing"):
        records.read_figures(tmp_path / "none.log")
    for number in list(range(1, 10)) + [11]:
        path = tmp_path / "spec" / "unit_mismatch" / f"ss_cold_sample_{number}" / "command.log"
        path.parent.mkdir(parents=True)
        path.write_text("gm_ms = 1\n")
    with pytest.raises(RecordError, match="need samples 1 to N"):
        records.sample_logs(tmp_path, "ss_cold")


FITS = [(1.2, {"k": 2.0e-3, "vt": 0.94}), (1.3, {"k": 2.5e-3, "vt": 0.96}), (1.5, {"k": 2.7e-3, "vt": 0.97})]


def test_interpolate_between_fits_and_beyond_them():
    values, outside = records.interpolate(FITS, 1.4)
    assert values["k"] == pytest.approx(2.6e-3) and values["vt"] == pytest.approx(0.965) and not outside
    values, outside = records.interpolate(FITS, 1.225)
    assert values["k"] == pytest.approx(2.125e-3) and not outside
    assert records.interpolate(FITS, 1.3)[0]["k"] == pytest.approx(2.5e-3)
    assert records.interpolate(FITS, 1.1) == ({"k": 2.0e-3, "vt": 0.94}, True)
    assert records.interpolate(FITS, 1.8) == ({"k": 2.7e-3, "vt": 0.97}, True)


def test_interpolate_follows_doubled_parameters():
    doubled = [(rail, {key: 2 * value for key, value in values.items()}) for rail, values in FITS]
    assert records.interpolate(doubled, 1.4)[0]["k"] == pytest.approx(2 * records.interpolate(FITS, 1.4)[0]["k"])


@pytest.mark.parametrize("fits, vddq", [
    ([], 1.4),
    (FITS[::-1], 1.4),
    (FITS[:2] + [(1.5, {"k": 2.7e-3})], 1.4),
    (FITS[:2] + [(1.5, {"k": float("nan"), "vt": 0.97})], 1.4),
    (FITS, float("nan")),
])
def test_garbled_fits_fail(fits, vddq):
    with pytest.raises(RecordError):
        records.interpolate(fits, vddq)
