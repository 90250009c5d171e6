import math
from pathlib import Path

import numpy as np
import pytest

from benches import measure, spice

CASES = Path(__file__).parent / "cases"
FUNDAMENTAL = 30e6


def ngspice_like_time(stop, seed=0, step=50e-12):
    """Uneven time points no further apart than step, as a transient writes them."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.0, int(2 * stop / step)) * step
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop + step]


def distorted(time, hd2, hd3, phase=0.3):
    w = 2 * np.pi * FUNDAMENTAL * time
    return 0.9 + 0.2 * (np.sin(w) + hd2 * np.sin(2 * w + phase) + hd3 * np.sin(3 * w - phase))


# THD

def test_thd_known_harmonics():
    time = ngspice_like_time(2.2e-6)
    signal = distorted(time, 0.005, 0.01)
    thd = measure.thd_percent(time, signal, FUNDAMENTAL, 1.5e-6, 20)
    assert thd == pytest.approx(100 * math.hypot(0.005, 0.01), abs=2e-3)
    assert thd == pytest.approx(1.118, abs=2e-3)


def test_thd_clean_sine():
    time = ngspice_like_time(2.2e-6, seed=1)
    assert measure.thd_percent(time, distorted(time, 0, 0), FUNDAMENTAL, 1.5e-6, 20) < 1e-3


def test_tone_amplitudes():
    time = np.linspace(0, 2e-6, 40001)
    signal = 0.3 * np.sin(2 * np.pi * 10e6 * time) + 0.02 * np.cos(2 * np.pi * 90e6 * time)
    grid, samples = measure.resample(time, signal, 1e-6, 2e-6, 20000)
    assert measure.tone_amplitude(grid, samples, 10e6) == pytest.approx(0.3, rel=1e-4)
    assert measure.tone_amplitude(grid, samples, 30e6) == pytest.approx(0, abs=1e-6)
    assert measure.tone_amplitude(grid, samples, 90e6) == pytest.approx(0.02, rel=1e-3)


def test_thd_window_not_covered():
    time = ngspice_like_time(1.8e-6)
    with pytest.raises(measure.MeasureError, match="window"):
        measure.thd_percent(time, distorted(time, 0, 0.01), FUNDAMENTAL, 1.5e-6, 20)


def test_thd_missing_waveform():
    with pytest.raises(measure.MeasureError):
        measure.thd_percent(np.array([]), np.array([]), FUNDAMENTAL, 1.5e-6, 20)


def test_thd_garbled_waveform():
    time = ngspice_like_time(2.2e-6)
    signal = distorted(time, 0, 0.01)
    signal[len(signal) // 2] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.thd_percent(time, signal, FUNDAMENTAL, 1.5e-6, 20)


def test_garbled_waveform_file():
    with pytest.raises(spice.TableError):
        spice.read_table(CASES / "garbled_ac.txt", 2)


# PHASE MARGIN

def two_pole_loop(freq, dc_gain=1000.0, first=1e3, second=1e6):
    s = 2j * np.pi * freq
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def analytic_margin(dc_gain=1000.0, first=1e3, second=1e6):
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole_loop(np.array([middle]), dc_gain, first, second)[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


@pytest.mark.parametrize("dc_gain, second", [(1000.0, 1e6), (1000.0, 3e5), (100.0, 2e6)])
def test_two_pole_margin(dc_gain, second):
    freq = np.logspace(0, 9, 2001)
    margin = measure.phase_margin(freq, two_pole_loop(freq, dc_gain, 1e3, second))
    assert margin == pytest.approx(analytic_margin(dc_gain, 1e3, second), abs=0.3)


def test_margin_needs_unwrapping():
    # three poles take the phase past -180 before the crossing
    freq = np.logspace(0, 7, 3001)
    loop = 1000 / (1 + 1j * freq / 1e3) ** 3
    crossing = 1e3 * math.sqrt(1000 ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(crossing / 1e3))
    assert expected < 0
    assert measure.phase_margin(freq, loop) == pytest.approx(expected, abs=0.3)


def test_swapped_sign_caught():
    freq = np.logspace(0, 9, 2001)
    with pytest.raises(measure.MeasureError, match="sign"):
        measure.phase_margin(freq, -two_pole_loop(freq))


def test_margin_without_crossing():
    freq = np.logspace(0, 3, 200)
    with pytest.raises(measure.MeasureError, match="crossing"):
        measure.phase_margin(freq, two_pole_loop(freq))


@pytest.mark.parametrize("case", ["nan", "descending", "short"])
def test_margin_garbled(case):
    freq = np.logspace(0, 9, 2001)
    loop = two_pole_loop(freq)
    if case == "nan":
        loop[1000] = complex("nan")
    elif case == "descending":
        freq = freq[::-1]
    else:
        freq, loop = freq[:10], loop[:10]
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, loop)


# HEADROOM

def test_least_margin_either_order():
    rows = ["m.xdut.xg1.mn1 0.50 0.20", "m.xdut.xg2.mn3 0.40 0.25"]
    assert measure.least_margin("\n".join(rows)) == ("m.xdut.xg2.mn3", pytest.approx(0.15))
    assert measure.least_margin("\n".join(rows[::-1])) == ("m.xdut.xg2.mn3", pytest.approx(0.15))


def test_least_margin_pmos_signs():
    text = "* name vds vdsat\nm.xdut.mp1 -0.35 -0.30\nm.xdut.mn1 0.60 0.20\n"
    assert measure.least_margin(text) == ("m.xdut.mp1", pytest.approx(0.05))


def test_least_margin_negative_result():
    text = "m.xdut.mn1 0.10 0.20\nm.xdut.mp1 -0.60 -0.20\n"
    assert measure.least_margin(text) == ("m.xdut.mn1", pytest.approx(-0.10))


def test_least_margin_ngspice_show():
    name, margin = measure.least_margin((CASES / "op_show.txt").read_text())
    assert name == "m.xp1.msky130_fd_pr__"
    assert margin == pytest.approx(0.599075 - 0.186795)


@pytest.mark.parametrize("text", [
    "",
    "m.xdut.mn1 0.60\n",
    "m.xdut.mn1 0.60 0.2x\n",
    "m.xdut.mn1 0.60 nan\n",
    "m.xdut.mn1 0.60 0.20\nm.xdut.mn1 0.50 0.20\n",
    "     device m.xa m.xb\n        vds 0.5 0.4\n",
])
def test_least_margin_garbled(text):
    with pytest.raises(measure.MeasureError):
        measure.least_margin(text)


# LIVENESS

@pytest.mark.parametrize("output_peak, passes", [(13e-3, True), (0.7e-3, True), (0.6e-3, False), (0.0, False)])
def test_require_signal(output_peak, passes):
    if passes:
        assert measure.require_signal(output_peak, 65e-3, "test") == pytest.approx(20 * math.log10(output_peak / 65e-3))
    else:
        with pytest.raises(measure.MeasureError, match="not working"):
            measure.require_signal(output_peak, 65e-3, "test")


def test_require_signal_bad_input():
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.require_signal(1e-3, 0.0, "test")
