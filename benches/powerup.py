"""Power-up bench"""

import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from benches.lane import (BIAS_GUESS, CHANNEL, PARENTS, SUPPLY_NETS, BenchError, _wrapped,  # noqa: E402
                          calibration_pins, devices_of, lane_pins, pin_levels, run_ngspice, write_spiceinit)
from measure.raw import RawError, read_raw  # noqa: E402
from measure.stress import StressError, Waveform, check, lv_peak, saved_vectors  # noqa: E402
from model.spice import SpiceError  # noqa: E402

SOURCE_OHMS = 50
IREF = 100e-6

# Sources each operating-point guess comes from
GUESS_SOURCES = {"iref": ("iref",), "xlane.vbh": ("iref",), "xlane.vbn": ("iref", "vcc"), "xlane.vbq": ("iref", "vcc"),
                 "xlane.vcas": ("vcc",), "xlane.vmid": ("vdd",), "xlane.xbias.pmos_gate": ("vcc",),
                 "xlane.xbias.vbq_collector": ("vcc",), "xlane.xcal.xcmp.q": (), "xlane.xcal.xcmp.qb": ("vdd",)}

# Ramp points a source takes from off to full. A power of two keeps the step exact, so every sweep
# ends on its last level.
SEGMENT_STEPS = 32
# Newton iterations a sweep point may take from the point before it
SWEEP_ITERATIONS = 200
# Fresh starts a sequence may take where a latch flips
RESTARTS = 4
# Sub-steps of a sweep back onto a ramp point that no fresh start solves. At fast, ramp point 50 of
# vcc_first failed from point 49 and from point 51 in whole steps, and solved from either in eighths.
BRIDGE_STEPS = 8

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
}

# Sequences as a start state and the sources that then move one after the other, up (1) or down (-1).
# iref comes after both supplies and goes before either. With iref up while vcc passed 1.63 V at cold,
# 12 pre-driver HBTs conducted at 1.615 V of VCE, and with iref up while vdd rose at slow the sweep lost
# its solution at vdd 0.75 V where a fresh operating point failed, so the datasheet rules both orders out.
SEQUENCES = {
    "vcc_first": ((0, 0, 0), [("vcc", 1), ("vdd", 1), ("iref", 1)]),
    "vdd_first": ((0, 0, 0), [("vdd", 1), ("vcc", 1), ("iref", 1)]),
    "power_down": ((1, 1, 1), [("iref", -1)]),
}
SOURCES = ("vcc", "vdd", "iref")


def progress(message):
    print(f"powerup: {message}", flush=True)


def share_params(shares, moves=()):
    """Offset, slope and start of each source's share, which is offset + slope * clamp(ramp - start)."""
    params = {source: (share, 0, 0) for source, share in zip(SOURCES, shares)}
    for segment, (source, direction) in enumerate(moves):
        params[source] = (0, 1, segment) if direction > 0 else (1, -1, segment)
    return {f"{source}_{name}": value for source, values in params.items()
            for name, value in zip(("offset", "slope", "start"), values)}


def deck_text(header, netlists, channel, vectors, levels, runs):
    """Power-up deck; runs lists (name, shares, moves, first ramp point, last ramp point or None for the end),
    an operating point where moves is empty."""
    pins = lane_pins()
    lines = ["* transmitter lane power-up bench", f".include {header}"]
    lines += [f".include {path}" for path in netlists]
    lines += [f".include {channel}", ".option warn=1 maxwarns=20", ""]

    # Sweep options
    # A node that only junction leakage defines (a gate with both its drivers off) gets 100 Gohm to
    # ground. Without a shunt the vcc ramp with vdd and iref at 0 failed to converge at fast, and with
    # 1 Tohm the vdd ramp of vdd_first failed at cold once the calibration blocks were in.
    lines += [f".option itl2={SWEEP_ITERATIONS} rshunt=1e11", ""]

    # Supplies and reference, each a share of its full value set by the ramp. A sequence is one DC
    # sweep of the ramp, so every point starts from the solution of the point before, also where
    # one source stops and the next starts.
    _, shares, moves, _, _ = runs[0]
    lines.append(_wrapped(".param", [f"{key}={value}" for key, value in share_params(shares, moves).items()]))
    lines.append("vramp ramp 0 0")

    def share(source):
        return f"({source}_offset + {source}_slope * min(max(v(ramp) - {source}_start, 0), 1))"

    lines += [f"bvcc vcc_source 0 v = {{vcc}} * {share('vcc')}",
              f"vvcc vcc_source {SUPPLY_NETS['vcc']} 0",
              f"bvdd vdd_source 0 v = {{vdd}} * {share('vdd')}",
              f"vvdd vdd_source {SUPPLY_NETS['vdd']} 0",
              "vvss vss 0 0",
              f"biref 0 iref_source i = {IREF} * {share('iref')}",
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
    lines += calibration_pins(pins, "vss")
    lines.append("")

    # Lane, channel and far end
    lines.append(_wrapped("xlane", pins + ["tx_lane"]))
    lines += ["xchannel txp txn farp farn ch_long", "rfar farp farn 100",
              "cfarp farp 0 200f", "cfarn farn 0 200f", ""]
    # Scale each guess by the sources it needs, so that a state without vdd or iref starts from
    # guesses near its own solution. A state with vcc at 0 and the calibration blocks in failed gmin
    # and source stepping from the full-supply guesses at tt, fast and cold.
    guesses = [f"v({node})={{{value}*{'*'.join(f'{source}_offset' for source in GUESS_SOURCES[node])}}}"
               if GUESS_SOURCES[node] else f"v({node})={value}" for node, value in BIAS_GUESS.items()]
    lines.append(_wrapped(".nodeset", guesses))

    # reset drops the save list, so it follows every reset
    saves = ["save " + " ".join(vectors[start:start + 40]) for start in range(0, len(vectors), 40)]

    # No transient operating point after gmin and source stepping fail. On this lane it crawled for
    # 40 minutes, and its end need not be a DC solution.
    lines += ["", ".control", "set num_threads=1", "optran 1 1 1 0 10u 0"]
    for index, (name, shares, moves, first, last) in enumerate(runs):
        if index:
            lines += [f"alterparam {key}={value}" for key, value in share_params(shares, moves).items()]
            lines.append("reset")
        lines += saves
        if moves:
            step = 1 / SEGMENT_STEPS
            if last is None:
                lines.append(f"dc vramp {first * step:.9g} {len(moves)} {step:.9g}")
            else:
                bridge = (step if last >= first else -step) / BRIDGE_STEPS
                lines.append(f"dc vramp {first * step:.9g} {last * step:.9g} {bridge:.9g}")
        else:
            lines.append("op")
        lines += [f"write {name}.raw", "destroy all"]
    lines += ["rusage all", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def plot_of(path):
    """Last plot of a raw file, or None where ngspice wrote none."""
    if not os.path.isfile(path):
        return None
    plots = read_raw(path)
    return plots[-1] if plots and plots[-1].points else None


def waveform(plots):
    """Stress waveform from one or more plots in order, a point of each taken as a time step."""
    names = plots[0].names
    vectors = {name: np.concatenate([np.atleast_1d(np.real(plot[name])) for plot in plots]) for name in names}
    vectors["time"] = np.arange(sum(plot.points for plot in plots), dtype=float)
    return Waveform(vectors)


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    netlists = [netlist] + [os.path.join(ROOT, path) for path in PARENTS]
    channel = os.path.join(ROOT, CHANNEL)
    for path in [header, channel] + netlists:
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")

    progress(f"flattening the lane for corner {corner}")
    pins = lane_pins()
    devices = devices_of(netlists, pins)
    vectors = ["i(vvcc)", "i(vvdd)", "v(ramp)"] + saved_vectors(devices)
    levels = pin_levels(pins, RESET_CODES)
    progress(f"{len(devices)} kit devices, {len(vectors)} saved vectors")
    write_spiceinit(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    def run(stem, runs):
        with open(os.path.join(folder, f"{stem}.sp"), "w") as handle:
            handle.write(deck_text(header, netlists, channel, vectors, levels, runs))
        run_ngspice(folder, f"{stem}.sp", f"{stem}.log")

    # One operating point per state
    progress(f"solving {len(STATES)} states")
    run("states", [(name, shares, (), 0, None) for name, shares in STATES.items()])
    results = {name: waveform([plot_of(os.path.join(folder, f"{name}.raw"))]) for name in STATES}

    def attempt(part, shares, moves, first, last):
        """Plot of one sweep and the error it stopped on, if any."""
        try:
            run(part, [(part, shares, moves, first, last)])
            failure = None
        except BenchError as error:
            failure = error
        return plot_of(os.path.join(folder, f"{part}.raw")), failure

    # Sequences. Where a latch flips, the solution the sweep follows ends and the point after it
    # fails. The sequence then starts again at that point from a fresh operating point.
    for name, (shares, moves) in SEQUENCES.items():
        total = len(moves) * SEGMENT_STEPS + 1
        plots, first = [], 0
        while first < total:
            part = f"{name}_{len(plots)}"
            progress(f"{name}: sweeping from ramp point {first} of {total}")
            plot, failure = attempt(part, shares, moves, first, None)
            points = plot.points if plot else 0
            if failure is None and first + points != total:
                raise BenchError(f"{part}.raw ends at ramp point {first + points - 1} of {total}")
            if failure is not None:
                if first + points >= total or len(plots) >= RESTARTS:
                    raise BenchError(f"{name} fails at ramp point {first + points}: {failure}") from failure
                if points == 0:
                    # A fresh operating point right at the flip can fail where the next point's solves.
                    # Solve the next point afresh and sweep back onto this one in small steps, so no
                    # point is left out.
                    if first + 1 >= total:
                        raise BenchError(f"{name} fails at ramp point {first}: {failure}") from failure
                    back = f"{name}_{len(plots)}_back"
                    progress(f"{name}: no fresh solution at ramp point {first}, sweeping back to it from "
                             f"point {first + 1}")
                    plot, back_failure = attempt(back, shares, moves, first + 1, first)
                    if back_failure is not None or plot is None or plot.points != BRIDGE_STEPS + 1:
                        raise BenchError(f"{name} fails at ramp point {first}, also from point {first + 1}: "
                                         f"{back_failure or failure}") from failure
                    plots.append(plot)
                    first += 1
                    continue
                progress(f"{name}: the solution ends at ramp point {first + points - 1}, starting again")
            plots.append(plot)
            first += points
        results[name] = waveform(plots)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # Stress in every run
    overstressed = set()
    peak, peak_device, peak_run = -np.inf, "", ""
    for name, result in results.items():
        report = check(devices, result)
        value, device = lv_peak(report, devices)
        overstressed.update(report.overstressed)
        progress(f"{name}: {report.count} devices overstressed, sg13_lv peak {value:.3f} V at {device}")
        if report.overstressed:
            progress(f"{name}: overstressed devices include {' '.join(sorted(report.overstressed)[:8])}")
        if value > peak:
            peak, peak_device, peak_run = value, device, name
    progress(f"sg13_lv peak {peak:.3f} V at {peak_device} in {peak_run}, CPU {cpu:.0f} s")

    print(f"overstress_devices = {len(overstressed)}")
    print(f"lv_peak_v = {peak:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RawError, SpiceError, StressError, OSError, KeyError) as error:
        print(f"powerup: failed: {error}", file=sys.stderr)
        sys.exit(1)
