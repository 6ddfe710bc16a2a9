"""Rules every circuit file keeps: kit devices only, junction areas, mismatch of the whole device, one block a file."""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
JUNCTIONS = ("ad", "as", "pd", "ps")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def circuit_violations(text, name):
    """Every way a circuit file breaks the rules, as readable strings; empty when it keeps them."""
    found = []
    lines = logical_lines(text)
    subckts = [line.split()[1] for line in lines if line.lower().startswith(".subckt")]
    if subckts != [name]:
        found.append(f"expected one .subckt {name}, found {subckts}")
    for line in lines:
        first = line[0].upper()
        if line.startswith("."):
            if line.split()[0].lower() not in (".subckt", ".ends"):
                found.append(f"control line in a block: {line}")
        elif first == "C":
            if not line.split()[0].lower().startswith("cw"):
                found.append(f"plain capacitor that is no wire estimate: {line}")
        elif first != "X":
            found.append(f"element that is no kit device or instance: {line}")
        elif MOS.search(line):
            keys = {word.split("=")[0].lower() for word in line.split() if "=" in word}
            missing = [key for key in JUNCTIONS if key not in keys]
            if missing:
                found.append(f"MOS device without {', '.join(missing)}: {line}")

            # The kit draws a device's mismatch from l*w*mult and ignores m there.
            values = dict(word.lower().split("=", 1) for word in line.split() if "=" in word)
            if values.get("m", "1") != values.get("mult", "1"):
                found.append(f"MOS device whose mult differs from m: {line}")
    return found


def leaf_cells():
    return tomllib.loads((ROOT / "signoff" / "lane.toml").read_text())["library"]["cells"]


@pytest.mark.parametrize("path", sorted((ROOT / "circuits").glob("*.spice")), ids=lambda path: path.stem)
def test_circuit_keeps_the_rules(path):
    assert circuit_violations(path.read_text(), path.stem) == []


def test_every_leaf_cell_has_its_file():
    for cell in leaf_cells():
        assert (ROOT / "circuits" / f"{cell}.spice").is_file(), cell


def test_parents_hold_only_instances_of_known_blocks():
    leaves = set(leaf_cells())
    names = {path.stem for path in (ROOT / "circuits").glob("*.spice")}
    for path in (ROOT / "circuits").glob("*.spice"):
        if path.stem in leaves:
            continue
        for line in logical_lines(path.read_text()):
            if line.startswith("."):
                continue
            assert line[0].upper() == "X", f"{path.stem}: {line}"
            block = [word for word in line.split() if "=" not in word][-1]
            assert block in names, f"{path.stem} instantiates unknown {block}"


@pytest.mark.parametrize("case, expected", [
    ("ideal_source.spice", "element that is no kit device"),
    ("no_junctions.spice", "MOS device without ad, as, pd, ps"),
    ("plain_capacitor.spice", "plain capacitor"),
    ("two_blocks.spice", "expected one .subckt"),
    ("m_without_mult.spice", "mult differs from m"),
])
def test_rule_breaks_are_found(case, expected):
    found = circuit_violations((CASES / case).read_text(), "broken")
    assert any(expected in message for message in found), found
