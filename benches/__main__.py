import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import (bias_block, cm_step, core_block, couplings, headroom, inductor, io_block, measure, model, noise,
               powerdown, rejection, review, spice)
from .runs import LIVE_BAND_MHZ, LIVE_GAIN_DB, ac_response, find_code, note, require_live

# THD BENCH
THD_TONE = (30e6, 0.1)  # Hz, peak volts per side (400 mVpp differential)
THD_SETTLE_S = 1.5e-6
THD_PERIODS = 20
THD_STEP_S = 50e-12

# FUNCTION BENCH
FUNCTION_TONES = ((10e6, 0.0325), (30e6, 0.0325), (90e6, 0.0325))  # 130 mVpp differential each
FUNCTION_RAMP_S = 1e-6
FUNCTION_STOP_S = 6e-6
FUNCTION_WINDOW_S = 1e-6  # whole periods of every tone
FUNCTION_STEP_S = 0.25e-9
FUNCTION_POINTS = 20000
LATCHED_STATES = {
    "latched_n1_low": (("xdut.n1p", "0.1"), ("xdut.n1n", "0.1"),
                       ("xdut.xl1.b_p", "{vdd-0.1}"), ("xdut.xl1.b_n", "{vdd-0.1}")),
    "latched_n1_high": (("xdut.n1p", "{vdd-0.1}"), ("xdut.n1n", "{vdd-0.1}"),
                        ("xdut.xl1.b_p", "0.1"), ("xdut.xl1.b_n", "0.1"),
                        ("xdut.xl2.b_p", "{vdd-0.1}"), ("xdut.xl2.b_n", "{vdd-0.1}"),
                        ("xdut.nl2p", "0.1"), ("xdut.nl2n", "0.1")),
}

# NOISE BENCH
NOISE_SWEEP = (201, 20e6, 40e6)  # points, start, stop
NOISE_AGREEMENT = 0.02  # ngspice total against our own integral
SHARE_TOLERANCE_PCT = 0.5  # devices against onoise_total; ngspice prints ten digits


def bench_trim(setup):
    found = find_code(setup)
    if math.isclose(setup.temp, spice.SEARCH_TEMP):
        result = found.results[found.code]
    else:
        result = ac_response(setup, found.code)
    # A band narrower than two steps of the sweep leaves the dip unmeasured, so its row fails while
    # the other figures still reach theirs.
    dip = [("dip_db", result.dip_db)] if result.dip_db is not None else []
    if not dip:
        note(f"no dip figure: {result.bw_mhz:.4f} MHz of band holds under three points of the sweep")
    return [("code", found.code), ("f0_mhz", result.f0_mhz), ("bw_mhz", result.bw_mhz), *dip,
            ("rej10_db", result.rej10_db), ("rej90_db", result.rej90_db), ("gain_db", result.gain_db)]


# TRIM RANGE AND SUPPLY

RANGE_CODES = (0, 1, 31)
SUPPLY_SEARCH_V = 1.8  # the supply at production test
SUPPLY_LIMITS_V = (1.62, 1.98)


def bench_range(setup):
    f0 = {code: ac_response(setup, code, spice.SEARCH_TEMP).f0_mhz for code in RANGE_CODES}
    return [("f0_code0_mhz", f0[0]), ("f0_code31_mhz", f0[31]),
            ("step_pct", 100 * (f0[1] / f0[0] - 1))]


def bench_supply(setup):
    """f0 at both supply limits at 27 C, with the code found at the test supply held."""
    found = find_code(setup, SUPPLY_SEARCH_V)
    centre = found.f0_mhz
    drifts = []
    for vdd in SUPPLY_LIMITS_V:
        f0 = ac_response(setup, found.code, spice.SEARCH_TEMP, vdd=vdd).f0_mhz
        note(f"f0 {f0:.4f} MHz at {vdd:g} V, {centre:.4f} MHz at {SUPPLY_SEARCH_V:g} V, code {found.code}")
        drifts.append(100 * (f0 / centre - 1))
    return [("code", found.code), ("drift_low_pct", drifts[0]), ("drift_high_pct", drifts[1]),
            ("drift_pct", max(abs(value) for value in drifts))]


# TRANSIENT BENCHES

def transient(setup, name, body, stop_s, start_s, step_s):
    table = setup.run_dir / f"{name}.txt"
    table.unlink(missing_ok=True)
    text = spice.tran_deck(setup, f"gmc_bpf transient, {name}", body, table, stop_s, start_s, step_s)
    spice.run(setup, name, text, setup.temp)
    data = spice.read_table(table, 2)
    return data[:, 0], data[:, 1]


def bench_thd(setup):
    return [("thd_pct", transistor_thd(setup, find_code(setup).code))]


def transistor_thd(setup, code):
    frequency, _ = THD_TONE
    stop = THD_SETTLE_S + THD_PERIODS / frequency
    body = spice.tran_body(code, [THD_TONE])
    time, vout = transient(setup, "thd", body, stop, THD_SETTLE_S - 2 * THD_STEP_S, THD_STEP_S)
    grid, samples = measure.resample(time, vout, THD_SETTLE_S, stop, 200 * THD_PERIODS)
    measure.require_signal(measure.tone_amplitude(grid, samples, frequency), 2 * THD_TONE[1], "thd")
    return measure.thd_percent(time, vout, frequency, THD_SETTLE_S, THD_PERIODS)


def selectivity(time, vout):
    """30 MHz tone over the larger of the 10 and 90 MHz tones, in the last window of the run."""
    low, centre, high = output_tones(time, vout, FUNCTION_STOP_S)
    measure.require_signal(centre, 2 * FUNCTION_TONES[1][1], "function")
    return 20 * math.log10(centre / max(low, high))


def output_tones(time, vout, stop_s):
    """Peak output of each function tone in the window that ends at stop_s."""
    start = stop_s - FUNCTION_WINDOW_S
    grid, samples = measure.resample(time, vout, start, stop_s, FUNCTION_POINTS)
    tones = [measure.tone_amplitude(grid, samples, frequency) for frequency, _ in FUNCTION_TONES]
    if min(tones) <= 0:
        raise measure.MeasureError("selectivity: a tone amplitude is zero")
    note("tones at the output: " + ", ".join(f"{tone * 1e3:.4f}" for tone in tones) + " mV peak")
    return tones


def bench_function(setup):
    code = find_code(setup).code
    runs = [("function_startup", spice.tran_body(code, FUNCTION_TONES, ramp_s=FUNCTION_RAMP_S))]
    runs += [(f"function_{state}", spice.tran_body(code, FUNCTION_TONES, initial=nodes))
             for state, nodes in LATCHED_STATES.items()]

    # The three starts are independent, so they run as three ngspice processes at once.
    start = FUNCTION_STOP_S - FUNCTION_WINDOW_S - 100 * FUNCTION_STEP_S
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        waves = list(pool.map(lambda run: transient(setup, run[0], run[1], FUNCTION_STOP_S, start, FUNCTION_STEP_S),
                              runs))
    return [("selectivity_db", selectivity(time, vout)) for time, vout in waves]


# OPEN TRIM PINS

OPEN_CODE = 16  # the code that the pulls hold
OPEN_BAND_MHZ = (20.0, 50.0)  # code 16 sits near 41 MHz at ff 125 C
PULL_VDD = 1.98  # the pulls' budget holds at the highest supply
PULL_RAMP_S = 1e-6
PULL_PD_S = 10e-6  # pd is driven high here, after the trim pulls are read
PULL_STOP_S = 20e-6
PULL_READ_S = 0.5e-6  # before each phase ends
PULL_PINS = ("trim4", "trim3", "trim2", "trim1", "trim0")


def pin_response(setup, name, body):
    """f0 and supply current of the filter, from an operating point and an AC run."""
    points, start, stop = spice.AC_SWEEP
    table = setup.run_dir / f"{name}.txt"
    table.unlink(missing_ok=True)
    control = ["op", "print i(vsupply)",
               f"ac lin {points} {start:g} {stop:g}",
               "let gain = db(v(outp)-v(outn))",
               f"wrdata {table} gain"]
    log = spice.run(setup, name, spice.deck(setup, f"gmc_bpf AC response, {name}", body, control), setup.temp)
    data = spice.read_table(table, 2, rows=points)
    return measure.response(data[:, 0], data[:, 1]), -spice.read_value(log, "i(vsupply)")


def bias_supply(lines):
    return ["xbias trim4 trim3 trim2 trim1 trim0 pd vbn vbp vcn vcp vbc vbs vcm vdd vss bias",
            f"vsupply vdd 0 pwl(0 0 {PULL_RAMP_S:g} {{vdd}})",
            "vground vss 0 dc 0",
            *lines]


def pull_currents(setup):
    """{pin: current in nA} of each pin driven against its pull at the highest supply."""
    table = setup.run_dir / "pulls.txt"
    table.unlink(missing_ok=True)
    body = bias_supply([
        "vtrim4 trim4 0 dc 0",
        *[f"vtrim{bit} trim{bit} 0 pwl(0 0 {PULL_RAMP_S:g} {{vdd}})" for bit in (3, 2, 1, 0)],
        f"vpd pd 0 pwl(0 0 {PULL_PD_S:g} 0 {PULL_PD_S + 10e-9:g} {{vdd}})",
        # The pins are ideal sources on capacitive nets, on which the trapezoidal rule rings from
        # step to step for the rest of the run, so the pin currents are read with Gear's method.
        ".option method=gear",
    ])
    sources = [f"i(v{pin})" for pin in (*PULL_PINS, "pd")]
    control = ["save " + " ".join(sources),
               f"tran 10n {PULL_STOP_S:g} 0 20n uic",
               "set wr_singlescale",
               f"wrdata {table} " + " ".join(sources)]
    text = spice.deck(setup, f"bias pins against their pulls at {PULL_VDD:g} V", body, control, vdd=PULL_VDD)
    spice.run(setup, "pulls", text, setup.temp)
    data = spice.read_table(table, 1 + len(sources))
    time = data[:, 0]
    currents = {pin: 1e9 * abs(powerdown.value_at(time, data[:, 1 + index], PULL_PD_S - PULL_READ_S))
                for index, pin in enumerate(PULL_PINS)}
    currents["pd"] = 1e9 * abs(powerdown.value_at(time, data[:, -1], PULL_STOP_S - PULL_READ_S))
    return currents


def open_levels(setup):
    """{pin: volts} at the end of a start-up from zero supply with every pin of the bias open."""
    table = setup.run_dir / "open_start.txt"
    table.unlink(missing_ok=True)
    pins = (*PULL_PINS, "pd")
    control = ["save " + " ".join(pins) + " vdd",
               f"tran 10n {PULL_PD_S:g} 0 20n uic",
               "set wr_singlescale",
               f"wrdata {table} vdd " + " ".join(pins)]
    text = spice.deck(setup, "bias start-up with every pin open", bias_supply([]), control)
    spice.run(setup, "open_start", text, setup.temp)
    data = spice.read_table(table, 2 + len(pins))
    at = PULL_PD_S - PULL_READ_S
    supply = powerdown.value_at(data[:, 0], data[:, 1], at)
    levels = {pin: powerdown.value_at(data[:, 0], data[:, 2 + index], at) for index, pin in enumerate(pins)}
    return supply, levels


def bench_pins_open(setup):
    """f0 and supply current with the trim pins open against code 16 driven, and the pulls' currents."""
    supply, levels = open_levels(setup)
    note("open pins after start-up: " + ", ".join(f"{pin} {volts:.3f} V" for pin, volts in levels.items()))
    read = powerdown.read_code([levels[pin] for pin in PULL_PINS], supply)
    if read != OPEN_CODE or powerdown.read_code([levels["pd"]], supply) != 0:
        raise measure.MeasureError(f"pins_open: open pins read code {read} and pd "
                                   f"{levels['pd']:.3f} V, not code {OPEN_CODE} and running")

    # The reference at code 16 is judged against the trimmed filter's centre gain at 27 C,
    # because code 16 is far off 30 MHz at the fast corners.
    found = find_code(setup)
    driven, driven_amps = pin_response(setup, f"code{OPEN_CODE}", spice.ac_body(setup, OPEN_CODE))
    measure.require_live(found.results[found.code], driven, LIVE_GAIN_DB, OPEN_BAND_MHZ, f"code {OPEN_CODE}")
    opened, open_amps = pin_response(setup, "pins_open", [f".include {setup.fragment(spice.AC_FRAGMENT)}"])
    step = measure.require_live(driven, opened, LIVE_GAIN_DB, OPEN_BAND_MHZ, "pins_open")
    note(f"pins open: f0 {opened.f0_mhz:.4f} MHz, centre gain {step:+.2f} dB from code {OPEN_CODE}")

    pulls = pull_currents(setup)
    for pin, current in pulls.items():
        note(f"{pin} against its pull: {current:.2f} nA at {PULL_VDD:g} V")
    return [("f0_open_mhz", opened.f0_mhz), ("f0_code16_mhz", driven.f0_mhz),
            ("f0_diff_pct", powerdown.difference_pct(opened.f0_mhz, driven.f0_mhz)),
            ("idd_open_ma", 1e3 * open_amps), ("idd_code16_ma", 1e3 * driven_amps),
            ("pull_max_na", max(pulls.values()))]


# POWER-DOWN

PD_RAMP_S = 1e-6
PD_STOP_S = 20e-6
PD_WINDOW_S = (15e-6, 20e-6)
PD_STEP_S = 20e-9
WAKE_RISE_S = 0.1e-6  # pd rises while the latched state still holds
WAKE_FALL_S = 1.1e-6
WAKE_S = 10e-6  # selectivity must be there this long after pd falls
# A filter that has not woken passes no tone, and the ratio of what leaks through means nothing.
# The rejected tones are therefore read as no lower than this far under the input, so a dead
# filter gives a failing figure. A live one rejects to about 49 dB under the input (tt).
WAKE_FLOOR_DB = 60
EDGE_S = 10e-9


def power_down_current(setup, code):
    """Mean current drawn from the supply and from every pin driven high in power-down, and the largest output level.

    The run starts at zero supply with pd rising alongside it.
    """
    table = setup.run_dir / "pd_current.txt"
    table.unlink(missing_ok=True)
    body = spice.tran_body(code, [], ramp_s=PD_RAMP_S, power_down=f"pwl(0 0 {PD_RAMP_S:g} {{vdd}})")
    sources = ["vsupply", "vpd"] + [f"vtrim{bit}" for bit in reversed(range(5)) if code >> bit & 1]
    drawn = " + ".join(f"i({source})" for source in sources)
    start, stop = PD_WINDOW_S
    control = ["save outp outn " + " ".join(f"i({source})" for source in sources),
               f"tran {PD_STEP_S:g} {PD_STOP_S:g} {start - 2 * PD_STEP_S:g} {PD_STEP_S:g} uic",
               f"let drawn = -({drawn})",
               "set wr_singlescale",
               f"wrdata {table} drawn outp outn"]
    text = spice.deck(setup, f"gmc_bpf supply current in power-down, code {code}", body, control)
    spice.run(setup, "pd_current", text, setup.temp)
    data = spice.read_table(table, 4)
    inside = (data[:, 0] >= start) & (data[:, 0] <= stop)
    return (powerdown.mean_over(data[:, 0], data[:, 1], start, stop),
            float(np.max(np.abs(data[inside, 2:]))))


def bench_powerdown(setup):
    code = find_code(setup).code
    amps, output = power_down_current(setup, code)
    note(f"supply current in power-down {amps * 1e6:.4f} uA at code {code}, outputs within {output * 1e3:.2f} mV of vss")

    # WAKE-UP FROM BOTH LATCHED STATES
    # The tones run throughout. pd rises just after the latched start and falls 1 us later.
    wave = (f"pwl(0 0 {WAKE_RISE_S:g} 0 {WAKE_RISE_S + EDGE_S:g} {{vdd}} "
            f"{WAKE_FALL_S:g} {{vdd}} {WAKE_FALL_S + EDGE_S:g} 0)")
    stop = WAKE_FALL_S + EDGE_S + WAKE_S
    start = stop - FUNCTION_WINDOW_S - 100 * FUNCTION_STEP_S
    runs = [(f"wake_{state}", spice.tran_body(code, FUNCTION_TONES, initial=nodes, power_down=wave))
            for state, nodes in LATCHED_STATES.items()]
    with ThreadPoolExecutor(max_workers=2) as pool:
        waves = list(pool.map(lambda run: transient(setup, run[0], run[1], stop, start, FUNCTION_STEP_S), runs))
    floor = 2 * FUNCTION_TONES[1][1] * 10 ** (-WAKE_FLOOR_DB / 20)
    figures = []
    for time, vout in waves:
        low, centre, high = output_tones(time, vout, stop)
        figures.append(("wake_selectivity_db", powerdown.selectivity_db(centre, (low, high), floor)))
    return [("code", code), ("idd_pd_ua", 1e6 * amps), ("out_pd_mv", 1e3 * output)] + figures


# NOISE BENCH

def bench_noise(setup):
    found = find_code(setup)
    require_live(setup, found, "noise")
    points, start, stop = NOISE_SWEEP

    table = setup.run_dir / "noise.txt"
    listing = setup.run_dir / "noise_devices.txt"
    for path in (table, listing):
        path.unlink(missing_ok=True)
    text = spice.noise_deck(setup, found.code, table, points, start, stop, contributions=listing)
    log = spice.run(setup, "noise", text, setup.temp)

    total = spice.read_value(log, "noise2.onoise_total")
    data = spice.read_table(table, 2, rows=points)
    density = data[:, 1] ** 2
    ours = math.sqrt(float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(data[:, 0]))))
    note(f"output noise {total * 1e6:.4f} uV rms from ngspice, {ours * 1e6:.4f} uV rms integrated here")
    if not math.isclose(total, ours, rel_tol=NOISE_AGREEMENT):
        raise spice.TableError(f"noise: onoise_total {total:.4g} V against integrated spectrum {ours:.4g} V")

    # SHARES
    if not listing.is_file():
        raise spice.TableError(f"noise: device listing missing: {listing}")
    listed, devices = noise.contributions(listing.read_text(errors="replace"))
    if not math.isclose(listed, total, rel_tol=1e-6):
        raise spice.TableError(f"noise: listing total {listed:.6g} V against onoise_total {total:.6g} V")
    positions = noise.groups(headroom.read_subcircuits([setup.netlist, *setup.hierarchy()]))
    percent = noise.shares(total, devices, positions, SHARE_TOLERANCE_PCT)
    for device, value in noise.largest(devices):
        note(f"{100 * (value / total) ** 2:.2f} % from {device}")
    return [("noise_uvrms", total * 1e6)] + [(f"share_{name}_pct", value) for name, value in percent.items()]


# TEMPERATURE SWEEP RECORD

SWEEP_TEMPS = tuple(range(-40, 126, 15))  # -40 to 125 C


def bench_temperature(setup):
    """f0 from -40 to 125 C with the code found at 27 C held, and its drift against 27 C."""
    found = find_code(setup)
    centre = found.f0_mhz
    figures = [("code", found.code), ("f0_27c_mhz", centre)]
    drifts = []
    for temp in SWEEP_TEMPS:
        result = ac_response(setup, found.code, float(temp), label=f"temp{temp}")
        measure.require_live(found.results[found.code], result, LIVE_GAIN_DB, LIVE_BAND_MHZ, f"temperature {temp} C")
        f0 = result.f0_mhz
        drifts.append(100 * (f0 / centre - 1))
        figures.append((f"f0_{temp}c_mhz".replace("-", "minus"), f0))
    return figures + [("drift_low_pct", min(drifts)), ("drift_high_pct", max(drifts))]


# TRIM CURVE RECORD

BASE_UNITS = 20  # DAC current is (BASE_UNITS + code) units


def bench_curve(setup):
    """f0 at every code at 27 C, the span, the largest step and the exponent of Gm in the DAC current."""
    f0 = [ac_response(setup, code, spice.SEARCH_TEMP).f0_mhz for code in range(32)]
    steps = [100 * (high / low - 1) for low, high in zip(f0, f0[1:])]
    if min(steps) <= 0:
        raise measure.MeasureError("curve: f0 does not rise with every code")
    exponent = math.log(f0[31] / f0[0]) / math.log((BASE_UNITS + 31) / BASE_UNITS)
    figures = [(f"f0_code{code:02d}", value) for code, value in enumerate(f0)]
    return figures + [("span", f0[31] / f0[0]), ("step_max_pct", max(steps)),
                      ("step_min_pct", min(steps)), ("gm_exponent", exponent)]


# COMMAND LINE

BENCHES = {"trim": bench_trim, "thd": bench_thd, "noise": bench_noise, "function": bench_function,
           "headroom": headroom.bench_headroom, "curve": bench_curve, "range": bench_range,
           "supply": bench_supply, "model": model.bench_model, "model_curve": model.bench_model_curve,
           "model_thd": lambda setup: model.bench_model_thd(setup, transistor_thd,
                                                             THD_SETTLE_S, THD_PERIODS, THD_STEP_S),
           "temperature": bench_temperature, "inductor": inductor.bench_inductor,
           "core_caps": core_block.bench_core_caps,
           "pins_open": bench_pins_open, "powerdown": bench_powerdown, "cm_step": cm_step.bench_cm_step,
           "rejection": rejection.bench_rejection, "io_gain": io_block.bench_io_gain, "dac": bias_block.bench_dac,
           **review.BENCHES}
# benches that read files only, with no corner and no simulation
PLAIN = {"couplings": couplings.bench_couplings}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches",
                                     description="Command benches of gmc_bpf")
    parser.add_argument("bench", choices=[*BENCHES, *PLAIN])
    arguments = parser.parse_args(argv)

    try:
        if arguments.bench in PLAIN:
            figures = PLAIN[arguments.bench]()
        else:
            figures = BENCHES[arguments.bench](spice.Setup.from_environment())
    except (spice.SimulationError, spice.TableError, measure.MeasureError, headroom.NetlistError,
            model.ModelError, couplings.CouplingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # print only once every run has passed
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
