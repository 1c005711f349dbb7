"""Pad and comparator readout of a case"""

import copy
import json
import math
from pathlib import Path

import numpy as np

from model.levels import LevelError, rlm
from model.presets import MODES, PLANES, TAPS, presets

SIDES = ("p", "n")
TERM_CODES = 16
FINE_CODES = 32
SYMBOLS = 4
ISINK_CODES = 3


class CaseError(Exception):
    pass


def _number(value, name, low=None, high=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CaseError(f"{name} must be a finite number, not {value!r}")
    if low is not None and value < low:
        raise CaseError(f"{name} = {value} is below {low}")
    if high is not None and value > high:
        raise CaseError(f"{name} = {value} is above {high}")
    return float(value)


def _list(value, name, length):
    if not isinstance(value, list) or len(value) != length:
        raise CaseError(f"{name} must be a list of {length}")
    return value


def _field(case, key):
    if key not in case:
        raise CaseError(f"case has no {key}")
    return case[key]


def _sides(case, key):
    """A figure given once for both sides, or as {"p": ..., "n": ...}, as a dict by side."""
    value = _field(case, key)
    if isinstance(value, dict):
        if set(value) != set(SIDES):
            raise CaseError(f"{key} must hold exactly the sides p and n")
        return dict(value)
    return {side: value for side in SIDES}


def load_case(source):
    """Checked copy of a case, from a dict or a JSON file."""
    if isinstance(source, (str, Path)):
        try:
            case = json.loads(Path(source).read_text())
        except (OSError, ValueError) as error:
            raise CaseError(f"cannot read case {source}: {error}") from error
    else:
        case = copy.deepcopy(source)
    if not isinstance(case, dict):
        raise CaseError("a case must be a JSON object")

    if not isinstance(_field(case, "name"), str):
        raise CaseError("case name must be a string")
    _number(_field(case, "vcc_v"), "vcc_v", 0.5, 5.0)
    _number(_field(case, "iref_ua"), "iref_ua", 1.0)
    for side, sink in _sides(case, "sink_ma").items():
        for code, value in enumerate(_list(sink, f"sink_ma.{side}", ISINK_CODES)):
            _number(value, f"sink_ma.{side}[{code}]", 0.0)

    rterm = _field(case, "rterm_ohm")
    if not isinstance(rterm, dict):
        raise CaseError("rterm_ohm must map p and n to lists")
    for side in SIDES:
        for code, value in enumerate(_list(rterm.get(side), f"rterm_ohm.{side}", TERM_CODES)):
            _number(value, f"rterm_ohm.{side}[{code}]", 1.0)
    _number(_field(case, "far_end_ohm"), "far_end_ohm", 1.0)

    currents = _field(case, "pad_current_ma")
    if not isinstance(currents, dict):
        raise CaseError("pad_current_ma must map modes to sides")
    for mode in MODES:
        table = currents.get(mode)
        if not isinstance(table, dict):
            raise CaseError(f"pad_current_ma has no {mode} mode")
        for side in SIDES:
            rows = _list(table.get(side), f"pad_current_ma.{mode}.{side}", FINE_CODES)
            for fine, row in enumerate(rows):
                for symbol, value in enumerate(_list(row, f"pad_current_ma.{mode}.{side}[{fine}]", SYMBOLS)):
                    _number(value, f"pad_current_ma.{mode}.{side}[{fine}][{symbol}]", 0.0, 100.0)

    for side, ratio in _sides(case, "divider_ratio").items():
        _number(ratio, f"divider_ratio.{side}", 0.01, 1.0)
    ladder = _field(case, "ladder")
    if not isinstance(ladder, dict):
        raise CaseError("ladder must be an object")
    _number(_field(ladder, "bottom_v"), "ladder.bottom_v")
    _number(_field(ladder, "fine_step_mv"), "ladder.fine_step_mv", 1e-3, 100.0)
    for key in ("coarse_taps", "fine_taps"):
        value = _field(ladder, key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 2:
            raise CaseError(f"ladder.{key} must be an integer of at least 2")
    if "tap_v" in ladder:
        rows = _list(ladder["tap_v"], "ladder.tap_v", ladder["coarse_taps"])
        for coarse, row in enumerate(rows):
            for fine, value in enumerate(_list(row, f"ladder.tap_v[{coarse}]", ladder["fine_taps"])):
                _number(value, f"ladder.tap_v[{coarse}][{fine}]", 0.0)
    comparator = _field(case, "comparator")
    if not isinstance(comparator, dict):
        raise CaseError("comparator must be an object")
    _number(_field(comparator, "offset_mv"), "comparator.offset_mv", -100.0, 100.0)
    _number(_field(comparator, "noise_mv_rms"), "comparator.noise_mv_rms", 0.0, 100.0)
    return case


class Readout:
    """Pads, test sinks, divider, ladder and comparator of one case."""

    def __init__(self, case, seed):
        self.case = load_case(case)
        self.rng = np.random.default_rng(seed)
        self.presets = presets()
        self.solved = {}
        self.sinks = _sides(self.case, "sink_ma")
        self.ratios = _sides(self.case, "divider_ratio")

    def mode_of(self, codes):
        """Mode whose preset the codes hold, and their LSB main fine code."""
        for mode in MODES:
            preset = self.presets[mode]
            if all(_plane_matches(codes, preset, plane) for plane in PLANES):
                fine = codes["lsb"]["main"][1]
                if not 0 <= fine < FINE_CODES:
                    raise CaseError(f"LSB main fine code {fine} is outside 0..{FINE_CODES - 1}")
                return mode, fine
        raise CaseError(f"codes match no preset of the case's table: {codes}")

    def pad_currents(self, codes, symbol):
        """Driver current sunk at each pad (A)."""
        if symbol not in range(SYMBOLS):
            raise CaseError(f"symbol {symbol} is not a PAM4 level")
        mode, fine = self.mode_of(codes)
        table = self.case["pad_current_ma"][mode]
        return tuple(table[side][fine][symbol] * 1e-3 for side in SIDES)

    def pad_voltages(self, codes, symbol, isink_code):
        """Settled pad voltages (V) with the driver at a static symbol and the test sinks at a code."""
        if isink_code not in range(ISINK_CODES):
            raise CaseError(f"cal_isink {isink_code} is not a test current code")
        term = codes.get("term_code")
        if term not in range(TERM_CODES):
            raise CaseError(f"term_code {term!r} is outside 0..{TERM_CODES - 1}")
        mode, fine = self.mode_of(codes)
        if symbol not in range(SYMBOLS):
            raise CaseError(f"symbol {symbol} is not a PAM4 level")
        key = (mode, fine, term, symbol, isink_code)
        if key not in self.solved:
            self.solved[key] = self._solve(mode, fine, term, symbol, isink_code)
        return self.solved[key]

    def _solve(self, mode, fine, term, symbol, isink_code):
        conductance_p = 1.0 / self.case["rterm_ohm"]["p"][term]
        conductance_n = 1.0 / self.case["rterm_ohm"]["n"][term]
        conductance_far = 1.0 / self.case["far_end_ohm"]
        sink_p, sink_n = (self.sinks[side][isink_code] * 1e-3 for side in SIDES)
        table = self.case["pad_current_ma"][mode]
        current_p, current_n = (table[side][fine][symbol] * 1e-3 for side in SIDES)
        vcc = self.case["vcc_v"]

        matrix = np.array([[conductance_p + conductance_far, -conductance_far],
                           [-conductance_far, conductance_n + conductance_far]])
        source = np.array([vcc * conductance_p - current_p - sink_p,
                           vcc * conductance_n - current_n - sink_n])
        vp, vn = np.linalg.solve(matrix, source)
        return float(vp), float(vn)

    def ladder_voltage(self, coarse, fine):
        ladder = self.case["ladder"]
        if coarse not in range(ladder["coarse_taps"]) or fine not in range(ladder["fine_taps"]):
            raise CaseError(f"ladder code ({coarse}, {fine}) is outside the ladder")
        if "tap_v" in ladder:
            return ladder["tap_v"][coarse][fine]
        return ladder["bottom_v"] + (coarse * ladder["fine_taps"] + fine) * ladder["fine_step_mv"] * 1e-3

    def decide(self, codes, symbol, isink_code, side, coarse, fine):
        """One comparator decision, 1 when the selected pad is above the ladder."""
        if side not in (0, 1):
            raise CaseError(f"cal_side {side} is neither 0 (p) nor 1 (n)")
        pad = self.pad_voltages(codes, symbol, isink_code)[side]
        comparator = self.case["comparator"]
        sensed = (self.ratios[SIDES[side]] * pad + comparator["offset_mv"] * 1e-3
                  + self.rng.normal(0.0, comparator["noise_mv_rms"] * 1e-3))
        return int(sensed > self.ladder_voltage(coarse, fine))


def _plane_matches(codes, preset, plane):
    try:
        given = codes[plane]
        wanted = preset[plane]
        if given["dump"] != wanted["dump"]:
            return False
        for tap in TAPS:
            if list(given[tap])[0] != wanted[tap][0]:
                return False
            if not (plane == "lsb" and tap == "main") and list(given[tap])[1] != wanted[tap][1]:
                return False
    except (KeyError, TypeError, IndexError) as error:
        raise CaseError(f"codes are not in the codes format: {error}") from error
    return True


def settled_levels(readout, codes):
    """Differential levels (vp - vn) of symbols 0 to 3 at the codes, test sinks off."""
    levels = []
    for symbol in range(SYMBOLS):
        vp, vn = readout.pad_voltages(codes, symbol, 0)
        levels.append(vp - vn)
    return levels


def level_mismatch_ratio(levels):
    """RLM = min(3 ES1, 3 ES2, 2 - 3 ES1, 2 - 3 ES2) of four settled levels."""
    if len(levels) != SYMBOLS:
        raise CaseError(f"RLM needs {SYMBOLS} levels, not {len(levels)}")
    try:
        return rlm([float(level) for level in levels])
    except LevelError as error:
        raise CaseError(f"RLM is undefined: {error}") from error
