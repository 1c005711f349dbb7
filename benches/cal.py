"""Calibration bench over a mismatch sample"""

import json
import os
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from benches.model import (BIAS, CML_SWING, DRIVER, SOURCE_OHMS, SUPPLY_NETS,  # noqa: E402
                           BenchError, alter_lines, code_level, driver_ports, knob_values, load_presets,
                           pad_collectors)
from measure.raw import RawError, read_raw  # noqa: E402
from model import calibration  # noqa: E402
from model import case as case_file  # noqa: E402
from model import spice  # noqa: E402
from model.levels import LevelError, rlm  # noqa: E402

CAL = "circuits/tx_cal.spice"
TRAIN = "benches/train.py"
TRAIN_SEED = 1
IREFS_UA = (100.0, 99.0, 101.0)
TRAINED_IREFS_UA = (99.0, 101.0)
TEST_CURRENT = 2e-3
TERM_FREQUENCY = 1e3
REFERENCE_TERM_CODE = 8
LADDER_PINS = [f"cal_coarse{bit}" for bit in range(calibration.COARSE_BITS)] + \
              [f"cal_fine{bit}" for bit in range(calibration.FINE_BITS)]
ISINK = {1: ("cal_isink0",), 2: ("cal_isink1",)}


def progress(message):
    print(f"cal: {message}", flush=True)


def deck_text(header, netlist, ports, knobs, control):
    """Bias, whole driver with its pads, tx_cal on the pads and the far end; no channel at DC."""
    bias_ports = spice.subckt_ports(os.path.join(ROOT, BIAS), "bias")
    cal_ports = spice.subckt_ports(os.path.join(ROOT, CAL), "tx_cal")
    lines = ["* cal bench, one mismatch sample", f".include {header}", f".include {netlist}",
             f".include {os.path.join(ROOT, DRIVER)}", f".include {os.path.join(ROOT, CAL)}",
             ".option noopiter rshunt=1e12", ""]

    # supplies and bias
    lines += [f"vvcc {SUPPLY_NETS['vcc']} 0 {{vcc}}", f"vvdd {SUPPLY_NETS['vdd']} 0 {{vdd}}", "vvss vss 0 0",
              "iiref 0 iref_source 100u", f"riref iref_source iref {SOURCE_OHMS}",
              spice.wrapped("xbias", [SUPPLY_NETS.get(p, p) for p in bias_ports] + ["bias"]), ""]

    # knobs and the driver's static inputs through 50 ohm
    for name, value in dict(knobs, test=0, sym=0).items():
        lines.append(f"vk_{name} k_{name} 0 dc {value}")
    lines += ["bbit_m bit_m 0 v = u(v(k_sym) - 1.5)",
              "bbit_l bit_l 0 v = u(v(k_sym) - 0.5) - u(v(k_sym) - 1.5) + u(v(k_sym) - 2.5)"]
    for pin, (prefix, tap, side) in ports.data.items():
        sign = (1 if side == "p" else -1) * (-1 if tap in ("pre", "post") else 1)
        lines += [f"bdata_{pin} data_{pin} 0 v = {{vcc}} - {CML_SWING / 2:g} + "
                  f"{sign * CML_SWING / 2:g} * (2 * v(bit_{prefix}) - 1)",
                  f"rdata_{pin} data_{pin} {pin} {SOURCE_OHMS}", f"cwire_{pin} {pin} vss 15f $ wire, est."]
    for pin, (knob, index, kind) in ports.codes.items():
        lines += [f"bcode_{pin} code_{pin} 0 v = {{vdd}} * {code_level(knob, index, kind)}",
                  f"rcode_{pin} code_{pin} {pin} {SOURCE_OHMS}"]
    lines.append(spice.wrapped("xdriver", [SUPPLY_NETS.get(p, p) for p in ports.ports] + ["tx_driver"]))

    # tx_cal's controls, each a source through 50 ohm, all low, and its comparator idle
    names = []
    for port in cal_ports:
        if port in ("txp", "txn", "vbh", "vdh", "vcas", "vss"):
            names.append(port)
        elif port in SUPPLY_NETS:
            names.append(SUPPLY_NETS[port])
        elif port == "cmp_out":
            names.append("cmp_out")
        else:
            lines += [f"vc_{port} c_{port} 0 0", f"rc_{port} c_{port} {port} {SOURCE_OHMS}"]
            names.append(port)
    lines += [spice.wrapped("xcal", names + ["tx_cal"]), "ccmp_out cmp_out 0 20f"]

    # test currents for the termination, far end with its pad loads
    lines += ["gtestp txp 0 k_test 0 1", "gtestn txn 0 k_test 0 1", "rfar txp txn 100", "cfarp txp 0 200f",
              "cfarn txn 0 200f", ""]

    lines += [".control"] + control + ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def sink_vector(side, unit):
    return f"@q.xcal.xsink.xq{side}{unit}.qnpn13g2[ic]"


def measure_control(ports, presets, collectors, vdd):
    """Everything the sample's case needs, written to cal_measured.raw, then training and the trained codes."""
    saves = ["v(txp)", "v(txn)", "v(xcal.sense)", "v(xcal.tap)"] + collectors["p"] + collectors["n"]
    saves += [sink_vector(side, unit) for side in "pn" for unit in range(3)]
    control = ["set num_threads=1"] + ["save " + " ".join(saves[i:i + 20]) for i in range(0, len(saves), 20)]
    long_knobs = knob_values(presets["long"], ports, REFERENCE_TERM_CODE)

    # termination of each pad against term_code, from a common-mode current on both pads
    control += ["echo cal: termination", "alter rfar = 1e9", f"alter vk_test dc = {TEST_CURRENT / 2:g}",
                "alter vk_test acmag = 1", "set appendwrite"] + alter_lines(long_knobs)
    for code in range(case_file.TERM_CODES):
        control += [f"alter vk_term dc = {code}", f"ac lin 1 {TERM_FREQUENCY:g} {TERM_FREQUENCY:g}", "write term.raw"]
    control += ["unset appendwrite", "alter rfar = 100", "alter vk_test dc = 0", "alter vk_test acmag = 0",
                f"alter vk_term dc = {REFERENCE_TERM_CODE}"]

    # static symbols of each mode's preset
    control += ["echo cal: pad currents"]
    previous = long_knobs
    for mode in case_file.MODES:
        values = knob_values(presets[mode], ports, REFERENCE_TERM_CODE)
        control += alter_lines(values, previous) + ["dc vk_sym 0 3 1", f"write pads_{mode}.raw"]
        previous = values
    control += alter_lines(long_knobs, previous)

    # divider ratios, sinks at each iref and ladder ends, each an operating point of the whole sample
    control += ["echo cal: calibration blocks", "op", "write blocks_side0.raw",
                f"alter vc_cal_side dc = {vdd}", "op", "write blocks_side1.raw", "alter vc_cal_side dc = 0",
                f"alter vc_cal_en dc = {vdd}"]
    for iref in IREFS_UA:
        control.append(f"alter iiref dc = {iref:g}u")
        for code, pins in ISINK.items():
            control += [f"alter vc_{pin} dc = {vdd}" for pin in pins] + ["op", f"write sink{code}_iref{iref:g}.raw"]
            control += [f"alter vc_{pin} dc = 0" for pin in pins]
    control += [f"alter iiref dc = {IREFS_UA[0]:g}u", "alter vc_cal_en dc = 0"]
    control += [f"alter vc_{pin} dc = {vdd}" for pin in LADDER_PINS] + ["op", "write ladder_top.raw"]
    control += [f"alter vc_{pin} dc = 0" for pin in LADDER_PINS] + ["op", "write ladder_bottom.raw"]

    # training on the sample's own case, then its codes applied here
    control += ["echo cal: training", f"shell {sys.executable} {os.path.abspath(__file__)} --train",
                "load trained.raw"]
    for iref in TRAINED_IREFS_UA:
        tag = f"{iref:g}"
        control += [f"set term_iref{tag} = \"$&term_iref{tag}\"", f"set fine_iref{tag} = \"$&fine_iref{tag}\""]
    for iref in TRAINED_IREFS_UA:
        tag = f"{iref:g}"
        control += [f"alter iiref dc = {tag}u", f"alter vk_term dc = $term_iref{tag}",
                    f"alter vk_lmain_fine dc = $fine_iref{tag}", "dc vk_sym 0 3 1", f"write levels_iref{tag}.raw"]
    return control


# Comparator noise at tt from the calfront bench: a transient of the comparator would carry the
# whole driver, and mismatch moves the pair's noise little.
NOISE_MV_RMS = 0.352


def last_plot(folder, name):
    return read_raw(os.path.join(folder, name))[-1]


def point(folder, name, vector):
    return float(np.real(last_plot(folder, name)[vector])[0])


def build_case(folder, ports, presets, collectors, vcc, iref, noise):
    """The sample's case at one iref, from its own runs."""
    plots = read_raw(os.path.join(folder, "term.raw"))
    if len(plots) != case_file.TERM_CODES:
        raise BenchError(f"termination run holds {len(plots)} codes")
    rterm = {side: [-float(np.real(plot[f"v(tx{side})"])[0]) for plot in plots] for side in "pn"}

    # sinks and iref scale: the driver's tails mirror the same vbh as the sinks
    sinks = {side: [0.0] + [sum(point(folder, f"sink{code}_iref{iref:g}.raw", f"i({sink_vector(side, unit)})")
                                for unit in range(3)) * 1e3 for code in (1, 2)] for side in "pn"}
    nominal = sum(point(folder, f"sink2_iref{IREFS_UA[0]:g}.raw", f"i({sink_vector('p', unit)})") for unit in range(3))
    scale = sum(point(folder, f"sink2_iref{iref:g}.raw", f"i({sink_vector('p', unit)})") for unit in range(3)) / nominal

    # Pad currents at the preset, widened over the LSB main fine code by the pair's own current: a fine
    # step is 1/16 of a unit, and the preset's LSB main tap holds units x 16 + fine steps.
    currents = {}
    for mode in case_file.MODES:
        plot = last_plot(folder, f"pads_{mode}.raw")
        units, fine = presets[mode]["lsb"]["main"]
        table = {side: sum(np.real(plot[f"i({n})"]) for n in collectors[side]) * 1e3 * scale for side in "pn"}
        steer = {side: sum((np.real(plot[f"i({n})"]) for n in collectors[side] if "lmain" in n), np.zeros(4)) * 1e3
                 for side in "pn"}
        step = (steer["p"] + steer["n"])[0] * scale / (16 * units + fine)
        currents[mode] = {}
        for side in "pn":
            carries = steer[side] > steer["n" if side == "p" else "p"]
            currents[mode][side] = [(table[side] + carries * (code - fine) * step).tolist()
                                    for code in range(case_file.FINE_CODES)]

    bottom = point(folder, "ladder_bottom.raw", "v(xcal.tap)")
    top = point(folder, "ladder_top.raw", "v(xcal.tap)")
    ratio = {"p": point(folder, "blocks_side0.raw", "v(xcal.sense)") / point(folder, "blocks_side0.raw", "v(txp)"),
             "n": point(folder, "blocks_side1.raw", "v(xcal.sense)") / point(folder, "blocks_side1.raw", "v(txn)")}
    steps = calibration.COARSE_TAPS * calibration.FINE_TAPS - 1
    blocks = {"divider_ratio": ratio, "sink_ma": sinks,
              "ladder": {"bottom_v": bottom, "fine_step_mv": (top - bottom) / steps * 1e3,
                         "coarse_taps": calibration.COARSE_TAPS, "fine_taps": calibration.FINE_TAPS},
              "comparator": {"offset_mv": 0.0, "noise_mv_rms": noise}}
    source = f"the cal bench's transistor run of one mismatch sample at tt, iref {iref:g} uA"
    return case_file.make_case(f"sample_iref{iref:g}", source, vcc, iref, rterm, 100.0, currents, blocks)


def train(folder):
    """Called from inside the sample's ngspice run: build its cases, train on each, write trained.raw."""
    presets = load_presets()
    ports = driver_ports()
    collectors = pad_collectors(os.environ["SIGNOFF_NETLIST"], ports)
    vcc = float(os.environ["SIGNOFF_VCC"])
    values = {}
    for iref in TRAINED_IREFS_UA:
        case = build_case(folder, ports, presets, collectors, vcc, iref, NOISE_MV_RMS)
        path = os.path.join(folder, f"case_iref{iref:g}.json")
        case_file.write(path, case)
        out = os.path.join(folder, f"codes_iref{iref:g}.json")
        with open(os.path.join(folder, f"train_iref{iref:g}.log"), "w") as log:
            result = subprocess.run([sys.executable, os.path.join(ROOT, TRAIN), "--case", path, "--mode", "long",
                                     "--seed", str(TRAIN_SEED), "--out", out], cwd=ROOT, stdout=log,
                                    stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise BenchError(f"training on the sample's case at {iref:g} uA failed")
        with open(out) as handle:
            codes = json.load(handle)
        values[f"term_iref{iref:g}"] = codes["term_code"]
        values[f"fine_iref{iref:g}"] = codes["lsb"]["main"][1]
        progress(f"iref {iref:g} uA: trained term_code {codes['term_code']}, LSB main {codes['lsb']['main']}")
    write_ascii_raw(os.path.join(folder, "trained.raw"), "trained", values)


def write_ascii_raw(path, name, values):
    lines = ["Title: cal bench", "Date: none", f"Plotname: {name}", "Flags: real",
             f"No. Variables: {len(values) + 1}", "No. Points: 1", "Variables:", "\t0\tindex\tnotype"]
    lines += [f"\t{i + 1}\t{key}\tnotype" for i, key in enumerate(values)]
    lines += ["Values:", " 0\t0"] + [f"\t{float(value):g}" for value in values.values()]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    if "--train" in sys.argv:
        train(folder)
        return
    started = time.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    presets = load_presets()
    ports = driver_ports()
    collectors = pad_collectors(netlist, ports)
    spice.write_spiceinit(folder)
    knobs = knob_values(presets["long"], ports, REFERENCE_TERM_CODE)
    with open(os.path.join(folder, "measure.sp"), "w") as handle:
        handle.write(deck_text(header, netlist, ports, knobs, measure_control(ports, presets, collectors, vdd)))
    if os.path.exists(os.path.join(folder, "trained.raw")):
        os.remove(os.path.join(folder, "trained.raw"))
    progress("one ngspice run: measurements, training and the trained codes")
    spice.run(folder, "measure.sp", progress)

    # termination of each side at the trained code, and RLM of the trained levels, at each iref
    plots = read_raw(os.path.join(folder, "term.raw"))
    trained = last_plot(folder, "trained.raw")
    for iref in TRAINED_IREFS_UA:
        term = int(round(float(np.real(trained[f"term_iref{iref:g}"])[0])))
        for side in "pn":
            print(f"rterm_ohm = {-float(np.real(plots[term][f'v(tx{side})'])[0]):.6g}")
        levels = np.real(last_plot(folder, f"levels_iref{iref:g}.raw")["v(txp)"] -
                         last_plot(folder, f"levels_iref{iref:g}.raw")["v(txn)"])
        if levels.size != 4:
            raise BenchError(f"levels at {iref:g} uA hold {levels.size} points")
        print(f"rlm = {rlm(list(levels)):.6g}")
    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (time.process_time() - started + finished.ru_utime - children.ru_utime
           + finished.ru_stime - children.ru_stime)
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, case_file.CaseError, calibration.CalibrationError, LevelError, RawError,
            OSError, KeyError, ValueError, IndexError) as error:
        print(f"cal: failed: {error}", file=sys.stderr)
        sys.exit(1)
