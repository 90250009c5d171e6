import math
from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


MIN_ROWS = 20


@dataclass
class Response:
    f0_mhz: float
    bw_mhz: float
    gain_db: float
    rej10_db: float
    rej90_db: float
    f_low_mhz: float
    f_high_mhz: float
    dip_db: float | None  # None when the band is too narrow for the sweep to resolve a dip


# INPUT CHECKS

def _check_axis(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(f"{name}: axis and values differ in shape")
    if len(x) < MIN_ROWS:
        raise MeasureError(f"{name}: only {len(x)} points, need at least {MIN_ROWS}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{name}: non-finite values")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name}: axis is not strictly increasing")
    return x, y


def _interp(x, xp, fp, name):
    if not xp[0] <= x <= xp[-1]:
        raise MeasureError(f"{name}: {x:g} lies outside the table ({xp[0]:g} to {xp[-1]:g})")
    return float(np.interp(x, xp, fp))


# BAND-PASS RESPONSE

def response(freq_hz, gain_db):
    """Centre frequency, bandwidth and rejection of a band-pass gain table.

    The band edges are the outermost -3 dB crossings around the global
    maximum, so a dip between two peaks never ends the band early.
    """
    freq, gain = _check_axis(freq_hz, gain_db, "response")
    gain = gain.astype(float)

    peak = int(np.argmax(gain))
    threshold = gain[peak] - 3.0
    above = gain >= threshold

    # lower edge
    if above[0]:
        raise MeasureError("response: no -3 dB edge below the peak inside the sweep")
    first = int(np.argmax(above))
    f_low = _crossing(freq, gain, first - 1, first, threshold)

    # upper edge
    if above[-1]:
        raise MeasureError("response: no -3 dB edge above the peak inside the sweep")
    last = len(gain) - 1 - int(np.argmax(above[::-1]))
    f_high = _crossing(freq, gain, last, last + 1, threshold)

    f0 = math.sqrt(f_low * f_high)
    centre = _interp(f0, freq, gain, "centre gain")
    return Response(
        f0_mhz=f0 / 1e6,
        bw_mhz=(f_high - f_low) / 1e6,
        gain_db=centre,
        rej10_db=centre - _interp(10e6, freq, gain, "gain at 10 MHz"),
        rej90_db=centre - _interp(90e6, freq, gain, "gain at 90 MHz"),
        f_low_mhz=f_low / 1e6,
        f_high_mhz=f_high / 1e6,
        dip_db=passband_dip(freq, gain, f_low, f_high) if resolves_dip(freq, f_low, f_high) else None,
    )


def resolves_dip(freq_hz, f_low, f_high):
    """True when the band holds the three points that a dip between two humps needs."""
    freq = np.asarray(freq_hz, dtype=float)
    return int(np.count_nonzero((freq >= f_low) & (freq <= f_high))) >= 3


def passband_dip(freq_hz, gain_db, f_low, f_high):
    """Deepest dip between two humps inside f_low to f_high, in dB; 0 for a single maximum.

    Each point is held against the highest gain on either side of it, so the figure is the lower
    of two humps less the least gain between them, taken over every pair of humps.
    """
    freq, gain = _check_axis(freq_hz, gain_db, "dip")
    band = gain[(freq >= f_low) & (freq <= f_high)].astype(float)
    if len(band) < 3:
        raise MeasureError(f"dip: {len(band)} points between {f_low:g} and {f_high:g} Hz")
    left = np.maximum.accumulate(band)
    right = np.maximum.accumulate(band[::-1])[::-1]
    walls = np.minimum(left[:-2], right[2:])
    return float(max(0.0, np.max(walls - band[1:-1])))


def _crossing(freq, gain, left, right, level):
    span = gain[right] - gain[left]
    return float(freq[left] + (level - gain[left]) * (freq[right] - freq[left]) / span)


# WAVEFORMS

def resample(time_s, values, start_s, stop_s, points):
    """Uniform samples on [start, stop), endpoint excluded."""
    time, values = _check_axis(time_s, values, "waveform")
    span = stop_s - start_s
    slack = 1e-6 * span
    if time[0] > start_s + slack or time[-1] < stop_s - slack:
        raise MeasureError(
            f"waveform: covers {time[0]:g} to {time[-1]:g} s, "
            f"window is {start_s:g} to {stop_s:g} s")
    grid = start_s + span * np.arange(points) / points
    return grid, np.interp(grid, time, values.astype(float))


def tone_amplitude(grid_s, samples, frequency_hz):
    """Peak amplitude of one tone by a single-bin DFT over whole periods."""
    phasor = np.exp(-2j * np.pi * frequency_hz * (grid_s - grid_s[0]))
    return float(2 * abs(np.dot(samples, phasor)) / len(samples))


def require_signal(output_peak, input_peak, what, floor_db=-40.0):
    """Fail when a tone at the output is more than floor_db under the tone at the input.

    A dead filter leaves only numerical residue at its output, whose ratios mean nothing.
    """
    if input_peak <= 0:
        raise MeasureError(f"{what}: input amplitude {input_peak:g} is not positive")
    level = 20 * math.log10(output_peak / input_peak) if output_peak > 0 else -math.inf
    if level < floor_db:
        raise MeasureError(f"{what}: output is {level:.1f} dB under the input, "
                           f"below {floor_db:g} dB, so the filter is not working")
    return level


def require_live(reference, live, gain_db, band_mhz, what):
    """Fail when a response is off the reference's centre gain by more than gain_db, or f0 is off the band."""
    step = live.gain_db - reference.gain_db
    if not math.isfinite(step) or abs(step) > gain_db:
        raise MeasureError(f"{what}: centre gain {live.gain_db:.2f} dB against {reference.gain_db:.2f} dB "
                           f"from the search, more than {gain_db:g} dB apart, "
                           f"so the filter is dead or mistuned")
    low, high = band_mhz
    if not low <= live.f0_mhz <= high:
        raise MeasureError(f"{what}: f0 {live.f0_mhz:.3f} MHz lies outside {low:g} to {high:g} MHz")
    return step


def thd_percent(time_s, values, fundamental_hz, start_s, periods,
                points_per_period=200, harmonics=5):
    stop_s = start_s + periods / fundamental_hz
    grid, samples = resample(time_s, values, start_s, stop_s, periods * points_per_period)
    fundamental = tone_amplitude(grid, samples, fundamental_hz)
    if fundamental <= 0:
        raise MeasureError("thd: no fundamental")
    distortion = [tone_amplitude(grid, samples, k * fundamental_hz)
                  for k in range(2, harmonics + 1)]
    return 100 * math.sqrt(sum(a * a for a in distortion)) / fundamental


# DC TRANSFER

def transfer_series(input_v, output, amplitude_v, degree=9):
    """Chebyshev series of a swept transfer curve over +-amplitude_v.

    Term k of the series is the k-th harmonic of the output for a cosine input
    of that amplitude, so the static curve gives its harmonics directly.
    """
    x, y = _check_axis(input_v, output, "transfer")
    inside = np.abs(x) <= amplitude_v * (1 + 1e-9)
    if x[0] > -amplitude_v * (1 - 1e-9) or x[-1] < amplitude_v * (1 - 1e-9):
        raise MeasureError(f"transfer: sweep {x[0]:g} to {x[-1]:g} does not cover +-{amplitude_v:g}")
    if np.count_nonzero(inside) < 4 * (degree + 1):
        raise MeasureError(f"transfer: {np.count_nonzero(inside)} points inside +-{amplitude_v:g}, "
                           f"too few for degree {degree}")
    series, (residual, *_) = np.polynomial.Chebyshev.fit(
        x[inside], y[inside].astype(float), degree, domain=[-amplitude_v, amplitude_v], full=True)
    rms = math.sqrt(float(residual[0]) / np.count_nonzero(inside)) if len(residual) else 0.0
    return series, rms


def hd3_percent(input_v, output, amplitude_v, degree=9):
    """Third harmonic over the fundamental for a sine of amplitude_v, from the Chebyshev series."""
    series, rms = transfer_series(input_v, output, amplitude_v, degree)
    first, third = abs(series.coef[1]), abs(series.coef[3])
    if first == 0:
        raise MeasureError("transfer: no fundamental")
    # the fit must resolve the third harmonic it reports
    if rms > 0.1 * third:
        raise MeasureError(f"transfer: fit residual {rms:.3g} is not small "
                           f"against the third harmonic {third:.3g}")
    return 100 * third / first


def slope_at_zero(input_v, output, amplitude_v, degree=9):
    series, _ = transfer_series(input_v, output, amplitude_v, degree)
    return float(series.deriv()(0.0))


def sweep_margins(vds, vdsat, current, off_amps):
    """Least |vds| - |vdsat| over the points where the device carries at least off_amps, and its index.

    Returns (None, None) for a device that is off over the whole sweep.
    """
    vds, vdsat, current = (np.asarray(values, dtype=float) for values in (vds, vdsat, current))
    if not vds.shape == vdsat.shape == current.shape or vds.ndim != 1 or len(vds) == 0:
        raise MeasureError("margins: sweep columns differ in length or are empty")
    if not (np.all(np.isfinite(vds)) and np.all(np.isfinite(vdsat)) and np.all(np.isfinite(current))):
        raise MeasureError("margins: non-finite values in the sweep")
    margin = np.where(np.abs(current) >= off_amps, np.abs(vds) - np.abs(vdsat), np.inf)
    index = int(np.argmin(margin))
    if not math.isfinite(margin[index]):
        return None, None
    return float(margin[index]), index


def corner_frequency(freq_hz, gain_db, drop_db=3.0):
    """First frequency where the gain falls drop_db under its value at the first point."""
    freq, gain = _check_axis(freq_hz, gain_db, "corner")
    gain = gain.astype(float)
    level = gain[0] - drop_db
    below = np.nonzero(gain < level)[0]
    if len(below) == 0:
        raise MeasureError(f"corner: gain stays within {drop_db:g} dB up to {freq[-1]:g} Hz")
    right = int(below[0])
    weight = (gain[right - 1] - level) / (gain[right - 1] - gain[right])
    return float(math.exp(math.log(freq[right - 1]) + weight * math.log(freq[right] / freq[right - 1])))


# LOOP STABILITY

def phase_margin(freq_hz, loop_gain):
    """Phase margin in degrees at the first unity-gain crossing of T.

    The loop gain is taken as positive at low frequency, so phase(T) starts
    near 0 (or near -90 for an integrating loop) and the margin is
    180 + phase(T). A table starting near +/-180 has its sign inverted and
    is rejected rather than reported with a margin off by 180 degrees.
    """
    freq, loop = _check_axis(freq_hz, loop_gain, "loop gain")
    loop = loop.astype(complex)
    if np.any(loop == 0):
        raise MeasureError("loop gain: zero magnitude in table")

    magnitude_db = 20 * np.log10(np.abs(loop))
    phase_deg = np.degrees(np.unwrap(np.angle(loop)))
    if not -135.0 <= phase_deg[0] <= 45.0:
        raise MeasureError(
            f"loop gain: phase starts at {phase_deg[0]:.1f} deg, sign looks inverted")

    falling = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if len(falling) == 0:
        raise MeasureError("loop gain: no unity-gain crossing inside the table")
    i = int(falling[0])

    # crossing found on the dB scale
    weight = magnitude_db[i] / (magnitude_db[i] - magnitude_db[i + 1])
    phase = phase_deg[i] + weight * (phase_deg[i + 1] - phase_deg[i])
    return 180.0 + float(phase)


# HEADROOM

def least_margin(text):
    """Smallest |vds| - |vdsat| and its device name.

    Reads either a plain table (name vds vdsat per line, '*' or '#' comments)
    or the column blocks printed by ngspice 'show ... : vds vdsat'. Absolute
    values are used because PMOS values may be printed negative.
    """
    margins = margin_table(text)
    name = min(margins, key=margins.get)
    return name, margins[name]


def margin_table(text):
    """{device: |vds| - |vdsat|} from the same inputs as least_margin."""
    margins = _show_blocks(text) if _is_show_output(text) else _plain_table(text)
    if not margins:
        raise MeasureError("margins: no devices found")
    return margins


def _number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"margins: '{token}' is not a number ({where})") from None
    if not math.isfinite(value):
        raise MeasureError(f"margins: non-finite value ({where})")
    return value


def _store(margins, name, vds, vdsat):
    if name in margins:
        raise MeasureError(f"margins: device {name} listed twice")
    margins[name] = abs(vds) - abs(vdsat)


def _plain_table(text):
    margins = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line[0] in "*#":
            continue
        fields = line.split()
        if len(fields) != 3:
            raise MeasureError(f"margins: line {number} has {len(fields)} fields, expected 3")
        if fields[1].lower() == "vds":
            continue
        where = f"line {number}"
        _store(margins, fields[0], _number(fields[1], where), _number(fields[2], where))
    return margins


def _is_show_output(text):
    return any(line.split()[:1] == ["device"] for line in text.splitlines())


def _show_blocks(text):
    margins = {}
    names = None
    rows = {}

    def flush():
        if names is None:
            return
        for key in ("vds", "vdsat"):
            if key not in rows or len(rows[key]) != len(names):
                raise MeasureError(f"margins: show block for {names} lacks a full {key} row")
        for column, name in enumerate(names):
            where = f"device {name}"
            _store(margins, name, _number(rows["vds"][column], where),
                   _number(rows["vdsat"][column], where))

    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "device":
            flush()
            names, rows = fields[1:], {}
        elif names is not None and fields[0] in ("vds", "vdsat"):
            rows[fields[0]] = fields[1:]
    flush()
    return margins
