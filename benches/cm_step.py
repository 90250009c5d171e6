from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import spice
from .measure import MeasureError
from .review import NODES
from .runs import note

CODES = (0, 31)
STEP_AMPS = 2e-6  # into each side of the node
FIRST_STEP_S = 50e-9
WINDOW_S = 400e-9  # each node settles inside its own window before the next step
EDGE_S = 1e-9
STEP_S = 0.5e-9
BAND = 0.02
# The node's common mode must sit near vcm before the steps, or the run began latched.
START_SPREAD_V = 0.15
MIN_CHANGE_V = 1e-4


# MEASUREMENT

def step_response(time_s, values, step_s, end_s, band=BAND):
    """(settling time in s, overshoot in %, change in V) of one step inside [step_s, end_s].

    The final value is the last sample of the window, and the settling time is the last moment
    at which the wave lies outside band times the change around it.
    """
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_s.shape != values.shape or time_s.size < 2:
        raise MeasureError("cm_step: time and values differ in length or hold under two points")
    if step_s <= time_s[0] or end_s > time_s[-1] or end_s <= step_s:
        raise MeasureError(f"cm_step: window {step_s:g} to {end_s:g} s lies outside the run "
                           f"{time_s[0]:g} to {time_s[-1]:g} s")
    before = np.interp(step_s, time_s, values)
    inside = (time_s >= step_s) & (time_s <= end_s)
    times, wave = time_s[inside], values[inside]
    if times.size < 10:
        raise MeasureError("cm_step: under ten points in the window")
    final = wave[-1]
    change = final - before
    if abs(change) < MIN_CHANGE_V:
        raise MeasureError(f"cm_step: the step moved the node by {change:g} V only")

    outside = np.abs(wave - final) > band * abs(change)
    settle = times[np.nonzero(outside)[0][-1]] - step_s if outside.any() else 0.0
    beyond = np.max((wave - final) * np.sign(change))
    return settle, 100 * max(beyond, 0.0) / abs(change), change


# BENCH

def step_body(setup, code):
    lines = spice.ac_body(setup, code)
    for index, nodes in enumerate(NODES.values()):
        start = FIRST_STEP_S + index * WINDOW_S
        for side, node in enumerate(nodes):
            lines.append(f"istep{index}{side} 0 {node} pwl(0 0 {start:g} 0 {start + EDGE_S:g} {STEP_AMPS:g})")
    return lines


def run_code(setup, code):
    name = f"cm_step_code{code}"
    table = setup.run_dir / f"{name}.txt"
    table.unlink(missing_ok=True)
    stop = FIRST_STEP_S + len(NODES) * WINDOW_S
    probes = [f"v({node})" for nodes in NODES.values() for node in nodes]
    control = ["save " + " ".join(probes) + " v(xdut.vcm)",
               f"tran {STEP_S:g} {stop:g} 0 {STEP_S:g}",
               "set wr_singlescale",
               f"wrdata {table} v(xdut.vcm) " + " ".join(probes)]
    text = spice.deck(setup, f"gmc_bpf common-mode steps, code {code}", step_body(setup, code), control)
    spice.run(setup, name, text, setup.temp)
    return spice.read_table(table, 2 + len(probes))


def bench_cm_step(setup):
    with ThreadPoolExecutor(max_workers=len(CODES)) as pool:
        tables = dict(zip(CODES, pool.map(lambda code: run_code(setup, code), CODES)))

    figures, settles = [], []
    for code, data in tables.items():
        time = data[:, 0]
        vcm = np.interp(FIRST_STEP_S, time, data[:, 1])
        for index, node in enumerate(NODES):
            common = (data[:, 2 + 2 * index] + data[:, 3 + 2 * index]) / 2
            start = np.interp(FIRST_STEP_S, time, common)
            if abs(start - vcm) > START_SPREAD_V:
                raise MeasureError(f"cm_step: {node} sits at {start:.3f} V against vcm {vcm:.3f} V "
                                   f"before the steps at code {code}")
            step = FIRST_STEP_S + index * WINDOW_S
            settle, overshoot, change = step_response(time, common, step, step + WINDOW_S)
            note(f"code {code}, {node}: {change * 1e3:+.3f} mV, settles in {settle * 1e9:.1f} ns, "
                 f"overshoot {overshoot:.1f} %")
            figures += [(f"settle_{node}_code{code}_ns", settle * 1e9),
                        (f"overshoot_{node}_code{code}_pct", overshoot)]
            settles.append(settle)
    return [("settle_ns", max(settles) * 1e9)] + figures
