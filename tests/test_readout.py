"""Readout and preset tests"""

import copy
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.presets import PresetError, plane_current, presets  # noqa: E402
from model.readout import CaseError, Readout, load_case  # noqa: E402

CASES = ROOT / "tests" / "cases"


def hand_case():
    """Case whose pad voltages are worked out by hand below."""
    long_rows = {"p": [[10.0, 10.0, 10.0, 10.0]] * 32, "n": [[0.0, 0.0, 0.0, 0.0]] * 32}
    return {
        "name": "hand",
        "source": "worked by hand",
        "vcc_v": 2.5,
        "iref_ua": 100.0,
        "sink_ma": [0.0, 1.0, 2.0],
        "rterm_ohm": {"p": [50.0] * 16, "n": [50.0] * 16},
        "far_end_ohm": 100.0,
        "pad_current_ma": {"long": long_rows, "short": copy.deepcopy(long_rows)},
        "divider_ratio": 0.5,
        "ladder": {"bottom_v": 1.0, "fine_step_mv": 0.2, "coarse_taps": 64, "fine_taps": 32},
        "comparator": {"offset_mv": 0.0, "noise_mv_rms": 0.0},
    }


def long_codes(term_code=8, fine=16):
    codes = copy.deepcopy(presets()["long"])
    codes["term_code"] = term_code
    codes["lsb"]["main"][1] = fine
    return codes


def ladder_code(volts, case):
    steps = round((volts - case["ladder"]["bottom_v"]) / (case["ladder"]["fine_step_mv"] * 1e-3))
    return divmod(steps, case["ladder"]["fine_taps"])


def test_pad_voltages_by_hand(progress):
    progress("checking pad voltages of 10 mA into pad p against a hand solution")
    # 10 mA into 50 ohm || (100 + 50) ohm drops pad p by 375 mV, and pad n by a third of that
    readout = Readout(hand_case(), seed=1)
    vp, vn = readout.pad_voltages(long_codes(), 0, 0)
    assert vp == pytest.approx(2.125, abs=1e-9)
    assert vn == pytest.approx(2.375, abs=1e-9)

    # 2 mA at both pads flows through the terminations alone, 100 mV each
    vp2, vn2 = readout.pad_voltages(long_codes(), 0, 2)
    assert vp - vp2 == pytest.approx(0.100, abs=1e-9)
    assert vn - vn2 == pytest.approx(0.100, abs=1e-9)


def test_termination_code_selects_resistor(progress):
    progress("checking that term_code picks its own rterm entry on each side")
    case = hand_case()
    case["rterm_ohm"]["p"][3] = 40.0
    case["rterm_ohm"]["n"][3] = 60.0
    readout = Readout(case, seed=1)
    vp0, vn0 = readout.pad_voltages(long_codes(term_code=3), 0, 0)
    vp2, vn2 = readout.pad_voltages(long_codes(term_code=3), 0, 2)
    # Unequal sides let 0.2 mA of the test currents cross the far end: 88 and 108 mV, not 80 and 120
    assert vp0 - vp2 == pytest.approx(0.088, abs=1e-9)
    assert vn0 - vn2 == pytest.approx(0.108, abs=1e-9)


def test_decision_side_and_sign(progress):
    progress("checking the comparator's side and sign around both pads")
    case = hand_case()
    readout = Readout(case, seed=1)
    # Ladder between the sensed pads: 0.5 x 2.125 V and 0.5 x 2.375 V
    coarse, fine = ladder_code(1.125, case)
    assert readout.decide(long_codes(), 0, 0, 0, coarse, fine) == 0
    assert readout.decide(long_codes(), 0, 0, 1, coarse, fine) == 1

    # One step either side of pad p
    coarse, fine = ladder_code(0.5 * 2.125 - 0.0002, case)
    assert readout.decide(long_codes(), 0, 0, 0, coarse, fine) == 1
    coarse, fine = ladder_code(0.5 * 2.125 + 0.0002, case)
    assert readout.decide(long_codes(), 0, 0, 0, coarse, fine) == 0


def test_offset_moves_threshold(progress):
    progress("checking that a positive offset raises the sensed pad")
    case = hand_case()
    case["comparator"]["offset_mv"] = 5.0
    readout = Readout(case, seed=1)
    coarse, fine = ladder_code(0.5 * 2.125 + 0.003, case)
    assert readout.decide(long_codes(), 0, 0, 0, coarse, fine) == 1


def test_symbol_and_fine_code_select_currents(progress):
    progress("checking that symbol and LSB fine code pick their table entries")
    case = hand_case()
    rows = [[0.0, 2.0, 4.0, 6.0] for _ in range(32)]
    rows[20] = [0.0, 8.0, 4.0, 6.0]
    case["pad_current_ma"]["long"]["p"] = rows
    readout = Readout(case, seed=1)
    assert readout.pad_currents(long_codes(), 3)[0] == pytest.approx(6e-3)
    assert readout.pad_currents(long_codes(), 1)[0] == pytest.approx(2e-3)
    assert readout.pad_currents(long_codes(fine=20), 1)[0] == pytest.approx(8e-3)


def test_noise_is_seeded(progress):
    progress("checking that comparator noise repeats with its seed")
    case = hand_case()
    case["comparator"]["noise_mv_rms"] = 1.0
    coarse, fine = ladder_code(0.5 * 2.125, case)
    runs = []
    for seed in (7, 7, 8):
        readout = Readout(case, seed=seed)
        runs.append([readout.decide(long_codes(), 0, 0, 0, coarse, fine) for _ in range(64)])
    assert runs[0] == runs[1]
    assert runs[0] != runs[2]
    assert 8 < sum(runs[0]) < 56


def test_unknown_codes_fail(progress):
    progress("checking that codes outside the case's presets fail")
    readout = Readout(hand_case(), seed=1)
    codes = long_codes()
    codes["msb"]["post"][0] = 5
    with pytest.raises(CaseError):
        readout.pad_voltages(codes, 0, 0)
    with pytest.raises(CaseError):
        readout.pad_voltages(long_codes(term_code=16), 0, 0)
    with pytest.raises(CaseError):
        readout.pad_voltages(long_codes(), 4, 0)


def test_sides_carry_their_own_sink_and_ratio(progress):
    progress("checking that each side reads with its own sink current and divider ratio")
    case = hand_case()
    case["sink_ma"] = {"p": [0.0, 1.0, 2.0], "n": [0.0, 1.1, 2.2]}
    case["divider_ratio"] = {"p": 0.5, "n": 0.46}
    readout = Readout(case, seed=1)
    vp0, vn0 = readout.pad_voltages(long_codes(), 0, 0)
    vp2, vn2 = readout.pad_voltages(long_codes(), 0, 2)
    # 0.2 mA more at n: 50 ohm || 150 ohm passes 37.5 ohm at n and 12.5 ohm at p
    assert vp0 - vp2 == pytest.approx(0.100 + 0.2e-3 * 12.5, abs=1e-9)
    assert vn0 - vn2 == pytest.approx(0.110 - 0.2e-3 * 12.5, abs=1e-9)

    # Pad p senses 0.5 x 2.125 V = 1.0625 V and pad n 0.46 x 2.375 V = 1.0925 V, not 1.1875 V
    between = ladder_code(1.075, case)
    assert readout.decide(long_codes(), 0, 0, 0, *between) == 0
    assert readout.decide(long_codes(), 0, 0, 1, *between) == 1
    above_n = ladder_code(1.1, case)
    assert readout.decide(long_codes(), 0, 0, 1, *above_n) == 0
    below_p = ladder_code(1.05, case)
    assert readout.decide(long_codes(), 0, 0, 0, *below_p) == 1

def test_ladder_table_replaces_straight_line(progress):
    progress("checking that a measured ladder table sets the threshold in place of the straight line")
    case = hand_case()
    case["ladder"]["tap_v"] = [[1.0 + (coarse * 32 + fine) * 0.0002 + 0.003 for fine in range(32)]
                               for coarse in range(64)]
    readout = Readout(case, seed=1)
    coarse, fine = ladder_code(0.5 * 2.125 - 0.0025, hand_case())
    assert readout.ladder_voltage(coarse, fine) == pytest.approx(0.5 * 2.125 + 0.0005, abs=1e-9)
    assert readout.decide(long_codes(), 0, 0, 0, coarse, fine) == 0
    assert Readout(hand_case(), seed=1).decide(long_codes(), 0, 0, 0, coarse, fine) == 1


@pytest.mark.parametrize("garble", ["missing", "short_table", "text", "negative", "not_json", "one_side_ratio",
                                    "short_side_sink", "no_comparator", "short_ladder"])
def test_garbled_case_fails(garble, tmp_path, progress):
    progress(f"checking that a garbled case ({garble}) fails")
    case = hand_case()
    if garble == "missing":
        del case["rterm_ohm"]
    elif garble == "short_table":
        case["pad_current_ma"]["short"]["n"] = case["pad_current_ma"]["short"]["n"][:31]
    elif garble == "text":
        case["far_end_ohm"] = "100"
    elif garble == "negative":
        case["sink_ma"][2] = -2.0
    elif garble == "one_side_ratio":
        case["divider_ratio"] = {"p": 0.5}
    elif garble == "short_side_sink":
        case["sink_ma"] = {"p": [0.0, 1.0, 2.0], "n": [0.0, 1.0]}
    elif garble == "no_comparator":
        del case["comparator"]
    elif garble == "short_ladder":
        case["ladder"]["tap_v"] = [[1.0] * 32] * 63
    path = tmp_path / "case.json"
    path.write_text("{ not json" if garble == "not_json" else json.dumps(case))
    with pytest.raises(CaseError):
        load_case(path)
    with pytest.raises(CaseError):
        Readout(str(path), seed=1)


def test_missing_case_fails(tmp_path, progress):
    progress("checking that a missing case file fails")
    with pytest.raises(CaseError):
        load_case(tmp_path / "absent.json")


def test_project_cases_load(progress):
    progress("checking every case in tests/cases")
    names = sorted(path.stem for path in CASES.glob("*.json"))
    assert "nominal" in names and "ladder_out_of_range" in names
    for path in CASES.glob("*.json"):
        assert load_case(path)["name"] == path.stem


def test_presets_from_rtl(progress):
    progress("checking the presets read from the register block")
    preset = presets(with_term_code=True)
    assert preset["long"]["msb"] == {"pre": [0, 0], "main": [12, 0], "post": [4, 0], "dump": 0}
    assert preset["long"]["lsb"]["main"] == [11, 16]
    assert preset["short"]["msb"] == {"pre": [0, 0], "main": [12, 0], "post": [3, 0], "dump": 1}
    assert preset["short"]["lsb"]["main"] == [11, 16]
    assert preset["long"]["term_code"] == 8
    for mode in preset.values():
        assert plane_current(mode["msb"]) == 16
        assert plane_current(mode["lsb"]) == 16


def test_presets_garbled_rtl_fails(tmp_path, progress):
    progress("checking that a register block with a broken preset fails")
    source = (ROOT / "rtl" / "tx_regs.sv").read_text()
    broken = tmp_path / "tx_regs.sv"
    broken.write_text(source.replace("LONG_MSB_POST_UNITS  = 4", "LONG_MSB_POST_UNITS  = 5"))
    with pytest.raises(PresetError):
        presets(broken)
    broken.write_text(source.replace("localparam int SHORT_LSB_DUMP_UNITS", "localparam int SHORT_LSB_DUMP_COUNT"))
    with pytest.raises(PresetError):
        presets(broken)
    with pytest.raises(PresetError):
        presets(tmp_path / "absent.sv")


def test_level_mismatch_ratio(progress):
    progress("checking RLM on even, skewed and collapsed levels")
    from model.readout import level_mismatch_ratio
    assert level_mismatch_ratio([0.0, 1.0, 2.0, 3.0]) == pytest.approx(1.0)
    assert level_mismatch_ratio([3.0, 2.0, 1.0, 0.0]) == pytest.approx(1.0)
    # One inner level 0.2 off, either one, gives 0.6
    assert level_mismatch_ratio([0.0, 1.2, 2.0, 3.0]) == pytest.approx(0.6)
    assert level_mismatch_ratio([0.0, 1.0, 2.2, 3.0]) == pytest.approx(0.6)
    assert level_mismatch_ratio([0.0, 0.9, 2.0, 3.0]) == pytest.approx(0.8)
    assert level_mismatch_ratio([0.0, 1.0, 2.1, 3.0]) == pytest.approx(0.8)
    # LSB at half its weight puts the inner levels at the thirds of the MSB step
    assert level_mismatch_ratio([0.0, 0.5, 2.5, 3.0]) == pytest.approx(0.0)
    with pytest.raises(CaseError):
        level_mismatch_ratio([1.0, 1.0, 1.0, 1.0])
    with pytest.raises(CaseError):
        level_mismatch_ratio([0.0, 1.0, 2.0])


def test_settled_levels_of_nominal_case(progress):
    progress("checking that the nominal case's preset levels are even and rise with the symbol")
    from model.readout import level_mismatch_ratio, settled_levels
    readout = Readout(CASES / "nominal.json", seed=1)
    levels = settled_levels(readout, long_codes())
    assert levels == sorted(levels)
    assert level_mismatch_ratio(levels) == pytest.approx(1.0, abs=1e-6)
    weak = Readout(CASES / "lsb_weak.json", seed=1)
    assert level_mismatch_ratio(settled_levels(weak, long_codes())) < 0.95
