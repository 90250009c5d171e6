from pathlib import Path

import numpy as np
import pytest

from benches import measure, spice

CASES = Path(__file__).parent / "cases"
GRID = np.linspace(5e6, 100e6, 951)


def chebyshev_bandpass(freq, f0, bw, ripple_db):
    """Fourth-order band-pass from the second-order Chebyshev low-pass, bw across the ripple band."""
    epsilon2 = 10 ** (ripple_db / 10) - 1
    omega = (freq / f0 - f0 / freq) * f0 / bw
    return -10 * np.log10(1 + epsilon2 * (2 * omega ** 2 - 1) ** 2)


def butterworth_bandpass(freq, f0, bw):
    s = 2j * np.pi * freq
    w0, band = 2 * np.pi * f0, 2 * np.pi * bw
    p = (s * s + w0 * w0) / (s * band)
    return 20 * np.log10(np.abs(1 / (p * p + np.sqrt(2) * p + 1)))


def knots(gains):
    """Piecewise-linear response through gains at 5, 20, 26, 30, 34, 40 and 100 MHz."""
    return np.interp(GRID, np.array([5, 20, 26, 30, 34, 40, 100]) * 1e6, gains)


def resonator_pair(freq, left, right, q):
    def resonator(centre):
        return 1 / (1 + 1j * q * (freq / centre - centre / freq))
    return 20 * np.log10(np.abs(left * resonator(26e6) + right * resonator(34e6)))


def hump_reference(freq, gain, f_low_mhz, f_high_mhz):
    """Lower of the two local maxima less the least gain between them, by scanning the slopes."""
    band = gain[(freq >= f_low_mhz * 1e6) & (freq <= f_high_mhz * 1e6)]
    slope = np.sign(np.diff(band))
    peaks = [i + 1 for i in range(len(slope) - 1) if slope[i] > 0 and slope[i + 1] < 0]
    assert len(peaks) == 2
    first, second = peaks
    return min(band[first], band[second]) - band[first:second + 1].min()


# KNOWN DIPS

def test_chebyshev_ripple():
    result = measure.response(GRID, chebyshev_bandpass(GRID, 30e6, 10e6, 0.5))
    assert result.dip_db == pytest.approx(0.5, abs=0.01)


def test_butterworth_has_no_dip():
    result = measure.response(GRID, butterworth_bandpass(GRID, 30e6, 10e6))
    assert result.dip_db == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("gains", [
    [-40, -10, 0.0, -1.0, -0.4, -10, -40],
    [-40, -10, -0.4, -1.0, 0.0, -10, -40],
])
def test_unequal_humps_either_order(gains):
    # the lower hump sets the dip, never the higher one (1.0 dB)
    result = measure.response(GRID, knots(gains))
    assert result.dip_db == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("left, right, q", [(1.0, 0.9, 4), (0.9, 1.0, 4), (1.0, 0.97, 12), (0.97, 1.0, 12)])
def test_resonator_pair_against_reference(left, right, q):
    gain = resonator_pair(GRID, left, right, q)
    result = measure.response(GRID, gain)
    expected = hump_reference(GRID, gain, result.f_low_mhz, result.f_high_mhz)
    assert expected > 0.1
    assert result.dip_db == pytest.approx(expected, abs=1e-9)


def test_dip_outside_the_band_ignored():
    # a notch at 60 MHz, far under the -3 dB edges, is no passband dip
    gain = butterworth_bandpass(GRID, 30e6, 10e6)
    gain = gain + np.where(np.abs(GRID - 60e6) < 1e6, -10.0, 0.0)
    assert measure.response(GRID, gain).dip_db == pytest.approx(0.0, abs=1e-9)


# BAD TABLES

def test_truncated_table_fails():
    with pytest.raises(spice.TableError):
        spice.read_table(CASES / "truncated_ac.txt", 2, rows=951)


def test_garbled_table_fails():
    with pytest.raises(spice.TableError):
        spice.read_table(CASES / "garbled_ac.txt", 2, rows=951)


def test_table_ending_inside_the_band_fails():
    inside = GRID < 32e6
    with pytest.raises(measure.MeasureError, match="above"):
        measure.response(GRID[inside], chebyshev_bandpass(GRID[inside], 30e6, 10e6, 0.5))


def test_non_finite_gain_fails():
    gain = chebyshev_bandpass(GRID, 30e6, 10e6, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.passband_dip(GRID, np.where(GRID == GRID[250], np.nan, gain), 25e6, 35e6)


def test_band_under_the_sweep_step_has_no_dip():
    # a 60 kHz band on a 100 kHz grid holds one point, too few to show two humps
    gain = butterworth_bandpass(GRID, 30e6, 60e3)
    result = measure.response(GRID, gain)
    assert result.bw_mhz < 0.1
    assert result.dip_db is None
    assert not measure.resolves_dip(GRID, 29.97e6, 30.03e6)
    assert measure.resolves_dip(GRID, 29.9e6, 30.1e6)


def test_band_without_points_fails():
    with pytest.raises(measure.MeasureError, match="points"):
        measure.passband_dip(GRID, chebyshev_bandpass(GRID, 30e6, 10e6, 0.5), 30.01e6, 30.09e6)
