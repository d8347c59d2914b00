import glob
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARENTS = {"vco", "divider", "konringlock"}
SUPPLIES = {"vdd", "vss", "0"}


def statements(path):
    lines = []
    with open(path) as source:
        for line in source:
            line = line.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def subcircuit(path):
    lines = statements(path)
    header = lines[0].split()
    assert header[0].lower() == ".subckt", f"{path} does not open with .subckt"
    assert lines[-1].split()[0].lower() == ".ends", f"{path} does not close with .ends"
    return header[1], header[2:], lines[1:-1]


def element_nets(fields):
    kind = fields[0][0].upper()
    if kind == "N":
        return fields[1:5]
    if kind in "RC":
        return fields[1:3]
    if kind == "X":
        return [field for field in fields[1:-1] if "=" not in field]
    raise AssertionError(f"element {fields[0]} of a kind the blocks do not use")


CELLS = sorted(glob.glob(os.path.join(ROOT, "spice", "*.sp")))


@pytest.mark.parametrize("path", CELLS, ids=[os.path.basename(path) for path in CELLS])
def test_block_follows_the_netlist_rules(path):
    name, ports, body = subcircuit(path)
    assert name == os.path.splitext(os.path.basename(path))[0]
    assert ports[-2:] == ["vdd", "vss"]
    nets = set()
    wired = set()
    for line in body:
        fields = line.split()
        assert not any(field.lower().startswith("m=") for field in fields), f"m= in {line}"
        assert not any(field.lower().startswith("w=") for field in fields), f"w= in {line}"
        kind = fields[0][0].upper()
        assert kind in "NRCX", f"{fields[0]} is not a device, resistor, capacitor or instance"
        if name in PARENTS:
            assert kind in "XC", f"parent {name} holds {fields[0]}"
        if kind == "R":
            assert re.fullmatch(r"\{[0-9.]+[a-z]*\*rscale\}", fields[3]), f"resistor not scaled: {line}"
        if kind == "C":
            if fields[0].startswith("Cw_"):
                assert fields[2] == "vss" and fields[3] == "{cwire}", f"wire load not to vss: {line}"
                wired.add(fields[1])
                continue
            assert re.fullmatch(r"\{[0-9.]+[a-z]*\*cscale\}", fields[3]), f"capacitor not scaled: {line}"
        nets.update(element_nets(fields))
    created = nets - set(ports) - SUPPLIES
    assert not created - wired, f"nets without a wire load: {sorted(created - wired)}"


def _load_junction_rule():
    import importlib.util
    spec = importlib.util.spec_from_file_location("junctions", os.path.join(ROOT, "tools", "junctions.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


rule = _load_junction_rule()


@pytest.mark.parametrize("path", CELLS, ids=[os.path.basename(path) for path in CELLS])
def test_every_device_carries_junction_areas_by_the_rule(path):
    _, _, body = subcircuit(path)
    for line in body:
        fields = line.split()
        if fields[0][0].upper() != "N":
            continue
        given = dict(field.split("=", 1) for field in fields if "=" in field)
        expected = rule.fields(int(given["nfin"]))
        for name, value in expected.items():
            assert name in given, f"{fields[0]} in {os.path.basename(path)} has no {name}"
            assert float(given[name]) == pytest.approx(float(value), rel=1e-3), \
                f"{fields[0]} in {os.path.basename(path)}: {name}={given[name]}, the rule gives {value}"


def test_junction_rule_known_values():
    area, perimeter = rule.junction(10)
    assert area == pytest.approx(270e-9 * 34e-9)
    assert perimeter == pytest.approx(270e-9 + 68e-9)


def test_junction_rule_refuses_a_device_without_a_fin_count():
    with pytest.raises(ValueError):
        rule.rewrite("Nbad a b c d nmos_lvt l=20n\n")
