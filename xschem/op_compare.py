import os
import re
import subprocess
import sys
from pathlib import Path
from string import Formatter

WORK = Path("build/xschem/compare")
LIMIT_V = 1e-6
CODE = 15
BIAS_CELLS = ("cgm_bias", "trim_dac", "bias_dist")

# PORTS AND BIAS
# A port in braces gets its own node in each version. One held by a source (reference, offset) has
# its current read, and any other floats and has its voltage compared.
# The IFCS outputs are held at the common mode. The inputs and the CMFB nodes sit off it to
# unbalance both halves.
# The DAC copies drive a copy of the itrim level, so they add no current to the bias.
# itrim and vnref of the shared bias are internal to it, so bias_dist gets a reference of its
# own, and each version its own trim DAC, since itrim is a current.
HOOKUP = {
    "ifcs": ("y1 y2 {p} {n} vbn vbp vcn vcp vdd 0", {"p": ("cm", "0"), "n": ("cm", "0")}, (), ()),
    "ifcs4": ("y1 y2 {p} {n} vbn vbp vcn vcp vdd 0", {"p": ("cm", "0"), "n": ("cm", "0")}, (), ()),
    "cmfb": ("{p} {n} vcm vbc vdd 0", {"p": ("cm", "20m"), "n": ("cm", "-30m")}, (), ()),
    "cgm_bias": ("{vpref} {vnref} 0 vdd {vdd} 0", {"vdd": ("vdd", "0")}, (), ()),
    "trim_dac": ("vpref vnref trim4 trim3 trim2 trim1 trim0 0 {pdb} {itrim} {vdd} 0",
                 {"itrim": ("itrim_level", "0"), "vdd": ("vdd", "0")}, (), ()),
    "bias_dist": ("{itrim} vnref_dist 0 vdd {vbn} {vbp} {vcn} {vcp} {vbc} {vbs} {vcm} vdd 0", {},
                  ("xref_dist vpref_dist vnref_dist 0 vdd vdd 0 cgm_bias",),
                  ("xdac_{tag} vpref_dist vnref_dist trim4 trim3 trim2 trim1 trim0 0 {tag}_pdb {tag}_itrim vdd 0 "
                   "trim_dac",)),
    "sf_buffer": ("{in} {out} vbs 0 vdd 0", {"in": ("cm", "10m")}, (), ()),
    "input_net": ("{inp} {inn} {y1} {y2} vcm 0", {"inp": ("cm", "10m"), "inn": ("cm", "-10m")}, (), ()),
}
VERSIONS = ("circuit", "drawn")


def cards(path):
    """Lines of a netlist with continuations joined and end-of-line comments dropped."""
    joined = []
    for line in Path(path).read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def inner_nets(path):
    ports, nets = [], []
    for line in cards(path):
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].startswith("x"):
            for node in [word for word in words[1:] if "=" not in word][:-1]:
                if node not in ports and node not in nets:
                    nets.append(node)
    return nets


def renamed_copy(cell):
    """The xschem netlist under the name CELL_drawn, so that both versions fit in one deck."""
    text = Path(f"build/xschem/{cell}.spice").read_text()
    text, count = re.subn(rf"^\.subckt {cell} ", f".subckt {cell}_drawn ", text, flags=re.M | re.I)
    if count != 1:
        sys.exit(f"build/xschem/{cell}.spice holds no subcircuit {cell}")
    path = WORK / f"{cell}.drawn.spice"
    path.write_text(text)
    return path


def deck(cells):
    pdk = os.environ["PDK_ROOT"]
    lines = ["* Operating point of the drawn cells and their SPICE subcircuits",
             f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt"]
    lines += [f".include circuit/{name}.spice" for name in BIAS_CELLS]
    for cell in cells:
        if cell not in BIAS_CELLS:
            lines.append(f".include circuit/{cell}.spice")
        lines.append(f".include {renamed_copy(cell).name}")

    lines += ["", "vsup vdd 0 1.8"]
    lines += [f"vt{bit} trim{bit} 0 {1.8 if CODE >> bit & 1 else 0}" for bit in range(5)]
    # the blocks of the bias cell, placed here so that vpref, vnref and itrim can be reached
    lines += ["xref vpref vnref 0 pdb vdd 0 cgm_bias",
              "xdac vpref vnref trim4 trim3 trim2 trim1 trim0 0 pdb itrim vdd 0 trim_dac",
              "xdist itrim vnref 0 pdb vbn vbp vcn vcp vbc vbs vcm vdd 0 bias_dist",
              "eitrim itrim_level 0 itrim 0 1",
              "ecm cm 0 vcm 0 1",
              "vy1 y1 cm 10m",
              "vy2 y2 cm -10m"]

    probes = []
    for cell in cells:
        ports, held, shared, sources = HOOKUP[cell]
        own = [name for _, name, _, _ in Formatter().parse(ports) if name]
        lines += shared
        for version in VERSIONS:
            tag = f"{version}_{cell}"
            model = cell if version == "circuit" else f"{cell}_drawn"
            lines += [line.format(tag=tag) for line in sources]
            lines.append(f"x{tag} {ports.format(**{name: f'{tag}_{name}' for name in own})} {model}")
            lines += [f"v{tag}_{name} {tag}_{name} {reference} {offset}"
                      for name, (reference, offset) in held.items()]
        for net in inner_nets(f"circuit/{cell}.spice"):
            probes.append((cell, net, "V", [f"v(x{version}_{cell}.{net})" for version in VERSIONS]))
        for name in own:
            if name not in held:
                probes.append((cell, name, "V", [f"v({version}_{cell}_{name})" for version in VERSIONS]))
        for name in held:
            probes.append((cell, f"i({name})", "A", [f"i(v{version}_{cell}_{name})" for version in VERSIONS]))

    control = ["set num_threads=1", "op"] + [f"print {vector}" for _, _, _, pair in probes for vector in pair]
    lines += [".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def run(text):
    WORK.mkdir(parents=True, exist_ok=True)
    # the start-up file that the sign-off tool writes for the sky130 models
    (WORK / ".spiceinit").write_text("set ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
                                     f"setcs sourcepath = ( $sourcepath '{Path.cwd()}' )\n")
    deck_path, log_path = WORK / "op.sp", WORK / "op.log"
    deck_path.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(WORK.resolve()))
    # ngspice leaves bsim4v5.out in its working folder, so it runs in the build folder and finds
    # the project's includes through sourcepath.
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=WORK, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode or re.search(r"^(Error|Fatal)|aborted", log, re.M):
        sys.exit(f"ngspice failed, see {log_path}")
    return log


def main(cells):
    unknown = [cell for cell in cells if cell not in HOOKUP]
    if unknown:
        sys.exit(f"no hook-up for {' '.join(unknown)}")
    text, probes = deck(cells)
    log = run(text)
    values = {name.lower(): float(value)
              for name, value in re.findall(r"^(\S+) = (\S+)$", log, re.M)}

    worst = {"V": 0.0, "A": 0.0}
    print(f"{'cell':9} {'net':8} {'SPICE':>16} {'schematic':>16} {'difference':>11}")
    for cell, net, unit, (circuit, drawn) in probes:
        reference, schematic = values[circuit.lower()], values[drawn.lower()]
        difference = abs(reference - schematic)
        worst[unit] = max(worst[unit], difference)
        print(f"{cell:9} {net:8} {reference:>14.9g} {unit} {schematic:>14.9g} {unit} {difference:>9.2g} {unit}")
    print(f"largest difference: {worst['V']:.2g} V in node voltages, {worst['A']:.2g} A in port currents")
    if worst["V"] > LIMIT_V:
        sys.exit(f"node voltages differ by more than {LIMIT_V:g} V")


if __name__ == "__main__":
    main(sys.argv[1:])
