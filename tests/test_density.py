"""Current density of the drawn output stage"""

import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import density  # noqa: E402
from density import DensityError, Section  # noqa: E402


def write_case(path):
    """A Metal1 strap 2 um wide and a 3 x 3 array of Via1 cuts, which may carry 2.0 and 3.6 mA."""
    cell = gdstk.Cell("case")
    cell.add(gdstk.rectangle((0, 0), (10, 2), layer=8, datatype=0))
    for column in range(3):
        for row in range(3):
            x, y = 20 + 0.48 * column, 0.48 * row
            cell.add(gdstk.rectangle((x, y), (x + 0.19, y + 0.19), layer=19, datatype=0))
    library = gdstk.Library("case", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))


def sections(strap_ma, cuts_ma):
    return [Section("strap", "m1", (5, -1, 5, 3), strap_ma),
            Section("cuts", "via1", (19.9, -0.1, 21.3, 1.3), cuts_ma)]


def over(results):
    return [section.name for section, capacity in results if capacity < section.current]


@pytest.fixture
def case(tmp_path):
    path = tmp_path / "case.gds"
    write_case(path)
    return path


def test_known_case_within_rule(case, progress):
    results = density.check(str(case), sections(1.9, 3.5))
    progress(", ".join(f"{s.name} {c:.2f} mA" for s, c in results))
    assert [round(c, 6) for _, c in results] == [2.0, 3.6]
    assert over(results) == []


def test_known_case_over_rule(case):
    assert over(density.check(str(case), sections(2.1, 3.7))) == ["strap", "cuts"]


def test_missing_gds(tmp_path):
    with pytest.raises(DensityError, match="missing"):
        density.check(str(tmp_path / "absent.gds"), sections(1.0, 1.0))


def test_garbled_gds(case):
    case.write_bytes(case.read_bytes()[:100])
    with pytest.raises(DensityError, match="cannot be read"):
        density.check(str(case), sections(1.0, 1.0))


def test_output_stage_within_rule(progress):
    results = density.check(density.GDS, density.output_stage)
    progress(f"{len(results)} sections of the termination and trim path checked")
    for section, capacity in results:
        if capacity < section.current:
            progress(f"{section.name}: {section.current:.3f} mA against {capacity:.3f} mA")
    assert over(results) == []
