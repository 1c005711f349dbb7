"""Serialiser tree bench"""

import os
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from measure.prbs import gray_planes, prbs7_symbols  # noqa: E402
from measure.raw import RawError, read_raw, read_transient  # noqa: E402
from measure.serial import (TimingError, align, capture_margins, crossings, divided_clock,  # noqa: E402
                            launch_delays, sample_bits)
from model.spice import SpiceError, run as run_spice, wrapped, write_spiceinit  # noqa: E402

PARENTS = ["circuits/ser_branch.spice", "circuits/ser_chain.spice"]
BIT = 500e-12
WORD = 8 * BIT
BRANCH = 3
SOURCE_OHMS = 50
CMOS_RAMP = 50e-12 / 0.6

# ck2 rises (50 %) at CK2_FIRST + k * BIT. The dividers start from a set state, so the first sampling
# edge of ck250 lands near FIRST_SAMPLE at every corner, and each input word is put on the lines half a
# ck250 period before its sampling edge.
CK2_FIRST = 200e-12
FIRST_SAMPLE = 4.8e-9
WORDS = 11
FIRST_COMPARED = 16
COMPARED = 64
DELAY_WORDS = 4

# Loop states the divider is started from, as shares of vdd, and the time it may take to divide
START_NODES = ("master", "slave", "feedback", "copy_master", "copy_slave")
START_STATES = [(m, s, f, 1 - s, 1 - m) for m in (0, 1) for s in (0, 1) for f in (0, 1)] + [(0.5,) * 5]
START_SETTLE = 3e-9
START_STOP = 6e-9

# Divider states at the start of the tree run, as shares of vdd on START_NODES. ck2 starts low, ck1 and
# ck500 high, and the gated clock of clk_word's divider low, so each latch that is open starts at the value
# it is driven to, and every corner starts in the same phase. With the slaves alone set, the hot corner
# started in another phase.
DIVIDER_STATES = {1: (0, 0, 1, 1, 1), 2: (1, 0, 1, 0, 1), 3: (1, 0, 1, 0, 1), 4: (0, 0, 1, 1, 1)}
GATE_STATES = {"held": 0, "held_b": 1}

TIME_STEP = 2e-12
MAX_STEP = 10e-12

# Clocked gates of one ser_mux2 on each clock phase, as (device, width in um, count)
MUX_CLOCK_GATES = {
    "ck": [("sg13_lv_pmos", 1, 3), ("sg13_lv_pmos", 2, 1), ("sg13_lv_nmos", 0.5, 2), ("sg13_lv_nmos", 1.4, 1)],
    "ckb": [("sg13_lv_nmos", 0.5, 3), ("sg13_lv_nmos", 1.4, 1), ("sg13_lv_pmos", 1, 2), ("sg13_lv_pmos", 2, 1)],
}
# Nets of each tree stage, with its ser_mux2 count in a branch
STAGES = {"ck250": 4, "ck500": 2, "ck1": 1}
# Gates of one ser_retime on ck2, as (device, width in um, count)
RETIME_CLOCK_GATES = [("sg13_lv_pmos", 2, 1), ("sg13_lv_pmos", 4, 1), ("sg13_lv_nmos", 1, 2)]
OTHER_BRANCHES = 15

BIAS_GUESS = {"vbh": 0.83, "vbn": 0.6, "vbq": 0.98, "vcas": 1.9}

PROBES = ["v(ck2)", "v(ck1)", "v(ck250)", "v(ck250b)", "v(clk_word)", "v(xbranch.serial)", "v(line)", "v(receivedp)",
          "v(receivedn)", "v(received_ck2p)", "v(received_ck2n)", "i(vbranch)", "i(vchain)"]


class BenchError(Exception):
    pass


def progress(message):
    print(f"tree: {message}", flush=True)


def line_bits(words):
    """Input bits of the branch, bits[k][m] for word k on input m, and the line's expected bits."""
    msb, _ = gray_planes(prbs7_symbols(64 * words))
    inputs = [[int(msb[64 * k + 8 * m + BRANCH]) for m in range(8)] for k in range(words)]
    expected = np.array([msb[8 * n + BRANCH] for n in range(8 * words)], dtype=np.int8)
    return inputs, expected


def input_source(name, node, bits):
    """CMOS input holding bit k from half a ck250 period before sampling edge k."""
    points = [(0.0, bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            edge = FIRST_SAMPLE - WORD / 2 + k * WORD
            points += [(edge - CMOS_RAMP / 2, bits[k - 1]), (edge + CMOS_RAMP / 2, bits[k])]
    values = " ".join(f"{t * 1e12:.2f}p {'{vdd}' if bit else '0'}" for t, bit in points)
    return wrapped(f"{name} {node} 0 pwl(", values.split(" ")[:-1] + [values.split(" ")[-1] + ")"])


def clock_loads():
    """Clock gates of the other 15 branches, as kit devices with their drains and sources at rest."""
    lines = []
    for stage, muxes in STAGES.items():
        for phase, suffix in (("ck", ""), ("ckb", "b")):
            for device, width, count in MUX_CLOCK_GATES[phase]:
                kind = "p" if "pmos" in device else "n"
                rail = "load_vdd" if kind == "p" else "vss"
                name = f"xload_{stage}{suffix}_{kind}{str(width).replace('.', '_')}"
                lines.append(f"{name} {rail} {stage}{suffix} {rail} {rail} {device} w={width}u l=0.13u "
                             f"m={count * muxes * OTHER_BRANCHES}")
    for device, width, count in RETIME_CLOCK_GATES:
        kind = "p" if "pmos" in device else "n"
        rail = "load_vdd" if kind == "p" else "vss"
        lines.append(f"xload_ck2_{kind}{str(width).replace('.', '_')} {rail} ck2 {rail} {rail} {device} "
                     f"w={width}u l=0.13u m={count * OTHER_BRANCHES}")
    return lines


def bias_deck(header, netlist):
    """The bias block alone, on the tree deck's net names."""
    return "\n".join(["* bias block alone", f".include {header}", f".include {netlist}",
                      "vvdd supply_vdd 0 {vdd}", "vvcc supply_vcc 0 {vcc}", "vvss vss 0 0",
                      "iiref 0 iref_source 100u", f"riref iref_source iref {SOURCE_OHMS}",
                      "xbias iref vbn vbh vbq vcas vcg vmid supply_vcc supply_vdd vss bias",
                      ".nodeset " + " ".join(f"v({node})={value}" for node, value in BIAS_GUESS.items()),
                      ".control", "set num_threads=1", "op", "write bias.raw", "quit", ".endc", ".end", ""])


def bias_state(folder, header, netlist):
    """Operating point of the bias block alone, as node voltages."""
    with open(os.path.join(folder, "bias.sp"), "w") as handle:
        handle.write(bias_deck(header, netlist))
    run_spice(folder, "bias.sp", progress)
    plot = read_raw(os.path.join(folder, "bias.raw"))[-1]
    state = {name[2:-1]: float(np.real(plot[name])[0]) for name in plot.names
             if name.startswith("v(") and not name.startswith("v(supply_") and name != "v(vss)"}
    if "vbh" not in state:
        raise BenchError("bias.raw holds no v(vbh)")
    return state


def deck_text(header, netlist, words, stop, bias):
    inputs, _ = line_bits(words)
    lines = ["* serialiser tree bench", f".include {header}", f".include {netlist}"]
    lines += [f".include {os.path.join(ROOT, path)}" for path in PARENTS]
    lines.append("")

    # Supplies, the branch and the chain on their own
    lines += ["vbranch branch_vdd 0 {vdd}", "vchain chain_vdd 0 {vdd}", "vload load_vdd 0 {vdd}",
              "vvdd supply_vdd 0 {vdd}", "vvcc supply_vcc 0 {vcc}", "vvss vss 0 0", ""]

    # ck2 through 50 ohm, with the wire and the retimers' receivers
    start = CK2_FIRST - CMOS_RAMP / 2
    lines += [f"vck2 ck2_source 0 pulse(0 {{vdd}} {start * 1e12:.2f}p {CMOS_RAMP * 1e12:.2f}p "
              f"{CMOS_RAMP * 1e12:.2f}p {(BIT / 2 - CMOS_RAMP) * 1e12:.2f}p {BIT * 1e12:.0f}p)",
              f"rck2 ck2_source ck2 {SOURCE_OHMS}", "cwck2 ck2 vss 30f   ; wire, est.",
              "cwck2spine ck2 vss 80f   ; wire, est. (to the 16 retiming flip-flops, about 400 um)", ""]

    # Chain, with the clock gates of the other branches
    lines.append("xchain ck2 ck1 ck1b ck500 ck500b ck250 ck250b clk_word chain_vdd vss ser_chain")
    lines += clock_loads()
    lines.append("")

    # Branch inputs through 50 ohm, input m carrying msb[64k + 8m + j] in word k
    for m in range(8):
        lines.append(input_source(f"vin{m}", f"in{m}_source", [word[m] for word in inputs]))
        lines.append(f"rin{m} in{m}_source in{m} {SOURCE_OHMS}")
    lines.append(wrapped("xbranch", [f"in{m}" for m in range(8)]
                         + ["ck250 ck250b ck500 ck500b ck1 ck1b ck2 line branch_vdd vss ser_branch"]))
    lines += ["cwline line vss 20f   ; wire, est. (about 100 um to the retimer)", ""]

    # Retimer input: bias, the line's receiver and the plane's ck2 receivers
    # The first latches sample on the output of the ck2 receiver here. With clk2_buf and the latches in
    # the deck the transient failed in its first nanosecond at every try (time step too small at vbh).
    lines += ["iiref 0 iref_source 100u", f"riref iref_source iref {SOURCE_OHMS}",
              "xbias iref vbn vbh vbq vcas vcg vmid supply_vcc supply_vdd vss bias",
              "xreceive line receivedp receivedn vbn vcas vmid supply_vcc supply_vdd vss cml_in",
              "xck2in ck2 received_ck2p received_ck2n vbn vcas vmid supply_vcc supply_vdd vss cml_in",
              "xck2other ck2 other_ck2p other_ck2n vbn vcas vmid supply_vcc supply_vdd vss cml_in",
              "cwotherp other_ck2p vss 20f   ; wire, est.", "cwothern other_ck2n vss 20f   ; wire, est.",
              "cwreceivedp receivedp vss 10f   ; wire and latch input, est.",
              "cwreceivedn receivedn vss 10f   ; wire and latch input, est.",
              "cwreceived_ck2p received_ck2p vss 25f   ; wire and clk2_buf input, est.",
              "cwreceived_ck2n received_ck2n vss 25f   ; wire and clk2_buf input, est.", ""]

    # Start state
    # The dividers start in one set state, and the bias from its own solve. Every node gets 10 Gohm to
    # ground: without it an operating point of the deck took 3.6 CPU minutes at tt and failed, because
    # the clocked inverters leave nodes that no device drives.
    states = []
    for stage, levels in DIVIDER_STATES.items():
        states += [f"v(xchain.xdiv{stage}.{node})={{{level}*vdd}}" for node, level in zip(START_NODES, levels)]
    states += [f"v(xchain.xgate.{node})={{{level}*vdd}}" for node, level in GATE_STATES.items()]
    lines.append(wrapped(".ic", states))
    lines.append(wrapped(".nodeset", [f"v({node})={value:.6g}" for node, value in sorted(bias.items())]))
    # Source stepping alone takes the operating point in about 700 iterations, against 3,000 (27 CPU s at
    # hot) when ngspice first tries gmin stepping.
    lines.append(".option rshunt=1e10 gminsteps=0")
    lines += ["", ".control", "set num_threads=1", "save " + " ".join(PROBES),
              f"tran {TIME_STEP * 1e12:g}p {stop * 1e12:.0f}p 0 {MAX_STEP * 1e12:g}p", "write tree.raw",
              "rusage all", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, header, netlist, words):
    """Write and run the tree deck; return its plot and CPU seconds."""
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    for path in [header, netlist] + [os.path.join(ROOT, path) for path in PARENTS]:
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)
    stop = FIRST_SAMPLE + (words + 1.5) * WORD
    bias = bias_state(folder, header, netlist)
    with open(os.path.join(folder, "tree.sp"), "w") as handle:
        handle.write(deck_text(header, netlist, words, stop, bias))
    cpu = run_spice(folder, "tree.sp", progress)
    plot = read_transient(os.path.join(folder, "tree.raw"))
    if np.real(plot["time"])[-1] < 0.99 * stop:
        raise BenchError(f"run ended at {np.real(plot['time'])[-1] * 1e9:.2f} ns")
    return plot, cpu


def start_deck(header, netlist):
    """One ser_div2 for each start state of its loop, all on one ck2 source."""
    lines = ["* ser_div2 start states", f".include {header}", f".include {netlist}",
             "vvdd supply_vdd 0 {vdd}", "vvss vss 0 0",
             f"vck ck_source 0 pulse(0 {{vdd}} {(CK2_FIRST - CMOS_RAMP / 2) * 1e12:.2f}p "
             f"{CMOS_RAMP * 1e12:.2f}p {CMOS_RAMP * 1e12:.2f}p {(BIT / 2 - CMOS_RAMP) * 1e12:.2f}p "
             f"{BIT * 1e12:.0f}p)"]
    states = []
    for index, levels in enumerate(START_STATES):
        lines += [f"rck{index} ck_source ck{index} {SOURCE_OHMS}",
                  f"xdiv{index} ck{index} vss q{index} qb{index} supply_vdd vss ser_div2",
                  f"cq{index} q{index} vss 100f", f"cqb{index} qb{index} vss 100f"]
        states += [f"v(xdiv{index}.{node})={{{level}*vdd}}" for node, level in zip(START_NODES, levels)]
    lines += [wrapped(".ic", states), ".option rshunt=1e10", ".control", "set num_threads=1",
              "save " + " ".join(f"v(q{index}) v(qb{index})" for index in range(len(START_STATES))) + " v(ck0)",
              f"tran {TIME_STEP * 1e12:g}p {START_STOP * 1e12:.0f}p 0 {MAX_STEP * 1e12:g}p", "write start.raw",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def divider_starts(folder, header, netlist, vdd):
    """Start states after which ser_div2 divides by two, and the number of states tried."""
    with open(os.path.join(folder, "start.sp"), "w") as handle:
        handle.write(start_deck(header, netlist))
    cpu = run_spice(folder, "start.sp", progress)
    plot = read_transient(os.path.join(folder, "start.raw"))
    period = 2 * BIT
    good = 0
    for index, levels in enumerate(START_STATES):
        time_axis, q = wave(plot, f"v(q{index})")
        _, qb = wave(plot, f"v(qb{index})")
        rises = crossings(time_axis, q, vdd / 2, 1)
        rises = rises[rises > START_SETTLE]
        complement = np.all(np.abs(q + qb - vdd)[time_axis > START_SETTLE] < 0.9 * vdd)
        steps = np.diff(rises)
        divides = steps.size >= 2 and np.all(np.abs(steps - period) < 0.05 * period) and complement
        good += int(divides)
        if not divides:
            progress(f"ser_div2 from {dict(zip(START_NODES, levels))} does not divide by two")
    return good, len(START_STATES), cpu


def wave(plot, name):
    """Time axis and one vector of a plot, real."""
    return np.real(plot["time"]), np.real(plot[name])


def branch_timing(plot, vdd, start):
    """Delays of the line edges from the ck2 rise before the ck2 fall that launches them, after start."""
    time_axis, line = wave(plot, "v(line)")
    edges = crossings(time_axis, line, vdd / 2)
    edges = edges[edges > start]
    if edges.size < 8:
        raise BenchError(f"the line changed only {edges.size} times after {start * 1e9:.1f} ns")
    ck2_falls = crossings(*wave(plot, "v(ck2)"), vdd / 2, -1)
    ck2_rises = crossings(*wave(plot, "v(ck2)"), vdd / 2, 1)
    return edges, launch_delays(edges, ck2_falls, ck2_rises)


def branch_delay(folder, header, netlist, vdd):
    """Mean delay of the branch's line from the ck2 rise before the ck2 fall that launches it, in seconds, from
    a short run at the corner of header. The netlist must hold ser_mux2, ser_div2, ser_retime, bias and cml_in."""
    plot, _ = simulate(folder, header, netlist, DELAY_WORDS)
    _, delays = branch_timing(plot, vdd, FIRST_SAMPLE)
    return float(np.mean(delays))


def retime_margins(plot, vdd, start):
    """Least time from an edge of the last ser_mux2 to the ck2 fall after it, and from a ck2 fall to the
    edge after it, after start."""
    time_axis, serial = wave(plot, "v(xbranch.serial)")
    edges = crossings(time_axis, serial, vdd / 2)
    edges = edges[edges > start]
    falls = crossings(*wave(plot, "v(ck2)"), vdd / 2, -1)
    falls = falls[(falls > edges[0]) & (falls < edges[-1])]
    setup, hold = capture_margins(edges, falls)
    return float(np.min(setup)), float(np.min(hold))


def check_input_timing(plot, vdd):
    """Every input edge must fall at least a quarter of a ck250 period from a sampling edge."""
    samples = crossings(*wave(plot, "v(ck250)"), vdd / 2, 1)
    edges = FIRST_SAMPLE - WORD / 2 + np.arange(1, WORDS) * WORD
    distance = np.min(np.abs(edges[:, None] - samples[None, :]))
    if distance < WORD / 4:
        raise BenchError(f"an input edge lies {distance * 1e12:.0f} ps from a ck250 sampling edge")
    first = samples[samples > FIRST_SAMPLE - WORD / 2]
    return float(first[0]) if first.size else float("nan"), float(distance)


def word_clock(plot, vdd, start):
    """Periods of clk_word and the lag of each of its rises behind the clk_ser (ck250b) rise it falls on,
    after start."""
    ser_rises = crossings(*wave(plot, "v(ck250b)"), vdd / 2, 1)
    word_rises = crossings(*wave(plot, "v(clk_word)"), vdd / 2, 1)
    return divided_clock(ser_rises[ser_rises > start], word_rises[word_rises > start], 2)


def supply_power(plot, source, vdd, start, stop):
    """Mean power from one vdd source between start and stop."""
    time_axis, current = wave(plot, f"i({source})")
    inside = (time_axis >= start) & (time_axis <= stop)
    if inside.sum() < 2:
        raise BenchError("no samples inside the power window")
    return float(-vdd * np.trapezoid(current[inside], time_axis[inside]) / (stop - start))


def measure(plot, vdd):
    """Bit errors, delay, first-latch margins and power from one run."""
    _, expected = line_bits(WORDS)
    first_sample, input_distance = check_input_timing(plot, vdd)
    progress(f"first ck250 sampling edge at {first_sample * 1e9:.3f} ns, input edges at least "
             f"{input_distance * 1e9:.2f} ns from every sampling edge")

    # Line bits at mid-bit, from the mean phase of its edges
    edges, delays = branch_timing(plot, vdd, FIRST_SAMPLE)
    phase = float(np.mean(np.mod(edges - CK2_FIRST, BIT)))
    time_axis, line = wave(plot, "v(line)")
    count = int((time_axis[-1] - CK2_FIRST - phase - BIT / 2) // BIT)
    centres = CK2_FIRST + phase + BIT / 2 + np.arange(count) * BIT
    offset, line_errors = align(sample_bits(time_axis, line, vdd / 2, centres), expected, FIRST_COMPARED, COMPARED)
    compared = np.arange(FIRST_COMPARED, FIRST_COMPARED + COMPARED)
    window = (centres[compared[0] - offset] - BIT / 2, centres[compared[-1] - offset] + BIT / 2)
    progress(f"line bit n leaves in slot {-offset} + n after the first ck2 rise, {line_errors} line errors")

    # Last stage against the retiming flip-flop's ck2 fall
    retime_setup, retime_hold = retime_margins(plot, vdd, FIRST_SAMPLE)
    progress(f"last ser_mux2 edges at least {retime_setup * 1e12:.1f} ps before and {retime_hold * 1e12:.1f} ps "
             f"after a ck2 fall")

    # Captures where the first latches close, on the rise and the fall of the received ck2
    time_axis, received = wave(plot, "v(receivedp)")
    received = received - wave(plot, "v(receivedn)")[1]
    data_edges = crossings(time_axis, received, 0.0)
    late = np.mod(data_edges[data_edges > FIRST_SAMPLE] - CK2_FIRST - phase, BIT)
    received_phase = phase + float(np.mean(late))
    _, clock = wave(plot, "v(received_ck2p)")
    clock = clock - wave(plot, "v(received_ck2n)")[1]
    errors = np.zeros(COMPARED, dtype=bool)
    setups, holds = [], []
    for name, direction in (("rise", 1), ("fall", -1)):
        captures = crossings(time_axis, clock, 0.0, direction)
        captures = captures[(captures > window[0]) & (captures < window[1])]
        slots = np.floor((captures - CK2_FIRST - received_phase) / BIT).astype(int) + offset
        keep = (slots >= compared[0]) & (slots <= compared[-1])
        if keep.sum() < COMPARED:
            raise BenchError(f"the {name} latch closed only {keep.sum()} times on compared bits")
        bits = sample_bits(time_axis, received, 0.0, captures[keep])
        wrong = bits != expected[slots[keep]]
        errors[slots[keep] - compared[0]] |= wrong
        setup, hold = capture_margins(data_edges, captures[keep])
        setups.append(float(np.min(setup)))
        holds.append(float(np.min(hold)))
        progress(f"{name} latch: {int(np.count_nonzero(wrong))} errors, setup {setups[-1] * 1e12:.1f} ps, "
                 f"hold {holds[-1] * 1e12:.1f} ps")

    # Line bits themselves
    line_at = sample_bits(time_axis, line, vdd / 2, centres[compared - offset])
    errors |= line_at != expected[compared]

    # clk_word against clk_ser
    periods, lags = word_clock(plot, vdd, FIRST_SAMPLE)
    progress(f"clk_word: {periods.size} periods of {np.min(periods) * 1e9:.4f} to {np.max(periods) * 1e9:.4f} ns, "
             f"rises {np.min(lags) * 1e12:.1f} to {np.max(lags) * 1e12:.1f} ps after clk_ser")

    inside = (edges > window[0]) & (edges < window[1])
    return {
        "bit_errors": int(np.count_nonzero(errors)),
        "bits_compared": COMPARED,
        "delay_ps": float(np.mean(delays[inside])) * 1e12,
        "delay_spread_ps": float(np.ptp(delays[inside])) * 1e12,
        "retime_setup_ps": retime_setup * 1e12,
        "retime_hold_ps": retime_hold * 1e12,
        "setup_ps": min(setups) * 1e12,
        "hold_ps": min(holds) * 1e12,
        "power_mw": supply_power(plot, "vbranch", vdd, *window) * 1e3,
        "chain_power_mw": supply_power(plot, "vchain", vdd, *window) * 1e3,
        "word_period_ns": float(np.mean(periods)) * 1e9,
        "word_lag_ps": float(np.mean(lags)) * 1e12,
    }


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    progress("starting ser_div2 from every state of its loop and from mid-rail")
    good, states, start_cpu = divider_starts(folder, header, netlist, vdd)
    progress(f"{good} of {states} start states divide by two")

    progress(f"running one branch and the shared chain at corner {corner}, {WORDS} words")
    started = time.time()
    plot, cpu = simulate(folder, header, netlist, WORDS)
    progress(f"ngspice took {cpu:.0f} s of CPU, {time.time() - started:.0f} s of wall time")
    figures = measure(plot, vdd)
    progress(f"line edges {figures['delay_ps']:.1f} ps after ck2 on average, spread {figures['delay_spread_ps']:.1f} ps")

    for name in ("bit_errors", "bits_compared"):
        print(f"{name} = {figures[name]}")
    for name in ("delay_ps", "delay_spread_ps", "retime_setup_ps", "retime_hold_ps", "setup_ps", "hold_ps", "power_mw",
                 "chain_power_mw", "word_period_ns", "word_lag_ps"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"divider_start_failures = {states - good}")
    print(f"cpu_s = {cpu + start_cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TimingError, RawError, SpiceError, OSError, KeyError, ValueError) as error:
        print(f"tree: failed: {error}", file=sys.stderr)
        sys.exit(1)
