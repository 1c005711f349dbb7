"""Device stress tests"""

import numpy as np
import pytest

from measure.stress import (Netlist, StressError, Waveform, check, flatten, largest_vce,
                            saved_vectors)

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
