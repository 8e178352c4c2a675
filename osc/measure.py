# ----------------------------------------------------------------------------
# measure.py    waveform measurements of the oscillator benches
# ----------------------------------------------------------------------------
import numpy as np


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Waveform input
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read waveform file {path}: {error}") from error
    if len(header) < 2:
        raise MeasureError(f"{path}: no vector names in the first line")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: expected {len(header)} columns in every row")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def window(time, value, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    keep = (time >= start) & (time <= stop)
    return time[keep], value[keep]


# ----------------------------------------------------------------------------
# Zero crossings and frequency
# ----------------------------------------------------------------------------

def rising_crossings(time, value, level=0.0):
    """Times at which value rises through level, linearly interpolated."""
    shifted = value - level
    below = shifted[:-1] < 0
    above = shifted[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -shifted[index] / (shifted[index + 1] - shifted[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, start, stop):
    """Mean frequency in Hz over whole periods between start and stop."""
    t, v = window(time, value, start, stop)
    crossings = rising_crossings(t, v - np.mean(v))
    if len(crossings) < 3:
        raise MeasureError("fewer than three rising zero crossings: no oscillation")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


# ----------------------------------------------------------------------------
# Envelopes and amplitude
# ----------------------------------------------------------------------------

def envelope(time, value, period):
    """Peak amplitude of each period, (max - min) / 2, at the period's centre."""
    if period <= 0:
        raise MeasureError("period must be positive")
    edges = np.arange(time[0], time[-1], period)
    centres, peaks = [], []
    for left, right in zip(edges[:-1], edges[1:]):
        keep = (time >= left) & (time < right)
        if np.count_nonzero(keep) < 4:
            raise MeasureError("waveform has fewer than four points a period")
        segment = value[keep]
        centres.append(0.5 * (left + right))
        peaks.append(0.5 * (segment.max() - segment.min()))
    return np.array(centres), np.array(peaks)


def amplitude(time, value, start, stop, period):
    """Mean peak amplitude over the window, in the unit of value."""
    t, v = window(time, value, start, stop)
    _, peaks = envelope(t, v, period)
    if len(peaks) < 3:
        raise MeasureError("window holds fewer than three periods")
    return float(np.mean(peaks))


def startup_time(time, value, enable, settled, period, fraction=0.9):
    """Time from enable until the envelope first reaches fraction of settled.

    settled is the amplitude before the disable. A wake-up whose envelope
    never reaches half of it is a dead start and raises.
    """
    if settled <= 0:
        raise MeasureError("settled amplitude must be positive")
    t, v = window(time, value, enable, time[-1])
    centres, peaks = envelope(t, v, period)
    if len(peaks) == 0 or peaks.max() < 0.5 * settled:
        raise MeasureError("wake-up reached less than half the settled amplitude")
    reached = np.nonzero(peaks >= fraction * settled)[0]
    if len(reached) == 0:
        raise MeasureError(f"wake-up never reached {fraction:.0%} of the settled amplitude")
    return float(centres[reached[0]] - enable)


# ----------------------------------------------------------------------------
# Logic timing
# ----------------------------------------------------------------------------

def edges(time, value, level):
    """Times of every crossing of level, either direction, interpolated."""
    shifted = value - level
    index = np.nonzero(np.sign(shifted[:-1]) * np.sign(shifted[1:]) < 0)[0]
    fraction = -shifted[index] / (shifted[index + 1] - shifted[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def settle_cycles(time, clock, release, code_bits, level):
    """Reference cycles from reset release to the last edge of any code bit.

    Counts the rising clock edges after release up to and including the one
    that launched the last code edge.
    """
    last = release
    for bit in code_bits:
        after = edges(time, bit, level)
        after = after[after > release]
        if len(after):
            last = max(last, after[-1])
    clock_edges = rising_crossings(time, clock, level)
    counted = clock_edges[(clock_edges > release) & (clock_edges <= last)]
    if last > release and len(counted) == 0:
        raise MeasureError("the code moved with no clock edge after reset")
    return int(len(counted))


def code_value(time, code_bits, level, at):
    """Integer read from bits (most significant first) at time at."""
    code = 0
    for bit in code_bits:
        code = 2 * code + int(np.interp(at, time, bit) > level)
    return code


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def average_power(time, supplies, start, stop):
    """Mean power in W over the window; supplies is a list of (volts, amps drawn)."""
    return sum(average(time, volts * amps, start, stop) for volts, amps in supplies)


def average(time, value, start, stop):
    """Time average of value over the window."""
    t, v = window(time, value, start, stop)
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))
