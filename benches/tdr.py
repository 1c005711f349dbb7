"""Reflection bench"""

import argparse
import csv
import os
import resource
import sys
import time
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
# The root comes first and benches/ last, so that "model" is the package and not benches/model.py
for folder in (ROOT, BENCHES):
    while folder in sys.path:
        sys.path.remove(folder)
sys.path.insert(0, ROOT)
sys.path.append(BENCHES)

import numpy as np  # noqa: E402

from benches import model as model_bench  # noqa: E402
from measure.raw import RawError, read_raw  # noqa: E402
from measure.reflection import ReflectionError, arrival, step_reflection, waves  # noqa: E402
from model import spice  # noqa: E402
from model.pulses import TAPS, PulseError, PulseSet  # noqa: E402

UI = model_bench.UI
CHANNEL = "build/channels/ch_short.spice"
FAR_OHMS = 100
FAR_FARADS = 200e-15
TERM_OHMS = 50.0
TEST_CURRENT = 1e-3
TERM_FREQUENCY = 1e3

# Step run: the MSB plane steps from symbol 0 to 2, the LSB plane from 2 to 3, and then the far end
# steps with the driver at 3. The short channel's echoes fall under 0.1 % of a step within three round
# trips (about 2.2 ns), so each step gets 48 UI.
QUIET = 1e-9
SPAN_UI = 48
SPAN = SPAN_UI * UI
STEP_TIME = 1e-12
MAX_STEP = 5e-12
FAR_STEP_V = 0.4
FAR_EDGE = model_bench.CML_RAMP
# Pulse responses are kept from 2 UI after the main data's step, before the first arrival at the far end.
PULSE_DELAY_UI = 2
PULSE_LENGTH_UI = SPAN_UI - PULSE_DELAY_UI - 2
# Cursors of the near end's echo: the package sits within 2 UI before the pads in the round trip.
NEAR_END_LEAD_UI = 2

PLANE_ORDER = ("msb", "lsb")
PLANE_PREFIX = model_bench.PLANES
TAP_SHIFT = {"pre": -1, "main": 0, "post": 1}


class BenchError(Exception):
    pass


def progress(message):
    print(f"tdr: {message}", flush=True)


def step_times(far=True):
    """Main data step of each plane, and the far end's step unless left out."""
    times = {"msb": QUIET, "lsb": QUIET + SPAN}
    if far:
        times["far"] = QUIET + 2 * SPAN
    return times


def stop_time(far=True):
    return max(step_times(far).values()) + SPAN


def ramp(name, node, at):
    if at is None:
        return f"{name} {node} 0 dc 0"
    edge = model_bench.CML_RAMP
    return f"{name} {node} 0 dc 0 pwl(0 0 {(at - edge / 2) * 1e12:.3f}p 0 {(at + edge / 2) * 1e12:.3f}p 1)"


def far_source(at):
    """Differential step inside the far end, 0 V until it switches."""
    if at is None:
        return "vfar sourcep sourcen dc 0"
    return (f"vfar sourcep sourcen dc 0 pwl(0 0 {(at - FAR_EDGE / 2) * 1e12:.3f}p 0 "
            f"{(at + FAR_EDGE / 2) * 1e12:.3f}p {FAR_STEP_V:g})")


# Deck

def deck_text(header, netlist, ports, knobs, steps, control):
    """Whole driver with its bias, pads, short channel and far end, with a step source inside the far
    end. Each plane and the far end step at their times in steps, and hold at 0 where steps has none."""
    lines = ["* reflection bench, driver, pads and short channel at the corner", f".include {header}",
             f".include {netlist}", f".include {os.path.join(ROOT, model_bench.DRIVER)}",
             f".include {os.path.join(ROOT, CHANNEL)}", model_bench.NO_PLAIN_NEWTON, ""]

    # Supplies and bias
    supply = model_bench.SUPPLY_NETS
    bias_ports = spice.subckt_ports(os.path.join(ROOT, model_bench.BIAS), "bias")
    lines += [f"vvcc {supply['vcc']} 0 {{vcc}}", f"vvdd {supply['vdd']} 0 {{vdd}}", "vvss vss 0 0",
              "iiref 0 iref_source 100u", f"riref iref_source iref {model_bench.SOURCE_OHMS}",
              spice.wrapped("xbias", [supply.get(p, p) for p in bias_ports] + ["bias"]), ""]

    # Static codes and test current
    for name, value in dict(knobs, test=0).items():
        lines.append(f"vk_{name} k_{name} 0 dc {value}")
    lines.append("")

    # Tap data, each plane stepping once; pre carries the next symbol and post the previous one
    for plane, prefix in PLANE_PREFIX.items():
        for tap in TAPS:
            at = steps.get(plane)
            if at is not None:
                at += TAP_SHIFT[tap] * UI
            lines.append(ramp(f"vx_{prefix}{tap}", f"x_{prefix}{tap}", at))
    lines.append("")

    # Pre-driver inputs at mux4 levels through 50 ohm; pre and post pairs take inverted data
    swing = model_bench.CML_SWING
    for pin, (prefix, tap, side) in ports.data.items():
        sign = (1 if side == "p" else -1) * (-1 if tap in ("pre", "post") else 1)
        lines.append(f"bdata_{pin} data_{pin} 0 v = {{vcc}} - {swing / 2:g} + "
                     f"{sign * swing / 2:g} * (2 * v(x_{prefix}{tap}) - 1)")
        lines.append(f"rdata_{pin} data_{pin} {pin} {model_bench.SOURCE_OHMS}")
        lines.append(f"cwire_{pin} {pin} vss 15f $ wire, est., mux4 to pre-driver")
    lines.append("")

    # Static code pins through 50 ohm
    for pin, (knob, index, kind) in ports.codes.items():
        lines.append(f"bcode_{pin} code_{pin} 0 v = {{vdd}} * {model_bench.code_level(knob, index, kind)}")
        lines.append(f"rcode_{pin} code_{pin} {pin} {model_bench.SOURCE_OHMS}")
    lines.append("")

    # Driver, pads, calibration loads and test currents
    lines.append(spice.wrapped("xdriver", [supply.get(p, p) for p in ports.ports] + ["tx_driver"]))
    lines += model_bench.cal_front_lines()
    lines += ["gtestp txp 0 k_test 0 1", "gtestn txn 0 k_test 0 1", ""]

    # Short channel between two sensed ports
    lines += ["vnearp txp chp 0", "vnearn txn chn 0", "xchannel chp chn outp outn ch_short",
              "vfarp farp outp 0", "vfarn farn outn 0", ""]

    # Far end with its step source in the middle of its 100 ohm
    half = FAR_OHMS / 2
    far = steps.get("far")
    lines += [f"cfarp farp 0 {FAR_FARADS * 1e15:g}f", f"cfarn farn 0 {FAR_FARADS * 1e15:g}f",
              f"rfarp farp sourcep {half:g}", f"rfarn sourcen farn {half:g}",
              far_source(far), ""]
    lines += [".control"] + control + ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def termination_control():
    """Both pads sink the test current, which crosses no far end, and a unit AC current on top of it
    gives each pad's impedance."""
    return ["save v(txp) v(txn)", f"alter vk_test dc = {TEST_CURRENT:g}", "alter vk_test acmag = 1",
            f"ac lin 1 {TERM_FREQUENCY:g} {TERM_FREQUENCY:g}", "write termination.raw"]


def step_control(far=True):
    saves = "v(txp) v(txn) v(farp) v(farn) i(vnearp) i(vnearn) i(vfarp) i(vfarn)"
    return [f"save {saves}",
            f"tran {STEP_TIME * 1e12:g}p {stop_time(far) * 1e12:.0f}p 0 {MAX_STEP * 1e12:g}p",
            "write steps.raw"]


# Runs

def write_deck(folder, name, text):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(text)


def read_termination(folder):
    """Impedance of each pad: a unit current sinks from it, so its voltage is minus the impedance."""
    plot = read_raw(os.path.join(folder, "termination.raw"))[-1]
    return {side: -float(np.real(plot[f"v(tx{side})"])[0]) for side in "pn"}


def calibrate(measure, codes):
    """Trim code whose worse side lies nearest 50 ohm, by bisection on the mean of both sides over a
    termination that rises with the code, and every termination measured on the way."""
    found = {}

    def mean(code):
        if code not in found:
            found[code] = measure(code)
        return (found[code]["p"] + found[code]["n"]) / 2

    low, high = 0, codes - 1
    while high - low > 1:
        middle = (low + high) // 2
        if mean(middle) < TERM_OHMS:
            low = middle
        else:
            high = middle
    for code in (low, high):
        mean(code)
    if found[low]["p"] > found[high]["p"] or found[low]["n"] > found[high]["n"]:
        raise BenchError(f"termination falls from term_code {low} to {high}")
    return min((low, high), key=lambda c: max(abs(found[c][s] - TERM_OHMS) for s in "pn")), found


def run_steps(folder, header, netlist, codes, far=True, report=progress):
    """Run the step deck at a codes dict, with or without the far end's step; return its plot and the
    ngspice CPU."""
    os.makedirs(folder, exist_ok=True)
    spice.write_spiceinit(folder)
    ports = model_bench.driver_ports()
    knobs = model_bench.knob_values(codes, ports)
    write_deck(folder, "tdr.sp", deck_text(header, netlist, ports, knobs, step_times(far), step_control(far)))
    cpu = spice.run(folder, "tdr.sp", report)
    plot = read_raw(os.path.join(folder, "steps.raw"))[-1]
    return plot, cpu


# Measurements

def differential(plot, positive, negative):
    return np.real(plot[positive]) - np.real(plot[negative])


@dataclass
class Reflections:
    driver: object
    flight: float
    far: object = None
    near_end: tuple = None


def reflections(plot, far=True):
    """Reflection after the MSB plane's step at the pads, and after the far end's step at the far end
    where the run holds one."""
    time = np.real(plot["time"])
    steps = step_times(far)
    if time[-1] < 0.999 * stop_time(far):
        raise BenchError(f"step run ended at {time[-1] * 1e9:.2f} ns")

    # Sensed currents run from each port into the channel
    near_voltage = differential(plot, "v(txp)", "v(txn)")
    near_current = differential(plot, "i(vnearp)", "i(vnearn)") / 2
    far_voltage = differential(plot, "v(farp)", "v(farn)")
    far_current = differential(plot, "i(vfarp)", "i(vfarn)") / 2

    # Driver step, and its flight from the pads to the far end
    start, stop = steps["msb"] - 2 * UI, steps["lsb"] - 2 * UI
    driver = step_reflection(time, near_voltage, near_current, start, stop)
    flight = arrival(time, waves(far_voltage, far_current)[1], start, stop) - driver.launch

    if not far:
        return Reflections(driver, flight)

    # Far step, and the near end's echo in it
    far = step_reflection(time, far_voltage, far_current, steps["far"] - 2 * UI, stop_time())
    return Reflections(driver, flight, far, far.peak(2 * flight - NEAR_END_LEAD_UI * UI))


def write_reflections(path, found):
    """Both reflections on one grid of 1 ps from 100 ps before each launch."""
    end = min(found.driver.time[-1], found.far.time[-1])
    grid = np.arange(-100e-12, end, 1e-12)
    driver = np.interp(grid, found.driver.time, found.driver.percent)
    far = np.interp(grid, found.far.time, found.far.percent)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_ps", "driver_step_reflection_pct", "far_step_reflection_pct"])
        for row in zip(grid, driver, far):
            writer.writerow([f"{row[0] * 1e12:.1f}", f"{row[1]:.5f}", f"{row[2]:.5f}"])


def read_reflections(path):
    """Time and both reflections from a csv that write_reflections made."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        table = {key: np.array([float(row[key]) for row in rows])
                 for key in ("time_ps", "driver_step_reflection_pct", "far_step_reflection_pct")}
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if table["time_ps"].size < 3 or not all(np.all(np.isfinite(v)) for v in table.values()):
        raise BenchError(f"{path} holds no usable trace")
    return table


def plane_pulses(plot, facts):
    """Far-end response of each plane to a one-UI symbol, from its step less the same step a UI later.
    The whole symbol response of a plane goes into its main column."""
    time = np.real(plot["time"])
    voltage = differential(plot, "v(farp)", "v(farn)")
    steps = step_times(far=False)
    sample = UI / model_bench.SAMPLES_PER_UI
    offsets = (PULSE_DELAY_UI * UI + np.arange(PULSE_LENGTH_UI * model_bench.SAMPLES_PER_UI) * sample)
    base = float(np.mean(voltage[(time > steps["msb"] - 6 * UI) & (time < steps["msb"] - 2 * UI)]))
    responses = {}
    for plane in PLANE_ORDER:
        before = np.interp(steps[plane] - 2 * UI, time, voltage)
        instants = steps[plane] + offsets
        responses[(plane, "main")] = np.interp(instants, time, voltage) - np.interp(instants - UI, time, voltage)
        for tap in TAPS:
            responses.setdefault((plane, tap), np.zeros(offsets.size))
        if abs(np.interp(instants[-1], time, voltage) - before) < 1e-3:
            raise BenchError(f"the {plane} plane's step did not reach the far end")
    return PulseSet(UI, sample, base, responses, facts)


# Bench

def cpu_seconds(started, children):
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (time.process_time() - started + finished.ru_utime - children.ru_utime
            + finished.ru_stime - children.ru_stime)


def calibrated_codes(folder, header, netlist, preset):
    """The short preset at the trim code whose worse side lies nearest 50 ohm."""
    ports = model_bench.driver_ports()

    def measure(code):
        probe = os.path.join(folder, f"term{code}")
        os.makedirs(probe, exist_ok=True)
        spice.write_spiceinit(probe)
        knobs = model_bench.knob_values(preset, ports, code)
        write_deck(probe, "termination.sp", deck_text(header, netlist, ports, knobs, {}, termination_control()))
        spice.run(probe, "termination.sp", progress)
        result = read_termination(probe)
        progress(f"term_code {code}: {result['p']:.2f} ohm (p), {result['n']:.2f} ohm (n)")
        return result

    code, found = calibrate(measure, 2 ** len(ports.term))
    return dict(preset, term_code=code), found[code]


def main():
    parser = argparse.ArgumentParser(description="Reflections of driver, pads and short channel")
    parser.add_argument("--codes", help="codes JSON to run on in place of the short preset at the nearest trim code")
    arguments = parser.parse_args()

    started = time.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    for path in (header, netlist, os.path.join(ROOT, CHANNEL), os.path.join(ROOT, model_bench.DRIVER)):
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")

    # Codes: the short preset at the calibrated trim code
    if arguments.codes:
        codes = model_bench.load_json(arguments.codes)
        terminations = None
        progress(f"codes from {arguments.codes}")
    else:
        progress(f"corner {corner}: termination over the trim")
        codes, terminations = calibrated_codes(folder, header, netlist, model_bench.load_presets()["short"])
    progress(f"short preset at term_code {codes['term_code']}")

    # Steps of both planes and of the far end
    progress(f"driver and far-end steps, {stop_time() * 1e9:.2f} ns")
    plot, _ = run_steps(folder, header, netlist, codes)
    found = reflections(plot)
    write_reflections(os.path.join(folder, "reflections.csv"), found)
    driver_peak, far_peak = found.driver.peak(), found.far.peak()
    progress(f"flight {found.flight * 1e12:.1f} ps from the pads to the far end, steps of "
             f"{found.driver.step * 1e3:.1f} mV from the driver and {found.far.step * 1e3:.1f} mV from the far end")
    progress(f"driver step: peak {driver_peak[0]:.2f} % at {driver_peak[1] * 1e12:.1f} ps; far step: peak "
             f"{far_peak[0]:.2f} % at {far_peak[1] * 1e12:.1f} ps, near end's echo {found.near_end[0]:.2f} % at "
             f"{found.near_end[1] * 1e12:.1f} ps")
    pulses = plane_pulses(plot, {"corner": corner, "source": "plane steps of the reflection bench, short channel"})
    levels = [pulses.settled(level) for level in range(4)]
    cpu = cpu_seconds(started, children)
    progress(f"{cpu:.0f} s of CPU in all")

    print(f"term_code = {codes['term_code']}")
    if terminations is not None:
        for side in "pn":
            print(f"rterm_{side}_ohm = {terminations[side]:.3f}")
    print(f"flight_ps = {found.flight * 1e12:.2f}")
    print(f"driver_step_peak_reflection_pct = {driver_peak[0]:.3f}")
    print(f"driver_step_peak_time_ps = {driver_peak[1] * 1e12:.1f}")
    print(f"far_step_peak_reflection_pct = {far_peak[0]:.3f}")
    print(f"far_step_peak_time_ps = {far_peak[1] * 1e12:.1f}")
    print(f"near_end_reflection_pct = {found.near_end[0]:.3f}")
    print(f"near_end_time_ps = {found.near_end[1] * 1e12:.1f}")
    print(f"far_swing_mvppd = {(levels[3] - levels[0]) * 1e3:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_bench.BenchError, spice.SpiceError, ReflectionError, PulseError, RawError,
            OSError, KeyError, ValueError) as error:
        print(f"tdr: failed: {error}", file=sys.stderr)
        sys.exit(1)
