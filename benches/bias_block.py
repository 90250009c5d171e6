import os
import re

from . import measure, spice
from .schematic import inline
from .runs import note

CODES = range(32)
LEVEL = "circuit/bias.spice"
LEAVES = ("build/xschem/cgm_bias.spice", "build/xschem/trim_dac.spice", "build/xschem/bias_dist.spice")
RENAMED = ("bias", "cgm_bias", "trim_dac", "bias_dist")
LINES = ("vbn", "vbp", "vcn", "vcp", "vcm")
PORTS = "trim4 trim3 trim2 trim1 trim0 pd {0}vbn {0}vbp {0}vcn {0}vcp {0}vbc {0}vbs {0}vcm vdd vss {0}dac {0}itrim"
DEVICE = re.compile(r"^\s*x\S*\s", re.I)
SWITCH_MODEL = "sky130_fd_pr__pfet_01v8_lvt"


# METERED COPIES
# The DAC's output is parted from itrim and brought out as a port, so that a source between the
# two reads the current into bias_dist. On the drawn block the DAC side of itrim is the drain of
# every lvt PMOS on it, the switches; on the schematic, the port of the trim_dac instance.

def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def metered(text, suffix, cells):
    """The subcircuits named in cells, renamed with suffix, and the bias level metered."""
    names = {cell: cell + suffix for cell in cells}
    out = []
    inside = None
    rewired = 0
    for line in joined(text):
        code, _, comment = line.partition(";")
        words = code.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            inside = words[1].lower()
            if inside not in names:
                continue
            words[1] = names[inside]
            if inside == "bias":
                words += ["itrim_dac", "itrim"]
        elif inside not in names:
            if head == ".ends":
                inside = None
            continue
        elif head == ".ends":
            words = [".ends", names[inside]]
            inside = None
        elif DEVICE.match(code):
            plain = [index for index, word in enumerate(words) if "=" not in word]
            cell = words[plain[-1]].lower()
            words[plain[-1]] = names.get(cell, words[plain[-1]])
            if inside == "bias" and cell in ("trim_dac", SWITCH_MODEL):
                for index in plain[1:-1]:
                    if words[index] == "itrim":
                        words[index] = "itrim_dac"
                        rewired += 1
        else:
            out.append(line)
            continue
        out.append(" ".join(words) + (f" ;{comment}" if comment else ""))
    if not rewired:
        raise spice.SimulationError(f"no DAC output on itrim found in the bias netlist for bias{suffix}")
    return out, rewired


def copies(setup):
    drawn, count = metered(setup.netlist.read_text(errors="replace"), "_drawn", ("bias",))
    note(f"drawn block: {count} DAC terminals parted from itrim")
    missing = [name for name in LEAVES if not (setup.root / name).is_file()]
    if missing:
        raise spice.SimulationError(f"schematic netlists missing: {', '.join(missing)} (make schematics)")
    schematic = []
    for name in (LEVEL, *LEAVES):
        schematic += inline(setup.root / name, setup.root)
    schematic, _ = metered("\n".join(schematic), "_schematic", RENAMED)
    paths = []
    for name, lines in (("bias_drawn", drawn), ("bias_schematic", schematic)):
        path = setup.run_dir / f"{name}.spice"
        path.write_text("\n".join(lines) + "\n")
        paths.append(path)
    return paths


# DECK

def corner_value(name):
    try:
        return float(os.environ[f"SIGNOFF_{name.upper()}"])
    except (KeyError, ValueError):
        raise spice.SimulationError(f"SIGNOFF_{name.upper()} is not set to a number") from None


def body():
    lines = ["vsup vdd 0 {vdd}", "vgnd vss 0 0", "vpd pd 0 0"]
    lines += [f"vt{bit} trim{bit} 0 0" for bit in reversed(range(5))]
    for prefix, cell in (("d_", "bias_drawn"), ("s_", "bias_schematic")):
        lines += [f"x{prefix}bias {PORTS.format(prefix)} {cell}",
                  f"v{prefix}meter {prefix}dac {prefix}itrim 0"]
    return lines


def control(vdd, line_code):
    """Each code's operating point; its values are printed at once, since the next op starts a new plot."""
    lines = []
    for code in CODES:
        lines += [f"alter vt{bit} dc = {vdd if code >> bit & 1 else 0:g}" for bit in range(5)]
        lines += ["op",
                  f"let drawn_{code:02d} = i(vd_meter)", f"print drawn_{code:02d}",
                  f"let schematic_{code:02d} = i(vs_meter)", f"print schematic_{code:02d}"]
        if code == line_code:
            for prefix in ("d_", "s_"):
                for line in LINES:
                    lines += [f"let {prefix}{line}_v = v({prefix}{line})", f"print {prefix}{line}_v"]
    return lines


# FIGURES

def linearity(currents):
    """(largest |DNL|, largest |INL|, monotonic) of a current per code, in LSB of the end points."""
    if len(currents) < 3:
        raise measure.MeasureError(f"{len(currents)} codes are too few for a linearity")
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not lsb > 0:
        raise measure.MeasureError(f"the full-scale step {lsb:g} A is not positive")
    steps = [(later - earlier) / lsb for earlier, later in zip(currents, currents[1:])]
    dnl = max(abs(step - 1) for step in steps)
    inl = max(abs((current - currents[0]) / lsb - code) for code, current in enumerate(currents))
    return dnl, inl, int(all(step > 0 for step in steps))


def bench_dac(setup):
    vdd = corner_value("vdd")
    line_code = int(corner_value("code"))
    text = spice.deck(setup, "trim DAC output at every code, drawn and schematic", body(),
                      control(vdd, line_code), hierarchy=copies(setup))
    log = spice.run(setup, "dac", text, setup.temp)

    currents = {kind: [spice.read_value(log, f"{kind}_{code:02d}") for code in CODES]
                for kind in ("drawn", "schematic")}
    for kind, values in currents.items():
        if min(values) <= 0:
            raise measure.MeasureError(f"{kind}: a code gives no current into bias_dist, so the bias is not running")
    differences = {}
    for line in LINES:
        drawn = spice.read_value(log, f"d_{line}_v")
        schematic = spice.read_value(log, f"s_{line}_v")
        differences[line] = 1e3 * (drawn - schematic)
        note(f"{line} at code {line_code}: drawn {drawn:.5f} V, schematic {schematic:.5f} V")

    dnl, inl, monotonic = linearity(currents["drawn"])
    dnl_schematic, inl_schematic, monotonic_schematic = linearity(currents["schematic"])
    return [("dnl_lsb", dnl), ("inl_lsb", inl), ("monotonic", monotonic),
            ("full_scale_ua", 1e6 * currents["drawn"][-1]), ("zero_scale_ua", 1e6 * currents["drawn"][0]),
            ("dnl_schematic_lsb", dnl_schematic), ("inl_schematic_lsb", inl_schematic),
            ("monotonic_schematic", monotonic_schematic),
            ("full_scale_schematic_ua", 1e6 * currents["schematic"][-1]),
            ("line_error_mv", max(abs(value) for value in differences.values()))]
