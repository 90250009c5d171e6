import re
import sys
from pathlib import Path

from . import measure, spice

CODES = (0, 31)
OFF_AMPS = 0.1e-6  # devices carrying less are off: start-up, open switches
LIMIT_V = 0.05  # the own headroom row
SETTLE = "tran 10n 20u uic"  # from zero state; the values read are those of the last point

# SWITCHES
# Devices that work as switches or logic sit in triode by design; every other device must keep its
# margin. They are told by their nets, because an extraction renames every device: a gate on pd,
# pdb, start or a DAC bit line (trim and off), a drain or source on a bit line or in the start-up
# chain, or a gate held at a rail that none of its other terminals sits on. Nets of an extraction
# carry their cell's path (xdac_off0), so a net matches by its last part.
SWITCH_GATES = {"pd", "pdb", "start"}
BIT_LINES = {f"{kind}{bit}" for kind in ("trim", "off") for bit in range(5)}
START_CHAIN = {"start", "pullmid", "pullsup"}
RAILS = {"vdd", "vss"}
# trim_dac 29, cgm_bias 8, bias_dist 8 and two followers of 2
SWITCH_COUNT = 49

KIT_MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.I)


class NetlistError(ValueError):
    pass


# NETLIST

def statements(paths):
    """(subcircuit or None, words) of every statement of the given files, continuation lines joined."""
    current = None
    for path in paths:
        joined = []
        for line in Path(path).read_text(errors="replace").splitlines():
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
            yield current, words
            if keyword == ".ends":
                current = None


def read_subcircuits(paths):
    """{name: [(instance, subcircuit), ...]} from the .subckt blocks of the given files."""
    cells = {}
    for current, words in statements(paths):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current in cells:
                raise NetlistError(f"subcircuit {current} defined twice")
            cells[current] = []
        elif current and keyword.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if not plain:
                raise NetlistError(f"instance {words[0]} in {current} names no subcircuit")
            cells[current].append((keyword, plain[-1].lower()))
    return cells


def read_nodes(paths):
    """{subcircuit: {instance: [nodes]}} of the kit MOS devices in the given files."""
    nodes = {}
    for current, words in statements(paths):
        keyword = words[0].lower()
        if keyword == ".subckt":
            nodes.setdefault(current, {})
        elif current and keyword.startswith("x"):
            plain = [word.lower() for word in words[1:] if "=" not in word]
            if len(plain) == 5 and KIT_MOS.match(plain[-1]):
                nodes[current][keyword] = plain[:4]
    return nodes


def local(net):
    return net.rsplit("_", 1)[-1] if net.startswith("x") else net


def is_switch(terminals):
    """True for a switch or logic device, from its drain, gate, source and bulk nets."""
    drain, gate, source = (local(net) for net in terminals[:3])
    if gate in RAILS and gate in (drain, source):
        return False  # a dummy
    return (gate in SWITCH_GATES or gate in BIT_LINES
            or bool({drain, source} & (BIT_LINES | START_CHAIN))
            or gate in RAILS)


def devices(cells, top="gmc_bpf", path="xdut"):
    """(vector prefix, owning cell, instance) of every kit MOS device below the top cell."""
    if top not in cells:
        raise NetlistError(f"subcircuit {top} not found")
    found = []
    for instance, child in cells[top]:
        if KIT_MOS.match(child):
            found.append((f"@m.{path}.{instance}.m{child}", top, instance))
        elif child in cells:
            found += devices(cells, child, f"{path}.{instance}")
        elif not child.startswith("sky130_fd_pr__"):
            raise NetlistError(f"{path}.{instance} uses {child}, which no file defines")
    return found


# BENCH

def op_deck(setup, code, found):
    body = spice.ac_body(setup, code)
    # The whole filter's DC solution does not converge at every code, and ngspice's quiet
    # fallback could leave the bias in a false state, so the operating point is the end of a start-up.
    control = [SETTLE] + [f"print {vector}[vds] {vector}[vdsat] {vector}[id]" for vector, _, _ in found]
    return spice.deck(setup, f"gmc_bpf operating point, code {code}", body, control)


def switches(found, nodes):
    """Vector prefixes of the switches among the found devices."""
    chosen = set()
    for vector, cell, instance in found:
        if instance not in nodes.get(cell, {}):
            raise NetlistError(f"no nodes read for {instance} in {cell}")
        if is_switch(nodes[cell][instance]):
            chosen.add(vector)
    return chosen


def margin_table(log, found, exempt=frozenset()):
    """{vector prefix: |vds| - |vdsat|} of the devices that carry current and are not exempt."""
    table = []
    for vector, cell, instance in found:
        values = [spice.read_value(log, f"{vector}[{name}]") for name in ("vds", "vdsat", "id")]
        if abs(values[2]) < OFF_AMPS or vector in exempt:
            continue
        table.append(f"{vector} {values[0]:.6g} {values[1]:.6g}")
    return measure.margin_table("\n".join(table))


def margins(log, found, exempt=frozenset()):
    """(vector prefix, margin) of the device with the least margin."""
    table = margin_table(log, found, exempt)
    name = min(table, key=table.get)
    return name, table[name]


def below(table, limit=LIMIT_V):
    """(device, margin) of every device under limit, least first."""
    return sorted(((name, value) for name, value in table.items() if value < limit), key=lambda item: item[1])


def bench_headroom(setup):
    paths = [setup.netlist, *setup.hierarchy()]
    found = devices(read_subcircuits(paths))
    if not found:
        raise NetlistError("no kit MOS devices below gmc_bpf")
    exempt = switches(found, read_nodes(paths))
    if len(exempt) != SWITCH_COUNT:
        raise NetlistError(f"{len(exempt)} devices read as switches, not {SWITCH_COUNT}")
    figures = []
    for code in CODES:
        log = spice.run(setup, f"op_code{code:02d}", op_deck(setup, code, found), setup.temp)
        table = margin_table(log, found, exempt)
        name = min(table, key=table.get)
        print(f"code {code}: least margin {table[name] * 1e3:.1f} mV at {name}", file=sys.stderr)
        # every device under the limit, so that one miss cannot hide another
        for device, margin in below(table):
            print(f"code {code}: {margin * 1e3:.1f} mV at {device}", file=sys.stderr)
        figures.append(("margin_mv", table[name] * 1e3))
    # the row takes margin_mv at both codes; these name the code for the records
    figures += [(f"margin_code{code:02d}_mv", value) for code, (_, value) in zip(CODES, figures)]
    return figures
