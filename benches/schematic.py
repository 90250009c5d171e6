from . import spice

SUFFIX = "_schematic"


# BLOCK BENCH SUPPLY

def supply_and_trim():
    """The supply through 1 ohm, vss, and the trim pins at the corner's code through 1 kohm."""
    lines = ["vsup vsrc 0 {vdd}", "rsup vsrc vdd 1", "vgnd vss 0 0"]
    for bit in reversed(range(5)):
        lines += [f"vt{bit} t{bit} 0 {{vdd*(floor(code/{2 ** bit})%2)}}", f"rt{bit} t{bit} trim{bit} 1k"]
    return lines


# SCHEMATIC COPY
# The netlist that signoff supplies already defines a drawn block (and, under --schematic, its
# leaves), so a bench that sets the extraction beside the schematic writes the schematic's
# hierarchy once more under names of its own, with the wire loads inlined.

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


def rename(lines, names, suffix=SUFFIX):
    renamed = {name: name + suffix for name in names}
    out = []
    for line in lines:
        code, _, comment = line.partition(";")
        words = code.split()
        if words and words[0].lower() in (".subckt", ".ends") and len(words) > 1:
            words[1] = renamed.get(words[1].lower(), words[1])
        elif words and words[0].lower().startswith("x"):
            plain = [index for index, word in enumerate(words) if "=" not in word]
            words[plain[-1]] = renamed.get(words[plain[-1]].lower(), words[plain[-1]])
        else:
            out.append(line)
            continue
        out.append(" ".join(words) + (f" ;{comment}" if comment else ""))
    return out


def copy_hierarchy(setup, files, names, cell):
    """The files' subcircuits, those in names renamed, written to the run folder."""
    lines = []
    for name in files:
        lines += inline(setup.root / name, setup.root)
    path = setup.run_dir / f"{cell}{SUFFIX}.spice"
    path.write_text("\n".join(rename(lines, names)) + "\n")
    return path
