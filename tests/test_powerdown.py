import numpy as np
import pytest

from benches import __main__ as bench
from benches import powerdown
from benches.measure import MeasureError


def uneven_time(stop, seed=0, points=400):
    steps = np.random.default_rng(seed).uniform(0.2, 1.0, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / np.sum(steps)


# MEAN OVER A WINDOW

def test_mean_of_a_ramp():
    time = uneven_time(20e-6)
    current = 1e-6 * time / 20e-6
    assert powerdown.mean_over(time, current, 15e-6, 20e-6) == pytest.approx(0.875e-6, rel=1e-9)


def test_mean_of_a_step_counts_only_the_window():
    time = np.linspace(0, 20e-6, 2001)
    current = np.where(time < 10e-6, 2e-3, 0.5e-6)
    assert powerdown.mean_over(time, current, 15e-6, 20e-6) == pytest.approx(0.5e-6, rel=1e-9)
    assert powerdown.mean_over(time, current, 5e-6, 15e-6) == pytest.approx(1.00025e-3, rel=1e-3)


def test_mean_window_between_points():
    time = np.array([0.0, 1.0, 3.0])
    values = np.array([0.0, 2.0, 2.0])
    assert powerdown.mean_over(time, values, 0.5, 2.0) == pytest.approx(2.75 / 1.5)


@pytest.mark.parametrize("start, stop", [(0.0, 25e-6), (-1e-6, 5e-6), (10e-6, 10e-6), (12e-6, 11e-6)])
def test_mean_window_outside_or_empty(start, stop):
    time = np.linspace(0, 20e-6, 101)
    with pytest.raises(MeasureError):
        powerdown.mean_over(time, np.ones_like(time), start, stop)


def test_mean_garbled_input():
    time = np.linspace(0, 20e-6, 101)
    values = np.ones_like(time)
    with pytest.raises(MeasureError):
        powerdown.mean_over(time[::-1], values, 15e-6, 20e-6)
    with pytest.raises(MeasureError):
        powerdown.mean_over(time, values[:-1], 15e-6, 20e-6)
    values[50] = np.nan
    with pytest.raises(MeasureError):
        powerdown.mean_over(time, values, 5e-6, 20e-6)
    with pytest.raises(MeasureError):
        powerdown.mean_over([0.0], [1.0], 0.0, 1.0)


# VALUE AT A TIME

def test_value_interpolated():
    assert powerdown.value_at([0.0, 1.0, 2.0], [0.0, 10.0, 30.0], 1.5) == pytest.approx(20.0)


def test_value_outside_or_garbled():
    with pytest.raises(MeasureError):
        powerdown.value_at([0.0, 1.0], [0.0, 1.0], 1.5)
    with pytest.raises(MeasureError):
        powerdown.value_at([0.0, 1.0], [0.0, np.inf], 0.9)
    with pytest.raises(MeasureError):
        powerdown.value_at([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


# DIFFERENCE

def test_difference_both_orders():
    assert powerdown.difference_pct(30.3, 30.0) == pytest.approx(1.0)
    assert powerdown.difference_pct(29.7, 30.0) == pytest.approx(1.0)
    assert powerdown.difference_pct(60.0, 30.0) == pytest.approx(100.0)


@pytest.mark.parametrize("value, reference", [(0.0, 30.0), (30.0, 0.0), (-30.0, 30.0), (float("nan"), 30.0)])
def test_difference_rejects(value, reference):
    with pytest.raises(MeasureError):
        powerdown.difference_pct(value, reference)


# LOGIC LEVELS

def test_code_most_significant_first():
    assert powerdown.read_code([1.97, 0.01, 0.0, 0.02, 0.0], 1.98) == 16
    assert powerdown.read_code([0.0, 0.01, 0.0, 0.02, 1.8], 1.8) == 1
    assert powerdown.read_code([0.02], 1.62) == 0


@pytest.mark.parametrize("levels, supply", [([1.97, 0.9], 1.8), ([float("nan")], 1.8), ([1.8], 0.0)])
def test_code_undecided(levels, supply):
    with pytest.raises(MeasureError):
        powerdown.read_code(levels, supply)


# SELECTIVITY WITH A FLOOR

@pytest.mark.parametrize("rejected", [(0.1, 0.05), (0.05, 0.1)])
def test_selectivity_takes_the_larger_tone(rejected):
    assert powerdown.selectivity_db(10.0, rejected, 1e-3) == pytest.approx(40.0)


def test_selectivity_floor_fails_a_dead_filter():
    assert powerdown.selectivity_db(1.65e-6, (1e-6, 2e-7), 65e-6) == pytest.approx(-31.9, abs=0.05)
    assert powerdown.selectivity_db(12.7e-3, (0.233e-3, 0.212e-3), 65e-6) == pytest.approx(34.73, abs=0.01)


@pytest.mark.parametrize("centre, rejected, floor", [(0.0, (0.1, 0.1), 1e-3), (1.0, (float("nan"), 0.1), 1e-3),
                                                     (1.0, (0.1, 0.1), 0.0), (1.0, (-0.1, 0.1), 1e-3)])
def test_selectivity_rejects(centre, rejected, floor):
    with pytest.raises(MeasureError):
        powerdown.selectivity_db(centre, rejected, floor)


# FUNCTION TONES AT THE OUTPUT

def three_tones(time, amplitudes):
    return sum(amplitude * np.sin(2 * np.pi * frequency * time + 0.2 * index)
               for index, ((frequency, _), amplitude) in enumerate(zip(bench.FUNCTION_TONES, amplitudes)))


def test_function_selectivity_known_tones():
    time = np.linspace(0, bench.FUNCTION_STOP_S, 240001)
    vout = three_tones(time, (0.1e-3, 10e-3, 0.05e-3))
    assert bench.output_tones(time, vout, bench.FUNCTION_STOP_S) == pytest.approx([0.1e-3, 10e-3, 0.05e-3], rel=1e-3)
    assert bench.selectivity(time, vout) == pytest.approx(40.0, abs=0.01)
    swapped = three_tones(time, (0.05e-3, 10e-3, 0.1e-3))
    assert bench.selectivity(time, swapped) == pytest.approx(40.0, abs=0.01)


def test_function_selectivity_voids_a_dead_filter():
    time = np.linspace(0, bench.FUNCTION_STOP_S, 240001)
    with pytest.raises(MeasureError):
        bench.selectivity(time, three_tones(time, (1e-7, 2e-6, 1e-7)))


def test_output_tones_window_outside_the_run():
    time = np.linspace(0, 5e-6, 1001)
    with pytest.raises(MeasureError):
        bench.output_tones(time, np.sin(time), bench.FUNCTION_STOP_S)
