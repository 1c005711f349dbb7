"""Power-up bench ramp tests"""

import numpy as np
import pytest

from benches.powerup import (SEGMENT_STEPS, SEQUENCES, SOURCES, STATES, SWEEPS, SWEPT_STATES, BenchError, joined,
                             ramp_points, share_at, share_terms, sweep_of, sweep_plots, waveform)


def shares_at(shares, moves, position):
    terms = share_terms(shares, moves)
    return tuple(share_at(terms[source], position) for source in SOURCES)


@pytest.mark.parametrize("name", list(SEQUENCES))
def test_sequence_passes_each_state(name, progress):
    start, moves = SEQUENCES[name]
    expected = list(start)
    assert shares_at(start, moves, 0) == tuple(expected)
    for segment, (source, direction) in enumerate(moves):
        expected[SOURCES.index(source)] = 1 if direction > 0 else 0
        assert shares_at(start, moves, segment + 1) == tuple(expected)
    progress(f"{name}: {start} to {tuple(expected)} in {len(moves)} steps")


@pytest.mark.parametrize("sweep", list(SWEEPS))
def test_sweep_runs_its_sequences_in_turn(sweep):
    shares, moves = sweep_of(SWEEPS[sweep])
    begin = 0
    for name in SWEEPS[sweep]:
        start, steps = SEQUENCES[name]
        assert shares_at(shares, moves, begin) == start
        for position in range(len(steps) + 1):
            assert shares_at(shares, moves, begin + position) == shares_at(start, steps, position)
        begin += len(steps)


@pytest.mark.parametrize("state", list(SWEPT_STATES))
def test_swept_state_lies_on_its_sequence(state):
    sequence, point = SWEPT_STATES[state]
    start, moves = SEQUENCES[sequence]
    assert shares_at(start, moves, point / SEGMENT_STEPS) == STATES[state]


@pytest.mark.parametrize("name", list(STATES))
def test_state_holds_at_every_ramp(name):
    for position in (0, 0.5, 3):
        assert shares_at(STATES[name], (), position) == STATES[name]


def test_ramp_step_is_exact():
    step = 1 / SEGMENT_STEPS
    assert sum([step] * (3 * SEGMENT_STEPS)) == 3


def test_ramp_points_split():
    assert ramp_points(0, 3) == [0, 1, 2, 3]
    points = ramp_points(0, 3, {2})
    assert points[:2] == [0, 1] and points[-2:] == [2, 3] and len(points) == 4 + 7
    assert all(later > earlier for earlier, later in zip(points, points[1:]))
    assert ramp_points(5, 4, {4}) == [5] + [5 - step / 8 for step in range(1, 8)] + [4]


class Plot:
    def __init__(self, data):
        self.data = data
        self.names = list(data)
        self.points = len(next(iter(data.values())))

    def __getitem__(self, name):
        return self.data[name]


def test_waveform_joins_parts_in_order():
    first = Plot({"v(a)": np.array([0.0, 0.1]), "v(ramp)": np.array([0.0, 0.5])})
    second = Plot({"v(a)": np.array([0.7]), "v(ramp)": np.array([1.0])})
    both = waveform(joined([first, second]))
    assert both.length == 3
    assert list(both.voltage("a")) == [0.0, 0.1, 0.7]
    last = waveform(joined([first, second]), np.array([False, False, True]))
    assert last.length == 1 and list(last.voltage("a")) == [0.7]


class Sweeps:
    """Stand-in for ngspice that solves every ramp point but those it is told fail, and fails every
    point after a failure."""

    def __init__(self, fails):
        self.fails = fails
        self.runs = []

    def __call__(self, part, shares, moves, points):
        self.runs.append((part, list(points)))
        done = next((index for index, point in enumerate(points) if self.fails(part, index, point)), len(points))
        plot = Plot({"v(position)": np.array(points[:done]) / SEGMENT_STEPS}) if done else None
        return plot, (BenchError("no convergence") if done < len(points) else None)


def test_sweep_splits_the_step_it_cannot_cross():
    sweeps = Sweeps(lambda part, index, point: part == "vcc_first_0" and point == 50)
    plots = sweep_plots("vcc_first", SWEEPS["vcc_first"], sweeps)
    assert [part for part, _ in sweeps.runs] == ["vcc_first_0", "vcc_first_1"]
    assert len(plots) == 1 and plots[0].points == 97 + 7
    assert sweeps.runs[1][1][49:58] == [49] + [49 + step / 8 for step in range(1, 8)] + [50]


def test_sweep_starts_again_after_a_split_step_fails():
    sweeps = Sweeps(lambda part, index, point: part in ("vcc_first_0", "vcc_first_1") and point == 50)
    plots = sweep_plots("vcc_first", SWEEPS["vcc_first"], sweeps)
    assert [part for part, _ in sweeps.runs] == ["vcc_first_0", "vcc_first_1", "vcc_first_2"]
    assert sweeps.runs[2][1][:2] == [50, 51]
    positions = np.concatenate([plot["v(position)"] for plot in plots]) * SEGMENT_STEPS
    assert set(range(97)) <= set(np.round(positions, 6))


def test_sweep_bridges_back_to_a_point_no_fresh_solve_finds():
    def fails(part, index, point):
        return (part in ("vcc_first_0", "vcc_first_1") and point == 50) or (part == "vcc_first_2" and index == 0)
    sweeps = Sweeps(fails)
    plots = sweep_plots("vcc_first", SWEEPS["vcc_first"], sweeps)
    parts = [part for part, _ in sweeps.runs]
    assert parts == ["vcc_first_0", "vcc_first_1", "vcc_first_2", "vcc_first_2_back", "vcc_first_3"]
    positions = np.concatenate([plot["v(position)"] for plot in plots]) * SEGMENT_STEPS
    assert set(range(97)) <= set(np.round(positions, 6))
