"""Wiring capacitance between one net and others in an extracted netlist, in fF."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fingers import Stop, logical_lines  # noqa: E402  (layout/fingers.py)

USAGE = "usage: python3 layout/coupling.py EXTRACTED.spice NET OTHER_NET [OTHER_NET ...]"

SCALE = {"": 1e15, "t": 1e27, "g": 1e24, "meg": 1e21, "k": 1e18, "m": 1e12, "u": 1e9, "n": 1e6, "p": 1e3,
         "f": 1.0, "a": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)


def femtofarads(text):
    match = VALUE.match(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def main(path, net, others):
    try:
        lines = logical_lines(path)
    except Stop as error:
        sys.exit(f"coupling: {error}")

    seen = set()
    total = {other: 0.0 for other in others}
    for line in lines:
        tokens = line.split()
        seen.update(tokens)
        if tokens[0][0] not in "cC":
            continue
        if len(tokens) < 4:
            sys.exit(f"coupling: {path}: cannot read '{line}'")
        try:
            value = femtofarads(tokens[3])
        except ValueError:
            sys.exit(f"coupling: {path}: cannot read the value of '{line}'")
        pair = {tokens[1], tokens[2]}
        for other in others:
            if pair == {net, other}:
                total[other] += value

    missing = [name for name in [net] + others if name not in seen]
    if missing:
        sys.exit(f"coupling: {path}: no net {', '.join(missing)}")
    figures = ", ".join(f"{net} to {other} {total[other]:.2f} fF" for other in others)
    print(f"coupling: {figures} ({path})")


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(USAGE)
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
