import numpy as np
import pytest

from biaspump.measure import (
    MeasureError,
    crossings,
    largest_spur,
    limit_cycle,
    mean,
    peak_to_peak,
    period,
    settle_time,
    spectrum,
    worst,
)


# KNOWN SAWTOOTH

def test_sawtooth_limit_cycle(limit_cycle_record):
    record = limit_cycle_record
    cycle = limit_cycle(record.time, record.phase, record.vdd)
    start, stop = record.window

    assert cycle.start == pytest.approx(start, abs=1e-12)
    assert cycle.stop == pytest.approx(stop, abs=1e-12)
    assert cycle.cycles == 6
    assert cycle.strokes_per_burst == record.strokes
    assert cycle.period == pytest.approx(record.period, rel=0.01)


def test_sawtooth_ripple_mean_and_period(limit_cycle_record):
    record = limit_cycle_record
    start, stop = record.window
    vbb = record.vbb

    assert peak_to_peak(record.time, vbb, start, stop) == pytest.approx(record.ripple, rel=0.01)
    assert mean(record.time, vbb, start, stop) == pytest.approx(record.mean, abs=0.5e-3)
    assert period(record.time, vbb, start=start, stop=stop) == pytest.approx(record.period, rel=0.01)


def test_settling_burst_is_skipped(limit_cycle_record):
    record = limit_cycle_record
    cycle = limit_cycle(record.time, record.phase, record.vdd, skip=0)

    assert cycle.start == pytest.approx(record.first_burst, abs=1e-12)
    assert cycle.strokes_per_burst == pytest.approx((5 + 6 * 3) / 7)


def test_falling_edge_sawtooth_is_not_the_rising_one(limit_cycle_record):
    record = limit_cycle_record
    start, stop = record.window
    vbb = record.vbb
    mirrored = 2 * record.mean - vbb

    # With a slow rise, vbb passes its mean halfway up the ramp after the last stroke
    last_stroke_end = start + 2 * record.clock_period + record.stroke_delay + record.stroke_fall
    expected = last_stroke_end + 0.5 * record.ripple / record.slope
    rising = crossings(record.time, vbb, record.mean, "rising", start, stop)
    assert rising[0] == pytest.approx(expected, abs=1e-9)

    # With a slow fall, the rising crossing sits inside the burst instead
    rising = crossings(record.time, mirrored, record.mean, "rising", start, stop)
    assert start < rising[0] < start + 3 * record.clock_period

    falling = crossings(record.time, vbb, record.mean, "falling", start, stop)
    assert start < falling[0] < start + 3 * record.clock_period
    assert len(falling) == len(rising) == 6


def test_sawtooth_spur(limit_cycle_record):
    record = limit_cycle_record
    start, stop = record.window

    # Fundamental of one cycle by direct Fourier sum on a fine grid
    count = 137000
    one_cycle = record.vbb_at(start + np.arange(count) * record.period / count)
    fundamental = 2 * abs(np.sum(one_cycle * np.exp(-2j * np.pi * np.arange(count) / count))) / count

    frequency, level = spectrum(record.time, record.vbb, start, stop)
    spur_frequency, spur_level = largest_spur(frequency, level)
    assert spur_frequency == pytest.approx(1 / record.period, rel=0.01)
    assert spur_level == pytest.approx(20 * np.log10(fundamental), abs=0.2)


def test_sine_spectrum_level():
    time = np.linspace(0, 2e-6, 4001)
    value = -1.2 + 10e-3 * np.sin(2 * np.pi * 3e6 * time)

    spur_frequency, spur_level = largest_spur(*spectrum(time, value))
    assert spur_frequency == pytest.approx(3e6, rel=1e-6)
    assert spur_level == pytest.approx(-40.0, abs=0.05)


# SETTLING

def test_settle_exponential():
    tau = 0.5e-6
    time = np.linspace(0, 10e-6, 20001)
    value = np.where(time < 1e-6, 0.0, -1.2 * (1 - np.exp(-(time - 1e-6) / tau)))

    settle = settle_time(time, value, 0.8e-6)
    assert settle == pytest.approx(0.2e-6 + tau * np.log(20), rel=0.01)


def test_settle_waits_for_the_last_exit():
    time = np.array([0, 1, 2, 3, 10]) * 1e-6
    value = np.array([0.0, 0.0, -1.3, -1.2, -1.2])

    # Enters the 60 mV band at 1.88 us, overshoots, and is back for good at 2.4 us
    assert settle_time(time, value, 0.5e-6, final=-1.2) == pytest.approx(1.9e-6, rel=1e-6)


def test_settle_from_final_fraction():
    time = np.linspace(0, 10e-6, 1001)
    value = np.where(time < 2e-6, 0.0, -1.2)

    assert settle_time(time, value, 1e-6) == pytest.approx(1e-6, abs=11e-9)


def test_settle_fails_when_never_settled():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError, match="outside"):
        settle_time(time, -0.2e6 * time, 0.0)
    with pytest.raises(MeasureError, match="zero"):
        settle_time(time, np.zeros_like(time), 0.0)


# MISSING OR BAD WAVEFORMS

def test_period_needs_two_crossings():
    time = np.linspace(0, 1e-6, 101)
    value = np.where(time < 0.5e-6, 0.0, 1.0)
    with pytest.raises(MeasureError, match="two are needed"):
        period(time, value, level=0.5)


def test_limit_cycle_needs_whole_cycles(limit_cycle_record):
    record = limit_cycle_record
    cut = record.time < record.first_burst + 1.5 * record.period
    with pytest.raises(MeasureError, match="burst"):
        limit_cycle(record.time[cut], record.phase[cut], record.vdd)
    with pytest.raises(MeasureError, match="no strokes"):
        limit_cycle(record.time, np.zeros_like(record.time), record.vdd)


@pytest.mark.parametrize(
    "time, value, message",
    [
        ([0, 1, 2], [0.0, np.nan, 1.0], "non-finite"),
        ([0, 2, 1], [0.0, 1.0, 2.0], "backwards"),
        ([0, 1], [0.0, 1.0, 2.0], "shape"),
    ],
)
def test_bad_waveform(time, value, message):
    with pytest.raises(MeasureError, match=message):
        peak_to_peak(time, value)


def test_window_outside_record():
    with pytest.raises(MeasureError, match="outside"):
        mean([0, 1, 2], [0.0, 1.0, 2.0], 1.5, 3.0)


# WORST CORNER

RIPPLE_MV = {"tt": 31.5, "ss_cold": 24.0, "ff_hot": 46.2, "sf_cold": 28.0}
RATIO = {"tt": 0.97, "ss_cold": 0.93, "ff_hot": 0.98, "fs_cold": 0.91}
VBB_MEAN = {"tt": -1.19, "ss_cold": -1.27, "ff_hot": -1.14, "sf_cold": -1.22}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize(
    "values, sense, target, expected",
    [
        (RIPPLE_MV, "max", None, ("ff_hot", 46.2)),
        (RATIO, "min", None, ("fs_cold", 0.91)),
        (VBB_MEAN, None, -1.2, ("ss_cold", -1.27)),
    ],
)
def test_worst_in_both_orders(order, values, sense, target, expected):
    ordered = dict(list(values.items())[::order])
    assert worst(ordered, sense, target=target) == expected


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize(
    "values, expected",
    [
        ({"low": -1.23, "high": -1.16}, ("high", -1.16)),
        ({"low": -1.25, "high": -1.17}, ("low", -1.25)),
    ],
)
def test_worst_distance_on_both_sides(order, values, expected):
    ordered = dict(list(values.items())[::order])
    assert worst(ordered, target=-1.2) == expected


@pytest.mark.parametrize(
    "values, sense",
    [
        ({}, "max"),
        ({"tt": 1.0, "ff_hot": float("nan")}, "max"),
        ({"tt": None}, "min"),
        ({"tt": 1.0}, "largest"),
    ],
)
def test_worst_rejects_bad_input(values, sense):
    with pytest.raises(MeasureError):
        worst(values, sense)
