"""Model case and level tests"""

import json

import numpy as np
import pytest

from model import case as case_file
from model.levels import LevelError, deemphasis_db, rlm, walk_steps_pct


def measured_blocks(sink=(0.0, 1.0, 2.0)):
    """Calibration figures as the model bench hands them over."""
    return {"divider_ratio": {"p": 0.4444, "n": 0.4440},
            "sink_ma": {"p": list(sink), "n": list(sink)},
            "ladder": {"bottom_v": 0.75, "fine_step_mv": 0.2, "coarse_taps": 64, "fine_taps": 32},
            "comparator": {"offset_mv": 0.2, "noise_mv_rms": 0.35}}


def linear_case(rterm=50.0, far_end=100.0, weight=1.0):
    """Driver of 16.5 mA split 2:1 between the planes, a unit of the LSB DAC per fine code."""
    full = 16.5
    currents = {}
    for mode in case_file.MODES:
        currents[mode] = {"p": [], "n": []}
        for fine in range(case_file.FINE_CODES):
            lsb = weight * full / 3 * (1 + (fine - 16) / 256)
            msb = 2 * full / 3
            rows_p, rows_n = [], []
            for level in range(4):
                msb_bit, lsb_bit = level >> 1, level & 1
                rows_n.append(msb * msb_bit + lsb * lsb_bit)
                rows_p.append(msb * (1 - msb_bit) + lsb * (1 - lsb_bit))
            currents[mode]["p"].append(rows_p)
            currents[mode]["n"].append(rows_n)
    rterms = {side: [rterm] * case_file.TERM_CODES for side in case_file.SIDES}
    return case_file.make_case("linear", "test", 2.5, 100.0, rterms, far_end, currents, measured_blocks())


def test_levels_by_hand(progress):
    progress("pad levels of a linear driver")
    case = linear_case()
    levels = case_file.settled_levels(case, "long", 16, 8)
    # 50 ohm on each side and 100 ohm across: 25 ohm differential per mA of steered current
    assert levels[3] == pytest.approx(16.5 * 25e-3, rel=1e-9)
    assert levels[0] == pytest.approx(-16.5 * 25e-3, rel=1e-9)
    assert levels[1] == pytest.approx(-16.5 / 3 * 25e-3, rel=1e-9)


def test_test_current_drop(progress):
    progress("the test current drops 100 mV over 50 ohm")
    case = linear_case()
    quiet = case_file.pad_voltages(case, "long", 16, 0, 8)
    loaded = case_file.pad_voltages(case, "long", 16, 0, 8, sink_ma=2.0)
    assert quiet[0] - loaded[0] == pytest.approx(0.100, rel=1e-9)
    assert quiet[1] - loaded[1] == pytest.approx(0.100, rel=1e-9)


def test_rlm_by_hand(progress):
    progress("RLM of even and uneven levels, in both orders")
    assert rlm([-3, -1, 1, 3]) == pytest.approx(1.0)
    # a low inner level limits through ES1 in one order and through ES2 in the other
    assert rlm([-3, -0.7, 1, 3]) == pytest.approx(0.7)
    assert rlm([-3, -1, 0.7, 3]) == pytest.approx(0.7)
    # a high inner level limits through 2 - 3 ES
    assert rlm([-3, -1.3, 1, 3]) == pytest.approx(0.7)
    assert rlm([-3, -1, 1.3, 3]) == pytest.approx(0.7)


def test_rlm_of_the_case(progress):
    progress("an LSB plane 3 % weak gives RLM near 0.96")
    levels = case_file.settled_levels(linear_case(weight=0.97), "long", 16, 8)
    lsb = 0.97 * 5.5
    outer, inner = (11 + lsb) * 25e-3, (11 - lsb) * 25e-3
    assert rlm(levels) == pytest.approx(rlm([-outer, -inner, inner, outer]), rel=1e-9)
    assert 0.95 < rlm(levels) < 0.97


def test_rlm_refuses_bad_levels(progress):
    progress("RLM refuses three levels and coinciding ends")
    with pytest.raises(LevelError):
        rlm([0, 1, 2])
    with pytest.raises(LevelError):
        rlm([1, 1, 1, 1])


def test_deemphasis_by_hand(progress):
    progress("8 dB from 30.1 % post")
    post = 0.301
    assert deemphasis_db(1.0, 1 - 2 * post) == pytest.approx(8.0, abs=0.02)
    assert deemphasis_db(1.0, 1.0) == 0.0
    with pytest.raises(LevelError):
        deemphasis_db(1.0, -0.2)


def test_walk_steps_pick_largest(progress):
    progress("largest walk step in both orders")
    assert max(walk_steps_pct([1.0, 0.99, 0.97, 0.96], 1.0)) == pytest.approx(2.0)
    assert max(walk_steps_pct([1.0, 0.98, 0.97, 0.96], 1.0)) == pytest.approx(2.0)
    assert max(walk_steps_pct([1.0, 0.99, 0.98, 0.96], 1.0)) == pytest.approx(2.0)


def test_case_round_trip(tmp_path, progress):
    progress("case written and read back")
    path = tmp_path / "case.json"
    case_file.write(path, linear_case())
    back = case_file.load(path)
    assert back["rterm_ohm"]["p"][8] == 50.0
    assert back["sink_ma"] == {"p": [0.0, 1.0, 2.0], "n": [0.0, 1.0, 2.0]}
    assert back["divider_ratio"] == {"p": 0.4444, "n": 0.4440}
    assert "planned" not in back


def test_case_missing(tmp_path, progress):
    progress("missing case fails")
    with pytest.raises(case_file.CaseError):
        case_file.load(tmp_path / "none.json")


@pytest.mark.parametrize("damage", ["json", "key", "shape", "nan", "negative", "ratio_side", "ratio_range",
                                    "sink_shape", "sink_text"])
def test_case_garbled(tmp_path, progress, damage):
    progress(f"garbled case ({damage}) fails")
    case = linear_case()
    path = tmp_path / "case.json"
    if damage == "json":
        path.write_text(json.dumps(case)[:-20])
    else:
        if damage == "key":
            del case["far_end_ohm"]
        elif damage == "shape":
            case["pad_current_ma"]["long"]["p"] = case["pad_current_ma"]["long"]["p"][:31]
        elif damage == "nan":
            case["rterm_ohm"]["n"][3] = float("nan")
        elif damage == "negative":
            case["rterm_ohm"]["n"][3] = -50.0
        elif damage == "ratio_side":
            case["divider_ratio"] = {"p": 0.4444, "x": 0.4444}
        elif damage == "ratio_range":
            case["divider_ratio"]["n"] = 1.5
        elif damage == "sink_shape":
            case["sink_ma"]["n"] = [0.0, 1.0]
        elif damage == "sink_text":
            case["sink_ma"]["p"][1] = "1.0"
        path.write_text(json.dumps(case))
    with pytest.raises(case_file.CaseError):
        case_file.load(path)


def test_case_takes_measured_sinks(progress):
    progress("the case carries the sink currents measured at its iref, side by side")
    rterms = {side: [50.0] * 16 for side in "pn"}
    currents = {mode: {side: np.zeros((32, 4)).tolist() for side in "pn"} for mode in case_file.MODES}
    blocks = measured_blocks(sink=(0.0, 0.99, 1.98))
    blocks["sink_ma"]["n"] = [0.0, 1.0, 2.01]
    case = case_file.make_case("low", "test", 2.5, 99.0, rterms, 100.0, currents, blocks)
    assert case["sink_ma"]["p"] == pytest.approx([0.0, 0.99, 1.98])
    assert case["sink_ma"]["n"] == pytest.approx([0.0, 1.0, 2.01])


def test_case_needs_every_block(progress):
    progress("a case without measured comparator figures is refused")
    rterms = {side: [50.0] * 16 for side in "pn"}
    currents = {mode: {side: np.zeros((32, 4)).tolist() for side in "pn"} for mode in case_file.MODES}
    blocks = measured_blocks()
    del blocks["comparator"]
    with pytest.raises(case_file.CaseError):
        case_file.make_case("low", "test", 2.5, 100.0, rterms, 100.0, currents, blocks)
