"""Device stress tests"""

import numpy as np
import pytest

from measure.stress import (Netlist, StressError, Waveform, check, flatten, largest_vbc, largest_vce,
                            lv_peak, saved_vectors)

NETLIST = """* stress case
.subckt cell a b c vcc vss
xm1 a b vss vss sg13_lv_nmos w=1u
+ l=0.13u
XM2 c b vcc vcc sg13_hv_pmos w=1u l=0.45u ; trim switch
xq1 c a e vss npn13G2 Nx=1
xq2 vcc b e vss npn13G2 Nx=1
xr1 e vss vss rppd w=1u l=2u
.ends cell
xu1 n1 n2 n3 vcc 0 cell
xu2 n4 n5 n6 vcc 0 cell
xu3 n7 n8 n9 vcc 0 cell
xm9 n10 n11 vcc vcc sg13_hv_pmos w=1u l=0.45u
xm10 n10 n12 vcc vcc sg13_hv_pmos w=1u l=0.45u
"""


def cell_values(prefix, pins, drain, gate, collector, currents):
    a, b, c = pins
    return {
        f"v({a})": drain, f"v({b})": gate, f"v({c})": collector,
        f"v({prefix}.e)": np.full(4, 0.8),
        f"i(@q.{prefix}.xq1.qnpn13g2[ic])": currents[0],
        f"i(@q.{prefix}.xq2.qnpn13g2[ic])": currents[1],
    }


def case(swapped):
    """Cell A has an lv drain at 1.4 V and a conducting HBT at VCE 1.7 V, cell B neither."""
    ones = np.ones(4)
    stressed = dict(drain=1.4 * ones, gate=0.6 * ones, collector=np.array([2.3, 2.3, 2.0, 2.0]),
                    currents=(np.array([1e-3, 1e-3, 2e-3, 2e-3]), np.array([1e-3, 1e-3, 1e-6, 1e-6])))
    calm = dict(drain=1.0 * ones, gate=0.6 * ones, collector=np.array([2.1, 2.2, 2.3, 2.45]),
                currents=(np.array([2e-3, 2e-3, 2e-3, 1e-8]), np.full(4, 5e-7)))
    first, second = (calm, stressed) if swapped else (stressed, calm)
    vectors = {"time": np.arange(4) * 1e-9, "v(vcc)": 2.5 * ones}
    vectors.update(cell_values("xu1", ("n1", "n2", "n3"), **first))
    vectors.update(cell_values("xu2", ("n4", "n5", "n6"), **second))
    vectors.update(cell_values("xu3", ("n7", "n8", "n9"), 1.0 * ones, -0.4 * ones, 2.4 * ones,
                               (np.full(4, 1e-9), np.full(4, 1e-9))))
    vectors["v(n10)"] = 2.0 * ones
    vectors["v(n11)"] = (-1.0 if swapped else -1.2) * ones
    vectors["v(n12)"] = (-1.2 if swapped else -1.0) * ones
    return vectors


@pytest.fixture(scope="module")
def devices():
    netlist = Netlist()
    netlist.add_text(NETLIST)
    return flatten(netlist)


def test_flatten_names(devices):
    print("flattening the case netlist to ngspice net names")
    by_path = {device.path: device for device in devices}
    assert len(devices) == 14
    assert by_path["xu1.xm1"].nets == {"d": "n1", "g": "n2", "s": "0", "b": "0"}
    assert by_path["xu2.xm2"].model == "sg13_hv_pmos"
    assert by_path["xu2.xm2"].nets == {"d": "n6", "g": "n5", "s": "vcc", "b": "vcc"}
    assert by_path["xu3.xq1"].nets == {"c": "n9", "b": "n7", "e": "xu3.e", "bn": "0"}
    assert by_path["xu1.xm1"].params["l"] == "0.13u"
    assert by_path["xu1.xm1"].cells == ("cell",)
    assert by_path["xm9"].cells == ()
    assert "xu1.xr1" not in by_path
    vectors = saved_vectors(devices)
    assert "v(xu2.e)" in vectors and "v(0)" not in vectors
    assert "@q.xu1.xq2.qnpn13g2[ic]" in vectors


@pytest.mark.parametrize("swapped", [False, True])
def test_overstress_count(devices, swapped):
    stressed, calm = ("xu2", "xu1") if swapped else ("xu1", "xu2")
    print(f"stress case with cell {stressed} stressed and {calm} calm")
    report = check(devices, case(swapped))
    expected = {f"{stressed}.xm1", f"{stressed}.xq2", "xu3.xm1", "xm10" if swapped else "xm9"}
    print(f"overstressed: {sorted(report.overstressed)}")
    assert set(report.overstressed) == expected
    assert report.count == 4
    assert report.worst_mos[f"{stressed}.xm1"] == pytest.approx(1.4)
    assert report.worst_mos["xu3.xm1"] == pytest.approx(1.4)
    assert report.hbt_vce[f"{stressed}.xq2"] == pytest.approx(1.7)
    assert report.hbt_vce[f"{stressed}.xq1"] == pytest.approx(1.5)
    assert report.hbt_vce[f"{calm}.xq1"] == pytest.approx(1.5)
    assert np.isnan(report.hbt_vce[f"{calm}.xq2"])
    assert np.isnan(report.hbt_vce["xu3.xq2"])
    assert largest_vce(report, [f"{stressed}.xq1", f"{stressed}.xq2"]) == pytest.approx(1.7)
    assert largest_vce(report, [f"{calm}.xq1", f"{calm}.xq2"]) == pytest.approx(1.5)
    with pytest.raises(StressError):
        largest_vce(report, ["xu3.xq1", "xu3.xq2"])


def test_missing_vector_raises(devices):
    print("a stress check without a needed vector must raise")
    vectors = case(False)
    del vectors["v(xu2.e)"]
    with pytest.raises(StressError):
        check(devices, vectors)
    vectors = case(False)
    del vectors["i(@q.xu3.xq1.qnpn13g2[ic])"]
    with pytest.raises(StressError):
        check(devices, vectors)
    with pytest.raises(StressError):
        Waveform({"v(n1)": np.ones(4)})


def test_bad_netlists_raise(tmp_path):
    print("missing files, wrong port counts and open subcircuits must raise")
    netlist = Netlist()
    with pytest.raises(StressError):
        netlist.add_file(str(tmp_path / "absent.spice"))
    netlist.add_text(".subckt pair a b\nxm1 a b a b sg13_lv_nmos\n.ends\nx1 n1 pair\n")
    with pytest.raises(StressError):
        flatten(netlist)
    with pytest.raises(StressError):
        Netlist().add_text(".subckt open a\nxm1 a a a a sg13_lv_nmos\n")
    with pytest.raises(StressError):
        flatten_text("xm1 a b c sg13_lv_nmos\n")


def flatten_text(text):
    netlist = Netlist()
    netlist.add_text(text)
    return flatten(netlist)


PAIRS = """* two pairs
.subckt pair inp inn outp outn tail
xqa outn inp tail 0 npn13G2 Nx=1
xqb outp inn tail 0 npn13G2 Nx=1
.ends pair
xp1 a1 b1 c1 d1 t1 pair
xp2 a2 b2 c2 d2 t2 pair
"""


def pair_values(index, forward):
    """Device qa conducts with VBC reaching forward, qb is off with its junction 0.7 V forward."""
    return {
        f"v(a{index})": np.full(3, 2.2), f"v(d{index})": np.array([2.2 - forward, 2.1, 2.3]),
        f"v(b{index})": np.full(3, 2.5), f"v(c{index})": np.full(3, 1.8),
        f"v(t{index})": np.full(3, 1.4),
        f"i(@q.xp{index}.xqa.qnpn13g2[ic])": np.array([2e-3, 2e-3, 2e-3]),
        f"i(@q.xp{index}.xqb.qnpn13g2[ic])": np.full(3, 1e-6),
    }


def pair_case(first, second):
    vectors = {"time": np.arange(3) * 1e-9}
    vectors.update(pair_values(1, first))
    vectors.update(pair_values(2, second))
    return vectors


@pytest.mark.parametrize("first, second, worst", [(0.25, 0.35, "xp2.xqa"), (0.35, 0.25, "xp1.xqa")])
def test_largest_vbc(first, second, worst):
    print(f"forward VBC {first} V in pair 1 and {second} V in pair 2, off devices at 0.7 V")
    devices = flatten_text(PAIRS)
    report = check(devices, pair_case(first, second))
    assert report.hbt_vbc["xp1.xqa"] == pytest.approx(first)
    assert report.hbt_vbc["xp2.xqa"] == pytest.approx(second)
    assert np.isnan(report.hbt_vbc["xp1.xqb"])
    assert largest_vbc(report) == (pytest.approx(0.35), worst)
    assert largest_vbc(report, ["xp1.xqa", "xp1.xqb"]) == (pytest.approx(first), "xp1.xqa")


def test_vbc_bad_input_raises():
    print("a missing base voltage or no conducting HBT must raise")
    devices = flatten_text(PAIRS)
    vectors = pair_case(0.2, 0.3)
    del vectors["v(b2)"]
    with pytest.raises(StressError):
        check(devices, vectors)
    report = check(devices, pair_case(0.2, 0.3))
    with pytest.raises(StressError):
        largest_vbc(report, ["xp1.xqb", "xp2.xqb"])


@pytest.mark.parametrize("swapped", [False, True])
def test_lv_peak(devices, swapped):
    stressed = "xu2" if swapped else "xu1"
    print(f"thin-oxide peak in cell {stressed}, past the 3.7 V thick-oxide devices")
    vectors = case(swapped)
    vectors["v(n7)"] = np.full(4, 0.9)
    report = check(devices, vectors)
    assert lv_peak(report, devices) == (pytest.approx(1.4), f"{stressed}.xm1")
    assert report.worst_mos["xu3.xm1"] == pytest.approx(1.3)
    assert max(report.worst_mos.values()) == pytest.approx(3.7)
    with pytest.raises(StressError):
        lv_peak(report, [device for device in devices if device.model.startswith("sg13_hv")])
