"""Energy table by block"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.append(os.path.join(ROOT, "benches"))

import energy  # noqa: E402

CELLS = """
.subckt cml_latch dp dn ckp ckn qp qn vbh vcc vss
.ends
.subckt tail_seg out en hold vbh vdd vss params: units=1
.ends
.subckt tx_retimer d q vcc vdd vss
xa d q ck ckb q2 q2b vbh vcc vss cml_latch
xr q vcc vss rppd w=1u l=2u
.ends
.subckt tx_ffe a b vcc vdd vss
.ends
.subckt tx_driver a vcc vdd vss
xseg a en hold vbh vdd vss tail_seg units=2
.ends
.subckt tx_cal a vcc vss
.ends
.subckt bias iref vbn vbh vbq vcas vcg vmid vcc vdd vss
.ends
"""


@pytest.fixture
def cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    return energy.read_subckts([str(path)])


class Plot(dict):
    pass


def test_each_leaf_gets_its_own_supply(cells):
    print("checking that every leaf cell of a parent is put on supplies of its own")
    body = ["xretimer_msb d q supply_vcc supply_vdd vss tx_retimer",
            "xbias iref vbn vbh vbq vcas vcg vmid supply_vcc supply_vdd vss bias",
            "xffe a b supply_vcc supply_vdd vss tx_ffe", "xdriver a supply_vcc supply_vdd vss tx_driver",
            "xcal a supply_vcc vss tx_cal", "cwire q vss 5f"]
    parents, lines, sources = energy.lane_deck(cells, body, {"supply_vcc": "vcc", "supply_vdd": "vdd"})
    assert ".subckt tx_retimer_split d q vcc vdd vss vcc__xa__cml_latch" in parents
    assert "xr q vcc vss rppd" in parents
    assert sources["vcc_xretimer_msb_xa"] == ("vcc", "retimers and cml_in")
    assert sources["vdd_xdriver_xseg"] == ("vdd", "driver tails, dump and termination")
    assert sources["vcc_xbias"] == ("vcc", "bias") and sources["vdd_xbias"] == ("vdd", "bias")
    assert sources["main_vcc"] == ("vcc", energy.PARENT_PARTS)
    assert "cwire q vss 5f" in lines
    assert any(line.startswith("vpower_vcc_xretimer_msb_xa vcc_xretimer_msb_xa 0 {vcc}") for line in lines)


def test_unknown_cell_fails(cells):
    print("checking that a cell with no group in the table fails")
    cells["mystery"] = (["a", "vcc", "vss"], [])
    cells["tx_ffe"][1].append(["xm", "a", "vcc", "vss", "mystery"])
    with pytest.raises(energy.EnergyError, match="mystery"):
        energy.lane_deck(cells, [], {})


def test_missing_parent_fails(cells):
    print("checking that a missing parent fails")
    del cells["tx_cal"]
    with pytest.raises(energy.EnergyError):
        energy.lane_deck(cells, [], {})


def test_group_power_and_table():
    print("checking the group sums, shares and pJ/bit on known currents")
    sources = {"vcc_a": ("vcc", "bias"), "vdd_a": ("vdd", "bias"), "vcc_b": ("vcc", "mux4")}
    plot = Plot({"i(vpower_vcc_a)": np.array([-1e-3]), "i(vpower_vdd_a)": np.array([-2e-3]),
                 "i(vpower_vcc_b)": np.array([-10e-3])})
    power = energy.group_power(plot, sources, {"vcc": 2.5, "vdd": 1.2})
    assert power["bias"] == pytest.approx(2.5e-3 + 2.4e-3)
    assert power["mux4"] == pytest.approx(25e-3)
    rows, total = energy.energy_table(power, {"tree divider chain": 1e-3, "tree branches, 16": 2e-3})
    assert [row[0] for row in rows] == ["mux4", "bias", "tree branches, 16", "tree divider chain"]
    assert total == pytest.approx(32.9e-3)
    assert sum(row[2] for row in rows) == pytest.approx(100)
    assert energy.pj_per_bit(32e-3) == pytest.approx(1.0)


def test_no_power_fails():
    print("checking that a table with no power fails")
    with pytest.raises(energy.EnergyError):
        energy.energy_table({"bias": 0.0}, {})
