import math
import re
from collections import defaultdict

from . import measure, spice
from .couplings import NUMBER, SCALE, CouplingError, read
from .inductor import BIAS
from .runs import note
from .schematic import SUFFIX, copy_hierarchy, supply_and_trim

FREQUENCY = 30e6
NODES = ("n1p", "n1n", "nl2p", "nl2n")
SCHEMATIC = ("circuit/core.spice", "circuit/outer_cap.spice", "build/xschem/ifcs.spice")
RENAMED = ("core", "ifcs")

# p and n names of the outer nodes, the inputs and each cell's inner nets
MIRRORED = {"n1p": "n1n", "nl2p": "nl2n", "y1": "y2", "dn1": "dn3", "dp2": "dp4"}
MIRRORED.update({second: first for first, second in list(MIRRORED.items())})
P_SIDE = ("n1p", "nl2p", "y1", "dn1", "dp2")
SHARED = ("vdd", "vss", "vbn", "vbp", "vcn", "vcp")


# DECK
# The bias block's schematic sets the cells' bias at the corner's trim code. Every outer node and
# both inputs sit at its vcm through a buffered source, so each node is driven in turn while the
# others stay at AC ground.

def body(cell):
    lines = supply_and_trim()
    lines += [
        "xbias trim4 trim3 trim2 trim1 trim0 vss vbn vbp vcn vcp vbc vbs vcm vdd vss bias",  # pd low
        "ecm vcm_ac 0 vcm 0 1",
        "vy1 y1 vcm_ac dc 0",
        "vy2 y2 vcm_ac dc 0",
        *[f"v{node} {node} vcm_ac dc 0 ac 0" for node in NODES],
        f"xdut y1 y2 {' '.join(NODES)} vbn vbp vcn vcp vdd vss {cell}",
    ]
    return lines


def control():
    lines = ["save " + " ".join(f"v{node}#branch" for node in NODES)]
    for index, node in enumerate(NODES):
        if index:
            lines.append(f"alter v{NODES[index - 1]} acmag=0")
        lines += [f"alter v{node} acmag=1",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let c_{node} = -imag(i(v{node})) / (2 * pi * {FREQUENCY:g})",
                  f"print c_{node}"]
    return lines


def capacitances(setup, name, cell, extra):
    """{node: farads} at 30 MHz, each node driven with the others held."""
    supplied = spice.subcircuit_names(setup.netlist)
    bias = [setup.root / path for path in BIAS if (setup.root / path).stem not in supplied]
    missing = [str(path) for path in bias if not path.is_file()]
    if missing:
        raise spice.SimulationError(f"bias file missing: {', '.join(missing)}")
    title = f"core node capacitance at {FREQUENCY / 1e6:g} MHz, {name}"
    text = spice.deck(setup, title, body(cell), control(), hierarchy=bias + extra)
    log = spice.run(setup, name, text, setup.temp)
    return {node: spice.read_value(log, f"c_{node}") for node in NODES}


# FIGURES

def error_pct(value, reference):
    if not (math.isfinite(value) and math.isfinite(reference)):
        raise measure.MeasureError(f"capacitance {value} or {reference} is not finite")
    if reference <= 0:
        raise measure.MeasureError(f"schematic capacitance {reference} is not positive")
    return 100 * abs(value - reference) / reference


def bench_core_caps(setup):
    drawn = capacitances(setup, "extracted", "core", [])
    copy = copy_hierarchy(setup, SCHEMATIC, RENAMED, "core")
    schematic = capacitances(setup, "schematic", "core" + SUFFIX, [copy])
    errors = {node: error_pct(drawn[node], schematic[node]) for node in NODES}
    for node in NODES:
        note(f"{node}: {drawn[node] * 1e12:.4f} pF extracted, {schematic[node] * 1e12:.4f} pF schematic, "
             f"{errors[node]:.3f} %")
    figures = [("cap_error_pct", max(errors.values()))]
    figures += [(f"c_{node}_pf", drawn[node] * 1e12) for node in NODES]
    figures += [(f"c_{node}_schematic_pf", schematic[node] * 1e12) for node in NODES]
    for node in ("n1", "nl2"):
        difference = (drawn[node + "p"] - drawn[node + "n"]) * 1e15
        reference = (schematic[node + "p"] - schematic[node + "n"]) * 1e15
        note(f"{node}: p - n {difference:+.3f} fF extracted, {reference:+.3f} fF schematic")
        figures += [(f"pn_{node}_ff", difference), (f"pn_{node}_schematic_ff", reference)]

    worst_coupling, worst_diffusion = symmetry(setup.netlist.read_text(errors="replace"))
    return figures + [("pn_coupling_ff", worst_coupling), ("pn_diffusion_um2", worst_diffusion)]


# SYMMETRY OF THE EXTRACTION
# Each net maps to its partner on the other side (n1p to n1n, xg5_dp2 to xg5_dp4); shared nets
# map to themselves. Every coupling and every device's diffusion on one side should equal its
# mirror's.

def mirror(net):
    head, _, tail = net.rpartition("_")
    if head and tail in MIRRORED:
        return f"{head}_{MIRRORED[tail]}"
    return MIRRORED.get(net, net)


def coupling_differences(couplings):
    """[(fF p - n, p-side net, its partner, other net)] of every coupling that has a mirror, once each."""
    rows, seen = [], set()
    for pair, value in couplings.items():
        first, second = sorted(pair)
        image = frozenset((mirror(first), mirror(second)))
        if image == pair or image in seen:
            continue
        seen.add(pair)
        net, other = (first, second) if mirror(first) != first else (second, first)
        if net.rpartition("_")[2] not in P_SIDE:
            net, other = mirror(net), mirror(other)
            value = couplings.get(image, 0.0)
            image = pair
        rows.append((value - couplings.get(image, 0.0), net, mirror(net), other))
    return sorted(rows, key=lambda row: -abs(row[0]))


def outer_differences(couplings):
    """[(node, shared net, fF p - n)] of each outer node to the supplies and bias lines."""
    rows = []
    for positive in ("n1p", "nl2p"):
        negative = mirror(positive)
        for net in SHARED:
            difference = couplings.get(frozenset((positive, net)), 0.0) - couplings.get(frozenset((negative, net)), 0.0)
            rows.append((positive[:-1], net, difference))
    return rows


def number(text):
    found = NUMBER.match(text)
    if not found:
        raise CouplingError(f"size {text!r} is not a number")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


DEVICE = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$", re.I)


def diffusions(text):
    """{(model, gate, bulk, terminals, l): {net: [area, perimeter]}} summed over the fingers."""
    devices = defaultdict(lambda: defaultdict(lambda: [0.0, 0.0]))
    for line in text.splitlines():
        found = DEVICE.match(line.strip())
        if not found:
            continue
        drain, gate, source, bulk, model, rest = found.groups()
        parameters = dict(word.split("=", 1) for word in rest.split() if "=" in word)
        try:
            sizes = {name: number(parameters[name]) for name in ("ad", "as", "pd", "ps", "l")}
        except KeyError as missing:
            raise CouplingError(f"device without {missing}: {line.strip()}") from None
        key = (model.lower(), gate, bulk, frozenset((drain, source)), round(sizes["l"], 6))
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            devices[key][net][0] += sizes[area]
            devices[key][net][1] += sizes[perimeter]
    return devices


def diffusion_differences(devices):
    """[(um2, um, device key, net)] between each device's terminals and its mirror's."""
    rows = []
    for key, nets in devices.items():
        model, gate, bulk, terminals, length = key
        image = (model, mirror(gate), mirror(bulk), frozenset(mirror(net) for net in terminals), length)
        if image == key:
            continue
        if image not in devices:
            raise CouplingError(f"no mirror of the {model} with gate {gate} on {', '.join(sorted(terminals))}")
        for net, (area, perimeter) in nets.items():
            other_area, other_perimeter = devices[image][mirror(net)]
            rows.append((abs(area - other_area), abs(perimeter - other_perimeter), key, net))
    return sorted(rows, key=lambda row: (-row[0], -row[1]))


def symmetry(text):
    """Largest p/n difference of a coupling (fF) and of a device's diffusion area (um2)."""
    couplings = read(text, "core")
    rows = coupling_differences(couplings)
    note("largest p/n coupling differences (fF):")
    for difference, net, partner, other in rows[:8]:
        note(f"  {net} - {partner} to {other}: {difference:+.3f}")
    for node, net, difference in outer_differences(couplings):
        note(f"  {node} to {net}: {difference:+.3f}")
    devices = diffusion_differences(diffusions(text))
    if not devices:
        raise CouplingError("no mirrored devices in the extraction")
    area, perimeter, key, net = devices[0]
    note(f"largest p/n diffusion difference: {area:.4f} um2, {perimeter:.4f} um, {key[0]} gate {key[1]} on {net}")
    # the extraction prints sizes to a few decimals, so anything finer is rounding
    return round(abs(rows[0][0]), 4) if rows else 0.0, round(area, 6)
