"""Logic bench check tests"""

import copy
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# Put benches/ last, so that "model" is the package and not benches/model.py
sys.path.insert(0, str(ROOT))
if str(ROOT / "benches") not in sys.path:
    sys.path.append(str(ROOT / "benches"))

from logic import (TRAINING, TRAINING_MS, check_training, find_run, first_trim_fine, groups,  # noqa: E402
                   serial_levels, walk_misses)
from model.presets import presets  # noqa: E402
from model.readout import Readout  # noqa: E402
from train import BenchError, thermometer_units, training_faults  # noqa: E402

CASES = ROOT / "tests" / "cases"
DONE = {"busy": 0, "done": 1, "term_timeout": 0, "preset_timeout": 0, "trim_timeout": 0, "trim_low": 0,
        "trim_high": 0, "walk_active": 0, "walk_end": 0, "applied_mode": 0, "term_valid": 1, "loaded": 1, "trim_flat": 0}


def lines(levels):
    """MSB and LSB line words of one group of 64 levels, line i holding level i."""
    msb = sum((level >> 1) << line for line, level in enumerate(levels))
    lsb = sum((level & 1) << line for line, level in enumerate(levels))
    return msb, lsb


def test_serial_order(progress):
    progress("checking that line 8m + j is sent at 8m + j, MSB above LSB")
    first = [(3 * i + 1) % 4 for i in range(64)]
    second = [(i // 3) % 4 for i in range(64)]
    stream = serial_levels([lines(first), lines(second)])
    assert stream == first + second
    msb, lsb = lines(first)
    assert serial_levels([(lsb, msb)]) != first


def test_find_run_alignment(progress):
    progress("checking that a run is found only at a group boundary")
    reference = [1, 2, 3, 0, 2, 1] * 20
    stream = [0] * 64 + reference + [0] * 70
    assert find_run(stream, reference) == 64
    assert find_run([0] * 10 + reference + [0] * 200, reference) is None
    assert find_run([0] * 300, reference) is None


def test_first_trim_fine(progress):
    progress("checking that the trim's first code follows the last test-current reading")
    rows = [(10, 8, 0, 0, 1024, 16, 0), (20, 8, 2, 0, 900, 16, 0), (30, 8, 2, 1, 800, 16, 0),
            (40, 8, 0, 0, 1024, 14, 0), (50, 8, 0, 0, 1000, 13, 1)]
    assert first_trim_fine(rows, 0) == 14
    assert first_trim_fine(rows, 35) == 14
    assert first_trim_fine(rows, 45) == 13
    assert first_trim_fine(rows, 60) is None


def test_thermometer_units(progress):
    progress("checking thermometer decoding and a broken code")
    assert thermometer_units({"pins": 0b0111}, "pins") == 3
    assert thermometer_units({"pins": 0}, "pins") == 0
    with pytest.raises(BenchError):
        thermometer_units({"pins": 0b0101}, "pins")


def make_walk(preset, steps, offset=0):
    walk = []
    for step in range(steps):
        codes = copy.deepcopy(preset)
        for plane in ("msb", "lsb"):
            on = 256 - 16 * preset[plane]["dump"] + (offset if plane == "lsb" else 0)
            codes[plane]["pre"] = [0, 0]
            codes[plane]["main"] = list(divmod(on - step, 16))
            codes[plane]["post"] = list(divmod(step, 16))
        codes["term_code"] = 8
        walk.append(codes)
    return walk


def test_walk_checks(progress):
    progress("checking the walk checks on a good walk and on broken ones")
    preset = presets(with_term_code=True)["long"]
    trained = copy.deepcopy(preset)
    trained["lsb"]["main"][1] = 13
    good = make_walk(preset, 81, offset=-3)
    misses, deemphasis = walk_misses(good, trained, preset)
    assert misses == []
    assert deemphasis == pytest.approx(8.52, abs=0.01)

    misses, _ = walk_misses(make_walk(preset, 70, offset=-3), trained, preset)
    assert any("dB" in miss for miss in misses)

    skipped = good[:40] + good[41:]
    assert walk_misses(skipped, trained, preset)[0]

    unbalanced = copy.deepcopy(good)
    unbalanced[5]["lsb"]["main"][1] += 1
    assert walk_misses(unbalanced, trained, preset)[0]


def test_training_checks(progress):
    progress("checking the training checks on good and bad codes")
    preset = presets(with_term_code=True)["long"]
    readout = Readout(CASES / "nominal.json", seed=1)
    misses, rlm = check_training(readout, preset, copy.deepcopy(preset), DONE, "trimmed", 16)
    assert misses == [] and rlm == pytest.approx(1.0, abs=1e-6)

    low_term = copy.deepcopy(preset)
    low_term["term_code"] = 0
    assert any("rterm" in miss for miss in check_training(readout, preset, low_term, DONE, "trimmed", 16)[0])

    off_trim = copy.deepcopy(preset)
    off_trim["lsb"]["main"][1] = 29
    misses, rlm = check_training(readout, preset, off_trim, DONE, "trimmed", 16)
    assert rlm < 0.95 and any("RLM" in miss for miss in misses)

    assert any("started" in miss for miss in check_training(readout, preset, preset, DONE, "trimmed", 20)[0])
    assert check_training(readout, preset, preset, dict(DONE, trim_low=1), "trimmed", 16)[0]
    saturated = copy.deepcopy(preset)
    saturated["lsb"]["main"][1] = 0
    assert check_training(readout, preset, saturated, dict(DONE, trim_low=1), "trim_low", 16)[0] == []
    assert check_training(readout, preset, saturated, DONE, "trim_low", 16)[0]

    timed_out = dict(DONE, done=0, term_valid=0, term_timeout=1)
    assert check_training(readout, preset, preset, timed_out, "term_timeout", None)[0] == []
    assert check_training(readout, preset, preset, DONE, "term_timeout", None)[0]

    flat = dict(DONE, done=0, trim_flat=1)
    assert check_training(readout, preset, preset, flat, "trim_flat", None)[0] == []
    assert check_training(readout, preset, preset, DONE, "trim_flat", None)[0]
    assert check_training(readout, preset, preset, flat, "trimmed", 16)[0]
    assert check_training(readout, preset, low_term, flat, "trim_flat", None)[0]


def test_training_faults(progress):
    progress("checking which endings of a training forbid its codes")
    assert training_faults(DONE) == []
    assert training_faults(dict(DONE, done=0)) == ["not done"]
    assert training_faults(dict(DONE, term_valid=0)) == ["no valid termination (term_valid 0)"]
    for name in ("term_timeout", "preset_timeout", "trim_timeout", "trim_low", "trim_high", "trim_flat"):
        assert training_faults(dict(DONE, **{name: 1})) == [f"{name} set"]
    partial = dict(DONE)
    del partial["trim_flat"]
    assert training_faults(partial) == ["no trim_flat flag in the result"]


def test_case_groups(progress):
    progress("checking that the cases are shared among the processes with the first one in group 0")
    names = [("reset", 0.0), ("a", 5.0), ("b", 4.0), ("c", 3.0), ("d", 1.0), ("e", 1.0)]
    group = groups(names, 2)
    assert group["reset"] == 0 and set(group) == {name for name, _ in names}
    load = [sum(cost for name, cost in names if group[name] == g) for g in range(2)]
    assert abs(load[0] - load[1]) <= 1.0
    assert set(TRAINING_MS) == {name for name, *_ in TRAINING}
