"""logic bench: the Verilated control closed around the loop model with the parameter files of tt, ss and ff in
turn, and the Icarus reset test."""
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BINARY = os.path.join(ROOT, "build", "model", "konringlock-model")
TABLE = os.path.join(ROOT, "model", "pump_table.txt")
CORNERS = ("tt", "ss", "ff")
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class LogicError(Exception):
    pass


def parse_cases(text, source):
    """Cases of one model logic run, name to 0 (passed) or 1 (failed); the run's own failures line must
    count its failed cases."""
    cases = {}
    failures = None
    for line in text.splitlines():
        if not line.strip():
            continue
        found = LINE.match(line)
        if not found or found.group(2) not in ("0", "1") and found.group(1) != "failures":
            raise LogicError(f"{source}: unparsed line '{line.strip()}'")
        name, value = found.groups()
        if name == "failures":
            if not value.isdigit():
                raise LogicError(f"{source}: unparsed line '{line.strip()}'")
            failures = int(value)
        elif name.startswith("case_") and len(name) > len("case_"):
            case = name[len("case_"):]
            if case in cases:
                raise LogicError(f"{source}: {name} is given twice")
            cases[case] = int(value)
        else:
            raise LogicError(f"{source}: unparsed line '{line.strip()}'")
    if not cases:
        raise LogicError(f"{source}: no case was printed")
    if failures is None:
        raise LogicError(f"{source}: no failures line was printed")
    if failures != sum(cases.values()):
        raise LogicError(f"{source}: failures reads {failures} against {sum(cases.values())} failed cases")
    return cases


def parse_reset(text):
    """The unknown outputs that the reset test counted, from its one reset_unknown line."""
    counts = []
    for line in text.splitlines():
        found = LINE.match(line)
        if found and found.group(1) == "reset_unknown":
            if not found.group(2).isdigit():
                raise LogicError(f"reset test: unparsed line '{line.strip()}'")
            counts.append(int(found.group(2)))
    if len(counts) != 1:
        raise LogicError(f"reset test: {len(counts)} reset_unknown lines were printed, one is needed")
    return counts[0]


def run_corner(corner):
    path = model.parameter_file(corner)
    if not os.path.isfile(path):
        raise LogicError(f"{path} is missing")
    result = subprocess.run([BINARY, "logic", path, TABLE], capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise LogicError(f"model logic at {corner} exited with {result.returncode}")
    return parse_cases(result.stdout, f"model logic at {corner}")


def reset_test():
    result = subprocess.run(["make", "--no-print-directory", "reset-test"], cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0 and "reset_unknown" not in result.stdout:
        raise LogicError(f"make reset-test exited with {result.returncode}")
    return parse_reset(result.stdout)


def main():
    started = time.process_time()
    failed = model.build_model()
    if failed is not None:
        raise LogicError("make -s model failed: " + " ".join(failed))

    failures = 0
    for corner in CORNERS:
        for name, failed in run_corner(corner).items():
            print(f"case_{corner}_{name} = {failed}")
            failures += failed
    print(f"failures = {failures}")
    print(f"reset_unknown = {reset_test()}")
    children = os.times()
    print(f"cpu_s = {time.process_time() - started + children.children_user + children.children_system:.6g}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        sys.exit(f"logic: {error}")
