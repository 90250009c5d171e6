import os
import re
from pathlib import Path

from .runs import note

CELL = "gyrator"
NODES = {"a": ("a_p", "a_n"), "b": ("b_p", "b_n"), "bc": ("bc_p", "bc_n")}
OUTER = ("a",)
INNER = ("b", "bc")
SHARED = ("vdd", "vss", "vbn", "vbp", "vcn", "vcp", "vbc", "vcm")

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


class CouplingError(ValueError):
    pass


def farads(text):
    found = NUMBER.match(text)
    if not found:
        raise CouplingError(f"capacitance {text!r} is not a number")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def read(text, cell=CELL):
    """{frozenset((net, net)): fF} of the wiring capacitors inside one subcircuit."""
    couplings, inside, seen = {}, False, False
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            seen |= inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) != 3:
                raise CouplingError(f"unreadable capacitor line: {line.strip()}")
            first, second, value = plain
            if first == second:
                continue
            pair = frozenset((first.lower(), second.lower()))
            couplings[pair] = couplings.get(pair, 0.0) + farads(value) * 1e15
    if not seen:
        raise CouplingError(f"no subcircuit {cell}")
    if not couplings:
        raise CouplingError(f"no wiring capacitors in {cell}")
    return couplings


def between(couplings, first, second):
    return couplings.get(frozenset((first, second)), 0.0)


def present(couplings):
    nets = set()
    for pair in couplings:
        nets |= pair
    return nets


def table(couplings):
    """[(node, net, fF to p, fF to n)] for every node found and every shared net."""
    nets = present(couplings)
    rows = []
    for node, (positive, negative) in NODES.items():
        if positive not in nets and negative not in nets:
            continue
        if positive not in nets or negative not in nets:
            raise CouplingError(f"node {node} has only one side in the extraction")
        for net in SHARED:
            rows.append((node, net, between(couplings, positive, net), between(couplings, negative, net)))
    return rows


def cross(couplings):
    """[(outer net, inner net, fF)] between the outer node's nets and the inner node's."""
    nets = present(couplings)
    inner = [net for node in INNER for net in NODES[node] if net in nets]
    if not inner:
        raise CouplingError("no inner node in the extraction")
    outer = [net for node in OUTER for net in NODES[node]]
    missing = [net for net in outer if net not in nets]
    if missing:
        raise CouplingError(f"outer node nets missing: {', '.join(missing)}")
    return [(first, second, between(couplings, first, second)) for first in outer for second in inner]


def figures(couplings):
    rows = table(couplings)
    pairs = cross(couplings)
    largest = max(pairs, key=lambda pair: pair[2])
    worst = max(rows, key=lambda row: abs(row[2] - row[3]))
    return largest, worst, rows, pairs


def bench_couplings():
    """Runs once, with no corner: it reads the extraction only."""
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    if not netlist.is_file():
        raise CouplingError(f"netlist missing: '{netlist}'")
    couplings = read(netlist.read_text(errors="replace"))
    largest, worst, rows, pairs = figures(couplings)

    note("node  net   p (fF)    n (fF)   p - n (fF)")
    for node, net, positive, negative in rows:
        note(f"{node:<5} {net:<5} {positive:8.3f}  {negative:8.3f}  {positive - negative:8.3f}")
    note("outer to inner (fF)")
    for first, second, value in pairs:
        note(f"{first} {second} {value:.3f}")
    node, net, positive, negative = worst
    note(f"largest imbalance {node} to {net}, largest coupling {largest[0]} to {largest[1]}")
    return [("cross_ff", largest[2]), ("imbalance_ff", abs(positive - negative))]
