import numpy as np
import pytest

from benches.measure import MeasureError
from benches.rejection import check_drive, rejection


def sweep():
    return np.linspace(20e6, 40e6, 201)


def responses(freq):
    centre = np.abs(freq - 30e6) / 1e6
    return {"differential": -13.7 - 0.5 * centre,
            "common": np.full(freq.size, -95.0),
            "supply": -52.0 + 0.2 * np.where(freq > 32.5e6, 0.0, 1.0) * (freq / 1e6 - 30)}


def test_figures_at_centre_and_worst():
    freq = sweep()
    figures = rejection(freq, responses(freq))
    assert figures["psr_30mhz_db"] == pytest.approx(-52.0)
    assert figures["psr_db"] == pytest.approx(-51.5)
    assert figures["psr_worst_mhz"] == pytest.approx(32.5)
    assert figures["psrr_db"] == pytest.approx(-13.7 + 52.0)
    assert figures["cmrr_db"] == pytest.approx(-13.7 + 95.0)


def test_dead_filter_is_refused():
    freq = sweep()
    data = responses(freq)
    data["differential"] = np.full(freq.size, -120.0)
    with pytest.raises(MeasureError, match="not working"):
        rejection(freq, data)


def test_missing_drive_is_refused():
    freq = sweep()
    data = responses(freq)
    del data["common"]
    with pytest.raises(MeasureError, match="no common response"):
        rejection(freq, data)


def test_short_response_is_refused():
    freq = sweep()
    data = responses(freq)
    data["supply"] = data["supply"][:-1]
    with pytest.raises(MeasureError, match="differ in length"):
        rejection(freq, data)


def test_centre_outside_sweep_is_refused():
    freq = np.linspace(35e6, 40e6, 51)
    data = {name: values[:51] for name, values in responses(sweep()).items()}
    with pytest.raises(MeasureError, match="outside the sweep"):
        rejection(freq, data)


def test_drive_that_misses_the_pins_is_refused():
    with pytest.raises(MeasureError, match="supply drive"):
        check_drive("supply", np.zeros(201))
    check_drive("supply", np.full(201, 0.999))


def test_infinite_response_is_refused():
    freq = sweep()
    data = responses(freq)
    data["supply"] = np.full(freq.size, -np.inf)
    with pytest.raises(MeasureError, match="not finite"):
        rejection(freq, data)
