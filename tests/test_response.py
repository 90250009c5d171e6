from pathlib import Path

import numpy as np
import pytest

from benches import measure, spice

CASES = Path(__file__).parent / "cases"
GRID = np.linspace(5e6, 100e6, 951)


def butterworth_bandpass(freq, f0, bw, gain_db=0.0):
    """Fourth-order band-pass from the second-order Butterworth low-pass."""
    s = 2j * np.pi * freq
    w0, band = 2 * np.pi * f0, 2 * np.pi * bw
    p = (s * s + w0 * w0) / (s * band)
    return gain_db + 20 * np.log10(np.abs(1 / (p * p + np.sqrt(2) * p + 1)))


def resonator_pair(freq, left, right, low=26e6, high=34e6, q=12):
    def resonator(centre):
        return 1 / (1 + 1j * q * (freq / centre - centre / freq))
    return 20 * np.log10(np.abs(left * resonator(low) + right * resonator(high)))


def write_table(path, freq, gain):
    path.write_text("".join(f" {f:.8e} {g:.8e} \n" for f, g in zip(freq, gain)))


# BUTTERWORTH BAND-PASS

@pytest.mark.parametrize("f0, bw, gain", [
    (30e6, 10e6, 0.0),
    (30e6, 10e6, -6.0),
    (25e6, 5e6, 3.0),
    (40e6, 15e6, 0.0),
    (30e6, 2e6, 0.0),
    (60e6, 20e6, 0.0),
])
def test_butterworth_recovered(f0, bw, gain):
    result = measure.response(GRID, butterworth_bandpass(GRID, f0, bw, gain))
    assert result.f0_mhz == pytest.approx(f0 / 1e6, rel=1e-3)
    assert result.bw_mhz == pytest.approx(bw / 1e6, rel=5e-3)
    assert result.gain_db == pytest.approx(gain, abs=0.01)

    attenuation = -butterworth_bandpass(np.array([10e6, 90e6]), f0, bw)
    assert result.rej10_db == pytest.approx(attenuation[0], abs=0.05)
    assert result.rej90_db == pytest.approx(attenuation[1], abs=0.05)


def test_geometric_not_arithmetic_centre():
    result = measure.response(GRID, butterworth_bandpass(GRID, 30e6, 10e6))
    arithmetic = (result.f_low_mhz + result.f_high_mhz) / 2
    assert arithmetic == pytest.approx(np.hypot(30, 5), rel=1e-3)
    assert result.f0_mhz == pytest.approx(30, rel=1e-3)


def test_through_wrdata_file(tmp_path):
    table = tmp_path / "gain.txt"
    write_table(table, GRID, butterworth_bandpass(GRID, 30e6, 10e6))
    data = spice.read_table(table, 2, rows=951)
    assert measure.response(data[:, 0], data[:, 1]).f0_mhz == pytest.approx(30, rel=1e-3)


def test_ngspice_table_of_stand_in():
    data = spice.read_table(CASES / "standin_ac_code15.txt", 2, rows=951)
    expected = 19.6 * np.exp(0.027615 * 15)
    assert measure.response(data[:, 0], data[:, 1]).f0_mhz == pytest.approx(expected, rel=2e-3)


# TWO PEAKS

@pytest.mark.parametrize("q, dip_deeper_than_3db", [(12, True), (4, False)])
def test_two_peaks_either_order(q, dip_deeper_than_3db):
    left_high = resonator_pair(GRID, 1.0, 0.97, q=q)
    right_high = resonator_pair(GRID, 0.97, 1.0, q=q)
    assert GRID[np.argmax(left_high)] < 30e6 < GRID[np.argmax(right_high)]

    middle = (GRID > 26e6) & (GRID < 34e6)
    dip = left_high.max() - left_high[middle].min()
    assert (dip > 3) == dip_deeper_than_3db

    first = measure.response(GRID, left_high)
    second = measure.response(GRID, right_high)
    assert first.f0_mhz == pytest.approx(second.f0_mhz, rel=5e-3)
    assert first.bw_mhz == pytest.approx(second.bw_mhz, rel=1e-2)

    # the band spans both peaks
    assert first.f_low_mhz < 26 and first.f_high_mhz > 34
    assert second.f_low_mhz < 26 and second.f_high_mhz > 34


# REJECTED RESPONSES

def test_no_lower_edge():
    gain = butterworth_bandpass(GRID, 8e6, 10e6)
    with pytest.raises(measure.MeasureError, match="below"):
        measure.response(GRID, gain)


def test_no_upper_edge():
    gain = butterworth_bandpass(GRID, 95e6, 20e6)
    with pytest.raises(measure.MeasureError, match="above"):
        measure.response(GRID, gain)


def test_flat_response():
    with pytest.raises(measure.MeasureError):
        measure.response(GRID, np.zeros_like(GRID))


@pytest.mark.parametrize("case", ["short", "nan", "descending", "shape"])
def test_bad_arrays(case):
    freq, gain = GRID.copy(), butterworth_bandpass(GRID, 30e6, 10e6)
    if case == "short":
        freq, gain = freq[::60], gain[::60]
    elif case == "nan":
        gain[400] = np.nan
    elif case == "descending":
        freq[500], freq[501] = freq[501], freq[500]
    else:
        gain = gain[:-1]
    with pytest.raises(measure.MeasureError):
        measure.response(freq, gain)


# TABLE FILES

def test_truncated_table():
    with pytest.raises(spice.TableError, match="cut off"):
        spice.read_table(CASES / "truncated_ac.txt", 2, rows=951)


def test_garbled_table():
    with pytest.raises(spice.TableError):
        spice.read_table(CASES / "garbled_ac.txt", 2, rows=951)


def test_table_short_by_whole_lines(tmp_path):
    table = tmp_path / "gain.txt"
    write_table(table, GRID[:700], butterworth_bandpass(GRID[:700], 30e6, 10e6))
    with pytest.raises(spice.TableError, match="rows"):
        spice.read_table(table, 2, rows=951)


def test_missing_table(tmp_path):
    with pytest.raises(spice.TableError, match="missing"):
        spice.read_table(tmp_path / "absent.txt", 2)


def test_empty_table(tmp_path):
    table = tmp_path / "gain.txt"
    table.write_text("")
    with pytest.raises(spice.TableError):
        spice.read_table(table, 2)


def test_table_not_increasing(tmp_path):
    table = tmp_path / "gain.txt"
    freq = GRID.copy()
    freq[10] = freq[9]
    write_table(table, freq, butterworth_bandpass(GRID, 30e6, 10e6))
    with pytest.raises(spice.TableError, match="increasing"):
        spice.read_table(table, 2)
