import math
import re
from dataclasses import dataclass

import numpy as np

from . import measure, spice
from .runs import ac_response, find_code, note

FREQUENCY_HZ = 30e6  # admittances and Gm are taken at the centre frequency
SWEEP_SPAN_V = 0.8  # differential input of the DC transfer, each way, well past where the tails saturate
SWEEP_STEP_V = 0.01
LIMIT_FIT_SPAN = (0.2, 5.0)  # tanh limit searched between these multiples of the largest current
LIMIT_FIT_POINTS = 481
CELLS = {"unit": "ifcs", "quad": "ifcs4"}
MODEL_FILTER = "benches/tb/model_filter.spice"
LOADED_NODES = ("n1", "nl1", "nl2", "nc2")  # one CMFB on each
DRAWN = ("gyrator", ("a_p", "a_n", "b_p", "b_n", "bc_p", "bc_n"))  # drawn block and its signal nets
PLACEMENTS = (  # the drawn block's nets at each of its places in the model filter
    {"a_p": "n1p", "a_n": "n1n", "b_p": "nl1p", "b_n": "nl1n", "bc_p": "bank1p", "bc_n": "bank1n"},
    {"a_p": "nl2p", "a_n": "nl2n", "b_p": "nc2p", "b_n": "nc2n", "bc_p": "bank2p", "bc_n": "bank2n"},
)
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ModelError(ValueError):
    pass


@dataclass
class CellModel:
    gm_p: float  # S
    gm_n: float
    i_lim_p: float  # A
    i_lim_n: float
    g_out_p: float  # S
    g_out_n: float
    c_out_p: float  # F
    c_out_n: float
    c_in: float

    def card(self, name):
        values = " ".join(f"{key}={value:.6g}" for key, value in vars(self).items())
        return f".model {name} ifcs_model {values}"


@dataclass
class Load:
    g: float  # S, each side to the common mode
    c: float  # F


@dataclass
class Extraction:
    cells: dict  # "unit" and "quad" -> CellModel
    cmfb: Load  # differential load of one CMFB, each side
    buffer: Load  # input of one output buffer
    vcm: float  # V


# TANH FIT

def limit_fit(vin, current, gm):
    """The limit current of i = i_lim tanh(gm v / i_lim) nearest the DC transfer in least squares."""
    vin = np.asarray(vin, dtype=float)
    current = np.asarray(current, dtype=float)
    if vin.shape != current.shape or len(vin) < 20:
        raise ModelError("limit fit: transfer too short or misshapen")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(current))):
        raise ModelError("limit fit: non-finite transfer")
    if gm <= 0:
        raise ModelError(f"limit fit: Gm {gm:g} S is not positive")
    largest = float(np.max(np.abs(current)))
    if largest <= 0:
        raise ModelError("limit fit: the cell gives no current")

    low, high = LIMIT_FIT_SPAN
    trials = largest * np.geomspace(low, high, LIMIT_FIT_POINTS)
    errors = [float(np.sum((limit * np.tanh(gm * vin / limit) - current) ** 2)) for limit in trials]
    best = int(np.argmin(errors))
    if best in (0, len(trials) - 1):
        raise ModelError(f"limit fit: best limit {trials[best]:.3g} A lies at the end of the search")
    return float(trials[best])


def slope_at_zero(vin, current):
    """dI/dV at zero input, from the two points either side."""
    vin = np.asarray(vin, dtype=float)
    middle = int(np.argmin(np.abs(vin)))
    if middle == 0 or middle == len(vin) - 1 or abs(vin[middle]) > 1e-9:
        raise ModelError("transfer does not pass through zero input inside the sweep")
    return float((current[middle + 1] - current[middle - 1]) / (vin[middle + 1] - vin[middle - 1]))


# CELL CHARACTERISATION

def characterisation_body(code):
    """Each cell in two copies on the real bias block, every terminal held by a source from a copy of vcm."""
    lines = spice.trim_params(code) + [
        "vsupply vdd 0 dc {vdd}",
        "vground vss 0 dc 0",
        *[f"vtrim{bit} trim{bit} 0 dc {{trim{bit}}}" for bit in reversed(range(5))],
        "vpd pdsrc 0 dc 0",
        "rpd pdsrc pd 1k",
        "xbias trim4 trim3 trim2 trim1 trim0 pd vbn vbp vcn vcp vbc vbs vcm vdd vss bias",
        # the copies work on a copy of vcm, so their currents do not load the bias block
        "ecopy ref 0 vcm 0 1",
    ]
    for kind, cell in CELLS.items():
        lines += [
            # transconductance: 1 V differential at the inputs, outputs held
            f"vin1_{kind} gy1_{kind} ref dc 0 ac 0.5",
            f"vin2_{kind} gy2_{kind} ref dc 0 ac 0.5 180",
            f"vgp_{kind} gp_{kind} ref dc 0",
            f"vgn_{kind} gn_{kind} ref dc 0",
            f"xgm_{kind} gy1_{kind} gy2_{kind} gp_{kind} gn_{kind} vbn vbp vcn vcp vdd vss {cell}",
            # output admittance: 1 V differential at the outputs, inputs held
            f"vop_{kind} op_{kind} ref dc 0 ac 0.5",
            f"von_{kind} on_{kind} ref dc 0 ac 0.5 180",
            f"xout_{kind} ref ref op_{kind} on_{kind} vbn vbp vcn vcp vdd vss {cell}",
        ]
    lines += [
        # one CMFB driven differentially at its node
        "vcmp cmp ref dc 0 ac 0.5",
        "vcmn cmn ref dc 0 ac 0.5 180",
        "xcmfb cmp cmn vcm vbc vdd vss cmfb",
        # one output buffer into its 2 pF load
        "vbuf bin ref dc 0 ac 1",
        "xbuffer bin bout vbs pd vdd vss sf_buffer",
        "cbuffer bout 0 2p",
    ]
    return lines


BIAS_NODES = ("vbn", "vbp", "vcn", "vcp", "vcm")


def transfer_body(bias):
    """The cells alone on sources at the bias block's voltages, since a DC sweep through the bias block is slow."""
    lines = ["vsupply vdd 0 dc {vdd}", "vground vss 0 dc 0"]
    lines += [f"v{node} {node} 0 dc {bias[node]:.9g}" for node in BIAS_NODES]
    lines += ["vdiff diff 0 dc 0"]
    for kind, cell in CELLS.items():
        lines += [f"ey1_{kind} dy1_{kind} vcm diff 0 0.5",
                  f"ey2_{kind} dy2_{kind} vcm diff 0 -0.5",
                  f"vdp_{kind} dp_{kind} vcm dc 0",
                  f"vdn_{kind} dn_{kind} vcm dc 0",
                  f"xdc_{kind} dy1_{kind} dy2_{kind} dp_{kind} dn_{kind} vbn vbp vcn vcp vdd vss {cell}"]
    return lines


AC_VALUES = {
    # name: (expression, scale); currents into a cell are minus the source's current
    "gm_p_{kind}": ("real(i(vgp_{kind}))", 1),
    "gm_n_{kind}": ("-real(i(vgn_{kind}))", 1),
    "c_in_{kind}": ("-imag(i(vin1_{kind}))/0.5", "omega"),
    "g_out_p_{kind}": ("-real(i(vop_{kind}))/0.5", 1),
    "g_out_n_{kind}": ("real(i(von_{kind}))/0.5", 1),
    "c_out_p_{kind}": ("-imag(i(vop_{kind}))/0.5", "omega"),
    "c_out_n_{kind}": ("imag(i(von_{kind}))/0.5", "omega"),
}
LOAD_VALUES = {
    "g_cmfb": ("-real(i(vcmp))/0.5", 1),
    "c_cmfb": ("-imag(i(vcmp))/0.5", "omega"),
    "g_buffer": ("-real(i(vbuf))", 1),
    "c_buffer": ("-imag(i(vbuf))", "omega"),
}


def characterise(setup, code, name="cells", temp=None):
    """Model parameters of both cells, and the loads, at code; temp=None keeps the run's temperature."""
    run_temp = setup.temp if temp is None else temp
    values = {key.format(kind=kind): (expression.format(kind=kind), scale)
              for kind in CELLS for key, (expression, scale) in AC_VALUES.items()}
    values.update(LOAD_VALUES)
    omega = 2 * math.pi * FREQUENCY_HZ

    # OPERATING POINT AND ADMITTANCES
    control = ["op", *[f"print v({node})" for node in BIAS_NODES],
               f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}"]
    control += [f"let {key} = {expression}" for key, (expression, _) in values.items()]
    control += [f"print {key}" for key in values]
    title = f"IFCS cells, CMFB and buffer on the bias block, code {code}"
    log = spice.run(setup, name, spice.deck(setup, title, characterisation_body(code), control, temp), run_temp)
    read = {key: spice.read_value(log, key) / (omega if scale == "omega" else 1)
            for key, (_, scale) in values.items()}
    bias = {node: spice.read_value(log, f"v({node})") for node in BIAS_NODES}

    # DC TRANSFER
    table = setup.run_dir / f"{name}_transfer.txt"
    table.unlink(missing_ok=True)
    currents = [f"i(vd{side}_{kind})" for kind in CELLS for side in ("p", "n")]
    control = ["set wr_singlescale",
               f"dc vdiff {-SWEEP_SPAN_V:g} {SWEEP_SPAN_V:g} {SWEEP_STEP_V:g}",
               f"wrdata {table} " + " ".join(currents)]
    title = f"IFCS cells on their bias voltages, DC transfer, code {code}"
    spice.run(setup, f"{name}_transfer", spice.deck(setup, title, transfer_body(bias), control, temp), run_temp)
    points = int(round(2 * SWEEP_SPAN_V / SWEEP_STEP_V)) + 1
    data = spice.read_table(table, 1 + len(currents), rows=points)
    vin = data[:, 0]
    vcm = bias["vcm"]

    cells = {}
    for number, kind in enumerate(CELLS):
        # DC currents leave P and N through the holding sources, less their value at zero input
        current_p = data[:, 1 + 2 * number]
        current_n = -data[:, 2 + 2 * number]
        limits = {}
        for side, current in (("p", current_p), ("n", current_n)):
            current = current - np.interp(0.0, vin, current)
            limits[side] = limit_fit(vin, current, slope_at_zero(vin, current))
        cells[kind] = CellModel(
            gm_p=read[f"gm_p_{kind}"], gm_n=read[f"gm_n_{kind}"],
            i_lim_p=limits["p"], i_lim_n=limits["n"],
            g_out_p=read[f"g_out_p_{kind}"], g_out_n=read[f"g_out_n_{kind}"],
            c_out_p=read[f"c_out_p_{kind}"], c_out_n=read[f"c_out_n_{kind}"],
            c_in=read[f"c_in_{kind}"])
        for key, value in vars(cells[kind]).items():
            if not value > 0:
                raise ModelError(f"{kind} cell: {key} = {value:g} is not positive")
    extraction = Extraction(cells=cells,
                            cmfb=Load(read["g_cmfb"], read["c_cmfb"]),
                            buffer=Load(read["g_buffer"], read["c_buffer"]),
                            vcm=vcm)
    # a follower into a capacitor has a small negative input conductance, which is kept
    if not (extraction.cmfb.g > 0 and extraction.cmfb.c > 0 and extraction.buffer.c > 0):
        raise ModelError(f"loads: CMFB {extraction.cmfb.g:g} S and {extraction.cmfb.c:g} F, "
                         f"buffer {extraction.buffer.c:g} F")
    return extraction


# WIRING OF THE DRAWN BLOCK

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)[a-zA-Z]*", text)
    if not match:
        raise ModelError(f"not a number: {text}")
    return float(match.group(1)) * UNITS.get(match.group(2).lower(), 1.0)


def wiring(netlist_text, cell, nets):
    """Extracted capacitors of cell that touch nets: ({net: to any other net}, {(net, net): between two}).

    Every net outside nets is taken as an AC ground. Returns None when the netlist holds no
    extraction of cell, that is no capacitor inside its subcircuit.
    """
    inside, found = False, False
    grounded = {net: 0.0 for net in nets}
    coupled = {}
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside, found = True, True
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(words) < 4:
            raise ModelError(f"capacitor line too short: {line.strip()}")
        first, second, value = words[1].lower(), words[2].lower(), spice_number(words[3])
        if first in nets and second in nets:
            pair = tuple(sorted((first, second)))
            coupled[pair] = coupled.get(pair, 0.0) + value
        elif first in nets:
            grounded[first] += value
        elif second in nets:
            grounded[second] += value
    if not found:
        raise ModelError(f"the netlist defines no subcircuit {cell}")
    if not any(grounded.values()) and not coupled:
        return None
    return grounded, coupled


# MODEL FILTER

def model_body(extraction, parasitics=None):
    """Model cards, the common-mode reference, the CMFB and buffer loads and the drawn block's wiring."""
    lines = [extraction.cells[kind].card(f"ifcs_{kind}") for kind in CELLS]
    if parasitics:
        grounded, coupled = parasitics
        for names in PLACEMENTS:
            lines += [f"cwire_{names[net]} {names[net]} ref {value:.6g}" for net, value in grounded.items() if value > 0]
            lines += [f"cwire_{names[first]}_{names[second]} {names[first]} {names[second]} {value:.6g}"
                      for (first, second), value in coupled.items()]
    lines.append(f"vref ref 0 dc {extraction.vcm:.6g}")
    for node in LOADED_NODES:
        for side in ("p", "n"):
            lines += [f"rcmfb_{node}{side} {node}{side} ref {1 / extraction.cmfb.g:.6g}",
                      f"ccmfb_{node}{side} {node}{side} ref {extraction.cmfb.c:.6g}"]
    for side in ("p", "n"):
        lines.append(f"cbuffer_{side} nl2{side} ref {extraction.buffer.c:.6g}")
        if extraction.buffer.g != 0:
            lines.append(f"rbuffer_{side} nl2{side} ref {1 / extraction.buffer.g:.6g}")
    lines.append(f".include {MODEL_FILTER}")
    return lines


def model_deck(setup, extraction, parasitics, title, control, temp=None, amplitude=0.0):
    body = [f".param amplitude={amplitude:g} frequency={FREQUENCY_HZ:g}"] + model_body(extraction, parasitics)
    return spice.deck(setup, title, body, control, temp)


def model_ac(setup, extraction, name, parasitics=None, temp=None):
    points, start, stop = spice.AC_SWEEP
    table = setup.run_dir / f"{name}.txt"
    table.unlink(missing_ok=True)
    control = [f"ac lin {points} {start:g} {stop:g}",
               "let gain = db(v(nl2p)-v(nl2n))",
               f"wrdata {table} gain"]
    text = model_deck(setup, extraction, parasitics, "gmc_bpf from the IFCS model, AC response", control, temp)
    spice.run(setup, name, text, setup.temp if temp is None else temp)
    data = spice.read_table(table, 2, rows=points)
    return measure.response(data[:, 0], data[:, 1])


def model_thd(setup, extraction, parasitics, amplitude, name, settle_s, periods, step_s):
    """THD of v(nl2p, nl2n) in percent, for a 30 MHz tone of amplitude volts peak on each input side."""
    table = setup.run_dir / f"{name}.txt"
    table.unlink(missing_ok=True)
    stop = settle_s + periods / FREQUENCY_HZ
    control = ["save nl2p nl2n",
               f"tran {step_s:g} {stop:g} {settle_s - 2 * step_s:g} {step_s:g}",
               "let vout = v(nl2p)-v(nl2n)",
               f"wrdata {table} vout"]
    title = f"gmc_bpf from the IFCS model, {2e3 * amplitude:.0f} mVpp a side at 30 MHz"
    spice.run(setup, name, model_deck(setup, extraction, parasitics, title, control, amplitude=amplitude), setup.temp)
    data = spice.read_table(table, 2)
    # a dead model filter gives a small THD of whatever is left, so the tone must come through
    grid, samples = measure.resample(data[:, 0], data[:, 1], settle_s, stop, 200 * periods)
    measure.require_signal(measure.tone_amplitude(grid, samples, FREQUENCY_HZ), 2 * amplitude, name)
    return measure.thd_percent(data[:, 0], data[:, 1], FREQUENCY_HZ, settle_s, periods)


def drawn_wiring(setup):
    cell, nets = DRAWN
    parasitics = wiring(setup.netlist.read_text(errors="replace"), cell, nets)
    if parasitics is None:
        note(f"{cell} is a schematic in this run, so the model filter has no extracted wiring")
    return parasitics


# BENCH

def bench_model(setup):
    found = find_code(setup)
    code = found.code
    transistors = found.results[code] if math.isclose(setup.temp, spice.SEARCH_TEMP) else ac_response(setup, code)
    extraction = characterise(setup, code)
    model = model_ac(setup, extraction, "model_ac", drawn_wiring(setup))
    error = 100 * (model.f0_mhz / transistors.f0_mhz - 1)
    note(f"f0 {model.f0_mhz:.4f} MHz from the model, {transistors.f0_mhz:.4f} MHz from the transistors, "
         f"code {code}, {error:+.3f} %")

    figures = [("code", code), ("f0_error_pct", abs(error)), ("f0_error_signed_pct", error),
               ("f0_model_mhz", model.f0_mhz), ("f0_transistors_mhz", transistors.f0_mhz),
               ("bw_model_mhz", model.bw_mhz), ("bw_transistors_mhz", transistors.bw_mhz),
               ("gain_model_db", model.gain_db), ("gain_transistors_db", transistors.gain_db)]
    for kind, cell in extraction.cells.items():
        figures += [(f"{kind}_gm_p_us", cell.gm_p * 1e6), (f"{kind}_gm_n_us", cell.gm_n * 1e6),
                    (f"{kind}_i_lim_p_ua", cell.i_lim_p * 1e6), (f"{kind}_i_lim_n_ua", cell.i_lim_n * 1e6),
                    (f"{kind}_r_out_p_kohm", 1e-3 / cell.g_out_p), (f"{kind}_r_out_n_kohm", 1e-3 / cell.g_out_n),
                    (f"{kind}_c_out_p_ff", cell.c_out_p * 1e15), (f"{kind}_c_out_n_ff", cell.c_out_n * 1e15),
                    (f"{kind}_c_in_ff", cell.c_in * 1e15)]
    unit, quad = extraction.cells["unit"], extraction.cells["quad"]
    figures.append(("quad_ratio", (quad.gm_p + quad.gm_n) / (unit.gm_p + unit.gm_n)))
    figures += [("cmfb_r_kohm", 1e-3 / extraction.cmfb.g), ("cmfb_c_ff", extraction.cmfb.c * 1e15),
                ("buffer_c_ff", extraction.buffer.c * 1e15), ("vcm_v", extraction.vcm)]
    return figures


# RECORDS

def bench_model_curve(setup):
    """f0 at every code at 27 C from the transistors and from the model, with its parameters at each code."""
    parasitics = drawn_wiring(setup)
    figures = []
    worst = 0.0
    for code in range(32):
        transistors = ac_response(setup, code, spice.SEARCH_TEMP)
        extraction = characterise(setup, code, f"cells_code{code:02d}", spice.SEARCH_TEMP)
        model = model_ac(setup, extraction, f"model_ac_code{code:02d}", parasitics, spice.SEARCH_TEMP)
        error = 100 * (model.f0_mhz / transistors.f0_mhz - 1)
        worst = max(worst, abs(error))
        unit = extraction.cells["unit"]
        figures += [(f"f0_transistors_code{code:02d}", transistors.f0_mhz), (f"f0_model_code{code:02d}", model.f0_mhz),
                    (f"error_code{code:02d}_pct", error), (f"unit_gm_us_code{code:02d}", (unit.gm_p + unit.gm_n) * 1e6)]
    return figures + [("error_max_pct", worst)]


THD_AMPLITUDES_MVPP = (50, 100, 200, 300, 400, 600, 800, 1000, 1200, 1600, 2000)  # differential


def bench_model_thd(setup, transistor_thd, settle_s, periods, step_s):
    """THD at 30 MHz against input amplitude from the model, and the transistors' THD at 400 mVpp."""
    found = find_code(setup)
    extraction = characterise(setup, found.code)
    parasitics = drawn_wiring(setup)
    figures = [("code", found.code)]
    for amplitude in THD_AMPLITUDES_MVPP:
        thd = model_thd(setup, extraction, parasitics, amplitude / 4e3, f"model_thd_{amplitude}mvpp",
                        settle_s, periods, step_s)
        figures.append((f"thd_model_{amplitude}mvpp_pct", thd))
    figures.append(("thd_transistors_400mvpp_pct", transistor_thd(setup, found.code)))
    return figures
