import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import trapezoid
from scipy.signal import get_window

CLOCK_PERIOD = 20e-9


class MeasureError(ValueError):
    """A waveform that does not hold what the measurement needs."""


@dataclass
class Burst:
    start: float  # rising edge of the first stroke
    stop: float  # falling edge of the last stroke
    strokes: int


@dataclass
class LimitCycle:
    start: float
    stop: float
    cycles: int
    period: float
    strokes_per_burst: float
    bursts: list


# WAVEFORM HELPERS

def _arrays(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value)
    if value.dtype.kind == "c":
        raise MeasureError("complex data where a waveform is expected")
    value = value.astype(float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"time and value differ in shape ({time.shape} and {value.shape})")
    if len(time) < 2:
        raise MeasureError("fewer than two samples")
    if not (np.isfinite(time).all() and np.isfinite(value).all()):
        raise MeasureError("non-finite sample")
    if (np.diff(time) < 0).any():
        raise MeasureError("time runs backwards")
    return time, value


def _window(time, value, start=None, stop=None):
    time, value = _arrays(time, value)
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(
            f"window {start:.6g} to {stop:.6g} s is empty or outside the record "
            f"({time[0]:.6g} to {time[-1]:.6g} s)"
        )
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_value = np.concatenate(([edges[0]], value[inside], [edges[1]]))
    return window_time, window_value


# LEVELS AND EDGES

def peak_to_peak(time, value, start=None, stop=None):
    _, window_value = _window(time, value, start, stop)
    return float(window_value.max() - window_value.min())


def mean(time, value, start=None, stop=None):
    """Time-weighted mean over the window (trapezoid)."""
    window_time, window_value = _window(time, value, start, stop)
    return float(trapezoid(window_value, window_time) / (window_time[-1] - window_time[0]))


def crossings(time, value, level, edge="rising", start=None, stop=None):
    """Interpolated times where the waveform passes level on the given edge."""
    if edge not in ("rising", "falling", "both"):
        raise MeasureError(f"unknown edge '{edge}'")
    window_time, window_value = _window(time, value, start, stop)
    above = window_value >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rising":
        change = change[above[change + 1]]
    elif edge == "falling":
        change = change[~above[change + 1]]

    before, after = window_value[change], window_value[change + 1]
    fraction = (level - before) / (after - before)
    return window_time[change] + fraction * (window_time[change + 1] - window_time[change])


def period(time, value, level=None, edge="rising", start=None, stop=None):
    """Mean interval between successive crossings of level (default mid-range)."""
    if level is None:
        _, window_value = _window(time, value, start, stop)
        level = 0.5 * (window_value.max() + window_value.min())
    times = crossings(time, value, level, edge, start, stop)
    if len(times) < 2:
        raise MeasureError(f"{len(times)} {edge} crossing(s) of {level:.6g}, two are needed")
    return float(np.mean(np.diff(times)))


# STROKES AND LIMIT CYCLES

def bursts(time, phase, vdd, clock_period=CLOCK_PERIOD, gap=1.5):
    """Group the high pulses of the pass-device phase into bursts."""
    level = 0.5 * vdd
    rises = crossings(time, phase, level, "rising")
    falls = crossings(time, phase, level, "falling")
    if len(rises) == 0:
        raise MeasureError(f"the phase never rises through {level:.6g} V, no strokes")

    groups = np.split(rises, np.flatnonzero(np.diff(rises) > gap * clock_period) + 1)
    found = []
    for group in groups:
        later = falls[falls > group[-1]]
        stop = later[0] if len(later) else group[-1]
        found.append(Burst(start=float(group[0]), stop=float(stop), strokes=len(group)))
    return found


def limit_cycle(time, phase, vdd, clock_period=CLOCK_PERIOD, skip=1):
    """Whole limit cycles, from the start of burst skip to the start of the last burst."""
    found = bursts(time, phase, vdd, clock_period)
    if len(found) < skip + 2:
        raise MeasureError(
            f"{len(found)} burst(s) in the record, {skip + 2} are needed for one whole cycle "
            f"after skipping {skip}"
        )
    kept = found[skip:]
    cycles = len(kept) - 1
    start, stop = kept[0].start, kept[-1].start
    return LimitCycle(
        start=start,
        stop=stop,
        cycles=cycles,
        period=(stop - start) / cycles,
        strokes_per_burst=float(np.mean([burst.strokes for burst in kept[:-1]])),
        bursts=kept,
    )


# SPECTRUM

def spectrum(time, value, start=None, stop=None, step=1e-9):
    """One-sided amplitude spectrum, dB of the peak amplitude against 1 V.

    The window should hold whole cycles, so that the Hann window puts each line on a bin.
    """
    window_time, window_value = _window(time, value, start, stop)
    span = window_time[-1] - window_time[0]
    count = int(round(span / step))
    if count < 16:
        raise MeasureError(f"window of {span:.3g} s holds only {count} steps of {step:.3g} s")

    uniform = window_time[0] + np.arange(count) * (span / count)
    samples = np.interp(uniform, window_time, window_value)
    samples = samples - samples.mean()
    taper = get_window("hann", count)
    amplitude = np.abs(np.fft.rfft(samples * taper)) * 2.0 / taper.sum()
    amplitude[0] /= 2.0
    frequency = np.fft.rfftfreq(count, span / count)
    with np.errstate(divide="ignore"):
        level = 20.0 * np.log10(amplitude)
    return frequency, level


def largest_spur(frequency, level, lowest=0.0):
    """Frequency and level of the largest line above lowest, leaving out DC."""
    frequency = np.asarray(frequency, dtype=float)
    level = np.asarray(level, dtype=float)
    candidates = np.flatnonzero((frequency > 0) & (frequency >= lowest))
    if len(candidates) == 0:
        raise MeasureError("no spectrum line above DC")
    best = candidates[np.argmax(level[candidates])]
    if not np.isfinite(level[best]):
        raise MeasureError("the spectrum is empty, the waveform is constant")
    return float(frequency[best]), float(level[best])


# SETTLING

def settle_time(time, value, start, final=None, fraction=0.05, final_fraction=0.2):
    """Time after start from which the waveform stays within fraction of its final value.

    The final value is given, or else the mean of the last final_fraction of the record.
    """
    time, value = _arrays(time, value)
    if final is None:
        if not 0 < final_fraction <= 1:
            raise MeasureError(f"final fraction {final_fraction} is not in (0, 1]")
        final = mean(time, value, time[-1] - final_fraction * (time[-1] - time[0]), time[-1])
    band = fraction * abs(final)
    if band == 0:
        raise MeasureError("the final value is zero, so the settling band is empty")

    window_time, window_value = _window(time, value, start)
    outside = np.abs(window_value - final) > band
    if outside[-1]:
        raise MeasureError(
            f"the waveform ends {window_value[-1]:.6g}, outside {final:.6g} +/- {band:.3g}"
        )
    if not outside.any():
        return 0.0

    last = np.flatnonzero(outside)[-1]
    edge = final + math.copysign(band, window_value[last] - final)
    fraction_of_step = (edge - window_value[last]) / (window_value[last + 1] - window_value[last])
    crossing = window_time[last] + fraction_of_step * (window_time[last + 1] - window_time[last])
    return float(crossing - float(start))


# CORNERS

def worst(values, sense=None, *, target=None):
    """Worst (corner, value) of a mapping: sense 'max' or 'min', or farthest from target."""
    if (sense is None) == (target is None):
        raise MeasureError("give either sense ('max' or 'min') or target")
    if sense not in (None, "max", "min"):
        raise MeasureError(f"unknown sense '{sense}'")
    items = list(dict(values).items())
    if not items:
        raise MeasureError("no values to compare")
    for corner, value in items:
        if not isinstance(value, (int, float, np.number)) or not math.isfinite(value):
            raise MeasureError(f"corner '{corner}' has no usable value ({value!r})")

    if target is not None:
        return max(items, key=lambda item: abs(item[1] - target))
    if sense == "max":
        return max(items, key=lambda item: item[1])
    return min(items, key=lambda item: item[1])
