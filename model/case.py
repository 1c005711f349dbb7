"""Calibration case"""

import json
import math
import os

import numpy as np

SIDES = ("p", "n")
MODES = ("long", "short")
LEVELS = 4
FINE_CODES = 32
TERM_CODES = 16
NOMINAL_IREF_UA = 100.0
TEST_CURRENTS_MA = (0.0, 1.0, 2.0)

# The calibration blocks (ladder, divider, comparator) are not built yet, so every case carries the
# architecture's planned figures for them, and every figure that depends on them says so.
PLANNED_DIVIDER_RATIO = 0.4444
PLANNED_LADDER = {"bottom_v": 0.75, "fine_step_mv": 0.2, "coarse_taps": 64, "fine_taps": 32}
PLANNED_COMPARATOR = {"offset_mv": 5.0, "noise_mv_rms": 0.3}
PLANNED_NOTE = ("ladder, divider and comparator are the architecture's planned figures "
                "until the calibration blocks exist")


class CaseError(Exception):
    pass


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CaseError(f"{where} is not a finite number: {value!r}")
    return float(value)


def _table(value, shape, where):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise CaseError(f"{where} is not a numeric table") from error
    if array.shape != shape:
        raise CaseError(f"{where} has shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise CaseError(f"{where} holds values that are not finite")
    return array


def validate(case):
    """Raise CaseError unless the case holds every key of the contract in its shape."""
    if not isinstance(case, dict):
        raise CaseError("case is not a JSON object")
    for key in ("name", "source", "vcc_v", "iref_ua", "sink_ma", "rterm_ohm", "far_end_ohm",
                "pad_current_ma", "divider_ratio", "ladder", "comparator"):
        if key not in case:
            raise CaseError(f"case lacks {key}")
    for key in ("vcc_v", "iref_ua", "far_end_ohm", "divider_ratio"):
        if _number(case[key], key) <= 0:
            raise CaseError(f"{key} must be positive")
    _table(case["sink_ma"], (3,), "sink_ma")
    for side in SIDES:
        rterm = _table(case["rterm_ohm"].get(side), (TERM_CODES,), f"rterm_ohm.{side}")
        if np.any(rterm <= 0):
            raise CaseError(f"rterm_ohm.{side} holds a resistance that is not positive")
    for mode in MODES:
        if mode not in case["pad_current_ma"]:
            raise CaseError(f"pad_current_ma lacks mode {mode}")
        for side in SIDES:
            _table(case["pad_current_ma"][mode].get(side), (FINE_CODES, LEVELS),
                   f"pad_current_ma.{mode}.{side}")
    for key in ("bottom_v", "fine_step_mv", "coarse_taps", "fine_taps"):
        _number(case["ladder"].get(key), f"ladder.{key}")
    for key in ("offset_mv", "noise_mv_rms"):
        _number(case["comparator"].get(key), f"comparator.{key}")
    return case


def load(path):
    if not os.path.isfile(path):
        raise CaseError(f"case file missing: {path}")
    try:
        with open(path) as handle:
            case = json.load(handle)
    except json.JSONDecodeError as error:
        raise CaseError(f"case file garbled: {path}: {error}") from error
    return validate(case)


def write(path, case):
    validate(case)
    with open(path, "w") as handle:
        json.dump(case, handle, indent=1)
        handle.write("\n")


def make_case(name, source, vcc, iref_ua, rterm, far_end_ohm, pad_current):
    """Case from measured tables, with the planned calibration figures."""
    scale = iref_ua / NOMINAL_IREF_UA
    case = {
        "name": name,
        "source": source,
        "vcc_v": float(vcc),
        "iref_ua": float(iref_ua),
        # The test current is mirrored from iref, so it scales with it.
        "sink_ma": [current * scale for current in TEST_CURRENTS_MA],
        "rterm_ohm": {side: [float(r) for r in rterm[side]] for side in SIDES},
        "far_end_ohm": float(far_end_ohm),
        "pad_current_ma": {mode: {side: np.asarray(pad_current[mode][side], dtype=float).tolist()
                                  for side in SIDES} for mode in MODES},
        "divider_ratio": PLANNED_DIVIDER_RATIO,
        "ladder": dict(PLANNED_LADDER),
        "comparator": dict(PLANNED_COMPARATOR),
        "planned": PLANNED_NOTE,
    }
    return validate(case)


def termination(case, side, code):
    """Single-ended termination to vcc at a trim code."""
    if not 0 <= code < TERM_CODES:
        raise CaseError(f"term_code {code} outside 0..{TERM_CODES - 1}")
    return float(case["rterm_ohm"][side][code])


def pad_voltages(case, mode, fine, level, term_code, sink_ma=0.0):
    """Solve the two pad nodes: rterm to vcc, the far end between them, driver and test sinks."""
    vcc = case["vcc_v"]
    conductance_p = 1 / termination(case, "p", term_code)
    conductance_n = 1 / termination(case, "n", term_code)
    conductance_far = 1 / case["far_end_ohm"]
    sink_p = (case["pad_current_ma"][mode]["p"][fine][level] + sink_ma) * 1e-3
    sink_n = (case["pad_current_ma"][mode]["n"][fine][level] + sink_ma) * 1e-3
    matrix = np.array([[conductance_p + conductance_far, -conductance_far],
                       [-conductance_far, conductance_n + conductance_far]])
    right = np.array([conductance_p * vcc - sink_p, conductance_n * vcc - sink_n])
    vp, vn = np.linalg.solve(matrix, right)
    return float(vp), float(vn)


def settled_levels(case, mode, fine, term_code):
    """Differential pad voltage at each of the four static symbols."""
    levels = []
    for level in range(LEVELS):
        vp, vn = pad_voltages(case, mode, fine, level, term_code)
        levels.append(vp - vn)
    return levels
