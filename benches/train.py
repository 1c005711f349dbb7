#!/usr/bin/env python3
"""Training of the logic around the readout"""

import argparse
import copy
import json
import os
import shutil
import sys
import tempfile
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

RTL = [ROOT / "rtl" / name for name in
       ("tx_regs.sv", "tx_train.sv", "tx_prbs7.sv", "tx_gearbox.sv", "tx_logic.sv")]
TESTBENCH = BENCHES / "tb_logic.sv"
TOPLEVEL = "tb_logic"

# Register map of tx_regs
CONTROL = 0x00
COMMAND = 0x01
STATUS = 0x02
TERM_CODE = 0x03
SETTLE = 0x05
TERM_LIMIT = 0x06
PRESET_LIMIT = 0x07
TRIM_LIMIT = 0x08
WALK_POSITION = 0x09
TRAIN = 1 << 0
WALK_START = 1 << 1
WALK_STEP = 1 << 2
WALK_STOP = 1 << 3
SOURCE_STATIC = 0
SOURCE_WORD = 1
SOURCE_PRBS7 = 2
STATUS_BITS = ("busy", "done", "term_timeout", "preset_timeout", "trim_timeout", "trim_low", "trim_high",
               "walk_active", "walk_end", "applied_mode", "term_valid", "loaded", "trim_flat")
# Status bits 13 and 14 hold the running step
PHASE_SHIFT = 13
PHASES = ("idle", "termination", "preset", "trim")
# Flags of a training that did not end well, each of which fails a bench that would use its codes
FAULT_FLAGS = ("term_timeout", "preset_timeout", "trim_timeout", "trim_low", "trim_high", "trim_flat")
MODE_BITS = {"long": 0, "short": 1}

CLOCK_WORD_NS = 8
POLL_CYCLES = 512
TRAINING_CYCLES = 2_400_000
MAJORITY = 16
WALK_STEPS = 256

PLANE_PINS = {"msb": "m", "lsb": "l"}


# Order of the testbench's pin concatenation, most significant first
PIN_LAYOUT = [("msb", 64), ("lsb", 64),
              ("mpre_t", 3), ("mmain_t", 16), ("mpost_t", 6), ("mdump_t", 8),
              ("mpre_f", 5), ("mmain_f", 5), ("mpost_f", 5),
              ("lpre_t", 3), ("lmain_t", 16), ("lpost_t", 6), ("ldump_t", 8),
              ("lpre_f", 5), ("lmain_f", 5), ("lpost_f", 5),
              ("term_code", 4), ("cal_en", 1), ("cal_isink", 2), ("cal_side", 1),
              ("cal_coarse", 6), ("cal_fine", 5), ("cmp_clk", 1)]


class BenchError(Exception):
    pass


def thermometer_units(pins, name):
    bits = pins[name]
    units = bin(bits).count("1")
    if bits != (1 << units) - 1:
        raise BenchError(f"{name} = {bits:#x} is not a thermometer code")
    return units


def progress(message):
    print(f"train: {message}", flush=True)


def status_flags(word):
    return {name: (word >> bit) & 1 for bit, name in enumerate(STATUS_BITS)}


def status_phase(word):
    return PHASES[(word >> PHASE_SHIFT) & 3]


def training_faults(flags):
    """What is wrong with a training's end, from its status flags: empty when its codes may be used."""
    missing = [name for name in ("done", "term_valid") + FAULT_FLAGS if name not in flags]
    if missing:
        return [f"no {name} flag in the result" for name in missing]
    faults = []
    if not flags["done"]:
        faults.append("not done")
    if not flags["term_valid"]:
        faults.append("no valid termination (term_valid 0)")
    faults += [f"{name} set" for name in FAULT_FLAGS if flags[name]]
    return faults


class Lane:
    """tx_logic with its pads, ladder and comparator from a readout."""

    def __init__(self, dut, readout, trace=None, readings=None):
        self.dut = dut
        self.readout = readout
        self.trace = trace
        self.readings = readings
        self.last_row = None
        self.decisions = 0
        self.errors = []
        self.decoded = {}
        self.comparator_task = None

    # Pins
    def pins(self, text=None):
        """Output pins by name, from the testbench's concatenation."""
        # Read as text, because a LogicArray builds one object a bit for is_resolvable
        text = text or str(self.dut.pins.value)
        if set(text) - {"0", "1"}:
            unknown = []
            position = 0
            for name, width in PIN_LAYOUT:
                if set(text[position:position + width]) - {"0", "1"}:
                    unknown.append(name)
                position += width
            raise BenchError(f"output pins unknown: {', '.join(unknown)}")
        bits = int(text, 2)
        pins = {}
        for name, width in reversed(PIN_LAYOUT):
            pins[name] = bits & ((1 << width) - 1)
            bits >>= width
        return pins

    def codes(self, pins=None):
        """Codes on the driver pins, in the codes format."""
        pins = pins or self.pins()
        codes = {}
        for plane, prefix in PLANE_PINS.items():
            entry = {}
            for tap in ("pre", "main", "post"):
                entry[tap] = [thermometer_units(pins, f"{prefix}{tap}_t"), pins[f"{prefix}{tap}_f"]]
            entry["dump"] = thermometer_units(pins, f"{prefix}dump_t")
            codes[plane] = entry
        codes["term_code"] = pins["term_code"]
        return codes

    @staticmethod
    def static_symbol(pins):
        """Level the data path holds, or an error when its lines are not static."""
        msb, lsb = pins["msb"], pins["lsb"]
        full = (1 << 64) - 1
        if msb not in (0, full) or lsb not in (0, full):
            raise BenchError(f"data lines are not static during a reading (msb {msb:#x}, lsb {lsb:#x})")
        return 2 * (msb & 1) + (lsb & 1)

    # Comparator
    def comparator_inputs(self):
        """Codes, symbol, test current, side and ladder code, decoded once for each pin state."""
        text = str(self.dut.pins.value)
        if text not in self.decoded:
            pins = self.pins(text)
            if pins["cal_en"] != 1:
                raise BenchError("cmp_clk rose with cal_en low")
            self.decoded[text] = (self.codes(pins), self.static_symbol(pins), pins["cal_isink"],
                                  pins["cal_side"], pins["cal_coarse"], pins["cal_fine"])
        return self.decoded[text]

    async def comparator(self):
        from cocotb.triggers import ValueChange
        dut = self.dut
        while True:
            await ValueChange(dut.decision_request)
            try:
                if str(dut.decision_stale.value) != "0":
                    raise BenchError("a pin moved while the comparator's sixteen decisions were pending")
                codes, symbol, isink, side, coarse, fine = self.comparator_inputs()
                decisions = [self.readout.decide(codes, symbol, isink, side, coarse, fine)
                             for _ in range(MAJORITY)]
            except Exception as error:
                self.errors.append(str(error))
                decisions = [0] * MAJORITY
            self.decisions += 1
            if self.readings is not None and not self.errors:
                mode, _ = self.readout.mode_of(codes)
                self.readings.append((self.time_ns(), mode, codes["term_code"], isink, side, symbol))
            if self.trace is not None and not self.errors:
                row = (codes["term_code"], isink, side, coarse * 32 + fine, codes["lsb"]["main"][1], symbol)
                if row != self.last_row:
                    self.trace.append((self.time_ns(),) + row)
                    self.last_row = row
            dut.cmp_out.value = decisions[0]
            dut.decision_queue.value = sum(bit << index for index, bit in enumerate(decisions[1:]))
            dut.decision_count.value = MAJORITY - 1

    def time_ns(self):
        from cocotb.utils import get_sim_time
        return get_sim_time(unit="ns")

    # Register bus, driven on falling edges
    async def cycles(self, count):
        from cocotb.triggers import Timer
        await Timer(count * CLOCK_WORD_NS, unit="ns")

    async def write(self, address, data):
        from cocotb.triggers import FallingEdge
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.reg_address.value = address
        dut.reg_write_data.value = data
        dut.reg_write.value = 1
        await FallingEdge(dut.clk_word)
        dut.reg_write.value = 0

    async def read(self, address):
        from cocotb.triggers import FallingEdge
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.reg_address.value = address
        dut.reg_read.value = 1
        await FallingEdge(dut.clk_word)
        dut.reg_read.value = 0
        value = dut.reg_read_data.value
        if not value.is_resolvable:
            raise BenchError(f"register {address:#04x} reads unknown: {value}")
        return int(value)

    async def status(self):
        return status_flags(await self.read(STATUS))

    # Start-up
    async def start(self, word=0):
        import cocotb
        dut = self.dut
        dut.reset_n.value = 0
        dut.word.value = word
        dut.reg_write.value = 0
        dut.reg_read.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.cmp_out.value = 0
        self.clear_decisions()
        dut.clock_run.value = 1
        await self.cycles(4)
        dut.reset_n.value = 1
        await self.cycles(4)
        self.comparator_task = cocotb.start_soon(self.comparator())

    def clear_decisions(self):
        """Drop decisions left over from a reading that a time-out cut short."""
        self.dut.decision_count.value = 0
        self.dut.decision_stale.value = 0

    def stop(self):
        self.comparator_task.cancel()

    async def control(self, mode, source=SOURCE_STATIC, side=0):
        await self.write(CONTROL, MODE_BITS[mode] | source << 1 | side << 3)

    async def request(self, mode, side=0):
        """Start a full training and return at once."""
        await self.control(mode, side=side)
        await self.write(COMMAND, TRAIN)

    async def wait_idle(self, limit=TRAINING_CYCLES):
        """Poll until the sequencer is idle, within a count of cycles."""
        waited = 0
        await self.cycles(8)
        while True:
            flags = await self.status()
            if self.errors:
                raise BenchError(f"readout failed: {self.errors[0]}")
            if not flags["busy"]:
                return flags
            if waited >= limit:
                raise BenchError(f"training still busy after {waited} cycles")
            await self.cycles(POLL_CYCLES)
            waited += POLL_CYCLES

    async def train(self, mode, full=True, side=0):
        """Full training (termination, preset, trim), or a mode change that reloads and trims."""
        start = self.time_ns()
        await self.control(mode, side=side)
        if full:
            await self.write(COMMAND, TRAIN)
        flags = await self.wait_idle()
        self.clear_decisions()
        codes = self.codes()
        elapsed = (self.time_ns() - start) / 1000
        progress(f"{mode}: term_code {codes['term_code']}, LSB main fine {codes['lsb']['main'][1]}, "
                 f"flags {', '.join(name for name, value in flags.items() if value) or 'none'}, "
                 f"{elapsed:.0f} us simulated")
        return codes, flags

    async def walk(self):
        """Codes of the de-emphasis walk that the logic steps through."""
        await self.write(COMMAND, WALK_START)
        await self.cycles(2)
        walk = [self.codes()]
        for _ in range(WALK_STEPS):
            flags = await self.status()
            if flags["walk_end"]:
                break
            await self.write(COMMAND, WALK_STEP)
            await self.cycles(2)
            walk.append(self.codes())
        else:
            raise BenchError(f"walk did not end within {WALK_STEPS} steps")
        await self.write(COMMAND, WALK_STOP)
        await self.cycles(2)
        return walk


def write_trace(path, rows):
    lines = ["time_ns,term_code,cal_isink,cal_side,ladder_code,lsb_main_fine,symbol"]
    lines += [",".join(f"{value:g}" if isinstance(value, float) else str(value) for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# Simulation entry
try:
    import cocotb

    @cocotb.test()
    async def training(dut):
        from model.readout import Readout
        settings = json.loads(os.environ["TRAIN_SETTINGS"])
        readout = Readout(settings["case"], settings["seed"])
        trace = [] if settings.get("trace") else None
        lane = Lane(dut, readout, trace)
        await lane.start()
        codes, flags = await lane.train(settings["mode"])
        result = dict(codes)
        result["flags"] = flags
        result["mode"] = settings["mode"]
        result["case"] = readout.case["name"]
        result["seed"] = settings["seed"]
        result["comparisons"] = lane.decisions * MAJORITY
        Path(settings["out"]).write_text(json.dumps(result, indent=1) + "\n")
        if trace is not None:
            write_trace(settings["trace"], trace)
        if settings.get("walk"):
            walk = await lane.walk()
            Path(settings["walk"]).write_text(json.dumps(walk, indent=1) + "\n")
            progress(f"walk of {len(walk)} codes, post {walk[-1]['msb']['post']} at its end")
except ImportError:
    cocotb = None


def check_outputs(settings):
    """Fail unless every file asked for was written and reads back."""
    result = json.loads(Path(settings["out"]).read_text())
    if not all(key in result for key in ("msb", "lsb", "term_code", "flags")):
        raise BenchError(f"{settings['out']} lacks codes or flags")
    if settings["walk"] and not json.loads(Path(settings["walk"]).read_text()):
        raise BenchError(f"{settings['walk']} holds no walk")
    if settings["trace"] and len(Path(settings["trace"]).read_text().splitlines()) < 2:
        raise BenchError(f"{settings['trace']} holds no trace")


def build(folder):
    """Build the RTL with the testbench for Icarus, and return the runner that holds the build."""
    from cocotb_tools.runner import get_runner
    folder = Path(folder)
    runner = get_runner("icarus")
    runner.build(sources=[str(path) for path in RTL + [TESTBENCH]], hdl_toplevel=TOPLEVEL, build_dir=str(folder),
                 timescale=("1ns", "1ps"), always=True, log_file=str(folder / "build.log"))
    return runner


def run_test(runner, test_module, settings, build_folder, test_folder=None, environment=None, testcase=None):
    """Run one cocotb module on a built testbench, in a folder of its own."""
    from cocotb_tools.runner import get_results
    test_folder = Path(test_folder or build_folder)
    test_folder.mkdir(parents=True, exist_ok=True)
    extra = {"TRAIN_SETTINGS": json.dumps(settings), "COCOTB_LOG_LEVEL": "WARNING"}
    extra.update(environment or {})
    # A copy for each run, as a run sets its folders on the runner
    results = copy.copy(runner).test(test_module=test_module, hdl_toplevel=TOPLEVEL, build_dir=str(build_folder),
                                     test_dir=str(test_folder), extra_env=extra, testcase=testcase,
                                     seed=settings.get("seed", 1))
    tests, failed = get_results(Path(results))
    if tests == 0 or failed:
        raise BenchError(f"{failed} of {tests} cocotb tests failed")


def simulate(test_module, settings, folder, testcase=None):
    """Build the RTL with the testbench and run one cocotb module on Icarus."""
    runner = build(folder)
    run_test(runner, test_module, settings, folder, testcase=testcase)


def main():
    parser = argparse.ArgumentParser(description="Run the logic's training on Icarus around a case.")
    parser.add_argument("--case", required=True)
    parser.add_argument("--mode", choices=sorted(MODE_BITS), required=True)
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--trace")
    parser.add_argument("--walk")
    args = parser.parse_args()

    from model.readout import CaseError, load_case
    try:
        load_case(args.case)
    except CaseError as error:
        print(f"train: {error}", file=sys.stderr)
        return 2

    out = Path(args.out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    for path in (out, args.trace, args.walk):
        if path and Path(path).exists():
            Path(path).unlink()
    settings = {"case": str(Path(args.case).resolve()), "mode": args.mode, "seed": args.seed,
                "out": str(out),
                "trace": str(Path(args.trace).resolve()) if args.trace else None,
                "walk": str(Path(args.walk).resolve()) if args.walk else None}

    folder = tempfile.mkdtemp(prefix="train_", dir=out.parent)
    try:
        progress(f"case {args.case}, mode {args.mode}, seed {args.seed}")
        simulate("train", settings, folder)
        check_outputs(settings)
    except Exception as error:
        print(f"train: failed: {error}", file=sys.stderr)
        return 1
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    progress(f"codes written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
