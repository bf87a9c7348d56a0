"""Wiring and coupling capacitance of the ring nodes in an extracted netlist."""

import os
import re
import sys

RING_NODES = [f"n{index}" for index in range(18)]
TAP_NODE, DUMMY_NODE = "n4", "n13"

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?:(meg|[fpnumkgt])[a-z]*)?$", re.IGNORECASE)


class WiringError(Exception):
    pass


def value(text):
    """A SPICE number, with its scale suffix."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise WiringError(f"not a number: {text!r}")
    number, suffix = match.groups()
    return float(number) * (SUFFIX[suffix] if suffix else 1.0)


def capacitors(lines):
    """(node, node, farads) of every capacitor element; a line that starts one and can't be read fails."""
    found = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text[0] not in "cC":
            continue
        fields = text.split()
        if len(fields) < 4:
            raise WiringError(f"line {number}: a capacitor needs two nodes and a value: {text!r}")
        farads = value(fields[3].split("=")[-1])
        if farads < 0:
            raise WiringError(f"line {number}: negative capacitance: {text!r}")
        found.append((fields[1], fields[2], farads))
    if not found:
        raise WiringError("the netlist holds no capacitor")
    return found


def node_wiring(elements, nodes):
    """Total capacitance on each node; a capacitor between two of the nodes counts for both."""
    total = {node: 0.0 for node in nodes}
    seen = set()
    for first, second, farads in elements:
        for node in {first, second}:
            if node in total:
                total[node] += farads
                seen.add(node)
    missing = [node for node in nodes if node not in seen]
    if missing:
        raise WiringError(f"no capacitor on ring node {', '.join(missing)}")
    return total


def report(path):
    with open(path) as netlist:
        wiring = node_wiring(capacitors(netlist), RING_NODES)
    lines = [f"* {node} {wiring[node] * 1e15:.3f} fF" for node in RING_NODES]
    worst = max(RING_NODES, key=lambda node: wiring[node])
    lines += [f"* worst {worst}",
              f"ring_node_max_ff = {wiring[worst] * 1e15:.3f}",
              f"tap_node_ff = {wiring[TAP_NODE] * 1e15:.3f}",
              f"dummy_node_ff = {wiring[DUMMY_NODE] * 1e15:.3f}"]
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST")
    if not path or not os.path.isfile(path):
        print(f"wiring: no netlist at {path!r}", file=sys.stderr)
        return 2
    try:
        print("\n".join(report(path)))
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
