"""Power-up bench"""

import math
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

# Ramp points a source takes from off to full. A power of two keeps every ramp level an exact binary
# fraction.
SEGMENT_STEPS = 32
# Newton iterations a sweep point may take from the point before it
SWEEP_ITERATIONS = 200
# Sweeps a sequence may take after its first
RESTARTS = 4
# Sub-steps of a ramp step that a sweep could not cross whole. At fast, ramp point 50 of vcc_first
# failed from point 49 and from point 51 in whole steps, and solved from either in eighths.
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

# Static states taken from a ramp point of a sequence instead of an operating point of their own.
# The power-down starts in the state with all up and ends in the state with iref at 0.
SWEPT_STATES = {"up": ("power_down", 0), "iref_off": ("power_down", SEGMENT_STEPS)}

# Swept states also solved on their own. A fresh solve of all up landed on a second solution at fast,
# cold and hot (txn 0.22 to 0.39 V higher) that no sweep reaches, so it is still checked.
SOLVED_ALONE = ("up",)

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

# Sweeps as the sequences each runs one after the other. The power-down goes on from the end of
# vdd_first, the state a lane powers down from, so it needs no fresh solve of its own.
SWEEPS = {"vcc_first": ["vcc_first"], "vdd_first": ["vdd_first", "power_down"]}


def progress(message):
    print(f"powerup: {message}", flush=True)


def sweep_of(names):
    """Start shares and moves of sequences swept one after the other."""
    shares, moves = SEQUENCES[names[0]][0], []
    for name in names:
        moves += SEQUENCES[name][1]
    return shares, moves


def share_terms(shares, moves=()):
    """Each source's share as its start value and the (segment, direction) of every ramp segment that
    moves it. A share is start + sum of direction * clamp(position - segment, 0, 1)."""
    return {source: (share, [(segment, direction) for segment, (mover, direction) in enumerate(moves)
                             if mover == source])
            for source, share in zip(SOURCES, shares)}


def share_at(terms, position):
    start, steps = terms
    return start + sum(direction * min(max(position - segment, 0), 1) for segment, direction in steps)


def ramp_points(first, last, refined=()):
    """Ramp points of one sweep from first to last, with each refined step split into BRIDGE_STEPS."""
    direction = 1 if last >= first else -1
    points = [first]
    for point in range(first + direction, last + direction, direction):
        if point in refined:
            points += [point - direction + direction * step / BRIDGE_STEPS for step in range(1, BRIDGE_STEPS)]
        points.append(point)
    return points


def deck_text(header, netlists, channel, vectors, levels, name, shares, moves=(), points=None):
    """Power-up deck of one run: an operating point where points is None, else a DC sweep through the
    ramp points."""
    pins = lane_pins()
    lines = ["* transmitter lane power-up bench", f".include {header}"]
    lines += [f".include {path}" for path in netlists]
    lines += [f".include {channel}", ".option warn=1 maxwarns=20", ""]

    # Sweep options
    # A node that only junction leakage defines (a gate with both its drivers off) gets 100 Gohm to
    # ground. Without a shunt the vcc ramp with vdd and iref at 0 failed to converge at fast, and with
    # 1 Tohm the vdd ramp of vdd_first failed at cold once the calibration blocks were in.
    lines += [f".option itl2={SWEEP_ITERATIONS} rshunt=1e11", ""]

    # Supplies and reference, each a share of its full value set by the ramp position. A sweep is one
    # DC sweep of vramp, which counts its points, and the position follows them through a table, so
    # every point starts from the solution of the point before, also where one source stops and the
    # next starts or where a step is split.
    terms = share_terms(shares, moves)
    lines.append(".param " + " ".join(f"{source}_offset={terms[source][0]}" for source in SOURCES))
    lines.append("vramp ramp 0 0")
    table = [f"{index}, {point / SEGMENT_STEPS:.9g}" for index, point in enumerate(points or [0, 0])]
    lines.append(_wrapped("bposition position 0 v = pwl(v(ramp),",
                          [pair + "," for pair in table[:-1]] + [table[-1] + ")"]))

    def share(source):
        start, steps = terms[source]
        ramps = [f"{'+' if direction > 0 else '-'} min(max(v(position) - {segment}, 0), 1)"
                 for segment, direction in steps]
        return "(" + " ".join([str(start)] + ramps) + ")"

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

    # No transient operating point after gmin and source stepping fail. On this lane it crawled for
    # 40 minutes, and its end need not be a DC solution.
    lines += ["", ".control", "set num_threads=1", "optran 1 1 1 0 10u 0"]
    lines += ["save " + " ".join(vectors[start:start + 40]) for start in range(0, len(vectors), 40)]
    lines.append("op" if points is None else f"dc vramp 0 {len(points) - 1} 1")
    lines += [f"write {name}.raw", "destroy all"]
    lines += ["rusage all", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def plot_of(path):
    """Last plot of a raw file, or None where ngspice wrote none."""
    if not os.path.isfile(path):
        return None
    plots = read_raw(path)
    return plots[-1] if plots and plots[-1].points else None


def joined(plots):
    """Vectors of one or more plots in order."""
    return {name: np.concatenate([np.atleast_1d(np.real(plot[name])) for plot in plots]) for name in plots[0].names}


def waveform(vectors, keep=None):
    """Stress waveform from joined vectors, each point taken as a time step, or from the points keep
    selects."""
    if keep is not None:
        vectors = {name: value[keep] for name, value in vectors.items()}
    vectors = dict(vectors)
    vectors["time"] = np.arange(len(next(iter(vectors.values()))), dtype=float)
    return Waveform(vectors)


def sweep_plots(sweep, names, attempt):
    """Plots that together solve every ramp point of a sweep. attempt(part, shares, moves, points) runs one
    sweep and returns its plot, or None, and the error it stopped on, or None.

    Where a sweep cannot cross a ramp step, it is swept again from its start with that step split. A step
    that fails although split ends the solution there, and the sweep starts again at that point from a
    fresh operating point."""
    shares, moves = sweep_of(names)
    last = len(moves) * SEGMENT_STEPS
    plots, first, refined, runs = [], 0, set(), 0
    while True:
        part = f"{sweep}_{runs}"
        points = ramp_points(first, last, refined)
        split = f", steps to {' '.join(map(str, sorted(refined)))} split" if refined else ""
        progress(f"{sweep}: sweeping from ramp point {first} of {last + 1}{split}")
        plot, failure = attempt(part, shares, moves, points)
        done = plot.points if plot else 0
        runs += 1
        if failure is None:
            if done != len(points):
                raise BenchError(f"{part}.raw ends at point {done - 1} of {len(points)}")
            return plots + [plot]
        if done >= len(points) or runs > RESTARTS:
            raise BenchError(f"{sweep} fails at ramp point {points[min(done, len(points) - 1)]:g}: "
                             f"{failure}") from failure
        stop = math.ceil(points[done])
        if done and stop > first and points[done - 1] >= stop - 1 and stop not in refined:
            progress(f"{sweep}: no solution at ramp point {stop} from the point before, splitting that step")
            refined.add(stop)
            continue
        if done and stop > first:
            progress(f"{sweep}: the solution ends before ramp point {points[done]:g}, starting again")
            plots.append(plot)
            first = stop
            continue

        # A fresh operating point right at the flip can fail where the next point's solves. Solve the
        # next point afresh and sweep back onto this one in small steps, so no point is left out.
        if first >= last:
            raise BenchError(f"{sweep} fails at ramp point {first}: {failure}") from failure
        progress(f"{sweep}: no fresh solution at ramp point {first}, sweeping back to it from point {first + 1}")
        points = ramp_points(first + 1, first, {first})
        plot, back_failure = attempt(f"{part}_back", shares, moves, points)
        if back_failure is not None or plot is None or plot.points != len(points):
            raise BenchError(f"{sweep} fails at ramp point {first}, also from point {first + 1}: "
                             f"{back_failure or failure}") from failure
        plots.append(plot)
        first += 1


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
    vectors = ["i(vvcc)", "i(vvdd)", "v(position)"] + saved_vectors(devices)
    levels = pin_levels(pins, RESET_CODES)
    progress(f"{len(devices)} kit devices, {len(vectors)} saved vectors")
    write_spiceinit(folder)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    def run(name, shares, moves=(), points=None):
        with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
            handle.write(deck_text(header, netlists, channel, vectors, levels, name, shares, moves, points))
        run_ngspice(folder, f"{name}.sp", f"{name}.log")

    def attempt(name, shares, moves, points):
        """Plot of one sweep and the error it stopped on, if any."""
        try:
            run(name, shares, moves, points)
            failure = None
        except BenchError as error:
            failure = error
        return plot_of(os.path.join(folder, f"{name}.raw")), failure

    # One operating point per state that no sequence passes through, and the states solved alone
    results = {}
    for name, shares in STATES.items():
        if name not in SWEPT_STATES or name in SOLVED_ALONE:
            solved = name if name not in SWEPT_STATES else f"{name}_alone"
            progress(f"solving state {solved}")
            run(solved, shares)
            results[solved] = waveform(joined([plot_of(os.path.join(folder, f"{solved}.raw"))]))

    # Sweeps, each split into its sequences, and the swept states taken by ramp position
    for sweep, names in SWEEPS.items():
        swept = joined(sweep_plots(sweep, names, attempt))
        position = swept["v(position)"] * SEGMENT_STEPS
        begin = 0
        for name in names:
            end = begin + len(SEQUENCES[name][1]) * SEGMENT_STEPS
            results[name] = waveform(swept, (position > begin - 1e-6) & (position < end + 1e-6))
            for state, (sequence, point) in SWEPT_STATES.items():
                if sequence == name:
                    results[state] = waveform(swept, abs(position - begin - point) < 1e-6)
            begin = end

    alone = [f"{name}_alone" for name in SOLVED_ALONE]
    results = {name: results[name] for name in list(STATES) + alone + list(SEQUENCES)}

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
