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

SOURCE_OHMS = 50
RAMP = 100e-9
EVENTS = (0.2e-6, 1.2e-6, 2.2e-6)
STOP = 3.2e-6
MAX_STEP = 20e-9

# Codes the pins hold while the logic sits in reset: full main current, mid termination
RESET_CODES = {
    "msb": {"pre": [0, 0], "main": [16, 0], "post": [0, 0], "dump": 0},
    "lsb": {"pre": [0, 0], "main": [16, 0], "post": [0, 0], "dump": 0},
    "term_code": 8,
}

# Each source as (from, to, event): the level before and after its step, as a share of its full value
STATES = {
    "up": {"vcc": (1, 1, 0), "vdd": (1, 1, 0), "iref": (1, 1, 0)},
    "iref_off": {"vcc": (1, 1, 0), "vdd": (1, 1, 0), "iref": (0, 0, 0)},
    "vdd_off": {"vcc": (1, 1, 0), "vdd": (0, 0, 0), "iref": (1, 1, 0)},
    "vcc_off": {"vcc": (0, 0, 0), "vdd": (1, 1, 0), "iref": (1, 1, 0)},
}
RAMPS = {
    "vcc_first": {"vcc": (0, 1, 0), "vdd": (0, 1, 1), "iref": (0, 1, 2)},
    "vdd_first": {"vcc": (0, 1, 1), "vdd": (0, 1, 0), "iref": (0, 1, 2)},
    "power_down": {"vcc": (1, 1, 0), "vdd": (1, 1, 0), "iref": (1, 0, 0)},
}


def progress(message):
    print(f"powerup: {message}", flush=True)


def source_line(name, node_from, node_to, full, prefix):
    """PWL source stepping from one share of full to another, both shares set by parameters."""
    before = f"{{{full}*{prefix}_from}}"
    after = f"{{{full}*{prefix}_to}}"
    return (f"{name} {node_from} {node_to} pwl(0 {before} {{{prefix}_at}} {before} "
            f"{{{prefix}_at+{RAMP * 1e9:g}n}} {after})")


def deck_text(header, netlists, channel, vectors, levels):
    pins = lane_pins()
    lines = ["* transmitter lane power-up bench", f".include {header}"]
    lines += [f".include {path}" for path in netlists]
    lines += [f".include {channel}", ".option warn=1 maxwarns=20", ""]

    # Supply and reference steps
    lines.append(".param " + " ".join(f"{source}_from=1 {source}_to=1 {source}_at={EVENTS[0] * 1e6:g}u"
                                      for source in ("vcc", "vdd", "iref")))
    lines.append(source_line("vvcc", SUPPLY_NETS["vcc"], "0", "vcc", "vcc"))
    lines.append(source_line("vvdd", SUPPLY_NETS["vdd"], "0", "vdd", "vdd"))
    lines += ["vvss vss 0 0", source_line("iiref", "0", "iref_source", "100e-6", "iref"),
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

    # One operating point per state, then one transient per sequence
    # reset drops the save list, so it follows every reset
    saves = ["save " + " ".join(vectors[start:start + 40]) for start in range(0, len(vectors), 40)]
    lines += ["", ".control", "set num_threads=1"]
    for name, sources in list(STATES.items()) + list(RAMPS.items()):
        for source, (before, after, event) in sources.items():
            lines.append(f"alterparam {source}_from={before}")
            lines.append(f"alterparam {source}_to={after}")
            lines.append(f"alterparam {source}_at={EVENTS[event] * 1e6:g}u")
        lines.append("reset")
        lines += saves
        if name in STATES:
            lines.append("op")
        else:
            lines.append(f"tran {MAX_STEP * 1e9:g}n {STOP * 1e6:g}u 0 {MAX_STEP * 1e9:g}n")
        lines += [f"write {name}.raw", "destroy all"]
    lines += ["rusage all", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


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

    progress(f"writing the deck: {len(STATES)} operating points and {len(RAMPS)} supply sequences")
    write_spiceinit(folder)
    with open(os.path.join(folder, "powerup.sp"), "w") as handle:
        handle.write(deck_text(header, [netlist] + parents, channel, vectors, pin_levels(pins, RESET_CODES)))
    cpu = run_ngspice(folder, "powerup.sp")

    overstressed = set()
    peak, peak_device, peak_state = -np.inf, "", ""
    for name in list(STATES) + list(RAMPS):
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
    except (BenchError, RawError, StressError, OSError, KeyError) as error:
        print(f"powerup: failed: {error}", file=sys.stderr)
        sys.exit(1)
