#!/usr/bin/env python3
"""Logic bench"""

import json
import os
import sys
import time
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
# The root comes first and benches/ last, so that "model" is the package and not benches/model.py, also
# where PYTHONPATH or the script's own folder put benches/ ahead of the root
for folder in (str(ROOT), str(BENCHES)):
    while folder in sys.path:
        sys.path.remove(folder)
sys.path.insert(0, str(ROOT))
sys.path.append(str(BENCHES))

import numpy as np  # noqa: E402

from train import (CONTROL, MODE_BITS, PIN_LAYOUT, PRESET_LIMIT, SETTLE, SOURCE_PRBS7, SOURCE_WORD,  # noqa: E402
                   STATUS, TERM_LIMIT, TRIM_LIMIT, BenchError, Lane, build, run_test, status_flags,
                   status_phase, training_faults)

CASES = ROOT / "tests" / "cases"
RLM_MIN = 0.95
RTERM_MIN = 46.0
RTERM_MAX = 54.0
DEEMPHASIS_MIN_DB = 8.0
NEAR_END_FINE = 8
FINE_TOP = 31
SEED = 7
GEARBOX_WORDS = 6
PRBS_SYMBOLS = 3 * 127
SERIAL_GROUP = 64
BRANCHES = 8

# Training cases: name, case file, modes in order, expected outcome. A name ending in _pad_n reads
# the levels on pad n.
TRAINING = [
    ("nominal_long", "nominal", ["long"], "trimmed"),
    ("nominal_short", "nominal", ["short"], "trimmed"),
    ("dr9_long_short_long", "lsb_strong", ["long", "short", "long"], "trimmed"),
    ("rppd_low", "rppd_low", ["long", "short"], "trimmed"),
    ("rppd_high", "rppd_high", ["long", "short"], "trimmed"),
    ("rppd_42_ohm", "rppd_42_ohm", ["long"], "trimmed"),
    ("rppd_58_ohm", "rppd_58_ohm", ["long"], "trimmed"),
    ("lsb_weak", "lsb_weak", ["long", "short"], "trimmed"),
    ("lsb_strong_pad_n", "lsb_strong", ["short", "long"], "trimmed"),
    ("r4_near_zero", "lsb_strong_near_end", ["long", "short", "long"], "near_zero"),
    ("r4_near_full", "lsb_weak_near_end", ["long", "short", "long"], "near_full"),
    ("r4_past_zero", "lsb_strong_past_end", ["long", "short"], "trim_low"),
    ("r4_past_full", "lsb_weak_past_end", ["long", "short"], "trim_high"),
    ("ladder_timeout", "ladder_out_of_range", ["long"], "term_timeout"),
    ("t2_vcc_low_rppd_high", "vcc_low_rppd_high", ["long", "short"], "trimmed"),
    ("t2_offset_up", "vcc_low_rppd_high_offset_up", ["long"], "trimmed"),
    ("t2_offset_down", "vcc_low_rppd_high_offset_down", ["long"], "trimmed"),
    ("dead_driver", "dead_driver", ["long"], "trim_flat"),
]
OTHER = ["gearbox_order", "prbs7_order", "walk_long", "walk_short", "mode_write_in_termination",
         "comparator_stuck_high", "trim_timeout", "preset_timeout", "reset_in_termination", "reset_in_preset",
         "reset_in_trim"]

# Limits the time-out cases write, small so that each case stays short
STUCK_TERM_LIMIT = 64
SHORT_TRIM_LIMIT = 2
SHORT_PRESET_LIMIT = 8
LONG_SETTLE = 255
LADDER_SETTLE = 22
MODE_WRITE_CYCLES = 25_000
PHASE_POLL_CYCLES = 64
PHASE_POLLS = 4000
RESET_HOLD_CYCLES = 4
IDLE_CHECK_CYCLES = 2048


def progress(message):
    print(f"logic: {message}", flush=True)


def first_trim_fine(trace, start):
    """LSB main fine code of the first level reading after start, which follows the last test-current reading."""
    rows = [row for row in trace if row[0] > start]
    sink_rows = [index for index, row in enumerate(rows) if row[2] != 0]
    first = sink_rows[-1] + 1 if sink_rows else 0
    return rows[first][5] if first < len(rows) else None


# Checks of one training result
def termination_misses(readout, codes):
    misses = []
    for side in ("p", "n"):
        rterm = readout.case["rterm_ohm"][side][codes["term_code"]]
        if not RTERM_MIN <= rterm <= RTERM_MAX:
            misses.append(f"rterm {side} {rterm:.2f} ohm at term_code {codes['term_code']}")
    return misses


def check_training(readout, preset, codes, flags, expected, first_fine):
    from model.readout import level_mismatch_ratio, settled_levels
    misses = []
    fine = codes["lsb"]["main"][1]

    if expected == "term_timeout":
        if not flags["term_timeout"]:
            misses.append("no termination time-out flag")
        if flags["done"] or flags["term_valid"]:
            misses.append("training reported success")
        return misses, None

    if expected in ("trim_flat", "trim_timeout", "preset_timeout"):
        if not flags[expected]:
            misses.append(f"no {expected} flag")
        if flags["done"] or not flags["term_valid"]:
            misses.append(f"done {flags['done']} and term_valid {flags['term_valid']}, expected 0 and 1")
        misses += termination_misses(readout, codes)
        return misses, None

    for name in ("term_timeout", "preset_timeout", "trim_timeout", "trim_flat"):
        if flags[name]:
            misses.append(f"{name} flagged")
    if not flags["done"]:
        misses.append("training did not finish")
    for plane in ("msb", "lsb"):
        for field in ("pre", "main", "post", "dump"):
            wanted = preset[plane][field]
            given = codes[plane][field]
            if plane == "lsb" and field == "main":
                given, wanted = given[0], wanted[0]
            if given != wanted:
                misses.append(f"{plane} {field} is {given}, the preset holds {wanted}")
    if first_fine != preset["lsb"]["main"][1]:
        misses.append(f"trim started at fine {first_fine}, not the preset's {preset['lsb']['main'][1]}")

    misses += termination_misses(readout, codes)

    saturated = {"trim_low": flags["trim_low"], "trim_high": flags["trim_high"]}
    rlm = level_mismatch_ratio(settled_levels(readout, codes))
    if expected in ("trim_low", "trim_high"):
        end = 0 if expected == "trim_low" else FINE_TOP
        if not saturated[expected] or fine != end:
            misses.append(f"expected {expected} at fine {end}, found fine {fine} and flags {saturated}")
        return misses, rlm

    if any(saturated.values()):
        misses.append(f"trim saturated: {saturated}")
    if rlm < RLM_MIN:
        misses.append(f"RLM {rlm:.4f} below {RLM_MIN}")
    if expected == "near_zero" and fine > NEAR_END_FINE:
        misses.append(f"fine {fine} is not near 0")
    if expected == "near_full" and fine < FINE_TOP - NEAR_END_FINE:
        misses.append(f"fine {fine} is not near {FINE_TOP}")
    return misses, rlm


async def training_case(dut, name, case_name, modes, expected, seed):
    from model.presets import presets
    from model.readout import Readout
    readout = Readout(CASES / f"{case_name}.json", seed)
    preset = presets()
    trace = []
    lane = Lane(dut, readout, trace)
    await lane.start()
    misses = []
    term_code = None
    try:
        for index, mode in enumerate(modes):
            start = lane.time_ns()
            codes, flags = await lane.train(mode, full=index == 0, side=int(name.endswith("_pad_n")))
            first_fine = first_trim_fine(trace, start)
            found, rlm = check_training(readout, preset[mode], codes, flags, expected, first_fine)
            if index > 0 and codes["term_code"] != term_code:
                found.append(f"term_code moved from {term_code} to {codes['term_code']} on a mode change")
            term_code = codes["term_code"]
            rlm_text = f", RLM {rlm:.4f}" if rlm is not None else ""
            progress(f"  {name} {mode}: term_code {codes['term_code']}, fine {codes['lsb']['main'][1]}{rlm_text}"
                     + (f", miss: {'; '.join(found)}" if found else ""))
            misses += [f"{mode}: {miss}" for miss in found]
    finally:
        lane.stop()
    return misses, lane


# Data path in serial order
def serial_levels(captures):
    """PAM4 levels in the order sent: line 8m + j is input m of branch j, which sends it m-th."""
    levels = []
    for msb, lsb in captures:
        group = [0] * SERIAL_GROUP
        for branch in range(BRANCHES):
            for slot in range(SERIAL_GROUP // BRANCHES):
                line = BRANCHES * slot + branch
                group[BRANCHES * slot + branch] = 2 * (msb >> line & 1) + (lsb >> line & 1)
        levels.extend(group)
    return levels


def find_run(stream, reference):
    """Group-aligned index where the reference starts in the stream, or None."""
    length = len(reference)
    for start in range(0, len(stream) - length + 1, SERIAL_GROUP):
        if stream[start:start + length] == reference:
            return start
    return None


async def capture(lane, cycles):
    from cocotb.triggers import FallingEdge
    captures = []
    for _ in range(cycles):
        await FallingEdge(lane.dut.clk_ser)
        pins = lane.pins()
        captures.append((pins["msb"], pins["lsb"]))
    return captures


async def gearbox_case(dut):
    from cocotb.triggers import FallingEdge
    from measure.prbs import symbol_levels
    lane = Lane(dut, None)
    await lane.start()
    lane.stop()
    await lane.write(CONTROL, MODE_BITS["long"] | SOURCE_WORD << 1)
    generator = np.random.default_rng(SEED)
    words = [int.from_bytes(generator.bytes(32), "little") for _ in range(GEARBOX_WORDS)]

    async def drive():
        for word in words:
            await FallingEdge(dut.clk_word)
            dut.word.value = word
        await FallingEdge(dut.clk_word)
        dut.word.value = 0

    import cocotb
    cocotb.start_soon(drive())
    captures = await capture(lane, 2 * GEARBOX_WORDS + 8)

    reference = []
    for word in words:
        pairs = [[word >> (2 * k + 1) & 1, word >> (2 * k) & 1] for k in range(128)]
        reference.extend(int(level) for level in symbol_levels(np.array(pairs)))
    stream = serial_levels(captures)
    start = find_run(stream, reference)
    if start is None:
        return [f"the {len(reference)} symbols of {GEARBOX_WORDS} words are not sent in order"]
    progress(f"  gearbox: {len(reference)} symbols of {GEARBOX_WORDS} words in order from serial symbol {start}")
    return []


async def prbs_case(dut):
    from measure.prbs import prbs7_symbols, symbol_levels
    lane = Lane(dut, None)
    await lane.start()
    lane.stop()
    await lane.write(CONTROL, MODE_BITS["long"] | SOURCE_PRBS7 << 1)
    captures = await capture(lane, PRBS_SYMBOLS // SERIAL_GROUP + 8)
    stream = serial_levels(captures)
    reference = [int(level) for level in symbol_levels(prbs7_symbols(PRBS_SYMBOLS))]
    start = find_run(stream, reference)
    if start is None:
        return [f"{PRBS_SYMBOLS} PRBS7 symbols from the seed are not sent in order"]
    progress(f"  prbs7: {PRBS_SYMBOLS} symbols match measure/prbs.py from serial symbol {start}")
    return []


# De-emphasis walk
def amount(tap):
    return 16 * tap[0] + tap[1]


def walk_misses(walk, codes, preset):
    misses = []
    offset = codes["lsb"]["main"][1] - preset["lsb"]["main"][1]
    first = walk[0]
    for plane in ("msb", "lsb"):
        if first[plane]["post"] != [0, 0] or first[plane]["pre"] != [0, 0]:
            misses.append(f"{plane} walk does not start with pre and post off")
    for index, step in enumerate(walk):
        for plane in ("msb", "lsb"):
            on = 256 - 16 * preset[plane]["dump"] + (offset if plane == "lsb" else 0)
            total = amount(step[plane]["main"]) + amount(step[plane]["post"]) + amount(step[plane]["pre"])
            if total != on or step[plane]["dump"] != preset[plane]["dump"]:
                misses.append(f"step {index} {plane} holds {total} fine steps, not {on}")
            if amount(step[plane]["post"]) != index:
                misses.append(f"step {index} {plane} post is {step[plane]['post']}")
            if max(step[plane]["main"][1], step[plane]["post"][1]) > 15:
                misses.append(f"step {index} {plane} leaves 16 fine steps in place of a unit")
        if step["term_code"] != codes["term_code"]:
            misses.append(f"step {index} moved term_code")
    last = walk[-1]["msb"]
    main, post = amount(last["main"]), amount(last["post"])
    deemphasis = 20 * np.log10((main + post) / (main - post))
    if deemphasis < DEEMPHASIS_MIN_DB:
        misses.append(f"walk ends at {deemphasis:.2f} dB")
    return misses[:6], deemphasis


async def walk_case(dut, mode, seed):
    from model.presets import presets
    from model.readout import Readout
    readout = Readout(CASES / "lsb_strong.json", seed)
    lane = Lane(dut, readout)
    await lane.start()
    try:
        codes, flags = await lane.train(mode)
        walk = await lane.walk()
    finally:
        lane.stop()
    misses, deemphasis = walk_misses(walk, codes, presets()[mode])
    progress(f"  walk {mode}: {len(walk)} codes to {deemphasis:.2f} dB (ideal weights)")
    return misses


# Training around faults and register writes
class StuckComparator:
    """A readout whose comparator gives one value at every decision."""

    def __init__(self, readout, value):
        self.readout = readout
        self.case = readout.case
        self.value = value

    def mode_of(self, codes):
        return self.readout.mode_of(codes)

    def decide(self, codes, symbol, isink, side, coarse, fine):
        self.readout.pad_voltages(codes, symbol, isink)
        return self.value


def flag_names(flags):
    return ", ".join(name for name, value in flags.items() if value) or "none"


async def mode_write_case(dut, seed):
    from model.presets import presets
    from model.readout import Readout
    readout = Readout(CASES / "nominal.json", seed)
    readings = []
    lane = Lane(dut, readout, readings=readings)
    await lane.start()
    misses = []
    try:
        await lane.request("long")
        await lane.cycles(MODE_WRITE_CYCLES)
        phase = status_phase(await lane.read(STATUS))
        if phase != "termination":
            misses.append(f"the mode was written in the {phase} step, not during termination")
        written = lane.time_ns()
        await lane.control("short")
        flags = await lane.wait_idle()
        codes = lane.codes()
    finally:
        lane.stop()
    term_end = max(time for time, _, _, isink, _, _ in readings if isink)
    after = {mode for time, mode, _, _, _, _ in readings if written < time <= term_end}
    if after != {"long"}:
        misses.append(f"termination readings after the mode write saw the {', '.join(sorted(after))} preset")
    misses += [f"training {fault}" for fault in training_faults(flags)]
    if not flags["applied_mode"]:
        misses.append("the short mode written during termination was not applied after it")
    misses += termination_misses(readout, codes)
    preset = presets()["short"]
    if codes["msb"] != preset["msb"] or codes["lsb"]["main"][0] != preset["lsb"]["main"][0]:
        misses.append("the codes at the end are not the short preset")
    progress(f"  mode write at {written / 1000:.0f} us: term_code {codes['term_code']}, "
             f"fine {codes['lsb']['main'][1]}, flags {flag_names(flags)}")
    return misses


async def stuck_comparator_case(dut, seed):
    from model.readout import Readout
    readout = StuckComparator(Readout(CASES / "nominal.json", seed), 1)
    lane = Lane(dut, readout)
    await lane.start()
    try:
        await lane.write(TERM_LIMIT, STUCK_TERM_LIMIT)
        codes, flags = await lane.train("long")
    finally:
        lane.stop()
    misses = []
    if not flags["term_timeout"] or flags["term_valid"] or flags["done"]:
        misses.append(f"comparator stuck at 1 ended with flags {flag_names(flags)}")
    progress(f"  comparator stuck at 1: flags {flag_names(flags)}")
    return misses


async def limit_case(dut, seed, address, limit, expected):
    from model.presets import presets
    from model.readout import Readout
    readout = Readout(CASES / "nominal.json", seed)
    lane = Lane(dut, readout)
    await lane.start()
    try:
        await lane.write(address, limit)
        codes, flags = await lane.train("long")
        misses, _ = check_training(readout, presets()["long"], codes, flags, expected, None)
        if lane.pins()["cal_en"]:
            misses.append("cal_en left high after the time-out")
        if expected == "preset_timeout":
            misses += await preset_after_timeout(lane)
    finally:
        lane.stop()
    progress(f"  limit {limit} at {address:#04x}: flags {flag_names(flags)}")
    return misses


async def preset_after_timeout(lane):
    """After a preset time-out the sequencer stays idle, and a limit of 0 lets a mode change finish."""
    misses = []
    await lane.cycles(IDLE_CHECK_CYCLES)
    for _ in range(2):
        word = await lane.read(STATUS)
        if status_flags(word)["busy"] or status_phase(word) != "idle":
            misses.append(f"sequencer not idle after the preset time-out (status {word:#06x})")
            break
        await lane.cycles(3)
    await lane.write(PRESET_LIMIT, 0)
    await lane.control("short")
    flags = await lane.wait_idle()
    lane.clear_decisions()
    misses += [f"mode change with no preset limit: {fault}" for fault in training_faults(flags)]
    if not flags["applied_mode"]:
        misses.append("mode change with no preset limit did not apply the short preset")
    return misses


# Reset with every input unknown before it, and the bus known from reset on
async def reset_case(dut):
    from cocotb.triggers import Timer
    for name in ("reset_n", "word", "reg_write", "reg_read", "reg_address", "reg_write_data", "cmp_out"):
        handle = dut[name]
        handle.value = "x" * len(handle)
    await Timer(40, unit="ns")
    dut.reset_n.value = 0
    idle_bus(dut)
    dut.clock_run.value = 1
    await Timer(80, unit="ns")
    dut.reset_n.value = 1
    await Timer(200, unit="ns")
    unknown = unknown_outputs(dut)
    names = [name for name, width in PIN_LAYOUT]
    progress(f"  reset: {len(str(dut.pins.value)) + 16} output bits ({', '.join(names)}, reg_read_data), "
             f"{unknown} unknown")
    return unknown


def idle_bus(dut):
    dut.reg_write.value = 0
    dut.reg_read.value = 0
    dut.reg_address.value = 0
    dut.reg_write_data.value = 0
    dut.cmp_out.value = 0


def unknown_outputs(dut):
    text = str(dut.pins.value) + str(dut.reg_read_data.value)
    return sum(1 for bit in text if bit not in "01")


async def reset_in_step_case(dut, phase, seed):
    """Reset in the middle of one training step, then check the reset state and train again."""
    from model.presets import presets
    from model.readout import Readout
    readout = Readout(CASES / "nominal.json", seed)
    lane = Lane(dut, readout)
    await lane.start()
    misses = []
    try:
        if phase == "preset":
            await lane.write(SETTLE, LADDER_SETTLE << 8 | LONG_SETTLE)
        await lane.request("long")
        for _ in range(PHASE_POLLS):
            if status_phase(await lane.read(STATUS)) == phase:
                break
            await lane.cycles(PHASE_POLL_CYCLES if phase != "termination" else 1)
        else:
            raise BenchError(f"the {phase} step was not seen")
        if phase != "preset":
            await lane.cycles(PHASE_POLL_CYCLES)
        lane.dut.reset_n.value = 0
        idle_bus(lane.dut)
        await lane.cycles(RESET_HOLD_CYCLES)
        lane.dut.reset_n.value = 1
        await lane.cycles(RESET_HOLD_CYCLES)
        lane.clear_decisions()
        unknown = unknown_outputs(lane.dut)
        if unknown:
            misses.append(f"{unknown} output bits unknown after the reset")
            return misses, unknown
        word = await lane.read(STATUS)
        if word:
            misses.append(f"status {word:#06x} after the reset, not 0")
        pins = lane.pins()
        if pins["cal_en"] or pins["cmp_clk"] or pins["term_code"] != 8:
            misses.append(f"cal_en {pins['cal_en']}, cmp_clk {pins['cmp_clk']}, term_code {pins['term_code']} "
                          "after the reset")
        codes = lane.codes(pins)
        if codes["msb"] != presets()["long"]["msb"] or codes["lsb"] != presets()["long"]["lsb"]:
            misses.append("the driver pins after the reset are not the long preset")
        progress(f"  reset in the {phase} step: status {word:#06x}, {unknown} output bits unknown")

        # A training after the deepest reset shows that nothing of the old step is left
        if phase == "trim":
            codes, flags = await lane.train("long")
            found, _ = check_training(readout, presets()["long"], codes, flags, "trimmed",
                                      presets()["long"]["lsb"]["main"][1])
            misses += [f"training after the reset: {miss}" for miss in found]
            progress(f"  training after it ended with flags {flag_names(flags)}")
    finally:
        lane.stop()
    return misses, unknown


# Cases in the order they run, each with its simulated time in ms from a run of the bench, by which
# they are shared among the processes. The power-up reset runs first, before any clock.
def case_list(dut):
    cases = [("reset", 0.0, lambda: reset_case(dut))]
    for index, (name, case_name, modes, expected) in enumerate(TRAINING):
        cases.append((name, TRAINING_MS[name], lambda index=index: training_run(dut, index)))
    cases += [("gearbox_order", 0.1, lambda: gearbox_case(dut)),
              ("prbs7_order", 0.1, lambda: prbs_case(dut)),
              ("walk_long", 1.9, lambda: walk_case(dut, "long", SEED + 100)),
              ("walk_short", 1.6, lambda: walk_case(dut, "short", SEED + 101)),
              ("mode_write_in_termination", 1.4, lambda: mode_write_case(dut, SEED + 102)),
              ("comparator_stuck_high", 0.5, lambda: stuck_comparator_case(dut, SEED + 103)),
              ("trim_timeout", 0.7, lambda: limit_case(dut, SEED + 104, TRIM_LIMIT, SHORT_TRIM_LIMIT,
                                                       "trim_timeout")),
              ("preset_timeout", 1.0, lambda: limit_case(dut, SEED + 105, PRESET_LIMIT, SHORT_PRESET_LIMIT,
                                                         "preset_timeout"))]
    for index, phase in enumerate(("termination", "preset", "trim")):
        cases.append((f"reset_in_{phase}", RESET_MS[phase],
                      lambda index=index, phase=phase: reset_in_step_case(dut, phase, SEED + 110 + index)))
    return cases


TRAINING_MS = {"nominal_long": 1.0, "nominal_short": 1.0, "dr9_long_short_long": 3.7, "rppd_low": 1.3,
               "rppd_high": 1.2, "rppd_42_ohm": 0.9, "rppd_58_ohm": 1.0, "lsb_weak": 2.7, "lsb_strong_pad_n": 2.5,
               "r4_near_zero": 6.3, "r4_near_full": 6.6, "r4_past_zero": 5.6, "r4_past_full": 5.3,
               "ladder_timeout": 3.1, "t2_vcc_low_rppd_high": 1.3, "t2_offset_up": 1.0, "t2_offset_down": 1.0,
               "dead_driver": 0.9}
RESET_MS = {"termination": 0.1, "preset": 0.8, "trim": 1.9}
PROCESSES = 4


def groups(names_and_costs, count):
    """Group of each case, the longest first onto the least loaded process; the first case stays in group 0."""
    load = [0.0] * count
    group = {}
    first, *rest = names_and_costs
    group[first[0]] = 0
    for name, cost in sorted(rest, key=lambda item: -item[1]):
        target = load.index(min(load))
        group[name] = target
        load[target] += cost
    return group


async def training_run(dut, index):
    name, case_name, modes, expected = TRAINING[index]
    misses, _ = await training_case(dut, name, case_name, modes, expected, SEED + index)
    return misses


# Simulation entry
try:
    import cocotb

    @cocotb.test()
    async def logic_bench(dut):
        results_path = Path(os.environ["LOGIC_RESULTS"])
        group = int(os.environ["LOGIC_GROUP"])
        results = {"cases": [], "reset_unknown_outputs": 0}

        def record(name, misses):
            results["cases"].append({"name": name, "misses": misses})
            results_path.write_text(json.dumps(results, indent=1) + "\n")

        cases = case_list(dut)
        assignment = groups([(name, cost) for name, cost, _ in cases], PROCESSES)
        if group != 0:
            dut.clock_run.value = 1
        for name, _, runner in cases:
            if assignment[name] != group:
                continue
            progress(f"case {name}")
            try:
                outcome = await runner()
                if name == "reset" or name.startswith("reset_in_"):
                    misses, unknown = ([], outcome) if name == "reset" else outcome
                    results["reset_unknown_outputs"] += unknown
                else:
                    misses = outcome
                if name == "ladder_timeout":
                    results["timeout_flagged"] = int(not misses)
            except Exception as error:
                misses = [f"bench error: {error}"]
                if name == "reset" or name.startswith("reset_in_"):
                    results["reset_not_run"] = name
                traceback.print_exc()
            record(name, misses)
except ImportError:
    cocotb = None


def run_group(runner, folder, group):
    results_path = folder / f"logic_results_{group}.json"
    if results_path.exists():
        results_path.unlink()
    try:
        run_test(runner, "logic", {"seed": SEED}, folder / "sim", folder / f"group{group}",
                 {"LOGIC_RESULTS": str(results_path), "LOGIC_GROUP": str(group)})
    except Exception as error:
        return None, f"simulation of group {group} failed: {error}"
    try:
        return json.loads(results_path.read_text()), None
    except (OSError, ValueError) as error:
        return None, f"no results from group {group}: {error}"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    progress(f"building tx_logic with the testbench in {folder}")
    try:
        runner = build(folder / "sim")
    except Exception as error:
        print(f"logic: build failed: {error}", file=sys.stderr)
        return 1

    # Cases shared among processes, each Icarus run with its own folder
    progress(f"running the cases in {PROCESSES} Icarus processes")
    with ThreadPoolExecutor(PROCESSES) as pool:
        outcomes = list(pool.map(lambda group: run_group(runner, folder, group), range(PROCESSES)))
    errors = [error for _, error in outcomes if error]
    if errors:
        for error in errors:
            print(f"logic: {error}", file=sys.stderr)
        return 1
    found, unknown, flagged = {}, 0, []
    for results, _ in outcomes:
        found.update({case["name"]: case["misses"] for case in results["cases"]})
        unknown += results["reset_unknown_outputs"]
        if "timeout_flagged" in results:
            flagged.append(results["timeout_flagged"])
    if len(flagged) != 1:
        print("logic: the ladder time-out case left no figure", file=sys.stderr)
        return 1
    # A reset case that did not run leaves its unknown outputs uncounted, so no reset figure is printed
    not_run = [results["reset_not_run"] for results, _ in outcomes if "reset_not_run" in results]
    if not_run:
        print(f"logic: reset case {', '.join(not_run)} did not run, so the reset figure is missing", file=sys.stderr)
        return 1

    expected = ["reset"] + [name for name, *_ in TRAINING] + OTHER
    failures = 0
    for name in expected:
        if name not in found:
            progress(f"FAIL {name}: the case did not run")
            failures += 1
        elif found[name]:
            progress(f"FAIL {name}: {'; '.join(found[name])}")
            failures += 1
        else:
            progress(f"pass {name}")
    children = os.times()
    progress(f"CPU {time.process_time() - started + children.children_user + children.children_system:.1f} s")
    print(f"failures = {failures}")
    print(f"timeout_flagged = {flagged[0]}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
