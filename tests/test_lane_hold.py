"""Held calibration ladder of the lane bench"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import benches.lane as lane_bench  # noqa: E402

PARENT = ROOT / "circuits" / "tx_cal.spice"


def statements(path):
    """Logical lines of a netlist, continuations joined, comments dropped."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def test_ladder_becomes_a_source(tmp_path, progress):
    progress("checking that the PRBS run's copy of tx_cal holds the tap by a source")
    held = lane_bench.held_calibration(str(tmp_path), 0.7501)
    before = statements(PARENT)
    after = statements(held)

    # Only the ladder instance is replaced
    assert [line for line in before if line.split()[0] == "Xladder"]
    assert not [line for line in after if line.split()[-1] == "cal_ladder"]
    assert [line for line in before if line.split()[0] != "Xladder"] == \
        [line for line in after if not line.split()[0].endswith("_hold")]

    # Tap held at the given voltage through the hold resistor
    source = [line.split() for line in after if line.startswith("vxladder_hold")]
    resistor = [line.split() for line in after if line.startswith("rxladder_hold")]
    assert source == [["vxladder_hold", "tap_hold", "vss", "0.750100"]]
    assert resistor == [["rxladder_hold", "tap_hold", "tap", str(lane_bench.HOLD_OHMS)]]


def test_missing_ladder_fails(tmp_path, progress):
    progress("checking that a tx_cal without its ladder instance fails")
    parent = tmp_path / "tx_cal.spice"
    parent.write_text("\n".join(line for line in PARENT.read_text().splitlines()
                                if not line.startswith(("Xladder", "+ cal_fine0"))))
    with pytest.raises(lane_bench.BenchError, match="Xladder"):
        lane_bench.held_calibration(str(tmp_path), 0.75, str(parent))
