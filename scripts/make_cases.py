#!/usr/bin/env python3
"""Logic bench cases"""

import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.presets import FINE_PER_UNIT, MODES, TAPS, presets  # noqa: E402
from model.readout import Readout  # noqa: E402

CASES = ROOT / "tests" / "cases"

I_FULL_MA = 16.5
MSB_UNIT_MA = I_FULL_MA * 2 / 3 / 16
LSB_UNIT_MA = I_FULL_MA / 3 / 16
RTERM_NOMINAL = 50.0
RTERM_MIN = 46.0
RTERM_MAX = 54.0
TRIM_LOW = 0.84
TRIM_STEP = 0.02
TEST_SINK = 2
# Symbol of each termination reading, txp with the small current at 3 and txn at 0
TERM_SYMBOLS = {0: 3, 1: 0}

# Planned calibration figures until the calibration blocks exist
DIVIDER_RATIO = 0.4444
LADDER = {"bottom_v": 0.75, "fine_step_mv": 0.2, "coarse_taps": 64, "fine_taps": 32}
COMPARATOR = {"offset_mv": 5.0, "noise_mv_rms": 0.3}


def plane_currents(plane, unit_ma, bit):
    """Current a plane sinks at pad p and pad n for one data bit."""
    amount = {tap: plane[tap][0] + plane[tap][1] / FINE_PER_UNIT for tap in TAPS}
    inverted = amount["pre"] + amount["post"]
    half_dump = plane["dump"] / 2
    pad_p = unit_ma * (amount["main"] * (1 - bit) + inverted * bit + half_dump)
    pad_n = unit_ma * (amount["main"] * bit + inverted * (1 - bit) + half_dump)
    return pad_p, pad_n


def pad_table(codes, lsb_gain, driver_gain):
    table = {"p": [], "n": []}
    for fine in range(32):
        trial = json.loads(json.dumps(codes))
        trial["lsb"]["main"][1] = fine
        rows = {"p": [], "n": []}
        for symbol in range(4):
            msb_p, msb_n = plane_currents(trial["msb"], MSB_UNIT_MA * driver_gain, symbol >> 1)
            lsb_p, lsb_n = plane_currents(trial["lsb"], LSB_UNIT_MA * lsb_gain * driver_gain, symbol & 1)
            rows["p"].append(round(msb_p + lsb_p, 6))
            rows["n"].append(round(msb_n + lsb_n, 6))
        table["p"].append(rows["p"])
        table["n"].append(rows["n"])
    return table


def make_case(name, source, rppd=1.0, lsb_gain=1.0, bottom_v=LADDER["bottom_v"], vcc=2.5,
              offset_mv=COMPARATOR["offset_mv"], driver_gain=1.0):
    rterm = [round(RTERM_NOMINAL * rppd * (TRIM_LOW + TRIM_STEP * code), 4) for code in range(16)]
    preset = presets()
    return {
        "name": name,
        "source": source,
        "vcc_v": vcc,
        "iref_ua": 100.0,
        "sink_ma": [0.0, 1.0, 2.0],
        "rterm_ohm": {"p": rterm, "n": list(rterm)},
        "far_end_ohm": 100.0,
        "pad_current_ma": {mode: pad_table(preset[mode], lsb_gain, driver_gain) for mode in MODES},
        "divider_ratio": DIVIDER_RATIO,
        "ladder": dict(LADDER, bottom_v=bottom_v),
        "comparator": dict(COMPARATOR, offset_mv=offset_mv),
    }


def ladder_span(case):
    readout = Readout(case, seed=0)
    ladder = case["ladder"]
    top = readout.ladder_voltage(ladder["coarse_taps"] - 1, ladder["fine_taps"] - 1)
    return readout, ladder["bottom_v"], top


def sensed_range(case):
    """Lowest and highest comparator input of the termination readings at every code, and of the level
    readings at the codes within 46 to 54 ohm."""
    readout, _, _ = ladder_span(case)
    preset = presets(with_term_code=True)
    offset = case["comparator"]["offset_mv"] * 1e-3
    ratio = case["divider_ratio"]
    rterm = case["rterm_ohm"]
    trained = [term for term in range(16)
               if all(RTERM_MIN <= rterm[side][term] <= RTERM_MAX for side in ("p", "n"))]
    term_values, level_values = [], []
    for mode in MODES:
        for fine in range(32):
            codes = json.loads(json.dumps(preset[mode]))
            codes["lsb"]["main"][1] = fine
            for term in range(16):
                codes["term_code"] = term
                if fine == preset[mode]["lsb"]["main"][1]:
                    for side, symbol in TERM_SYMBOLS.items():
                        for isink in (0, TEST_SINK):
                            term_values.append(readout.pad_voltages(codes, symbol, isink)[side])
                if term in trained:
                    for symbol in range(4):
                        level_values.extend(readout.pad_voltages(codes, symbol, 0))
    sensed = [value * ratio + offset for value in term_values + level_values]
    return min(sensed), max(sensed)


SPECS = [
    ("nominal", "typical rppd, matched planes", {}),
    ("rppd_low", "rppd 10 % low (resistor corner)", {"rppd": 0.90}),
    ("rppd_high", "rppd 10 % high (resistor corner)", {"rppd": 1.10}),
    ("rppd_42_ohm", "rppd 16 % low, 42 ohm at term_code 8", {"rppd": 0.84}),
    ("rppd_58_ohm", "rppd 16 % high, 58 ohm at term_code 8", {"rppd": 1.16}),
    ("lsb_strong", "LSB plane 5 % strong", {"lsb_gain": 1.05}),
    ("lsb_weak", "LSB plane 5 % weak", {"lsb_gain": 0.95}),
    ("lsb_strong_near_end", "LSB plane 11 % strong, trim near fine code 0", {"lsb_gain": 1.11}),
    ("lsb_weak_near_end", "LSB plane 9.5 % weak, trim near fine code 31", {"lsb_gain": 0.905}),
    ("lsb_strong_past_end", "LSB plane 25 % strong, past the trim range", {"lsb_gain": 1.25}),
    ("lsb_weak_past_end", "LSB plane 15 % weak, past the trim range", {"lsb_gain": 0.85}),
    ("ladder_out_of_range", "ladder bottom at 1.5 V, above every pad", {"bottom_v": 1.5}),
    ("vcc_low_rppd_high", "vcc 2.375 V, rppd 16 % high", {"vcc": 2.375, "rppd": 1.16}),
    ("vcc_low_rppd_high_offset_up", "vcc 2.375 V, rppd 16 % high, comparator offset +15 mV",
     {"vcc": 2.375, "rppd": 1.16, "offset_mv": 15.0}),
    ("vcc_low_rppd_high_offset_down", "vcc 2.375 V, rppd 16 % high, comparator offset -15 mV",
     {"vcc": 2.375, "rppd": 1.16, "offset_mv": -15.0}),
    ("dead_driver", "driver tails off, every level equal", {"driver_gain": 0.0}),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(CASES))
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)

    for name, description, options in SPECS:
        source = f"project-written case generated by scripts/make_cases.py: {description}, linear driver of 16.5 mA"
        case = make_case(name, source, **options)
        low, high = sensed_range(case)
        _, bottom, top = ladder_span(case)
        inside = bottom < low and high < top
        if inside != (name != "ladder_out_of_range"):
            raise SystemExit(f"make_cases: {name} senses {low:.4f} to {high:.4f} V against a ladder "
                             f"of {bottom:.4f} to {top:.4f} V")
        path = folder / f"{name}.json"
        path.write_text(json.dumps(case, indent=1) + "\n")
        print(f"make_cases: {path.name}, comparator input {low:.4f} to {high:.4f} V, "
              f"ladder {bottom:.4f} to {top:.4f} V")


if __name__ == "__main__":
    main()
