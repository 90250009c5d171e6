import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HIERARCHY = ("circuit/bank.spice", "circuit/outer_cap.spice", "circuit/gyrator.spice", "circuit/core.spice", "circuit/io.spice", "circuit/bias.spice",
             "circuit/gmc_bpf.spice")
AC_FRAGMENT = "benches/tb/filter_ac.spice"
TRIM_FRAGMENT = "benches/tb/trim_drive.spice"
AC_SWEEP = (951, 5e6, 100e6)  # points, start, stop (0.1 MHz steps)
SEARCH_TEMP = 27.0

FAILURES = re.compile(
    r"Error|ERROR|Fatal|simulation(?:\(s\)|s)? aborted|Timestep too small|no such command"
    r"|Undefined parameter|Unable to open input file|Too (?:few|many) parameters for subcircuit"
    r"|IC on non-existent node")
TRANSIENT_OP = "Transient op finished"


class SimulationError(RuntimeError):
    pass


class TableError(ValueError):
    pass


# RUN SETTINGS

@dataclass
class Setup:
    root: Path
    header: Path
    netlist: Path
    run_dir: Path
    temp: float

    @classmethod
    def from_environment(cls, root=None):
        root = Path(root or os.getcwd()).resolve()
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"environment lacks {', '.join(missing)}")
        try:
            temp = float(os.environ["SIGNOFF_TEMP"])
        except ValueError:
            raise SimulationError(f"SIGNOFF_TEMP '{os.environ['SIGNOFF_TEMP']}' is not a number") from None

        setup = cls(root=root,
                    header=Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                    netlist=Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                    run_dir=Path(os.environ["SIGNOFF_DIR"]).resolve(),
                    temp=temp)
        for path in (setup.header, setup.netlist):
            if not path.is_file():
                raise SimulationError(f"cannot read {path}")
        # ngspice splits file names in control commands at blanks
        if re.search(r"\s", str(setup.run_dir)):
            raise SimulationError(f"run folder path contains blanks: {setup.run_dir}")
        setup.run_dir.mkdir(parents=True, exist_ok=True)
        return setup

    def hierarchy(self):
        """The level files, less those whose subcircuit the sign-off netlist already holds.

        A drawn level (gyrator) comes extracted in the netlist, and its own file would
        define it a second time after the extraction.
        """
        paths = [self.root / name for name in HIERARCHY]
        missing = [str(path) for path in paths if not path.is_file()]
        if missing:
            raise SimulationError(f"hierarchy file missing: {', '.join(missing)}")
        supplied = subcircuit_names(self.netlist)
        return [path for path in paths if path.stem.lower() not in supplied]

    def fragment(self, name):
        path = self.root / name
        if not path.is_file():
            raise SimulationError(f"testbench fragment missing: {path}")
        return path


def subcircuit_names(path):
    """Lower-case names of the subcircuits that a netlist defines."""
    return {line.split()[1].lower() for line in Path(path).read_text(errors="replace").splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


# DECKS

def trim_params(code):
    lines = []
    for bit in reversed(range(5)):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f".param trim{bit}={level}")
    return lines


def deck(setup, title, body, control, temp=None, vdd=None, hierarchy=None):
    """Assemble a deck. temp, vdd and hierarchy override the header's .temp and vdd and the level files when given."""
    lines = [f"* {title}",
             f".include {setup.header}",
             f".include {setup.netlist}"]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    if vdd is not None:
        lines.append(f".param vdd={vdd:g}")
    lines += [f".include {path}" for path in hierarchy or setup.hierarchy()]
    lines += body
    lines += [".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_body(setup, code):
    """The filter with its AC stimulus and loads, and the trim pins driven to code."""
    return trim_params(code) + [f".include {setup.fragment(AC_FRAGMENT)}",
                                f".include {setup.fragment(TRIM_FRAGMENT)}"]


def ac_deck(setup, code, table, temp=None, vdd=None, hierarchy=None):
    points, start, stop = AC_SWEEP
    body = ac_body(setup, code)
    control = [f"ac lin {points} {start:g} {stop:g}",
               "let gain = db(v(outp)-v(outn))",
               f"wrdata {table} gain"]
    label = "search" if temp is not None else "run"
    supply = f", {vdd:g} V" if vdd is not None else ""
    return deck(setup, f"gmc_bpf AC response, code {code}, {label} temperature{supply}", body, control, temp, vdd, hierarchy)


# RUNNING

def run(setup, name, text, temp):
    """Write name.sp, run ngspice in batch mode and check its log."""
    deck_path = setup.run_dir / f"{name}.sp"
    log_path = setup.run_dir / f"{name}.log"
    deck_path.write_text(text)
    try:
        with open(log_path, "w") as log:
            status = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=setup.root,
                                    stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SimulationError("ngspice not found on PATH") from None
    return check_log(log_path, status.returncode, temp)


def check_log(log_path, returncode, temp):
    log = Path(log_path).read_text(errors="replace")
    if returncode != 0:
        raise SimulationError(f"ngspice exited with {returncode}, see {log_path}")
    for line in log.splitlines():
        if FAILURES.search(line):
            raise SimulationError(f"{log_path}: {line.strip()}")
        if TRANSIENT_OP in line:
            print(f"warning: {log_path}: {line.strip()}", file=sys.stderr)

    temps = [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)]
    if not temps:
        raise SimulationError(f"{log_path}: no analysis reported")
    wrong = [value for value in temps if abs(value - temp) > 1e-6]
    if wrong:
        raise SimulationError(f"{log_path}: analysis at TEMP = {wrong[0]:g}, expected {temp:g}")
    return log


# TABLES

def read_table(path, columns, rows=None, min_rows=20):
    """Read a wrdata table, checking every row, the row count and the first column."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table missing: {path}")
    text = path.read_text(errors="replace")
    if text and not text.endswith("\n"):
        raise TableError(f"{path}: last line is cut off")

    data = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise TableError(f"{path}: line {number} has {len(fields)} fields, expected {columns}")
        try:
            data.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"{path}: line {number} is not numeric: {line.strip()}") from None

    table = np.array(data, dtype=float).reshape(-1, columns)
    if rows is not None and len(table) != rows:
        raise TableError(f"{path}: {len(table)} rows, expected {rows}")
    if len(table) < min_rows:
        raise TableError(f"{path}: {len(table)} rows, expected at least {min_rows}")
    if not np.all(np.isfinite(table)):
        raise TableError(f"{path}: non-finite values")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise TableError(f"{path}: first column is not strictly increasing")
    return table


# TRANSIENT DECKS

def _level(name, plus, minus, value, ramp_s):
    if ramp_s:
        return f"{name} {plus} {minus} pwl(0 0 {ramp_s:g} {value})"
    return f"{name} {plus} {minus} dc {value}"


def tran_body(code, tones, ramp_s=None, initial=(), power_down="dc 0"):
    """Filter with summed input tones, 2 pF loads and 1 ohm supply feed.

    tones are (frequency, peak amplitude per side) pairs, applied in
    anti-phase. With ramp_s set, the supply, the input common mode and the
    trim levels all rise from 0 V together, so no pin sits above the supply
    during start-up. initial holds (node, value) pairs for .ic. power_down
    is the waveform of the source that drives pd through 1 kohm.
    """
    lines = trim_params(code) + [
        "xdut inp inn outp outn trim4 trim3 trim2 trim1 trim0 pd vdd vss gmc_bpf",
        _level("vsupply", "supply", "0", "{vdd}", ramp_s),
        "rsupply supply vdd 1",
        "vground vss 0 dc 0",
        f"vpd pdsrc 0 {power_down}",
        "rpd pdsrc pd 1k",
        "cloadp outp 0 2p",
        "cloadn outn 0 2p",
    ]
    for bit in reversed(range(5)):
        lines += [_level(f"vtrim{bit}", f"t{bit}", "0", f"{{trim{bit}}}", ramp_s),
                  f"rtrim{bit} t{bit} trim{bit} 1k"]

    for side, sign in (("p", 1), ("n", -1)):
        node = f"cm{side}"
        lines.append(_level(f"vcm{side}", node, "0", "{vdd/2}", ramp_s))
        for number, (frequency, amplitude) in enumerate(tones):
            following = f"tone{number}{side}"
            lines.append(f"vtone{number}{side} {following} {node} "
                         f"sin(0 {sign * amplitude:g} {frequency:g})")
            node = following
        lines.append(f"rin{side} {node} in{side} 100")

    if initial:
        lines.append(".ic " + " ".join(f"v({node})={value}" for node, value in initial))
    return lines


def tran_deck(setup, title, body, table, stop_s, start_s, step_s):
    control = ["save outp outn",
               f"tran {step_s:g} {stop_s:g} {start_s:g} {step_s:g}",
               "let vout = v(outp)-v(outn)",
               f"wrdata {table} vout"]
    return deck(setup, title, body, control)


# NOISE DECK

def noise_deck(setup, code, table, points, start_hz, stop_hz, contributions=None):
    """Output noise of v(outp,outn), referred to the inp source.

    The input reference only matters for input noise, which is not used.
    The inn source stays in place with its 100 ohm resistor. With
    contributions set, the integrated noise of every device is written there.
    """
    body = ac_body(setup, code)
    # a summary every point makes ngspice keep each device's integrated noise in noise2
    summary = " 1" if contributions else ""
    control = [f"noise v(outp,outn) vinp lin {points} {start_hz:g} {stop_hz:g}{summary}",
               "print noise2.onoise_total",
               f"wrdata {table} noise1.onoise_spectrum"]
    if contributions:
        control += ["setplot noise2", f"print all > {contributions}"]
    return deck(setup, f"gmc_bpf output noise, code {code}", body, control)


def read_value(log, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise TableError(f"expected one printed value of {name}, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise TableError(f"printed {name} is not a number: {found[0]}") from None
