"""Junction areas and perimeters of every device in spice/, from its fin count.

The rule, stated here once: a contacted source or drain is as wide as the device's fins,
nfin times the 27 nm fin pitch, and as long as the contacted gate pitch less the drawn gate,
54 nm - 20 nm = 34 nm (fin and gate pitch from the ASAP7 design rules). Its area is width times
length and its perimeter counts the width once and both short sides (the gate side is not
junction sidewall). Source and drain are drawn alike, so asej = adej and psej = pdej.

The kit's BSIM-CMG cards give no junction capacitance without these parameters.
Run `python3 tools/junctions.py spice/*.sp` to write them; the netlist test checks every device.
"""
import re
import sys

FIN_PITCH = 27e-9
CONTACTED_GATE_PITCH = 54e-9
DRAWN_GATE = 20e-9
DIFFUSION = CONTACTED_GATE_PITCH - DRAWN_GATE
NAMES = ("asej", "adej", "psej", "pdej")


def junction(nfin):
    """(area in m2, perimeter in m) of one source or drain of an nfin device."""
    width = nfin * FIN_PITCH
    return width * DIFFUSION, width + 2 * DIFFUSION


def fields(nfin):
    """The four instance parameters, four significant digits."""
    area, perimeter = junction(nfin)
    values = (area, area, perimeter, perimeter)
    return {name: f"{value:.4g}" for name, value in zip(NAMES, values)}


def rewrite(line):
    """A device line with its junction parameters set by the rule; other lines unchanged."""
    code, sep, comment = line.rstrip("\n").partition(";")
    words = code.split()
    if not words or words[0][0] not in "Nn":
        return line
    found = re.search(r"\bnfin=(\d+)\b", code)
    if not found:
        raise ValueError(f"device without a literal fin count: {line.strip()}")
    words = [word for word in words if word.split("=")[0].lower() not in NAMES]
    words += [f"{name}={value}" for name, value in fields(int(found.group(1))).items()]
    code = " ".join(words)
    return (code + " ;" + comment if sep else code) + "\n"


def main(paths):
    for path in paths:
        with open(path) as source:
            lines = source.readlines()
        with open(path, "w") as target:
            target.writelines(rewrite(line) for line in lines)


if __name__ == "__main__":
    main(sys.argv[1:])
