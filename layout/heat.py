# Thermal parameters on the extracted drv_out

import re
import sys

SCHEMATIC = "circuits/drv_out.spice"


def logical_lines(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def main():
    source, target = sys.argv[1:3]
    schematic = logical_lines(open(SCHEMATIC).read())
    header = next(line for line in schematic if line.lower().startswith(".subckt drv_out"))
    params = header[header.lower().index("params:"):]
    thermal = {}
    for line in schematic:
        words = line.split()
        if words and words[0].upper().startswith("XQ"):
            thermal[words[0].lower()] = " ".join(w for w in words[6:] if re.match(r"(selft|dtemp)=", w))

    # Each HBT of the schematic must come back under its own name, or its probes would be lost
    lines, found = [], set()
    for line in logical_lines(open(source).read()):
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1].lower() == "drv_out":
            line = f"{line} {params}"
        elif words and words[0].lower() in thermal:
            line = f"{line} {thermal[words[0].lower()]}"
            found.add(words[0].lower())
        lines.append(line)
    missing = sorted(set(thermal) - found)
    if missing:
        sys.exit(f"heat: the extraction lacks {', '.join(missing)}")
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"heat: {len(found)} HBTs of {source} take their selft and dtemp, written to {target}")


if __name__ == "__main__":
    main()
