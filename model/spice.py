"""ngspice runs for the model's block benches"""

import os
import re
import resource
import subprocess
import time


class SpiceError(Exception):
    pass


def wrapped(head, words, width=100):
    """A netlist line broken into continuation lines."""
    lines, line = [], head
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def subckt_ports(path, name):
    """Port list of a subcircuit as written in its file."""
    if not os.path.isfile(path):
        raise SpiceError(f"missing {path}")
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SpiceError(f"subcircuit {name} not found in {path}")
    ports = []
    for word in match.group(1).split():
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word.lower())
    return ports


def write_spiceinit(folder):
    """The kit's OSDI models for a run in folder, single-threaded."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    source = os.path.join(kit, "libs.tech/ngspice/.spiceinit")
    if not os.path.isfile(source):
        raise SpiceError(f"missing {source}")
    lines = []
    with open(source) as handle:
        for line in handle:
            if line.strip().startswith("osdi"):
                path = line.split(None, 1)[1].strip().strip("'\"")
                lines.append(f"osdi '{path.replace('$PDK_ROOT/$PDK', kit)}'")
    if not lines:
        raise SpiceError(f"no osdi lines in {source}")
    lines.append("set num_threads=1")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(folder, deck, report=print):
    """Run one deck in batch mode; return its CPU seconds, or raise on any failure."""
    log_path = os.path.join(folder, os.path.splitext(deck)[0] + ".log")
    env = dict(os.environ, PDK="ihp-sg13g2")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.time()
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    report(f"{deck}: ngspice took {time.time() - started:.0f} s wall, {cpu:.0f} s CPU")
    with open(log_path) as log:
        text = log.read()
    # Gmin and source stepping print singular-matrix and missing-pivot warnings on the way to an
    # operating point, so only errors, aborts and a collapsed time step count as failures.
    failures = [line for line in text.splitlines()
                if re.search(r"^\s*error\b|aborted|timestep too small|no such vector|"
                             r"could not find|unknown parameter|not found", line, re.IGNORECASE)
                and not re.search(r"Warning: spfactor\.c, \d+, Pivot for step", line)]
    if result.returncode != 0 or failures:
        raise SpiceError(f"{deck} failed (exit {result.returncode}): {' | '.join(failures[:5])}")
    return cpu
