#!/usr/bin/env python3
# gm/ID and fT tables

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sizing"
WORK = OUT / "work"

CORNERS = {
    "tt": {"mos": "mos_tt", "hbt": "hbt_typ", "temp": 27},
    "slow": {"mos": "mos_ss", "hbt": "hbt_wcs", "temp": 105},
    "fast": {"mos": "mos_ff", "hbt": "hbt_bcs", "temp": -20},
}

# table name: kit cell, polarity, lengths (um), |VDS|, |VGS| end of sweep
MOS_TABLES = {
    "nmos_lv": ("sg13_lv_nmos", 1, (0.13, 0.25, 0.5, 1.0), 0.6, 1.2),
    "pmos_lv": ("sg13_lv_pmos", -1, (0.13, 0.25, 0.5, 1.0), 0.6, 1.2),
    "pmos_hv": ("sg13_hv_pmos", -1, (0.45, 0.6, 1.0), 1.65, 3.3),
}
MOS_WIDTH = 4.0
MOS_FINGERS = 2
SWEEP_STEPS = 240
# The PSP operating-point cgg leaves out overlap and fringe capacitance, so the
# total gate capacitance is taken as gm/(2 pi fug) and checked by an ac run.
OPERATING_VALUES = ("ids", "gm", "gds", "fug", "vdss")
CHECK_FRACTION = 0.5
CHECK_FREQUENCY = 1e8

# The tail unit is swept apart at VDS 0.2 V, the least the tails are given.
UNIT_TAIL = {"w": 4.0, "l": 0.5, "ng": 2, "vds": 0.2, "current": 100e-6}

# hv PMOS as a closed switch
SWITCH = {"l": 0.45, "vds": 0.05, "vgs": 2.5}

# npn13G2 emitter is 0.07 um x 0.90 um
EMITTER_AREA = 0.07 * 0.90
VCE = 1.0
VBE_START, VBE_STOP, VBE_STEP = 0.66, 1.10, 0.005
IC_VALID = 3e-3
H21_SPOT = 10.0

MOS_COLUMNS = ("l_um", "vgs_v", "id_per_w_ua_um", "gm_id_per_v", "vdsat_v",
               "gds_us_um", "gm_gds", "cgg_ff_um", "ft_ghz")
NPN_COLUMNS = ("vbe_v", "ic_ma", "jc_ma_um2", "beta", "ft_ghz")

# Singular-matrix warnings during gmin stepping are not failures, since the stepping recovers.
ERROR_PATTERN = re.compile(r"error|aborted|failed|timestep too small|"
                           r"no such|not found|cannot|can't", re.IGNORECASE)


def log(message):
    print(f"sizing: {message}", flush=True)


def kit_spiceinit():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    source = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    lines = []
    for line in source.read_text().splitlines():
        if line.startswith("osdi") or line.startswith("setcs sourcepath"):
            lines.append(line.replace("$PDK_ROOT", pdk_root).replace("$PDK", "ihp-sg13g2"))
    if not any(line.startswith("osdi") for line in lines):
        raise SystemExit(f"sizing: no osdi lines in {source}")
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def run_ngspice(deck_path):
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                            capture_output=True, text=True, env=environment, timeout=300)
    output = result.stdout + result.stderr
    (deck_path.parent / (deck_path.stem + ".log")).write_text(output)
    bad = [line for line in output.splitlines() if ERROR_PATTERN.search(line)]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit code {result.returncode}"
        raise RuntimeError(f"ngspice failed on {deck_path}: {detail}")


def read_columns(path, count, min_rows=2):
    if not path.exists():
        raise RuntimeError(f"ngspice wrote no {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < min_rows or data.shape[1] != count:
        raise RuntimeError(f"{path} has {data.shape} values, {count} columns expected")
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path} holds values that are not finite")
    return data


def instance_name(table, length):
    return f"x{table}_{int(round(length * 1000))}"


def mos_instances():
    for table, (cell, polarity, lengths, vds, vgs_end) in MOS_TABLES.items():
        for length in lengths:
            yield table, cell, polarity, length, vds, vgs_end
    yield "unit", "sg13_lv_nmos", 1, UNIT_TAIL["l"], UNIT_TAIL["vds"], 1.2
    yield "switch", "sg13_hv_pmos", -1, SWITCH["l"], SWITCH["vds"], 3.3


def operating_vector(instance, cell, value):
    return f"@n.{instance}.n{cell}[{value}]"


# MOS sweep
def mos_deck(corner):
    settings = CORNERS[corner]
    lines = [f"* mos sweep {corner}",
             f".lib cornerMOSlv.lib {settings['mos']}",
             f".lib cornerMOShv.lib {settings['mos']}",
             f".temp {settings['temp']}",
             f"vsweep sweep 0 dc {CHECK_FRACTION} ac 1"]
    vectors = []
    for table, cell, polarity, length, vds, vgs_end in mos_instances():
        name = instance_name(table, length)
        gate, drain = f"g_{name[1:]}", f"d_{name[1:]}"
        width = UNIT_TAIL["w"] if table == "unit" else MOS_WIDTH
        fingers = UNIT_TAIL["ng"] if table == "unit" else MOS_FINGERS
        lines.append(f"e_{name[1:]} {gate} 0 sweep 0 {polarity * vgs_end}")
        lines.append(f"v_{name[1:]} {drain} 0 {polarity * vds}")
        lines.append(f"{name} {drain} {gate} 0 0 {cell} w={width}u l={length}u ng={fingers}")
        vectors += [operating_vector(name, cell, value) for value in OPERATING_VALUES]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(vectors) + f" e_unit_{int(UNIT_TAIL['l'] * 1000)}#branch",
              f"dc vsweep 0 1 {1 / SWEEP_STEPS:.6f}",
              "wrdata mos.txt " + " ".join(vectors),
              f"ac lin 1 {CHECK_FREQUENCY:g} {CHECK_FREQUENCY:g}",
              f"let cgg_unit = abs(imag(e_unit_{int(UNIT_TAIL['l'] * 1000)}#branch))"
              f"/(2*pi*{CHECK_FREQUENCY:g}*1.2)",
              "wrdata unit_ac.txt cgg_unit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", len(vectors) + 1


def mos_tables(corner, folder):
    data = read_columns(folder / "mos.txt", mos_deck(corner)[1])
    fraction = data[:, 0]
    tables = {name: [] for name in MOS_TABLES}
    extras = {}
    column = 1
    for table, cell, polarity, length, vds, vgs_end in mos_instances():
        ids, gm, gds, fug, vdss = (np.abs(data[:, column + k]) for k in range(5))
        column += 5
        with np.errstate(divide="ignore", invalid="ignore"):
            cgg = gm / (2 * math.pi * fug)
        width = UNIT_TAIL["w"] if table == "unit" else MOS_WIDTH
        vgs = fraction * vgs_end
        if table == "unit":
            extras["unit"] = (vgs, ids, gm, vdss)
            check = int(round(CHECK_FRACTION * SWEEP_STEPS))
            measured = read_columns(folder / "unit_ac.txt", 2, min_rows=1)[0, 1]
            if abs(cgg[check] / measured - 1) > 0.05:
                raise RuntimeError(f"gate capacitance {cgg[check]:.3e} F from fug differs "
                                   f"from {measured:.3e} F of the ac run")
            extras["cgg_check"] = (vgs[check], cgg[check], measured)
            continue
        if table == "switch":
            extras["switch"] = (vgs, ids, width, vds)
            continue
        keep = (ids / width > 1e-4 * 1e-6) & (vgs > 0)
        with np.errstate(divide="ignore", invalid="ignore"):
            rows = np.column_stack([
                np.full(keep.sum(), length), vgs[keep], ids[keep] / width * 1e6,
                gm[keep] / ids[keep], vdss[keep], gds[keep] / width * 1e6,
                gm[keep] / gds[keep], cgg[keep] / width * 1e15, fug[keep] * 1e-9])
        tables[table].append(rows)
    return {name: np.vstack(parts) for name, parts in tables.items()}, extras


# HBT sweep
def vbe_points():
    count = int(round((VBE_STOP - VBE_START) / VBE_STEP)) + 1
    return [round(VBE_START + k * VBE_STEP, 4) for k in range(count)]


def npn_deck(corner):
    settings = CORNERS[corner]
    lines = [f"* npn13G2 sweep {corner}",
             f".lib cornerHBT.lib {settings['hbt']}",
             f".temp {settings['temp']}",
             f"vb b 0 dc {VBE_START} ac 1",
             f"vc c 0 dc {VCE}",
             "xq c b 0 0 npn13G2 Nx=1",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             f"dc vb {VBE_START} {VBE_STOP} {VBE_STEP}",
             "wrdata npn_dc.txt i(vc) i(vb)"]
    for k, vbe in enumerate(vbe_points()):
        lines += [f"alter vb dc = {vbe}",
                  "ac dec 20 1e7 1e12",
                  "let h21 = mag(i(vc)/i(vb))",
                  f"wrdata npn_ac_{k}.txt h21"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def transit_frequency(frequency, h21):
    # Read f*|h21| where |h21| falls through 10, well inside the -20 dB/decade slope.
    below = np.nonzero(h21 < H21_SPOT)[0]
    if len(below) == 0 or below[0] == 0:
        return float("nan")
    k = below[0]
    fraction = math.log(h21[k - 1] / H21_SPOT) / math.log(h21[k - 1] / h21[k])
    spot = math.exp(math.log(frequency[k - 1]) + fraction * math.log(frequency[k] / frequency[k - 1]))
    return spot * H21_SPOT


def npn_table(folder):
    dc = read_columns(folder / "npn_dc.txt", 3)
    points = vbe_points()
    if dc.shape[0] != len(points):
        raise RuntimeError(f"npn_dc.txt has {dc.shape[0]} rows, {len(points)} expected")
    rows = []
    for k, vbe in enumerate(points):
        ac = read_columns(folder / f"npn_ac_{k}.txt", 2)
        ic, ib = -dc[k, 1], -dc[k, 2]
        if ic < 1e-6 or ic > IC_VALID:
            continue
        ft = transit_frequency(ac[:, 0], ac[:, 1])
        rows.append((vbe, ic * 1e3, ic * 1e3 / EMITTER_AREA, ic / ib, ft * 1e-9))
    return np.array(rows)


def run_job(job):
    corner, kind = job
    folder = WORK / f"{corner}_{kind}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / ".spiceinit").write_text(kit_spiceinit())
    deck = mos_deck(corner)[0] if kind == "mos" else npn_deck(corner)
    deck_path = folder / f"{kind}.sp"
    deck_path.write_text(deck)
    start = time.time()
    log(f"{corner} {kind} sweep started")
    run_ngspice(deck_path)
    result = mos_tables(corner, folder) if kind == "mos" else npn_table(folder)
    log(f"{corner} {kind} sweep done in {time.time() - start:.1f} s")
    return job, result


def write_csv(path, columns, rows):
    with open(path, "w") as handle:
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.5g}" for value in row) + "\n")


def at_value(x, y, target):
    order = np.argsort(x)
    return float(np.interp(target, x[order], y[order]))


# Summary text
def summarize(results):
    lines = ["Sizing tables from the kit (ngspice, schematic devices)", "",
             f"MOS: w={MOS_WIDTH:g}u ng={MOS_FINGERS}, |VDS| 0.6 V (lv) or 1.65 V (hv), "
             "fT is gm/(2 pi cgg) with cgg the total gate capacitance (PSP fug).",
             "PMOS figures are magnitudes. vdsat_v is the model's own VDS,sat.",
             f"npn13G2: Nx=1, VCE {VCE:g} V, emitter {EMITTER_AREA:.3f} um2, "
             f"fT is f*|h21| from an ac run where |h21| falls through {H21_SPOT:g}, "
             f"rows up to {IC_VALID * 1e3:g} mA.", ""]
    for corner, settings in CORNERS.items():
        mos, extras = results[(corner, "mos")]
        npn = results[(corner, "npn")]
        lines.append(f"[{corner}] {settings['mos']}, {settings['hbt']}, {settings['temp']} C")

        vgs, ids, gm, vdss = extras["unit"]
        rising = ids > 1e-7
        unit_vgs = at_value(ids[rising], vgs[rising], UNIT_TAIL["current"])
        unit_gm = at_value(vgs, gm, unit_vgs)
        unit_vdsat = at_value(vgs, vdss, unit_vgs)
        lines.append(f"  unit tail sg13_lv_nmos w=4u l=0.5u ng=2 at 100 uA, VDS 0.2 V: "
                     f"VGS {unit_vgs:.3f} V, gm/ID {unit_gm / UNIT_TAIL['current']:.1f} /V, "
                     f"VDS,sat {unit_vdsat:.3f} V")
        vgs06 = at_value(mos["nmos_lv"][:, 2][mos["nmos_lv"][:, 0] == UNIT_TAIL["l"]],
                         mos["nmos_lv"][:, 1][mos["nmos_lv"][:, 0] == UNIT_TAIL["l"]],
                         UNIT_TAIL["current"] / UNIT_TAIL["w"] * 1e6)
        check_vgs, from_fug, from_ac = extras["cgg_check"]
        lines.append(f"  same device at VDS 0.6 V: VGS {vgs06:.3f} V; cgg at VGS {check_vgs:.2f} V "
                     f"{from_fug * 1e15:.2f} fF (fug), {from_ac * 1e15:.2f} fF (ac)")

        vgs, ids, width, vds = extras["switch"]
        ron = vds / at_value(vgs, ids, SWITCH["vgs"]) * width
        lines.append(f"  sg13_hv_pmos switch l={SWITCH['l']}u at |VGS| {SWITCH['vgs']} V, "
                     f"|VDS| {vds * 1e3:.0f} mV: Ron*W {ron:.0f} ohm um")

        for table, rows in mos.items():
            for length in MOS_TABLES[table][2]:
                part = rows[rows[:, 0] == length]
                gm_id = part[:, 3]
                strong = gm_id < gm_id.max() * 0.95
                part = part[strong]
                density = at_value(part[:, 3], part[:, 2], 10.0)
                vgs10 = at_value(part[:, 3], part[:, 1], 10.0)
                ft10 = at_value(part[:, 3], part[:, 8], 10.0)
                lines.append(f"  {table}_{corner} l={length:g}u at gm/ID 10: ID/W {density:.2f} uA/um, "
                             f"VGS {vgs10:.3f} V, fT {ft10:.1f} GHz; peak fT {part[:, 8].max():.1f} GHz")

        peak = int(np.nanargmax(npn[:, 4]))
        vbe200 = at_value(npn[:, 1], npn[:, 0], 0.2)
        lines.append(f"  npn13g2_{corner}: peak fT {npn[peak, 4]:.0f} GHz at IC {npn[peak, 1]:.2f} mA "
                     f"({npn[peak, 2]:.1f} mA/um2), VBE {npn[peak, 0]:.3f} V; VBE {vbe200:.3f} V at 0.2 mA")
        lines.append("")
    return "\n".join(lines)


def main():
    start = time.time()
    OUT.mkdir(parents=True, exist_ok=True)
    jobs = [(corner, kind) for corner in CORNERS for kind in ("mos", "npn")]
    log(f"{len(jobs)} ngspice runs, 3 at a time")
    results = {}
    try:
        with ThreadPoolExecutor(max_workers=3) as pool:
            for job, result in pool.map(run_job, jobs):
                results[job] = result
    except (RuntimeError, subprocess.TimeoutExpired, OSError, ValueError) as failure:
        print(f"sizing: {failure}", file=sys.stderr)
        return 1

    # Write tables
    for corner in CORNERS:
        mos, _ = results[(corner, "mos")]
        for table, rows in mos.items():
            write_csv(OUT / f"{table}_{corner}.csv", MOS_COLUMNS, rows)
        write_csv(OUT / f"npn13g2_{corner}.csv", NPN_COLUMNS, results[(corner, "npn")])
    summary = summarize(results)
    (OUT / "summary.txt").write_text(summary)
    print(summary)
    log(f"tables written to {OUT} in {time.time() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
