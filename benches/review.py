import dataclasses
import math
import re

from . import headroom, measure, spice
from .headroom import NetlistError
from .runs import ac_response, find_code, note, require_live

# CELL SWEEPS
HD3_SPAN_V = 0.15  # differential input, either way
HD3_AMPLITUDE_V = 0.05  # node swing at the 400 mVpp full scale
G1_SPAN_V = 0.1  # 400 mVpp at the pins after the divider of two
SWEEP_STEP_V = 0.5e-3
UNIT_GM_US = (250.0, 1000.0)  # a factor of two about the 500 uS unit cell; a dead bias gives almost none

# TAIL CURRENTS
TAILS = {"xtn": "n", "xtp": "p"}
NODES = {"n1": ("xdut.n1p", "xdut.n1n"), "nl1": ("xdut.xl1.b_p", "xdut.xl1.b_n"),
         "nl2": ("xdut.nl2p", "xdut.nl2n"), "nc2": ("xdut.xl2.b_p", "xdut.xl2.b_n")}
OFFSET = ("circuit/gyrator.spice", "xcma", 2, 5e-3)  # file, CMFB instance, vcm port index, volts

# BUFFER
BUFFER_FREQUENCY = 30e6
BUFFER_SWEEP = (50, 1e6, 3e9)  # points a decade, start, stop


# the gyrator's two cells in each resonator, by the filter's position names
GYRATOR_POSITIONS = {("xl1", "xgf"): "g3", ("xl1", "xgr"): "g4", ("xl2", "xgf"): "g8", ("xl2", "xgr"): "g7"}


def position(vector):
    """g3 from @m.xdut.xl1.xgf.xtn.mname, g9 from @m.xdut.xg9.xtp.mname."""
    parts = vector.split(".")
    if (parts[-4], parts[-3]) in GYRATOR_POSITIONS:
        return GYRATOR_POSITIONS[parts[-4], parts[-3]]
    return parts[-3][1:] if parts[-3].startswith("x") else parts[-3]


# CELL ON THE REAL BIAS

def cell_body(code, cell):
    lines = spice.trim_params(code) + [
        "vsupply vdd 0 dc {vdd}",
        "vground vss 0 dc 0",
        *[f"vtrim{bit} trim{bit} 0 dc {{trim{bit}}}" for bit in reversed(range(5))],
        "vpd pdsrc 0 dc 0",
        "rpd pdsrc pd 1k",
        "xbias trim4 trim3 trim2 trim1 trim0 pd vbn vbp vcn vcp vbc vbs vcm vdd vss bias",
        # the cell works on a copy of vcm, so its output currents do not load the bias block
        "ecopy ref 0 vcm 0 1",
        "vdiff diff 0 dc 0",
        "ey1 y1 ref diff 0 0.5",
        "ey2 y2 ref diff 0 -0.5",
        "vop p ref dc 0",
        "von n ref dc 0",
        f"xcell y1 y2 p n vbn vbp vcn vcp vdd vss {cell}",
    ]
    return lines


def cell_sweep(setup, code, cell, span_v, name):
    """(input, output current difference, {device: (vds, vdsat, id)}) of one cell over +-span_v."""
    cells = headroom.read_subcircuits([setup.netlist, *setup.hierarchy()])
    found = headroom.devices(cells, top=cell, path="xcell")
    if not found:
        raise NetlistError(f"no kit MOS devices in {cell}")
    vectors = ["i(vop)", "i(von)"]
    vectors += [f"{vector}[{key}]" for vector, _, _ in found for key in ("vds", "vdsat", "id")]

    table = setup.run_dir / f"{name}.txt"
    table.unlink(missing_ok=True)
    control = ["set wr_singlescale",
               "save " + " ".join(vectors),
               f"dc vdiff {-span_v:g} {span_v:g} {SWEEP_STEP_V:g}",
               f"wrdata {table} " + " ".join(vectors)]
    title = f"{cell} DC transfer on the bias block, code {code}"
    text = spice.deck(setup, title, cell_body(code, cell), control)
    spice.run(setup, name, text, setup.temp)

    points = int(round(2 * span_v / SWEEP_STEP_V)) + 1
    data = spice.read_table(table, 1 + len(vectors), rows=points)
    devices = {instance: tuple(data[:, 3 + 3 * number + key] for key in range(3))
               for number, (_, _, instance) in enumerate(found)}
    return data[:, 0], data[:, 1] - data[:, 2], devices


def require_gm(gm_us, what):
    low, high = UNIT_GM_US
    if not low <= gm_us <= high:
        raise measure.MeasureError(f"{what}: Gm {gm_us:.1f} uS at zero input lies outside "
                                   f"{low:g} to {high:g} uS, so the bias has not started or the cell is broken")


def bench_ifcs_hd3(setup):
    code = find_code(setup).code
    vin, current, _ = cell_sweep(setup, code, "ifcs", HD3_SPAN_V, "ifcs_sweep")
    gm_us = abs(measure.slope_at_zero(vin, current, HD3_AMPLITUDE_V)) * 1e6
    require_gm(gm_us, "ifcs_hd3")
    hd3 = measure.hd3_percent(vin, current, HD3_AMPLITUDE_V)
    return [("code", code), ("gm_us", gm_us), ("hd3_pct", hd3), ("hd3_db", 20 * math.log10(hd3 / 100))]


def bench_g1_sweep(setup):
    code = find_code(setup).code
    cells = headroom.read_subcircuits([setup.netlist, *setup.hierarchy()])
    cell = dict(cells.get("core", [])).get("xg1")
    if cell is None:
        raise NetlistError("core has no instance xg1")
    vin, current, devices = cell_sweep(setup, code, cell, G1_SPAN_V, "g1_sweep")
    gm_us = abs(measure.slope_at_zero(vin, current, G1_SPAN_V / 2)) * 1e6
    require_gm(gm_us, "g1_sweep")

    margins, (instance, index) = least_margins(devices, headroom.OFF_AMPS)
    for device in devices:
        if device not in margins:
            note(f"{device} is off over the whole sweep")
    note(f"least margin {margins[instance] * 1e3:.1f} mV at {instance}, input {vin[index] * 1e3:+.1f} mV")
    return ([("code", code), ("gm_us", gm_us), ("margin_mv", margins[instance] * 1e3)]
            + [(f"margin_{device[1:]}_mv", margin * 1e3) for device, margin in margins.items()])


def least_margins(devices, off_amps):
    """({device: least margin over the sweep}, (device, sweep index) of the least of all)."""
    margins, least = {}, None
    for device, (vds, vdsat, drain) in devices.items():
        margin, index = measure.sweep_margins(vds, vdsat, drain, off_amps)
        if margin is None:
            continue
        margins[device] = margin
        if least is None or margin < margins[least[0]]:
            least = (device, index)
    if least is None:
        raise measure.MeasureError("margins: every device is off over the sweep")
    return margins, least


# TAIL CURRENTS AFTER START-UP

def tail_devices(setup, hierarchy=None):
    cells = headroom.read_subcircuits([setup.netlist, *(hierarchy or setup.hierarchy())])
    found = [(vector, instance) for vector, _, instance in headroom.devices(cells) if instance in TAILS]
    if not found:
        raise NetlistError("no tail devices (xtn, xtp) below gmc_bpf")
    return found


def operating_point(setup, code, name, hierarchy=None):
    """{figure: value} of every tail current and node common mode after the start-up."""
    tails = tail_devices(setup, hierarchy)
    body = spice.ac_body(setup, code)
    control = [headroom.SETTLE, "let last = length(time) - 1"]
    control += [f"print {vector}[id]" for vector, _ in tails]
    for node, (plus, minus) in NODES.items():
        control += [f"let cm_{node} = (v({plus})[last] + v({minus})[last]) / 2 - v(xdut.vcm)[last]",
                    f"print cm_{node}"]
    control += ["let vcm_end = v(xdut.vcm)[last]", "print vcm_end"]
    text = spice.deck(setup, f"gmc_bpf tail currents, code {code}", body, control, hierarchy=hierarchy)
    log = spice.run(setup, name, text, setup.temp)

    values = {}
    for vector, instance in tails:
        current = spice.read_value(log, f"{vector}[id]")
        values[f"tail_{position(vector)}_{TAILS[instance]}_ua"] = abs(current) * 1e6
    missing = [f"{name}{side}" for name in POSITIONS for side in TAILS.values() if f"tail_{name}_{side}_ua" not in values]
    if missing:
        raise NetlistError(f"no tail found for {', '.join(missing)}")
    for node in NODES:
        values[f"cm_{node}_mv"] = spice.read_value(log, f"cm_{node}") * 1e3
    values["vcm_v"] = spice.read_value(log, "vcm_end")
    return values


def tail_ratios(values):
    """PMOS over NMOS tail current of each position."""
    ratios = {}
    for name, current in values.items():
        match = re.fullmatch(r"tail_(\w+)_n_ua", name)
        if match:
            pmos = values.get(f"tail_{match[1]}_p_ua")
            if pmos is None or current <= 0:
                raise measure.MeasureError(f"tails: {match[1]} lacks a PMOS tail or carries no NMOS current")
            ratios[match[1]] = pmos / current
    if not ratios:
        raise measure.MeasureError("tails: no tail currents")
    return ratios


# Every Gm position, each with one NMOS and one PMOS tail
POSITIONS = ("g1", "g2", "g3", "g4", "g5", "g6", "g7", "g8", "g9")


def with_schematic(setup, cell="gyrator"):
    """A setup whose netlist lacks the extracted cell, so that its level file is included instead.

    The tails and the CMFB inputs are found by instance name, which an extraction renumbers.
    """
    lines, keep = [], True
    for line in setup.netlist.read_text(errors="replace").splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", cell]:
            keep = False
        if keep:
            lines.append(line)
        if not keep and words[:1] == [".ends"]:
            keep = True
    if len(lines) == len(setup.netlist.read_text(errors="replace").splitlines()):
        return setup
    netlist = setup.run_dir / f"cells_without_{cell}.spice"
    netlist.write_text("\n".join(lines) + "\n")
    note(f"{cell} is taken from its schematic in this run, not from its extraction")
    return dataclasses.replace(setup, netlist=netlist)


def bench_tails(setup):
    setup = with_schematic(setup)
    found = find_code(setup)
    values = operating_point(setup, found.code, "op_tails")
    ratios = tail_ratios(values)
    return ([("code", found.code), ("f0_mhz", found.results[found.code].f0_mhz)] + list(values.items())
            + [("tail_ratio_min", min(ratios.values())), ("tail_ratio_max", max(ratios.values()))])


# VCM OFFSET AT ONE CMFB

def offset_copy(text, instance, port, offset_v):
    """The text of a level file with offset_v in series with one port of one instance."""
    lines = text.splitlines()
    hits = [number for number, line in enumerate(lines) if line.lower().split()[:1] == [instance]]
    if len(hits) != 1:
        raise NetlistError(f"expected one instance {instance}, found {len(hits)}")
    number = hits[0]
    if number + 1 < len(lines) and lines[number + 1].startswith("+"):
        raise NetlistError(f"{instance} continues on the next line, which the copy does not handle")

    words = lines[number].split(";")[0].split()
    if len(words) < port + 2:
        raise NetlistError(f"{instance} has no port {port}")
    node = words[1 + port]
    shifted = f"{node}_offset"
    words[1 + port] = shifted
    lines[number] = " ".join(words)
    lines.insert(number + 1, f"voffset_{instance} {shifted} {node} dc {offset_v:g}")
    return "\n".join(lines) + "\n"


def largest_change(nominal, shifted, prefix):
    """(name, percent) of the largest relative change, either sign, among the figures named prefix*."""
    changes = {}
    for name, value in nominal.items():
        if not name.startswith(prefix):
            continue
        if name not in shifted or value == 0:
            raise measure.MeasureError(f"offset: {name} is missing from the shifted run or zero")
        changes[name] = 100 * (shifted[name] / value - 1)
    if not changes:
        raise measure.MeasureError(f"offset: no figures named {prefix}*")
    worst = max(changes, key=lambda name: (abs(changes[name]), name))
    return worst, changes[worst]


def bench_vcm_offset(setup):
    setup = with_schematic(setup)
    found = find_code(setup)
    nominal = operating_point(setup, found.code, "op_nominal")
    nominal_f0 = ac_response(setup, found.code).f0_mhz

    source, instance, port, offset_v = OFFSET
    copy = setup.run_dir / f"offset_{source.split('/')[-1]}"
    copy.write_text(offset_copy((setup.root / source).read_text(), instance, port, offset_v))
    hierarchy = [copy if path == setup.root / source else path for path in setup.hierarchy()]
    if copy not in hierarchy:
        raise NetlistError(f"{source} is not a level of the hierarchy")

    shifted = operating_point(setup, found.code, "op_offset", hierarchy)
    shifted_f0 = ac_response(setup, found.code, hierarchy=hierarchy, label="offset").f0_mhz
    worst, change = largest_change(nominal, shifted, "tail_")
    note(f"{offset_v * 1e3:g} mV at the vcm input of {instance}: "
         f"largest tail change {change:+.3f} % in {worst}")
    return ([("code", found.code), ("f0_mhz", nominal_f0), ("f0_offset_mhz", shifted_f0),
             ("f0_change_pct", 100 * (shifted_f0 / nominal_f0 - 1)), ("tail_change_max_pct", change)]
            + [(f"{name[:-3]}_nominal_mv", nominal[name]) for name in nominal if name.startswith("cm_")]
            + list(shifted.items()))


# OUTPUT BUFFER

def bench_buffer_gain(setup):
    found = find_code(setup)
    require_live(setup, found, "buffer_gain")
    points, start, stop = BUFFER_SWEEP
    table = setup.run_dir / "buffer.txt"
    table.unlink(missing_ok=True)
    body = spice.ac_body(setup, found.code)
    ratio = "(v(outp)-v(outn))/(v(xdut.nl2p)-v(xdut.nl2n))"
    control = [f"ac lin 1 {BUFFER_FREQUENCY:g} {BUFFER_FREQUENCY:g}",
               f"let buffer_db = db({ratio})",
               f"let buffer_deg = 180/pi*cph({ratio})",
               "print buffer_db", "print buffer_deg",
               f"ac dec {points} {start:g} {stop:g}",
               f"let response = db({ratio})",
               f"wrdata {table} response"]
    text = spice.deck(setup, f"sf_buffer gain from nl2 to the outputs, code {found.code}", body, control)
    log = spice.run(setup, "buffer", text, setup.temp)

    gain_db = spice.read_value(log, "buffer_db")
    data = spice.read_table(table, 2)
    return [("code", found.code), ("gain_db", gain_db), ("gain", 10 ** (gain_db / 20)),
            ("phase_deg", spice.read_value(log, "buffer_deg")),
            ("bandwidth_mhz", measure.corner_frequency(data[:, 0], data[:, 1]) / 1e6)]


BENCHES = {"ifcs_hd3": bench_ifcs_hd3, "g1_sweep": bench_g1_sweep, "tails": bench_tails,
           "vcm_offset": bench_vcm_offset, "buffer_gain": bench_buffer_gain}
