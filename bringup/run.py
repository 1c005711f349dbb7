"""Lane bring-up on behavioural blocks"""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)

import lane  # noqa: E402
from measure.stress import HBT, largest_vce, saved_vectors  # noqa: E402
from model.presets import presets  # noqa: E402

KIT_MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
CORNERS = {
    "tt": ("tt", 1.20, 2.500, 27, "typ"),
    "slow": ("ss", 1.14, 2.375, 105, "wcs"),
    "fast": ("ff", 1.26, 2.625, -20, "bcs"),
    "cold": ("ss", 1.14, 2.375, -20, "wcs"),
    "hot": ("ff", 1.26, 2.625, 105, "bcs"),
}
LEAVES = ["cml_in", "clk2_buf", "cml_latch", "cml_mux2", "clk_buf", "clk_pulse", "mux4",
          "drv_pre", "tail_seg", "idac_fine", "drv_out", "pad_esd", "bias"]
BLOCKS = ["bias", "cml_in", "tx_retimer", "tx_ffe", "tx_driver"]

# Long preset at the middle termination code
BRINGUP_CODES = dict(presets()["long"], term_code=8)

# Swap order: each step turns one more block into transistors
STEPS = [
    ("behavioural", []),
    ("bias", ["bias"]),
    ("cml_in", ["bias", "cml_in"]),
    ("retimer", ["bias", "cml_in", "tx_retimer"]),
    ("ffe", ["bias", "cml_in", "tx_retimer", "tx_ffe"]),
    ("driver", ["bias", "cml_in", "tx_retimer", "tx_ffe", "tx_driver"]),
    ("ffe_alone", ["bias", "cml_in", "tx_ffe"]),
    ("driver_alone", ["bias", "cml_in", "tx_driver"]),
]


def write_header(folder, corner):
    process, vdd, vcc, temp, passive = CORNERS[corner]
    dio = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}[process]
    lines = [f"* {corner}"]
    for library, section in (("cornerMOSlv.lib", f"mos_{process}"), ("cornerMOShv.lib", f"mos_{process}"),
                             ("cornerRES.lib", f"res_{passive}"), ("cornerCAP.lib", f"cap_{passive}"),
                             ("cornerHBT.lib", f"hbt_{passive}"), ("cornerDIO.lib", dio)):
        lines.append(f".lib {os.path.join(KIT_MODELS, library)} {section}")
    lines += [".option reltol=1e-3", f".temp {temp}", f".param vdd={vdd}", f".param vcc={vcc}"]
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def netlist_files(transistors):
    """Stand-ins for behavioural blocks, circuits/ for the rest."""
    files = []
    for block in BLOCKS:
        if block not in transistors:
            files.append(os.path.join(ROOT, "bringup", f"{block}.spice"))
    for leaf in LEAVES:
        if leaf not in BLOCKS or leaf in transistors:
            files.append(os.path.join(ROOT, "circuits", f"{leaf}.spice"))
    for parent in ("tx_retimer", "tx_ffe", "tx_driver"):
        if parent in transistors:
            files.append(os.path.join(ROOT, "circuits", f"{parent}.spice"))
    files.append(os.path.join(ROOT, "circuits", "tx_lane.spice"))
    return files


def run_step(name, transistors, corner, channel, base):
    folder = os.path.join(base, name)
    os.makedirs(folder, exist_ok=True)
    print(f"bringup: step {name}, transistors in {', '.join(transistors) or 'nothing'}", flush=True)
    header = write_header(folder, corner)
    files = netlist_files(transistors)
    devices = lane.devices_of(files, lane.lane_pins())
    vectors = lane.PROBES + saved_vectors(devices)
    lane.write_spiceinit(folder)
    with open(os.path.join(folder, "lane.sp"), "w") as handle:
        handle.write(lane.deck_text(header, files, channel, lane.SYMBOLS * lane.UI, vectors, lane.code_levels(BRINGUP_CODES)))
    cpu = lane.run_ngspice(folder)
    _, vdd, vcc, _, _ = CORNERS[corner]
    result, report, power = lane.analyse(folder, devices, corner, (vcc, vdd))
    drivers = [d.path for d in devices if d.model == HBT and lane.DRIVER_OUTPUT_CELL in d.cells]
    vce = f"{largest_vce(report, drivers):.3f} V" if drivers else "no driver HBT"
    print(f"bringup: {name}: {result.bit_errors} errors in {result.bits_compared} bits, "
          f"eye {result.eye_height_mv:.1f} mV by {result.eye_width_ui:.3f} UI, latency {result.latency_ps:.0f} ps, "
          f"first symbol {result.first_symbol}, {report.count} of {len(devices)} devices overstressed, "
          f"driver VCE {vce}, {power * 1e3:.0f} mW, {cpu:.0f} s CPU", flush=True)
    return result.bit_errors


def main():
    parser = argparse.ArgumentParser(description="Lane bring-up")
    parser.add_argument("steps", nargs="*", default=[name for name, _ in STEPS[:6]])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--channel", default=os.path.join(ROOT, lane.CHANNEL))
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "bringup"))
    arguments = parser.parse_args()
    steps = dict(STEPS)
    failed = []
    for name in arguments.steps:
        try:
            errors = run_step(name, steps[name], arguments.corner, os.path.abspath(arguments.channel),
                              os.path.abspath(arguments.folder))
        except Exception as error:  # report every step, then fail
            print(f"bringup: {name} failed: {error}", flush=True)
            errors = None
        if errors != 0:
            failed.append(name)
    if failed:
        print(f"bringup: failed steps {' '.join(failed)}")
        sys.exit(1)


if __name__ == "__main__":
    main()
