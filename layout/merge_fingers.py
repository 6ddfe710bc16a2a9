"""Merges the parallel fingers of a flat extracted netlist into one instance each, with m and mult."""

import argparse
import re
import sys

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
JUNCTIONS = ("ad", "as", "pd", "ps")


def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18}
    return float(match[1]) * scale.get(match[2], 1.0)


def parse_mos(line):
    """(name, [d, g, s, b], model, {key: value}) of a MOSFET line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "Xx" or not MOS.match(words[5]):
        return None
    values = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals:
            raise ValueError(f"unexpected word {word!r} in: {line}")
        values[key.lower()] = number(text)
    missing = [key for key in ("w", "l", *JUNCTIONS) if key not in values]
    if missing:
        raise ValueError(f"{words[0]} lacks {', '.join(missing)}: {line}")
    for key in ("m", "mult"):
        if values.get(key, 1) != 1:
            raise ValueError(f"{words[0]} already has {key}: {line}")
    return words[0], words[1:5], words[5], values


# Magic writes every finger as its own instance, and ngspice's cost grows with instances,
# not with m. Fingers with the same model, size and nets (source and drain either way round)
# become one instance whose junction areas and perimeters are averaged over the fingers, so
# that m times them gives the drawn totals. The kit divides a device's mismatch by
# sqrt(l w mult), so mult is written beside m. With m alone, every finger would take the
# same draw at one finger's sigma, and a mismatch run would see sqrt(m) too much offset.
def merge(lines):
    """The netlist's lines with parallel fingers merged, every other line kept as it is."""
    groups, order, out = {}, [], []
    inside = False
    for line in lines:
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            if inside:
                raise ValueError("nested .subckt")
            inside = True
        elif lowered.startswith(".ends"):
            if not inside:
                raise ValueError(".ends without .subckt")
            out += [_merged_line(index, groups[key]) for index, key in enumerate(order)]
            groups, order, inside = {}, [], False
        elif line.startswith("+"):
            raise ValueError(f"continuation lines are not read: {line}")
        device = parse_mos(line) if inside else None
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, values = device
        ends = tuple(sorted((drain, source)))
        key = (model, gate, bulk, ends, round(values["w"], 6), round(values["l"], 6))
        if key not in groups:
            groups[key] = {"nets": (drain, gate, source, bulk), "model": model, "w": values["w"],
                           "l": values["l"], "count": 0, **{junction: 0.0 for junction in JUNCTIONS}}
            order.append(key)
        group = groups[key]
        flipped = drain != group["nets"][0]
        group["count"] += 1
        group["ad"] += values["as" if flipped else "ad"]
        group["as"] += values["ad" if flipped else "as"]
        group["pd"] += values["ps" if flipped else "pd"]
        group["ps"] += values["pd" if flipped else "ps"]
    if inside:
        raise ValueError(".subckt without .ends")
    return out


def _merged_line(index, group):
    count = group["count"]
    sizes = " ".join(f"{junction}={group[junction] / count:.6g}" for junction in JUNCTIONS)
    return (f"XM{index} {' '.join(group['nets'])} {group['model']} "
            f"w={group['w']:.6g} l={group['l']:.6g} m={count} mult={count} {sizes}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="flat netlist from signoff extract")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        lines = open(args.source).read().splitlines()
        if not any(line.strip().lower().startswith(".subckt") for line in lines):
            raise ValueError("no .subckt")
        merged = merge(lines)
    except (OSError, ValueError) as error:
        sys.exit(f"{args.source}: {error}")
    if merged and merged[0].startswith("*"):
        merged[0] += ", parallel fingers merged by layout/merge_fingers.py"
    open(args.target, "w").write("\n".join(merged) + "\n")
    before = sum(parse_mos(line) is not None for line in lines)
    after = sum(line.startswith("XM") for line in merged)
    print(f"{args.target}: {before} transistors as {after} instances")


if __name__ == "__main__":
    main()
