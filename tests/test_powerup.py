"""Power-up bench ramp tests"""

import numpy as np
import pytest

from benches.powerup import SEGMENT_STEPS, SEQUENCES, SOURCES, STATES, share_params, waveform


def shares_at(params, ramp):
    return tuple(params[f"{source}_offset"] + params[f"{source}_slope"]
                 * min(max(ramp - params[f"{source}_start"], 0), 1) for source in SOURCES)


@pytest.mark.parametrize("name", list(SEQUENCES))
def test_sequence_passes_each_state(name, progress):
    start, moves = SEQUENCES[name]
    params = share_params(start, moves)
    expected = list(start)
    assert shares_at(params, 0) == tuple(expected)
    for segment, (source, direction) in enumerate(moves):
        expected[SOURCES.index(source)] = 1 if direction > 0 else 0
        assert shares_at(params, segment + 1) == tuple(expected)
    progress(f"{name}: {start} to {tuple(expected)} in {len(moves)} steps")


@pytest.mark.parametrize("name", list(STATES))
def test_state_holds_at_every_ramp(name):
    params = share_params(STATES[name])
    for ramp in (0, 0.5, 3):
        assert shares_at(params, ramp) == STATES[name]


def test_ramp_step_is_exact():
    step = 1 / SEGMENT_STEPS
    assert sum([step] * (3 * SEGMENT_STEPS)) == 3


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
    joined = waveform([first, second])
    assert joined.length == 3
    assert list(joined.voltage("a")) == [0.0, 0.1, 0.7]
