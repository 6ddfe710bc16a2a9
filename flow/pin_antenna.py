"""Give every input pin of an abstract LEF a gate area, in place, once."""

import re
import sys
from pathlib import Path

GATE_AREA = "ANTENNAGATEAREA 0.06 ;"


def add_gate_area(text):
    out = []
    in_input = False
    for line in text.splitlines(keepends=True):
        stripped = line.strip()
        if stripped.startswith("PIN "):
            in_input = False
        elif re.match(r"DIRECTION\s+INPUT\s*;", stripped):
            in_input = True
        elif stripped.startswith("ANTENNAGATEAREA"):
            in_input = False
        elif in_input and stripped.startswith("PORT"):
            indent = line[: len(line) - len(line.lstrip())]
            out.append(f"{indent}{GATE_AREA}\n")
            in_input = False
        out.append(line)
    return "".join(out)


def main():
    path = Path(sys.argv[1])
    text = path.read_text()
    if "PIN " not in text:
        raise SystemExit(f"{path} holds no pin")
    path.write_text(add_gate_area(text))


if __name__ == "__main__":
    main()
