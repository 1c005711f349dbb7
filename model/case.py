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
ISINK_CODES = 3
CALIBRATION_KEYS = ("divider_ratio", "sink_ma", "ladder", "comparator")


class CaseError(Exception):
    pass


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CaseError(f"{where} is not a finite number: {value!r}")
    return float(value)


def _entries(value):
    if isinstance(value, (list, tuple)):
        for item in value:
            yield from _entries(item)
    else:
        yield value


def _table(value, shape, where):
    if any(isinstance(item, (bool, str)) or item is None for item in _entries(value)):
        raise CaseError(f"{where} holds entries that are not numbers")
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
    for key in ("vcc_v", "iref_ua", "far_end_ohm"):
        if _number(case[key], key) <= 0:
            raise CaseError(f"{key} must be positive")
    for side, ratio in per_side(case["divider_ratio"], "divider_ratio").items():
        if not 0 < _number(ratio, f"divider_ratio.{side}") <= 1:
            raise CaseError(f"divider_ratio.{side} must lie in (0, 1]")
    for side, sinks in per_side(case["sink_ma"], "sink_ma").items():
        if np.any(_table(sinks, (ISINK_CODES,), f"sink_ma.{side}") < 0):
            raise CaseError(f"sink_ma.{side} holds a negative current")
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
    if "tap_v" in case["ladder"]:
        shape = (int(case["ladder"]["coarse_taps"]), int(case["ladder"]["fine_taps"]))
        _table(case["ladder"]["tap_v"], shape, "ladder.tap_v")
    for key in ("offset_mv", "noise_mv_rms"):
        _number(case["comparator"].get(key), f"comparator.{key}")
    return case


def per_side(value, where):
    """A figure given once for both sides, or as {"p": ..., "n": ...}, as a dict by side."""
    if isinstance(value, dict):
        if set(value) != set(SIDES):
            raise CaseError(f"{where} must hold exactly the sides p and n")
        return dict(value)
    return {side: value for side in SIDES}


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


def make_case(name, source, vcc, iref_ua, rterm, far_end_ohm, pad_current, calibration):
    """Case from measured tables and the measured calibration blocks (divider ratio and sink
    currents by side, ladder, comparator)."""
    missing = [key for key in CALIBRATION_KEYS if key not in calibration]
    if missing:
        raise CaseError(f"calibration figures lack {', '.join(missing)}")
    case = {
        "name": name,
        "source": source,
        "vcc_v": float(vcc),
        "iref_ua": float(iref_ua),
        "sink_ma": {side: [float(i) for i in sinks]
                    for side, sinks in per_side(calibration["sink_ma"], "sink_ma").items()},
        "rterm_ohm": {side: [float(r) for r in rterm[side]] for side in SIDES},
        "far_end_ohm": float(far_end_ohm),
        "pad_current_ma": {mode: {side: np.asarray(pad_current[mode][side], dtype=float).tolist()
                                  for side in SIDES} for mode in MODES},
        "divider_ratio": {side: float(ratio)
                          for side, ratio in per_side(calibration["divider_ratio"], "divider_ratio").items()},
        "ladder": dict(calibration["ladder"]),
        "comparator": dict(calibration["comparator"]),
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
