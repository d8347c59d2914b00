"""Fixed-seed threshold mismatch on device lines, shared by the phases and buffer benches.

Every device line (an N instance with a literal nfin) of a chosen subcircuit, and of each child it
instantiates, gets delvtrand drawn from a normal of SIGMA_ONE_FIN / sqrt(nfin), seeded per run so
that a seed always gives the same offsets in the same device order.
"""
import math
import random
import re

from ngspice_run import BenchError

SIGMA_ONE_FIN = 0.015
SEED_COUNT = 20


def subcircuits(text):
    """Subcircuit definitions of a netlist: name to (port list, body lines), continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found = {}
    name = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise BenchError(f"subcircuit {name} has no .ends")
            name, ports, body = words[1], words[2:], []
        elif keyword == ".ends":
            if name is None:
                raise BenchError(".ends without .subckt")
            found[name] = (ports, body)
            name = None
        elif name is not None:
            body.append(line)
    if name is not None:
        raise BenchError(f"subcircuit {name} has no .ends")
    return found


def with_offset(line, offset):
    """A device line with delvtrand set, its comment dropped."""
    code = line.split(";")[0].split()
    fins = re.search(r"\bnfin=(\d+)\b", " ".join(code))
    if not fins:
        raise BenchError(f"device without a literal fin count: {line.strip()}")
    code = [word for word in code if word.split("=")[0].lower() != "delvtrand"]
    return " ".join(code + [f"delvtrand={offset(int(fins.group(1))):.6g}"])


def unique_copy(definitions, name, copy_name, offset, out):
    """Writes name as copy_name with a copy of every child of its own, devices given offsets when set."""
    ports, body = definitions[name]
    lines = [f".subckt {copy_name} {' '.join(ports)}"]
    for line in body:
        words = line.split(";")[0].split()
        if not words:
            continue
        kind = words[0][0].lower()
        if kind == "n" and offset is not None:
            lines.append(with_offset(line, offset))
        elif kind == "x":
            child = [word for word in words[1:] if "=" not in word][-1]
            if child in definitions:
                child_copy = f"{copy_name}_{words[0][1:]}"
                unique_copy(definitions, child, child_copy, offset, out)
                words = [child_copy if word == child else word for word in words]
            lines.append(" ".join(words))
        else:
            lines.append(line)
    lines.append(f".ends {copy_name}")
    out.append("\n".join(lines))


def seeded_offset(seed):
    """The offset drawer of one seed: a threshold shift for a device of the given fin count, None for no seed."""
    if seed is None:
        return None
    generator = random.Random(seed)

    def offset(fins):
        return generator.gauss(0.0, SIGMA_ONE_FIN / math.sqrt(fins))
    return offset


def check_seeds(seeds):
    if len(seeds) != SEED_COUNT or len(set(seeds)) != SEED_COUNT:
        raise BenchError(f"the seed list holds {len(set(seeds))} distinct seeds of {len(seeds)}, "
                         f"{SEED_COUNT} are needed")
