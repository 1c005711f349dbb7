"""Calibration bench over a mismatch sample"""

import json
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
# The root comes first and benches/ last, so that "model" is the package and not benches/model.py, also
# where PYTHONPATH or the script's own folder put benches/ ahead of the root
for folder in (ROOT, BENCHES):
    while folder in sys.path:
        sys.path.remove(folder)
sys.path.insert(0, ROOT)
sys.path.append(BENCHES)

import numpy as np  # noqa: E402

from benches.model import (BIAS, CML_SWING, DRIVER, SOURCE_OHMS, SUPPLY_NETS,  # noqa: E402
                           BenchError, code_level, driver_ports, knob_values, load_presets,
                           pad_collectors)
from measure.raw import RawError, read_raw  # noqa: E402
from model import calibration  # noqa: E402
from model import case as case_file  # noqa: E402
from model import spice  # noqa: E402
from model.levels import LevelError, rlm  # noqa: E402
from train import training_faults  # noqa: E402

CAL = "circuits/tx_cal.spice"
TRAIN = "benches/train.py"
TRAIN_SEED = 1
IREFS_UA = (100.0, 99.0, 101.0)
TRAINED_IREFS_UA = (99.0, 101.0)
TEST_CURRENT = 2e-3
TERM_FREQUENCY = 1e3
REFERENCE_TERM_CODE = 8
# Termination is measured at code 0 and at each trim bit alone, and the other codes are the sum of those
# conductances. At the codes the training picks it is measured again.
TERM_MEASURED = (0, 1, 2, 4, 8)
# The training runs inside the sample's ngspice run, whose log shows only the missing result, so the
# training leaves its failure in this file for the bench to report.
TRAINING_FAILURE = "training_failure.txt"

# The cal knob steps one sweep through the static symbols of each preset (the long one with the p divider
# selected, the short one with the n divider), the test sinks at codes 1 and 2 from 99 to 101 uA, and the
# ladder at every coarse code with fine code 0 and at coarse codes 62 and 63 with fine code 31. A sweep of
# the whole driver restarts gmin stepping at its first points, so one long sweep costs less than several.
PARKED = -1
SYMBOLS = 4
SINK_STATES = ((1, 99.0), (2, 99.0), (2, 100.0), (1, 100.0), (1, 101.0), (2, 101.0))
LADDER_STATES = tuple((coarse, 0) for coarse in range(calibration.COARSE_TAPS)) + \
    ((calibration.COARSE_TAPS - 2, calibration.FINE_TAPS - 1), (calibration.COARSE_TAPS - 1, calibration.FINE_TAPS - 1))

# The trained levels of both irefs are one sweep of the symbol and a set knob, whose second value adds
# the second iref's steps of term code, LSB main fine code and iref.
SET_KNOBS = ("term", "lmain_fine")


def progress(message):
    print(f"cal: {message}", flush=True)


def cal_states(presets, ports):
    """The cal knob's states from PARKED on: kind, key and the offsets and controls it sets."""
    long_knobs = knob_values(presets["long"], ports, REFERENCE_TERM_CODE)
    states = [("parked", None, {})]
    for mode, side in zip(case_file.MODES, (0, 1)):
        values = knob_values(presets[mode], ports, REFERENCE_TERM_CODE)
        offsets = {name: value - long_knobs[name] for name, value in values.items() if value != long_knobs[name]}
        states += [("pads", (mode, symbol), dict(offsets, sym=symbol, cal_side=side)) for symbol in range(SYMBOLS)]
    for code, iref in SINK_STATES:
        states.append(("sink", (code, iref), {"cal_en": 1, f"cal_isink{code - 1}": 1, "iref_step": iref - IREFS_UA[0]}))
    for coarse, fine in LADDER_STATES:
        states.append(("ladder", (coarse, fine), {"coarse": coarse, "fine": fine}))
    return states


def state_values(states, name):
    return [settings.get(name, 0) for _, _, settings in states]


def rows(states, kind):
    """Row of each state of a kind in the cal knob's sweep, which starts after PARKED."""
    return {key: index - 1 for index, (state_kind, key, _) in enumerate(states) if state_kind == kind}


def pwl_of_state(values):
    """B-source expression that holds each value over its state of the cal knob, from PARKED on."""
    points = []
    for index, value in enumerate(values):
        state = PARKED + index
        points += [f"{state - 0.3:g}", f"{value:g}", f"{state + 0.3:g}", f"{value:g}"]
    return f"pwl(v(k_cal), {', '.join(points)})"


def deck_text(header, netlist, ports, knobs, states, control):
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

    # knobs, some offset by the cal or set knob, and the driver's static inputs through 50 ohm
    step = TRAINED_IREFS_UA[1] - TRAINED_IREFS_UA[0]
    lines += [f"vk_cal k_cal 0 dc {PARKED}", "vk_set k_set 0 dc 0",
              f"biref_step 0 iref_source i = 1e-6 * ({pwl_of_state(state_values(states, 'iref_step'))} + "
              f"{step:g} * u(v(k_set) - 0.5))"]
    offset = {name for _, _, settings in states for name in settings}
    for name, value in dict(knobs, test=0, sym=0).items():
        terms = [f"v(k_{name}_base)"]
        if name in offset:
            terms.append(pwl_of_state(state_values(states, name)))
        if name in SET_KNOBS:
            lines.append(f"vk_{name}_step k_{name}_step 0 dc 0")
            terms.append(f"v(k_{name}_step) * u(v(k_set) - 0.5)")
        if len(terms) == 1:
            lines.append(f"vk_{name} k_{name} 0 dc {value}")
        else:
            lines += [f"vk_{name} k_{name}_base 0 dc {value}", f"bk_{name} k_{name} 0 v = {' + '.join(terms)}"]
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

    # tx_cal's controls through 50 ohm, all but the comparator clock from the cal knob
    for knob in ("coarse", "fine"):
        lines.append(f"bk_{knob} k_{knob} 0 v = {pwl_of_state(state_values(states, knob))}")
    names = []
    for port in cal_ports:
        if port in ("vbh", "vcg", "vcas", "vss"):
            names.append(port)
        elif port in ("txp", "txn"):
            lines.append(f"vcal_{port} {port} cal_{port} 0")
            names.append(f"cal_{port}")
        elif port in SUPPLY_NETS:
            names.append(SUPPLY_NETS[port])
        elif port == "cmp_out":
            names.append("cmp_out")
        else:
            if match := re.fullmatch(r"cal_(coarse|fine)(\d)", port):
                level = f"{{vdd}} * {code_level(match.group(1), int(match.group(2)), 'binary')}"
                lines.append(f"bc_{port} c_{port} 0 v = {level}")
            elif port in offset:
                lines.append(f"bc_{port} c_{port} 0 v = {{vdd}} * {pwl_of_state(state_values(states, port))}")
            else:
                lines.append(f"vc_{port} c_{port} 0 0")
            lines.append(f"rc_{port} c_{port} {port} {SOURCE_OHMS}")
            names.append(port)
    lines += [spice.wrapped("xcal", names + ["tx_cal"]), "ccmp_out cmp_out 0 20f"]

    # test currents for the termination, far end with its pad loads
    lines += ["gtestp txp 0 k_test 0 1", "gtestn txn 0 k_test 0 1", "rfar txp txn 100", "cfarp txp 0 200f",
              "cfarn txn 0 200f", ""]

    lines += [".control"] + control + ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def termination_control(codes, name):
    """Each pad's impedance at 1 kHz at term codes, both pads carrying half the test current."""
    control = ["alter rfar = 1e9", f"alter vk_test dc = {TEST_CURRENT / 2:g}", "alter vk_test acmag = 1",
               "set appendwrite"]
    for code in codes:
        control += [f"alter vk_term dc = {code}", f"ac lin 1 {TERM_FREQUENCY:g} {TERM_FREQUENCY:g}", f"write {name}"]
    return control + ["unset appendwrite", "alter rfar = 100", "alter vk_test dc = 0", "alter vk_test acmag = 0",
                      f"alter vk_term dc = {REFERENCE_TERM_CODE}"]


def measure_control(collectors, states):
    """Everything the sample's case needs, written to raw files, then training and the trained codes. The
    driver's knobs stay at the long preset and the reference term code but where a sweep offsets them."""
    saves = ["v(txp)", "v(txn)", "v(xcal.sense)", "v(xcal.tap)", "i(vcal_txp)", "i(vcal_txn)"]
    saves += collectors["p"] + collectors["n"]
    control = ["set num_threads=1"] + ["save " + " ".join(saves[i:i + 20]) for i in range(0, len(saves), 20)]

    # termination at code 0 and each trim bit alone
    control += ["echo cal: termination"] + termination_control(TERM_MEASURED, "term.raw")

    # pad currents, divider ratios, sinks and the ladder's taps through its tap port
    control += ["echo cal: pads, sinks and ladder", f"dc vk_cal 0 {len(states) - 2} 1", "write cal_states.raw"]

    # training on the sample's own case, then its codes applied here
    control += ["echo cal: training", f"shell {sys.executable} {os.path.abspath(__file__)} --train",
                "load trained.raw"]
    first, second = (f"term_iref{iref:g}" for iref in TRAINED_IREFS_UA)
    for name in (first, second, f"fine_iref{TRAINED_IREFS_UA[0]:g}", "term_step", "fine_step"):
        control.append(f"set {name} = \"$&{name}\"")
    control += ["echo cal: trained codes"] + termination_control([f"${first}"], f"{first}.raw")
    control += [f"if ${second} ne ${first}"] + termination_control([f"${second}"], f"{second}.raw") + ["end"]
    control += [f"alter iiref dc = {TRAINED_IREFS_UA[0]:g}u", f"alter vk_term dc = ${first}",
                f"alter vk_lmain_fine dc = $fine_iref{TRAINED_IREFS_UA[0]:g}", "alter vk_term_step dc = $term_step",
                "alter vk_lmain_fine_step dc = $fine_step", f"dc vk_sym 0 {SYMBOLS - 1} 1 vk_set 0 1 1",
                "write levels.raw"]
    return control


# Comparator noise at tt from the calfront bench: a transient of the comparator would carry the
# whole driver, and mismatch moves the pair's noise little.
NOISE_MV_RMS = 0.352


def last_plot(folder, name):
    return read_raw(os.path.join(folder, name))[-1]


def terminations(folder):
    """Each pad's termination at every code, from code 0 and each trim bit alone."""
    plots = read_raw(os.path.join(folder, "term.raw"))
    if len(plots) != len(TERM_MEASURED):
        raise BenchError(f"termination run holds {len(plots)} codes, not {len(TERM_MEASURED)}")
    rterm = {}
    for side in "pn":
        conductance = {code: -1 / float(np.real(plot[f"v(tx{side})"])[0]) for code, plot in zip(TERM_MEASURED, plots)}
        rterm[side] = [1 / (conductance[0] + sum(conductance[bit] - conductance[0] for bit in TERM_MEASURED[1:]
                                                 if code & bit)) for code in range(case_file.TERM_CODES)]
    return rterm


def state_vector(sweep, states, kind, vector):
    """A vector of the cal knob's sweep at each state of a kind, by the state's key."""
    values = np.real(sweep[vector])
    return {key: float(values[row]) for key, row in rows(states, kind).items()}


def sink_currents(sweep, states):
    """Test sink current of each side (mA) at each of SINK_STATES, through tx_cal's pad ports. The
    dividers' share is the current the pad gives tx_cal with the sinks off, scaled to the pad voltage."""
    currents = {}
    for side in "pn":
        into = state_vector(sweep, states, "sink", f"i(vcal_tx{side})")
        pad = state_vector(sweep, states, "sink", f"v(tx{side})")
        idle = {name: state_vector(sweep, states, "pads", name)[("long", 0)]
                for name in (f"i(vcal_tx{side})", f"v(tx{side})")}
        divider = idle[f"i(vcal_tx{side})"] / idle[f"v(tx{side})"]
        currents[side] = {key: (into[key] - divider * pad[key]) * 1e3 for key in into}
    return currents


def ladder_table(sweep, states):
    """The ladder's tap at every code. Each coarse code is read at fine code 0, and the fine string's
    share of a segment at fine code 31 is read once below the top segment, whose span it then gives.
    Fine codes between are spaced evenly over the segment."""
    taps = state_vector(sweep, states, "ladder", "v(xcal.tap)")
    coarse, fine_top = calibration.COARSE_TAPS, calibration.FINE_TAPS - 1
    nodes = np.array([taps[(code, 0)] for code in range(coarse)])
    share = (taps[(coarse - 2, fine_top)] - nodes[-2]) / (nodes[-1] - nodes[-2])
    spans = np.append(np.diff(nodes), (taps[(coarse - 1, fine_top)] - nodes[-1]) / share)
    table = nodes[:, None] + spans[:, None] * share * np.arange(calibration.FINE_TAPS)[None, :] / fine_top
    if not np.all(np.diff(table.ravel()) > 0):
        raise BenchError("the ladder's taps do not rise with the code")
    return table


def build_case(folder, presets, collectors, states, vcc, iref, noise):
    """The sample's case at one iref, from its own runs."""
    rterm = terminations(folder)
    sweep = last_plot(folder, "cal_states.raw")
    if np.real(sweep["v(txp)"]).size != len(states) - 1:
        raise BenchError(f"the cal knob's sweep holds {np.real(sweep['v(txp)']).size} states, not {len(states) - 1}")

    # sinks and iref scale: the driver's tails mirror the same vbh as the sinks
    measured = sink_currents(sweep, states)
    sinks = {side: [0.0] + [measured[side][(code, iref)] for code in (1, 2)] for side in "pn"}
    scale = measured["p"][(2, iref)] / measured["p"][(2, IREFS_UA[0])]

    # Pad currents at the preset, widened over the LSB main fine code by the pair's own current: a fine
    # step is 1/16 of a unit, and the preset's LSB main tap holds units x 16 + fine steps.
    currents = {}
    for mode in case_file.MODES:
        plot = {f"i({n})": np.array([state_vector(sweep, states, "pads", f"i({n})")[(mode, symbol)]
                                     for symbol in range(SYMBOLS)]) for side in "pn" for n in collectors[side]}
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

    table = ladder_table(sweep, states)
    ratio = {side: state_vector(sweep, states, "pads", "v(xcal.sense)")[(mode, 0)] /
             state_vector(sweep, states, "pads", f"v(tx{side})")[(mode, 0)] for side, mode in zip("pn", case_file.MODES)}
    steps = calibration.COARSE_TAPS * calibration.FINE_TAPS - 1
    blocks = {"divider_ratio": ratio, "sink_ma": sinks,
              "ladder": {"bottom_v": table[0, 0], "fine_step_mv": (table[-1, -1] - table[0, 0]) / steps * 1e3,
                         "coarse_taps": calibration.COARSE_TAPS, "fine_taps": calibration.FINE_TAPS,
                         "tap_v": table.tolist()},
              "comparator": {"offset_mv": 0.0, "noise_mv_rms": noise}}
    source = f"the cal bench's transistor run of one mismatch sample at tt, iref {iref:g} uA"
    return case_file.make_case(f"sample_iref{iref:g}", source, vcc, iref, rterm, 100.0, currents, blocks)


def train_case(folder, case_path, tag):
    """Codes of one training on a case, failing on any flag that forbids their use."""
    out = os.path.join(folder, f"codes_{tag}.json")
    with open(os.path.join(folder, f"train_{tag}.log"), "w") as log:
        result = subprocess.run([sys.executable, os.path.join(ROOT, TRAIN), "--case", case_path, "--mode", "long",
                                 "--seed", str(TRAIN_SEED), "--out", out], cwd=ROOT, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"training on case {tag} failed (exit {result.returncode}), see train_{tag}.log")
    with open(out) as handle:
        codes = json.load(handle)
    faults = training_faults(codes.get("flags", {}))
    if faults:
        raise BenchError(f"training on case {tag} ended with {', '.join(faults)}, see train_{tag}.log")
    return codes


def train(folder):
    """Called from inside the sample's ngspice run: build its cases, train on each, write trained.raw."""
    presets = load_presets()
    ports = driver_ports()
    collectors = pad_collectors(os.environ["SIGNOFF_NETLIST"], ports)
    vcc = float(os.environ["SIGNOFF_VCC"])
    states = cal_states(presets, ports)
    values = {}
    for iref in TRAINED_IREFS_UA:
        case = build_case(folder, presets, collectors, states, vcc, iref, NOISE_MV_RMS)
        path = os.path.join(folder, f"case_iref{iref:g}.json")
        case_file.write(path, case)
        codes = train_case(folder, path, f"iref{iref:g}")
        values[f"term_iref{iref:g}"] = codes["term_code"]
        values[f"fine_iref{iref:g}"] = codes["lsb"]["main"][1]
        progress(f"iref {iref:g} uA: trained term_code {codes['term_code']}, LSB main {codes['lsb']['main']}")
    first, second = (f"{iref:g}" for iref in TRAINED_IREFS_UA)
    values["term_step"] = values[f"term_iref{second}"] - values[f"term_iref{first}"]
    values["fine_step"] = values[f"fine_iref{second}"] - values[f"fine_iref{first}"]
    write_ascii_raw(os.path.join(folder, "trained.raw"), "trained", values)


def training_failure(folder):
    path = os.path.join(folder, TRAINING_FAILURE)
    if not os.path.isfile(path):
        return None
    with open(path) as handle:
        return handle.read().strip()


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
        try:
            train(folder)
        except Exception as error:
            with open(os.path.join(folder, TRAINING_FAILURE), "w") as handle:
                handle.write(f"{error}\n")
            raise
        return
    started = time.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    presets = load_presets()
    ports = driver_ports()
    collectors = pad_collectors(netlist, ports)
    spice.write_spiceinit(folder)
    knobs = knob_values(presets["long"], ports, REFERENCE_TERM_CODE)
    states = cal_states(presets, ports)
    with open(os.path.join(folder, "measure.sp"), "w") as handle:
        handle.write(deck_text(header, netlist, ports, knobs, states, measure_control(collectors, states)))
    for name in ["trained.raw", TRAINING_FAILURE] + [f"term_iref{iref:g}.raw" for iref in TRAINED_IREFS_UA]:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    progress("one ngspice run: measurements, training and the trained codes")
    try:
        spice.run(folder, "measure.sp", progress)
    except spice.SpiceError as error:
        failure = training_failure(folder)
        if failure:
            raise BenchError(f"training inside the run failed: {failure}") from error
        raise

    # termination of each side at the trained code, and RLM of the trained levels, at each iref
    trained = last_plot(folder, "trained.raw")
    codes = {iref: int(round(float(np.real(trained[f"term_iref{iref:g}"])[0]))) for iref in TRAINED_IREFS_UA}
    for iref in TRAINED_IREFS_UA:
        # the run skips the second code's operating point when both irefs trained the same code
        source = iref if codes[iref] != codes[TRAINED_IREFS_UA[0]] else TRAINED_IREFS_UA[0]
        plot = last_plot(folder, f"term_iref{source:g}.raw")
        for side in "pn":
            print(f"rterm_ohm = {-float(np.real(plot[f'v(tx{side})'])[0]):.6g}")
    levels = np.real(last_plot(folder, "levels.raw")["v(txp)"] - last_plot(folder, "levels.raw")["v(txn)"])
    if levels.size != SYMBOLS * len(TRAINED_IREFS_UA):
        raise BenchError(f"the trained levels hold {levels.size} points")
    for row in levels.reshape(len(TRAINED_IREFS_UA), SYMBOLS):
        print(f"rlm = {rlm(list(row)):.6g}")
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
