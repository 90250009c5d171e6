from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import spice
from .measure import MeasureError
from .runs import find_code, note

SWEEP = (201, 20e6, 40e6)  # points, start, stop (0.1 MHz steps)
CENTRE_HZ = 30e6
# ac amplitudes of the differential input, the input common mode and vsupply
DRIVES = {"differential": (1, 0, 0), "common": (0, 1, 0), "supply": (0, 0, 1)}
# what each drive puts on the circuit's own pins, which must reach at least MIN_DRIVE_V
APPLIED = {"differential": "mag(v(inp)-v(inn))", "common": "mag(v(inp)+v(inn))/2", "supply": "mag(v(vdd))"}
MIN_DRIVE_V = 0.5
# a live filter passes the centre at about -14 dB
MIN_GAIN_DB = -40.0


# MEASUREMENT

def at_frequency(freq_hz, values, frequency):
    freq_hz = np.asarray(freq_hz, dtype=float)
    if not freq_hz[0] <= frequency <= freq_hz[-1]:
        raise MeasureError(f"rejection: {frequency:g} Hz lies outside the sweep {freq_hz[0]:g} to {freq_hz[-1]:g} Hz")
    return float(np.interp(frequency, freq_hz, values))


def check_drive(name, applied):
    """A drive that never reaches the pins leaves the output at zero, which would read as rejection."""
    applied = np.asarray(applied, dtype=float)
    if not np.all(np.isfinite(applied)) or applied.min() < MIN_DRIVE_V:
        raise MeasureError(f"rejection: the {name} drive reaches the pins at {np.nanmin(applied):g} V, "
                           f"under {MIN_DRIVE_V:g} V")


def rejection(freq_hz, responses):
    """Figures from the differential output in dB per volt of each drive.

    The supply response is read at the centre and as its worst over the sweep. PSRR and CMRR
    refer the supply and common-mode responses to the input through the differential gain at
    the centre.
    """
    for name in DRIVES:
        if name not in responses:
            raise MeasureError(f"rejection: no {name} response")
        if len(responses[name]) != len(freq_hz):
            raise MeasureError(f"rejection: the {name} response and the frequency axis differ in length")
        if not np.all(np.isfinite(responses[name])):
            raise MeasureError(f"rejection: the {name} response is not finite")
    gain = at_frequency(freq_hz, responses["differential"], CENTRE_HZ)
    if gain < MIN_GAIN_DB:
        raise MeasureError(f"rejection: differential gain {gain:.1f} dB at the centre, so the filter is not working")
    supply = at_frequency(freq_hz, responses["supply"], CENTRE_HZ)
    common = at_frequency(freq_hz, responses["common"], CENTRE_HZ)
    worst = int(np.argmax(responses["supply"]))
    return {"psr_db": float(responses["supply"][worst]),
            "psr_worst_mhz": float(freq_hz[worst]) / 1e6,
            "psr_30mhz_db": supply,
            "gain_30mhz_db": gain,
            "psrr_db": gain - supply,
            "cmrr_db": gain - common}


# BENCH

def response(setup, code, name):
    label = f"rejection_{name}"
    table = setup.run_dir / f"{label}.txt"
    table.unlink(missing_ok=True)
    dm, cm, dd = DRIVES[name]
    body = spice.ac_body(setup, code) + [f".param ac_dm={dm} ac_cm={cm} ac_dd={dd}"]
    points, start, stop = SWEEP
    reference = "v(vdd)" if name == "supply" else "1"
    control = [f"ac lin {points} {start:g} {stop:g}",
               f"let response = db((v(outp)-v(outn))/{reference})",
               f"let applied = {APPLIED[name]}",
               "set wr_singlescale",
               f"wrdata {table} response applied"]
    text = spice.deck(setup, f"gmc_bpf {name} drive to the differential output, code {code}", body, control)
    spice.run(setup, label, text, setup.temp)
    data = spice.read_table(table, 3, rows=points)
    check_drive(name, data[:, 2])
    return data[:, 0], data[:, 1]


def bench_rejection(setup):
    code = find_code(setup).code
    with ThreadPoolExecutor(max_workers=len(DRIVES)) as pool:
        runs = dict(zip(DRIVES, pool.map(lambda name: response(setup, code, name), DRIVES)))
    freq = runs["differential"][0]
    for name, (axis, _) in runs.items():
        if not np.allclose(axis, freq):
            raise MeasureError(f"rejection: the {name} sweep has another frequency axis")
    figures = rejection(freq, {name: values for name, (_, values) in runs.items()})
    note(f"code {code}: supply {figures['psr_30mhz_db']:.2f} dB/V at 30 MHz, worst {figures['psr_db']:.2f} dB/V "
         f"at {figures['psr_worst_mhz']:.1f} MHz; gain {figures['gain_30mhz_db']:.2f} dB")
    return [("code", code)] + list(figures.items())
