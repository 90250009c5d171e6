import cmath
import math
import re
from collections import defaultdict

from . import couplings, measure, spice
from .runs import note
from .schematic import SUFFIX, copy_hierarchy, supply_and_trim

FREQUENCY = 30e6
LOAD = "2p"  # off-chip load of each follower
SOURCE_OHMS = 100
BIAS = ("circuit/bias.spice", "build/xschem/cgm_bias.spice", "build/xschem/trim_dac.spice",
        "build/xschem/bias_dist.spice")
SCHEMATIC = ("circuit/io.spice", "build/xschem/input_net.spice", "build/xschem/sf_buffer.spice")
RENAMED = ("io", "input_net", "sf_buffer")
PREFIXES = {"extracted": "", "schematic": "s_"}
SIDES = (("inp", "inn"), ("y1", "y2"), ("nl2p", "nl2n"), ("outp", "outn"))
INNER_PREFIXES = ("xbp_", "xbn_")  # the followers' own nets
PARAMETER = re.compile(r"^(\w+)=(\S+)$")


# DECK
# Both copies share the bias block. Their stimuli ride on an ideal copy of vcm, so the signal
# currents of one copy cannot reach the other through the bias.

def dut(prefix, cell):
    nodes = {name: prefix + name for name in
             ("inp", "inn", "y1", "y2", "nl2p", "nl2n", "outp", "outn", "sp", "sn")}
    return [
        f"vsp{prefix} {nodes['sp']} vcm_ac dc 0 ac 0.5",
        f"vsn{prefix} {nodes['sn']} vcm_ac dc 0 ac 0.5 180",
        f"rsp{prefix} {nodes['sp']} {nodes['inp']} {SOURCE_OHMS}",
        f"rsn{prefix} {nodes['sn']} {nodes['inn']} {SOURCE_OHMS}",
        f"vfp{prefix} {nodes['nl2p']} vcm_ac dc 0 ac 0.5",
        f"vfn{prefix} {nodes['nl2n']} vcm_ac dc 0 ac 0.5 180",
        f"x{prefix}dut {nodes['inp']} {nodes['inn']} {nodes['y1']} {nodes['y2']} vcm {nodes['nl2p']} "
        f"{nodes['nl2n']} {nodes['outp']} {nodes['outn']} vbs vss vdd vss {cell}",  # pd low, running
        f"clp{prefix} {nodes['outp']} 0 {LOAD}",
        f"cln{prefix} {nodes['outn']} 0 {LOAD}",
    ]


def body():
    lines = supply_and_trim()
    lines += [
        "xbias trim4 trim3 trim2 trim1 trim0 vss vbn vbp vcn vcp vbc vbs vcm vdd vss bias",
        "evcm vcm_ac 0 vcm 0 1",
    ]
    lines += dut(PREFIXES["extracted"], "io")
    lines += dut(PREFIXES["schematic"], "io" + SUFFIX)
    return lines


# each ratio: name, output nodes, input nodes
RATIOS = (("divider", ("y1", "y2"), ("inp", "inn")),
          ("divider_p", ("y1",), ("inp",)),
          ("divider_n", ("y2",), ("inn",)),
          ("follower", ("outp", "outn"), ("nl2p", "nl2n")),
          ("follower_p", ("outp",), ("nl2p",)),
          ("follower_n", ("outn",), ("nl2n",)))


def voltage(prefix, nodes):
    return " - ".join(f"v({prefix}{node})" for node in nodes)


def control():
    saved = sorted({prefix + node for prefix in PREFIXES.values()
                    for _, outputs, inputs in RATIOS for node in outputs + inputs})
    lines = ["save " + " ".join(saved), f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for copy, prefix in PREFIXES.items():
        for name, outputs, inputs in RATIOS:
            label = f"{copy}_{name}"
            lines += [f"let {label} = ({voltage(prefix, outputs)}) / ({voltage(prefix, inputs)})",
                      f"let {label}_re = real({label})",
                      f"let {label}_im = imag({label})",
                      f"print {label}_re",
                      f"print {label}_im"]
    return lines


# FIGURES

def gain_db(ratio):
    magnitude = abs(ratio)
    if not math.isfinite(magnitude) or magnitude == 0:
        raise measure.MeasureError(f"ratio {ratio} has no finite, non-zero magnitude")
    return 20 * math.log10(magnitude)


def error_pct(drawn, schematic):
    """Distance of the drawn ratio from the schematic's, phase included, in % of the latter."""
    if not (cmath.isfinite(drawn) and cmath.isfinite(schematic)) or schematic == 0:
        raise measure.MeasureError(f"cannot compare ratio {drawn} with {schematic}")
    return 100 * abs(drawn - schematic) / abs(schematic)


def error_db(drawn, schematic):
    return abs(gain_db(drawn) - gain_db(schematic))


def figures(ratios):
    """The bench's figures from {(copy, name): complex ratio}."""
    drawn = {name: ratios["extracted", name] for name, _, _ in RATIOS}
    schematic = {name: ratios["schematic", name] for name, _, _ in RATIOS}
    out = [("divider_ratio", abs(drawn["divider"])),
           ("divider_schematic", abs(schematic["divider"])),
           ("divider_error_pct", error_pct(drawn["divider"], schematic["divider"]))]
    for side in ("p", "n"):
        name = f"divider_{side}"
        out += [(f"{name}_ratio", abs(drawn[name])), (f"{name}_error_pct", error_pct(drawn[name], schematic[name]))]
    out.append(("divider_pn_pct", error_pct(drawn["divider_p"], drawn["divider_n"])))

    out += [("follower_gain_db", gain_db(drawn["follower"])),
            ("follower_schematic_db", gain_db(schematic["follower"])),
            ("follower_error_db", error_db(drawn["follower"], schematic["follower"]))]
    for side in ("p", "n"):
        name = f"follower_{side}"
        out += [(f"{name}_db", gain_db(drawn[name])), (f"{name}_error_db", error_db(drawn[name], schematic[name]))]
    out.append(("follower_pn_db", error_db(drawn["follower_p"], drawn["follower_n"])))
    return out


# SYMMETRY OF THE EXTRACTION
# Every net of one side is paired with its mirror image: the pins and the followers' nets by name,
# the bias resistor's inner nets by their place along the chain from y1 or y2 to vcm.

def devices(text, cell="io"):
    """[(model, [terminals], {parameter: value})] of the X lines inside one subcircuit."""
    found, inside = [], False
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            plain = [word.lower() for word in words[1:] if "=" not in word]
            parameters = {}
            for word in words[1:]:
                match = PARAMETER.match(word)
                if match:
                    parameters[match.group(1).lower()] = couplings.farads(match.group(2))
            found.append((plain[-1], plain[:-1], parameters))
    return found


def chain(resistors, start, end):
    """Nets along the series resistors from start to end, both excluded."""
    nets, here, used = [], start, set()
    while here != end:
        steps = [index for index, pair in enumerate(resistors) if here in pair and index not in used]
        if len(steps) != 1:
            raise measure.MeasureError(f"resistor chain from {start} branches or stops at {here}")
        used.add(steps[0])
        first, second = resistors[steps[0]]
        here = second if here == first else first
        nets.append(here)
    return nets[:-1]


def mirror_map(found, nets):
    mirror = {}
    for positive, negative in SIDES:
        mirror[positive], mirror[negative] = negative, positive
    positive, negative = INNER_PREFIXES
    for net in nets:
        if net.startswith(positive):
            mirror[net] = negative + net[len(positive):]
        elif net.startswith(negative):
            mirror[net] = positive + net[len(negative):]
    resistors = [tuple(terminals[:2]) for model, terminals, _ in found if "res_" in model]
    for first, second in zip(chain(resistors, "y1", "vcm"), chain(resistors, "y2", "vcm")):
        mirror[first], mirror[second] = second, first
    return lambda net: mirror.get(net, net)


def coupling_imbalance(couplings_ff, mirror, to=None):
    """(fF, pair, mirrored pair) of the largest difference between a coupling and its mirror image,
    of every coupling or of those to the net to."""
    worst = (0.0, None, None)
    for pair, value in couplings_ff.items():
        image = frozenset(mirror(net) for net in pair)
        if image == pair or (to is not None and to not in pair):
            continue
        difference = abs(value - couplings_ff.get(image, 0.0))
        if difference > worst[0]:
            worst = (difference, pair, image)
    return worst


def diffusion_imbalance(found, mirror):
    """(um2, um) of the largest p/n difference in drain or source area and perimeter on one net of one device."""
    area, perimeter = defaultdict(float), defaultdict(float)
    for model, terminals, parameters in found:
        if not model.startswith("sky130_fd_pr__") or "fet" not in model or len(terminals) != 4:
            continue
        drain, gate, source, bulk = terminals
        device = (model, gate, frozenset((drain, source)), bulk)
        for net, side in ((drain, "d"), (source, "s")):
            area[device, net] += parameters.get("a" + side, 0.0)
            perimeter[device, net] += parameters.get("p" + side, 0.0)
    worst_area = worst_perimeter = 0.0
    for (device, net), value in area.items():
        model, gate, ends, bulk = device
        image = ((model, mirror(gate), frozenset(mirror(end) for end in ends), mirror(bulk)), mirror(net))
        worst_area = max(worst_area, abs(value - area.get(image, 0.0)))
        worst_perimeter = max(worst_perimeter, abs(perimeter[device, net] - perimeter.get(image, 0.0)))
    return round(worst_area, 6), round(worst_perimeter, 6)  # the netlist gives a few decimals


def symmetry(text):
    couplings_ff = couplings.read(text, "io")
    found = devices(text)
    mirror = mirror_map(found, couplings.present(couplings_ff))
    coupling, pair, image = coupling_imbalance(couplings_ff, mirror)
    if pair is not None:
        note(f"largest p/n coupling difference {coupling:.4f} fF: {' to '.join(sorted(pair))} "
             f"against {' to '.join(sorted(image))}")
    supply = coupling_imbalance(couplings_ff, mirror, "vdd")[0]
    area, perimeter = diffusion_imbalance(found, mirror)
    return [("pn_coupling_ff", coupling), ("pn_vdd_coupling_ff", supply),
            ("pn_diffusion_um2", area), ("pn_perimeter_um", perimeter)]


def bench_io_gain(setup):
    supplied = spice.subcircuit_names(setup.netlist)
    bias = [setup.root / path for path in BIAS if (setup.root / path).stem not in supplied]
    missing = [str(path) for path in bias if not path.is_file()]
    if missing:
        raise spice.SimulationError(f"bias file missing: {', '.join(missing)}")
    title = f"io divider and followers at {FREQUENCY / 1e6:g} MHz, extracted and schematic"
    copy = copy_hierarchy(setup, SCHEMATIC, RENAMED, "io")
    text = spice.deck(setup, title, body(), control(), hierarchy=bias + [copy])
    log = spice.run(setup, "io_gain", text, setup.temp)

    ratios = {}
    for copy in PREFIXES:
        for name, _, _ in RATIOS:
            label = f"{copy}_{name}"
            ratios[copy, name] = complex(spice.read_value(log, f"{label}_re"), spice.read_value(log, f"{label}_im"))
    result = figures(ratios)
    note("divider " + ", ".join(f"{copy} {abs(ratios[copy, 'divider']):.5f}" for copy in PREFIXES)
         + "; follower " + ", ".join(f"{copy} {gain_db(ratios[copy, 'follower']):.4f} dB" for copy in PREFIXES))
    text = setup.netlist.read_text(errors="replace")
    if re.search(r"^c", text, re.M | re.I):
        result += symmetry(text)
    else:
        note("the netlist holds no wiring capacitors, so the p/n symmetry is not measured")
    return result
