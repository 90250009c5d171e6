import math

from . import measure, spice
from .runs import note

FREQUENCY = 30e6
BIAS = ("circuit/bias.spice", "build/xschem/cgm_bias.spice", "build/xschem/trim_dac.spice", "build/xschem/bias_dist.spice")
SCHEMATIC = ("circuit/gyrator.spice", "circuit/bank.spice", "build/xschem/ifcs.spice", "build/xschem/ifcs4.spice",
             "build/xschem/cmfb.spice")
RENAMED = ("gyrator", "ifcs4", "ifcs", "cmfb")
SUFFIX = "_schematic"


# SCHEMATIC COPY
# The netlist that signoff supplies already defines gyrator (and, under --schematic, its cells),
# so the schematic hierarchy is written once more under names of its own, wire loads inlined.

def inline(path, root, depth=0):
    if not path.is_file():
        raise spice.SimulationError(f"schematic file missing: {path}")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            if depth > 2 or len(words) != 2:
                raise spice.SimulationError(f"{path}: cannot follow {line.strip()}")
            lines += inline(root / words[1], root, depth + 1)
        else:
            lines.append(line)
    return lines


def rename(lines):
    names = {name: name + SUFFIX for name in RENAMED}
    out = []
    for line in lines:
        code, _, comment = line.partition(";")
        words = code.split()
        if words and words[0].lower() in (".subckt", ".ends") and len(words) > 1:
            words[1] = names.get(words[1].lower(), words[1])
        elif words and words[0].lower().startswith("x"):
            plain = [index for index, word in enumerate(words) if "=" not in word]
            last = plain[-1]
            words[last] = names.get(words[last].lower(), words[last])
        else:
            out.append(line)
            continue
        out.append(" ".join(words) + (f" ;{comment}" if comment else ""))
    return out


def schematic_copy(setup):
    lines = []
    for name in SCHEMATIC:
        lines += inline(setup.root / name, setup.root)
    path = setup.run_dir / "gyrator_schematic.spice"
    path.write_text("\n".join(rename(lines)) + "\n")
    return path


# DECK

def body(cell):
    lines = [
        "vsup vsrc 0 {vdd}",
        "rsup vsrc vdd 1",
        "vgnd vss 0 0",
    ]
    for bit in reversed(range(5)):
        lines += [f"vt{bit} t{bit} 0 {{vdd*(floor(code/{2 ** bit})%2)}}", f"rt{bit} t{bit} trim{bit} 1k"]
    lines += [
        "xbias trim4 trim3 trim2 trim1 trim0 vss vbn vbp vcn vcp vbc vbs vcm vdd vss bias",  # pd low, running
        # one ampere into a_p and out of a_n, so v(a_p, a_n) is the impedance in ohms
        f"xdut a_p a_n vbn vbp vcn vcp vbc vcm vdd vss {cell}",
        "iinp 0 a_p dc 0 ac 1",
        "iinn a_n 0 dc 0 ac 1",
    ]
    return lines


CONTROL = [
    "save a_p a_n",
    f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
    "let z = v(a_p) - v(a_n)",
    "let z_real = real(z)",
    "let z_imag = imag(z)",
    "print z_real",
    "print z_imag",
]


def impedance(setup, name, cell, extra):
    supplied = spice.subcircuit_names(setup.netlist)
    bias = [setup.root / path for path in BIAS if (setup.root / path).stem not in supplied]
    missing = [str(path) for path in bias if not path.is_file()]
    if missing:
        raise spice.SimulationError(f"bias file missing: {', '.join(missing)}")
    title = f"gyrator impedance at {FREQUENCY / 1e6:g} MHz, {name}"
    text = spice.deck(setup, title, body(cell), CONTROL, hierarchy=bias + extra)
    log = spice.run(setup, name, text, setup.temp)
    return complex(spice.read_value(log, "z_real"), spice.read_value(log, "z_imag"))


# FIGURES

def inductor(z, frequency=FREQUENCY):
    """(L in uH, Q) of an impedance; Q keeps the sign of the real part."""
    if not (math.isfinite(z.real) and math.isfinite(z.imag)):
        raise measure.MeasureError(f"impedance {z} is not finite")
    if z.imag <= 0:
        raise measure.MeasureError(f"impedance {z} is not inductive")
    if z.real == 0:
        raise measure.MeasureError("impedance has no real part, Q is unbounded")
    return 1e6 * z.imag / (2 * math.pi * frequency), z.imag / z.real


def error_pct(value, reference):
    if reference <= 0:
        raise measure.MeasureError(f"reference inductance {reference} is not positive")
    return 100 * abs(value - reference) / reference


def bench_inductor(setup):
    drawn = impedance(setup, "extracted", "gyrator", [])
    schematic = impedance(setup, "schematic", "gyrator" + SUFFIX, [schematic_copy(setup)])
    l_uh, q = inductor(drawn)
    l_schematic_uh, q_schematic = inductor(schematic)
    note(f"drawn: {l_uh:.4f} uH, Q {q:.2f}; schematic: {l_schematic_uh:.4f} uH, Q {q_schematic:.2f}")
    return [("l_uh", l_uh), ("l_schematic_uh", l_schematic_uh),
            ("l_error_pct", error_pct(l_uh, l_schematic_uh)),
            ("q", q), ("q_abs", abs(q)), ("q_schematic", q_schematic)]
