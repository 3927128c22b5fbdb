"""Tests of the bottom search on made-up staircases."""

import pytest

from gmcbench.macro import Step, bottom_search

TARGET = 24.75e6


def staircase(*masters_mhz, stop_at=None, drift_at=None):
    steps = []
    for k, master in enumerate(masters_mhz):
        vtune = round(1.5 - 0.1 * k, 2)
        oscillating = stop_at is None or k < stop_at
        drift = 5.0 if k == drift_at else 0.1
        steps.append(Step(vtune, master * 1e6, 0.2 if oscillating else 0.0, drift, oscillating))
    return steps


class Confirmer:
    """Stands in for the settle: the AC edge of each step, in MHz, from a table."""

    def __init__(self, edges_mhz):
        self.edges = edges_mhz
        self.calls = []

    def __call__(self, step):
        self.calls.append(step.vtune)
        edge = self.edges.get(step.vtune)
        return None if edge is None else (edge * 1e6, f"settle at {step.vtune}")


def test_stops_at_the_first_confirmed_edge_below_the_target():
    confirm = Confirmer({1.3: 24.0})
    search = bottom_search(staircase(40, 32, 24, 18), 1.0, TARGET, confirm)
    assert search.code == 1
    assert search.step.vtune == 1.3
    assert search.edge_hz == pytest.approx(24.0e6)
    assert confirm.calls == [1.3]


def test_steps_on_while_the_confirmed_edge_is_above_the_target():
    # the ratio from the top says 24.5 MHz, but the AC reads 25.07 MHz, and a lower step still oscillates
    confirm = Confirmer({1.3: 25.07, 1.2: 21.0})
    search = bottom_search(staircase(40, 32, 24.5, 19), 1.0, TARGET, confirm)
    assert search.code == 1
    assert search.step.vtune == 1.2
    assert confirm.calls == [1.3, 1.2]


def test_ratio_scales_the_estimate_both_ways():
    # a ratio above 1 keeps a 24 MHz master above the target, so the settle waits for the next step
    confirm = Confirmer({1.2: 22.0})
    search = bottom_search(staircase(40, 30, 24, 20), 1.05, TARGET, confirm)
    assert confirm.calls == [1.2]
    assert search.edge_hz == pytest.approx(22.0e6)
    confirm = Confirmer({1.3: 24.5})
    search = bottom_search(staircase(40, 30, 26, 20), 0.95, TARGET, confirm)
    assert confirm.calls == [1.3]


def test_master_stopping_ends_the_walk_at_the_last_good_step():
    confirm = Confirmer({1.4: 27.0})
    search = bottom_search(staircase(40, 30, 20, 15, stop_at=2), 1.0, TARGET, confirm)
    assert search.code == 2
    assert "stopped at vtune 1.30" in search.reason
    assert search.step.vtune == 1.4
    assert search.edge_hz == pytest.approx(27.0e6)


def test_unsettled_step_ends_the_walk():
    confirm = Confirmer({1.4: 27.0})
    search = bottom_search(staircase(40, 30, 20, drift_at=2), 1.0, TARGET, confirm)
    assert search.code == 4
    assert search.step.vtune == 1.4


def test_failed_settle_gives_no_edge():
    confirm = Confirmer({})
    search = bottom_search(staircase(40, 24), 1.0, TARGET, confirm)
    assert search.code == 5
    assert search.step is None


def test_end_of_staircase_confirms_the_last_step():
    confirm = Confirmer({1.3: 26.0})
    search = bottom_search(staircase(40, 32, 27), 1.0, TARGET, confirm)
    assert search.code == 3
    assert search.step.vtune == 1.3
    assert confirm.calls == [1.3]


def test_no_oscillating_step_gives_no_edge():
    confirm = Confirmer({1.5: 40.0})
    search = bottom_search(staircase(40, 32, stop_at=0), 1.0, TARGET, confirm)
    assert search.step is None
    assert confirm.calls == []
