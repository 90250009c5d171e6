import math

from . import measure, spice
from .runs import note
from .schematic import SUFFIX, copy_hierarchy, supply_and_trim

FREQUENCY = 30e6
BIAS = ("circuit/bias.spice", "build/xschem/cgm_bias.spice", "build/xschem/trim_dac.spice", "build/xschem/bias_dist.spice")
SCHEMATIC = ("circuit/gyrator.spice", "circuit/bank.spice", "build/xschem/ifcs.spice", "build/xschem/ifcs4.spice",
             "build/xschem/cmfb.spice")
RENAMED = ("gyrator", "ifcs4", "ifcs", "cmfb")


# DECK

def body(cell):
    lines = supply_and_trim()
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
    copy = copy_hierarchy(setup, SCHEMATIC, RENAMED, "gyrator")
    schematic = impedance(setup, "schematic", "gyrator" + SUFFIX, [copy])
    l_uh, q = inductor(drawn)
    l_schematic_uh, q_schematic = inductor(schematic)
    note(f"drawn: {l_uh:.4f} uH, Q {q:.2f}; schematic: {l_schematic_uh:.4f} uH, Q {q_schematic:.2f}")
    return [("l_uh", l_uh), ("l_schematic_uh", l_schematic_uh),
            ("l_error_pct", error_pct(l_uh, l_schematic_uh)),
            ("q", q), ("q_abs", abs(q)), ("q_schematic", q_schematic)]
