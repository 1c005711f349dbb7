"""Power-up bench"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from benches.lane import (BIAS_GUESS, CHANNEL, PARENTS, SUPPLY_NETS, BenchError, _wrapped, devices_of,  # noqa: E402
                          lane_pins, pin_levels, run_ngspice, write_spiceinit)
from measure.raw import RawError, read_raw  # noqa: E402
from measure.stress import StressError, Waveform, check, lv_peak, saved_vectors  # noqa: E402
from model.spice import SpiceError  # noqa: E402

SOURCE_OHMS = 50
IREF = 100e-6
RAMP_STEPS = 24

# Codes the pins hold while the logic sits in reset: full main current, mid termination
RESET_CODES = {
    "msb": {"pre": [0, 0], "main": [16, 0], "post": [0, 0], "dump": 0},
    "lsb": {"pre": [0, 0], "main": [16, 0], "post": [0, 0], "dump": 0},
    "term_code": 8,
}

# Static states as the share of vcc, vdd and iref that is up
STATES = {
    "up": (1, 1, 1),
    "iref_off": (1, 1, 0),
    "vdd_off": (1, 0, 1),
    "vcc_off": (0, 1, 1),
}

# Sequences as steps, each sweeping one source from 0 to full (or back) from a static state
SEQUENCES = {
    "vcc_first": [((0, 0, 0), "vcc", 1), ((1, 0, 0), "vdd", 1), ((1, 1, 0), "iref", 1)],
    "vdd_first": [((0, 0, 0), "vdd", 1), ((0, 1, 0), "vcc", 1), ((1, 1, 0), "iref", 1)],
    "power_down": [((1, 1, 1), "iref", -1)],
}
SOURCES = {"vcc": "vvcc", "vdd": "vvdd", "iref": "iiref"}


def progress(message):
    print(f"powerup: {message}", flush=True)


def deck_text(header, netlists, channel, vectors, levels, full):
    """Power-up deck; full holds the corner's vcc, vdd and iref for the sweeps."""
    pins = lane_pins()
    lines = ["* transmitter lane power-up bench", f".include {header}"]
    lines += [f".include {path}" for path in netlists]
    lines += [f".include {channel}", ".option warn=1 maxwarns=20", ""]

    # Supplies and reference, each scaled by its own switch
    lines += [".param vcc_on=1 vdd_on=1 iref_on=1",
              f"vvcc {SUPPLY_NETS['vcc']} 0 {{vcc*vcc_on}}",
              f"vvdd {SUPPLY_NETS['vdd']} 0 {{vdd*vdd_on}}",
              "vvss vss 0 0",
              f"iiref 0 iref_source {{{IREF}*iref_on}}",
              f"riref iref_source iref {SOURCE_OHMS}", ""]

    # CMOS inputs from vdd, alternating lines high so both data states are present
    supply_vdd = SUPPLY_NETS["vdd"]
    for plane in ("dm", "dl"):
        for j in range(8):
            lines.append(f"r{plane}{j} {supply_vdd if j % 2 else 'vss'} {plane}{j} {SOURCE_OHMS}")
    lines.append(f"rck2 {supply_vdd} ck2 {SOURCE_OHMS}")

    # ck4 held at one phase by dividers from vcc, so they fall with it
    for phase, drop in ((0, 0.05), (90, 0.05), (180, 0.45), (270, 0.45)):
        lines.append(f"rck4_{phase}_top {SUPPLY_NETS['vcc']} ck4_{phase} {{{SOURCE_OHMS}*vcc/(vcc-{drop})}}")
        lines.append(f"rck4_{phase}_bottom ck4_{phase} vss {{{SOURCE_OHMS}*vcc/{drop}}}")
    lines.append("")

    # Static codes from vdd
    for pin, on in levels.items():
        lines.append(f"rcode_{pin} {supply_vdd if on else 'vss'} {pin} {SOURCE_OHMS}")
    lines.append("")

    # Lane, channel and far end
    lines.append(_wrapped("xlane", pins + ["tx_lane"]))
    lines += ["xchannel txp txn farp farn ch_long", "rfar farp farn 100",
              "cfarp farp 0 200f", "cfarn farn 0 200f", ""]
    lines.append(".nodeset " + " ".join(f"v({node})={value}" for node, value in BIAS_GUESS.items()))

    # reset drops the save list, so it follows every reset
    saves = ["save " + " ".join(vectors[start:start + 40]) for start in range(0, len(vectors), 40)]

    def switch(shares):
        return [f"alterparam {source}_on={share}" for source, share in zip(SOURCES, shares)] + ["reset"] + saves

    # One operating point per state
    lines += ["", ".control", "set num_threads=1"]
    for name, shares in STATES.items():
        lines += switch(shares) + ["op", f"write {name}.raw", "destroy all"]

    # Quasi-static sweeps, one source at a time
    for name, steps in SEQUENCES.items():
        for k, (shares, source, direction) in enumerate(steps):
            start, stop = (0, full[source]) if direction > 0 else (full[source], 0)
            lines += switch(shares)
            lines.append(f"dc {SOURCES[source]} {start:.9g} {stop:.9g} {(stop - start) / RAMP_STEPS:.9g}")
            lines += [f"write {name}_{k}.raw", "destroy all"]
    lines += ["rusage all", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def runs():
    """Raw file stems, states first."""
    return list(STATES) + [f"{name}_{k}" for name, steps in SEQUENCES.items() for k in range(len(steps))]


def vectors_of(path):
    """One plot's vectors, with a time axis of one point for an operating point."""
    plot = read_raw(path)[-1]
    vectors = {name: np.atleast_1d(np.real(plot[name])) for name in plot.names}
    if "time" not in vectors:
        vectors["time"] = np.zeros(plot.points)
    return Waveform(vectors)


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    parents = [os.path.join(ROOT, path) for path in PARENTS]
    channel = os.path.join(ROOT, CHANNEL)
    for path in [header, netlist, channel] + parents:
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")

    progress(f"flattening the lane for corner {corner}")
    pins = lane_pins()
    devices = devices_of([netlist] + parents, pins)
    vectors = ["i(vvcc)", "i(vvdd)"] + saved_vectors(devices)
    progress(f"{len(devices)} kit devices, {len(vectors)} saved vectors")

    progress(f"writing the deck: {len(STATES)} operating points and {len(SEQUENCES)} supply sequences")
    write_spiceinit(folder)
    with open(os.path.join(folder, "powerup.sp"), "w") as handle:
        full = {"vcc": float(os.environ["SIGNOFF_VCC"]), "vdd": float(os.environ["SIGNOFF_VDD"]), "iref": IREF}
        handle.write(deck_text(header, [netlist] + parents, channel, vectors, pin_levels(pins, RESET_CODES), full))
    cpu = run_ngspice(folder, "powerup.sp")

    overstressed = set()
    peak, peak_device, peak_state = -np.inf, "", ""
    for name in runs():
        report = check(devices, vectors_of(os.path.join(folder, f"{name}.raw")))
        value, device = lv_peak(report, devices)
        overstressed.update(report.overstressed)
        progress(f"{name}: {report.count} devices overstressed, sg13_lv peak {value:.3f} V at {device}")
        if report.overstressed:
            progress(f"{name}: overstressed devices include {' '.join(sorted(report.overstressed)[:8])}")
        if value > peak:
            peak, peak_device, peak_state = value, device, name
    progress(f"sg13_lv peak {peak:.3f} V at {peak_device} in state {peak_state}, CPU {cpu:.0f} s")

    print(f"overstress_devices = {len(overstressed)}")
    print(f"lv_peak_v = {peak:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RawError, SpiceError, StressError, OSError, KeyError) as error:
        print(f"powerup: failed: {error}", file=sys.stderr)
        sys.exit(1)
