"""Checks a leaf netlist written by xschem before any bench uses it."""

import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


def check(text, name):
    """Raise NetlistError unless the text is one whole subcircuit NAME whose every net has a label."""
    head = re.search(r"(?m)^\*\*\.subckt (\S+)((?: \S+)*)\s*$", text)
    if not head:
        raise NetlistError(f"{name}: no '**.subckt' line, so xschem wrote no cell")
    if head[1] != name:
        raise NetlistError(f"{name}: the schematic's cell is called {head[1]}")
    if not re.search(r"(?m)^\*\*\.ends\s*$", text):
        raise NetlistError(f"{name}: the netlist is cut off before '**.ends'")
    if not head[2].split():
        raise NetlistError(f"{name}: the cell has no ports")

    # xschem names a net that has no label netN, which here means a pin that touches nothing
    body = text.replace("\n+", " ")
    unnamed = sorted(set(re.findall(r"(?<![\w.])net\d+\b", body)))
    if unnamed:
        raise NetlistError(f"{name}: unlabelled nets {', '.join(unnamed)}; a device pin is off its label")
    missing = re.findall(r"(?m)^\*\s+(\S+) -\s+(\S+)\s+IS MISSING", text)
    if missing:
        raise NetlistError(f"{name}: xschem found no symbol or schematic for {', '.join(f'{i} ({c})' for i, c in missing)}")
    if "**FLOATING" in text:
        raise NetlistError(f"{name}: xschem marks a floating pin")
    return head[2].split()


def main(paths):
    for path in map(Path, paths):
        try:
            check(path.read_text(), path.stem)
        except (NetlistError, OSError) as error:
            print(error, file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
