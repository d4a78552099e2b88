"""Extracted capacitance on the array's base and collector landings, from the netlist that signoff simulates."""
import argparse
import os
import re
import sys

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnuma])?", re.I)


def value(word):
    match = NUMBER.match(word)
    if not match:
        raise ValueError(f"not a capacitance: {word}")
    scale = 1e6 if (match.group(2) or "").lower() == "meg" else UNITS.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


def lines_of(text):
    """Cards with their continuation lines joined, comments dropped."""
    cards = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    return cards


def landing_caps(text, cell="pw_array", prefixes=("B", "C")):
    """Total capacitance (F) of the capacitors on each port of cell whose name starts with a prefix."""
    inside, ports, totals = False, [], {}
    for card in lines_of(text):
        words = card.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside, ports = True, words[2:]
            totals = {port: 0.0 for port in ports if re.fullmatch(rf"({'|'.join(prefixes)})\d+", port, re.I)}
        elif head == ".ends" and inside:
            break
        elif inside and head.startswith("c") and len(words) >= 4:
            for node in words[1:3]:
                if node in totals:
                    totals[node] += value(words[3])
    if not inside:
        raise ValueError(f"no subcircuit {cell}")
    if not totals:
        raise ValueError(f"subcircuit {cell} has no port named {' or '.join(prefixes)} with a number")
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", help="default: cells.spice in $SIGNOFF_DIR")
    parser.add_argument("--cell", default="pw_array")
    args = parser.parse_args(argv)

    path = args.netlist or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "cells.spice")
    try:
        with open(path) as handle:
            totals = landing_caps(handle.read(), args.cell)
    except (OSError, ValueError) as problem:
        sys.exit(f"feed_cap: {problem}")

    for prefix in ("B", "C"):
        taps = [farads * 1e15 for port, farads in totals.items() if port.upper().startswith(prefix)]
        if not taps or min(taps) <= 0:
            sys.exit(f"feed_cap: no extracted capacitance on every {prefix} landing of {args.cell} in {path}")
        name = "base" if prefix == "B" else "collector"
        print(f"feed_{name}_mean_ff = {sum(taps) / len(taps):.4g}")
        print(f"feed_{name}_max_ff = {max(taps):.4g}")
        print(f"feed_{name}_min_ff = {min(taps):.4g}")


if __name__ == "__main__":
    main()
