"""Training flag and termination reading tests"""

import copy
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import benches.lane as lane_bench  # noqa: E402
import benches.model as model_bench  # noqa: E402
from benches.cal import train_case  # noqa: E402
from model.presets import presets  # noqa: E402

CASES = ROOT / "tests" / "cases"
OUT_OF_RANGE = CASES / "ladder_out_of_range.json"
NOMINAL = CASES / "nominal.json"

TRACE = """time_ns,term_code,cal_isink,cal_side,ladder_code,lsb_main_fine,symbol
100,8,0,0,1024,16,3
200,8,0,0,1536,16,3
300,8,2,0,1024,16,3
400,8,0,1,1024,16,0
500,8,2,1,1024,16,0
600,12,0,0,1024,16,3
700,12,2,0,1024,16,3
800,12,0,1,1024,16,0
900,12,2,1,1024,16,0
1000,12,0,0,1024,16,0
"""


@pytest.fixture(scope="module")
def model_failure(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_train")
    with pytest.raises(model_bench.BenchError) as failure:
        model_bench.train(str(folder), str(OUT_OF_RANGE), "iref100")
    return failure.value


def sensed(case, term_code, side, symbol, isink, fine):
    """Voltage at the comparator for one pad, from the two-node network solved by hand."""
    conductance = {pad: 1 / case["rterm_ohm"][pad][term_code] for pad in "pn"}
    far = 1 / case["far_end_ohm"]
    source = {pad: case["vcc_v"] * conductance[pad]
              - (case["pad_current_ma"]["long"][pad][fine][symbol] + case["sink_ma"][isink]) * 1e-3
              for pad in "pn"}
    determinant = (conductance["p"] + far) * (conductance["n"] + far) - far ** 2
    pads = {"p": (source["p"] * (conductance["n"] + far) + far * source["n"]) / determinant,
            "n": (source["n"] * (conductance["p"] + far) + far * source["p"]) / determinant}
    return case["divider_ratio"] * pads["pn"[side]] + case["comparator"]["offset_mv"] * 1e-3


def test_model_training_fails_on_term_timeout(model_failure, progress):
    progress(f"model bench on ladder_out_of_range: {model_failure}")
    assert "term_timeout" in str(model_failure)
    assert "term_valid 0" in str(model_failure)


def test_lane_names_the_flag(model_failure, monkeypatch, tmp_path, progress):
    def failing_run(*arguments, **options):
        raise model_failure

    monkeypatch.setattr(model_bench, "run", failing_run)
    with pytest.raises(lane_bench.BenchError) as failure:
        lane_bench.lane_codes(str(tmp_path), "header.spice", "netlist.spice", "tt", None)
    progress(f"lane bench: {failure.value}")
    assert "term_timeout" in str(failure.value)


def test_cal_training_fails_on_term_timeout(tmp_path, progress):
    with pytest.raises(model_bench.BenchError) as failure:
        train_case(str(tmp_path), str(OUT_OF_RANGE), "iref99")
    progress(f"cal bench on ladder_out_of_range: {failure.value}")
    assert "term_timeout" in str(failure.value)


def test_term_read_margin(tmp_path, progress):
    trace = tmp_path / "trace.csv"
    trace.write_text(TRACE)
    case = json.loads(NOMINAL.read_text())
    preset_fine = presets()["long"]["lsb"]["main"][1]
    codes = copy.deepcopy(presets()["long"])
    codes["lsb"]["main"][1] = preset_fine + 4
    codes["term_code"] = 12

    # Least reading: code 12 under the test current on pad p, against the bottom
    margin, worst = model_bench.term_read_margin(str(NOMINAL), str(trace), codes)
    bottom = case["ladder"]["bottom_v"]
    expected = (sensed(case, 12, 0, 3, 2, preset_fine) - bottom) * 1e3
    progress(f"margin {margin:.3f} mV on the nominal case, {expected:.3f} mV by hand")
    assert margin == pytest.approx(expected, abs=1e-6)
    assert (worst["term_code"], worst["cal_isink"], worst["cal_side"], worst["symbol"], worst["end"]) == \
        (12, 2, 0, 3, "bottom")

    # The trim's row after the last test-current reading sits lower and is left out
    assert (sensed(case, 12, 0, 0, 0, preset_fine) - bottom) * 1e3 < margin

    # A ladder above every pad gives a negative margin
    margin, worst = model_bench.term_read_margin(str(OUT_OF_RANGE), str(trace), codes)
    progress(f"margin {margin:.1f} mV with the ladder out of range")
    assert margin < 0
    assert worst["end"] == "bottom"

    # A trace without the test current holds no termination step
    trace.write_text(TRACE.splitlines()[0] + "\n100,8,0,0,1024,16,3\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.term_read_margin(str(NOMINAL), str(trace), codes)
