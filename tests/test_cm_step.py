import math

import numpy as np
import pytest

from benches.cm_step import step_response
from benches.measure import MeasureError

TIME = np.linspace(0, 500e-9, 5001)
STEP = 50e-9
END = 450e-9


def first_order(tau, change=0.01):
    after = np.clip(TIME - STEP, 0, None)
    return 0.68 + change * (1 - np.exp(-after / tau))


def second_order(zeta, omega, change=0.01):
    after = np.clip(TIME - STEP, 0, None)
    damped = omega * math.sqrt(1 - zeta ** 2)
    envelope = np.exp(-zeta * omega * after)
    shape = 1 - envelope * (np.cos(damped * after) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(damped * after))
    return 0.68 + change * shape


def test_first_order_settles_in_four_time_constants():
    settle, overshoot, change = step_response(TIME, first_order(10e-9), STEP, END)
    assert settle == pytest.approx(10e-9 * math.log(50), rel=0.01)
    assert overshoot == pytest.approx(0, abs=1e-6)
    assert change == pytest.approx(0.01, rel=1e-3)


def test_slower_loop_reads_twice_the_time():
    fast, _, _ = step_response(TIME, first_order(10e-9), STEP, END)
    slow, _, _ = step_response(TIME, first_order(20e-9), STEP, END)
    assert slow / fast == pytest.approx(2, rel=0.02)


def test_overshoot_of_a_second_order_loop():
    zeta = 0.456  # 20 % overshoot
    settle, overshoot, _ = step_response(TIME, second_order(zeta, 2 * math.pi * 20e6), STEP, END)
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=0.02)
    assert 20e-9 < settle < 80e-9


def test_falling_step_reads_as_the_rising_one():
    zeta = 0.3
    rising = step_response(TIME, second_order(zeta, 2 * math.pi * 20e6, 0.01), STEP, END)
    falling = step_response(TIME, second_order(zeta, 2 * math.pi * 20e6, -0.01), STEP, END)
    assert falling[0] == pytest.approx(rising[0])
    assert falling[1] == pytest.approx(rising[1])
    assert falling[2] == pytest.approx(-rising[2])


def test_window_outside_the_run_fails():
    with pytest.raises(MeasureError, match="outside"):
        step_response(TIME, first_order(10e-9), STEP, 600e-9)


def test_short_input_fails():
    with pytest.raises(MeasureError):
        step_response(TIME[:1], first_order(10e-9)[:1], STEP, END)


def test_step_that_moves_nothing_fails():
    with pytest.raises(MeasureError, match="moved"):
        step_response(TIME, np.full_like(TIME, 0.68), STEP, END)
