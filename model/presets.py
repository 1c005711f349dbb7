"""FFE presets from the register block"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REGISTERS = ROOT / "rtl" / "tx_regs.sv"
SEQUENCER = ROOT / "rtl" / "tx_train.sv"

MODES = ("long", "short")
PLANES = ("msb", "lsb")
TAPS = ("pre", "main", "post")
SEGMENTS = {"pre": 3, "main": 16, "post": 6, "dump": 8}
PLANE_UNITS = 16
FINE_PER_UNIT = 16
FINE_TOP = 31

PRESET_LINE = re.compile(r"localparam\s+int\s+(LONG|SHORT)_(MSB|LSB)_(PRE|MAIN|POST|DUMP)_(UNITS|FINE)\s*=\s*(\d+)\s*;")
TERM_RESET_LINE = re.compile(r"localparam\s+logic\s*\[3:0\]\s*TERM_RESET\s*=\s*4'd(\d+)\s*;")


class PresetError(Exception):
    pass


def plane_current(plane):
    """Units on in a plane, fine codes counted in units."""
    total = plane["dump"]
    for tap in TAPS:
        units, fine = plane[tap]
        total += units + fine / FINE_PER_UNIT
    return total


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PresetError(f"cannot read {path}: {error}") from error


def term_code_reset(path=SEQUENCER):
    found = TERM_RESET_LINE.findall(_read(path))
    if len(found) != 1:
        raise PresetError(f"{path} must hold exactly one TERM_RESET")
    return int(found[0])


def presets(path=REGISTERS, with_term_code=False):
    """Codes of every mode's preset, as the RTL resets them."""
    fields = {}
    for mode, plane, tap, kind, value in PRESET_LINE.findall(_read(path)):
        key = (mode.lower(), plane.lower(), tap.lower(), kind.lower())
        if key in fields:
            raise PresetError(f"{'_'.join(key)} is defined twice in {path}")
        fields[key] = int(value)

    result = {}
    for mode in MODES:
        codes = {}
        for plane in PLANES:
            entry = {}
            for tap in TAPS:
                try:
                    units = fields.pop((mode, plane, tap, "units"))
                    fine = fields.pop((mode, plane, tap, "fine"))
                except KeyError as error:
                    raise PresetError(f"{mode} {plane} {tap} is missing from {path}") from error
                if not 0 <= units <= SEGMENTS[tap] or not 0 <= fine <= FINE_TOP:
                    raise PresetError(f"{mode} {plane} {tap} ({units}, {fine}) is outside its segments")
                entry[tap] = [units, fine]
            try:
                entry["dump"] = fields.pop((mode, plane, "dump", "units"))
            except KeyError as error:
                raise PresetError(f"{mode} {plane} dump is missing from {path}") from error
            if not 0 <= entry["dump"] <= SEGMENTS["dump"]:
                raise PresetError(f"{mode} {plane} dump {entry['dump']} is outside its segments")
            if plane_current(entry) != PLANE_UNITS:
                raise PresetError(f"{mode} {plane} holds {plane_current(entry)} units, not {PLANE_UNITS}")
            codes[plane] = entry
        if with_term_code:
            codes["term_code"] = term_code_reset()
        result[mode] = codes
    if fields:
        raise PresetError(f"unexpected preset fields in {path}: {sorted(fields)}")
    return result
