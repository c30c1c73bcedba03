import math
import numbers
from dataclasses import dataclass, fields

import numpy as np

from .measure import MeasureError, largest_spur, limit_cycle, mean, peak_to_peak, spectrum

TARGET = -1.20
PHASE_WIDTH = 9e-9  # pass phase high time, for the burst finder only
PHASE_LEVEL = 1.0
LIFT_TIME = 10e-12  # the step is drawn as a 10 ps edge


class ModelError(ValueError):
    """Parameters or a load that the model cannot run with."""


PAIRS = ("v_charge", "q_charge")


def _finite(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


@dataclass(frozen=True)
class Parameters:
    c_well: float  # F, well and load capacitance
    v_low: float  # V, a pumping decision ends at a sample below
    v_high: float  # V, a resting decision ends at a sample above
    t_sample: float  # s, rising clock edge to the detector's sample
    t_react: float  # s, a step in vbb to the preamplifier's outputs crossing
    t_stroke: float  # s, rising clock edge to pass turn-on
    t_transfer: float  # s, pass turn-on to the end of the charge transfer
    lift: float  # V, start-of-stroke step
    v_charge: tuple  # V, two well voltages of the pump bench
    q_charge: tuple  # C, stroke charge at those voltages
    i_divider: float  # A, detector divider current into the well
    period: float = 20e-9
    clock_phase: float = 5e-9  # first rising edge

    @classmethod
    def from_mapping(cls, values):
        if not isinstance(values, dict):
            raise ModelError(f"parameters must be a mapping of names to values, not {type(values).__name__}")
        values = {key: tuple(value) if isinstance(value, list) else value for key, value in values.items()}
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in values and cls._required(name)]
        if missing:
            raise ModelError(f"missing parameter(s): {', '.join(missing)}")
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ModelError(f"unknown parameter(s): {', '.join(unknown)}")
        return cls(**values)

    @staticmethod
    def _required(name):
        return name not in ("period", "clock_phase")

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name in PAIRS:
                if not isinstance(value, tuple) or len(value) != 2:
                    raise ModelError(f"{field.name} must hold two numbers ({value!r})")
                items = value
            else:
                items = (value,)
            for item in items:
                if not _finite(item):
                    raise ModelError(f"{field.name} is not a finite number ({value!r})")
        for name in ("c_well", "period", "t_sample", "t_transfer"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive ({getattr(self, name):g})")
        for name in ("t_stroke", "t_react", "i_divider", "clock_phase"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative ({getattr(self, name):g})")
        if not self.v_low < self.v_high:
            raise ModelError(
                f"thresholds in the wrong order: v_low {self.v_low:g} V is not below "
                f"v_high {self.v_high:g} V"
            )
        if self.t_sample >= self.period:
            raise ModelError(
                f"t_sample must fall within one clock period ({self.t_sample:g} s against "
                f"{self.period:g} s)"
            )
        if self.t_react >= self.period:
            raise ModelError(
                f"t_react must be shorter than one clock period ({self.t_react:g} s against "
                f"{self.period:g} s)"
            )
        if self.t_stroke + LIFT_TIME + self.t_transfer >= self.period:
            raise ModelError(
                f"t_stroke + t_transfer must end within one clock period ({self.t_stroke:g} s + "
                f"{self.t_transfer:g} s against {self.period:g} s)"
            )
        if self.v_charge[0] == self.v_charge[1]:
            raise ModelError("v_charge holds the same voltage twice")

    def threshold(self, pumping):
        return self.v_low if pumping else self.v_high

    def charge(self, vbb):
        # q(vbb), a line through the pump bench's strokes at two well voltages
        (v_first, v_second), (q_first, q_second) = self.v_charge, self.q_charge
        return q_second + (q_first - q_second) * (vbb - v_second) / (v_first - v_second)


@dataclass
class Record:
    time: np.ndarray
    vbb: np.ndarray
    phase: np.ndarray
    strokes: np.ndarray  # pass turn-on times
    samples: np.ndarray  # sampling instants
    decisions: np.ndarray  # held decision after each sample, True while pumping


@dataclass
class Figures:
    iload: float
    vbb_mean: float
    mean_error: float  # against -1.20 V
    threshold_error: float  # middle of V_L and V_H against -1.20 V
    ripple: float
    strokes_per_burst: float
    burst_period: float
    spur_frequency: float
    spur_dbv: float
    regulating: bool
    capacity: float  # A, largest load held with a stroke at every edge


# PERIOD BY PERIOD

def simulate(parameters, iload, bursts=24, start=None, max_periods=400_000, max_run=2000):
    """vbb, piecewise linear, from start until the given number of bursts has ended.

    A burst longer than max_run strokes ends the record: the pump cannot hold the load.
    """
    p = parameters
    if not _finite(iload) or iload < 0:
        raise ModelError(f"iload must be a non-negative current ({iload!r})")
    if start is not None and not _finite(start):
        raise ModelError(f"start must be a well voltage ({start!r})")

    # dv/dt = (i_load + i_divider) / C_well between strokes
    slope = (iload + p.i_divider) / p.c_well

    now = 0.0
    vbb = p.v_low - 1e-3 if start is None else float(start)
    points = [(now, vbb)]

    def move(until, rate=slope):
        nonlocal now, vbb
        vbb += rate * (until - now)
        now = until
        points.append((now, vbb))

    decision = vbb > p.v_high
    strokes, samples, decisions = [], [], []
    run = ended = 0
    move(p.clock_phase)
    first = 0
    for count in range(max_periods):
        edge = p.clock_phase + count * p.period
        previous, first = first, len(points) - 1

        # stroke at edge + t_stroke while the held decision is pumping
        pumping = decision
        if pumping:
            turn_on = edge + p.t_stroke
            move(turn_on)

            # lift, then q(vbb) / C_well over t_transfer
            drop = p.lift + p.charge(vbb) / p.c_well
            move(turn_on + LIFT_TIME, slope + p.lift / LIFT_TIME)
            move(now + p.t_transfer, slope - drop / p.t_transfer)
            strokes.append(turn_on)
        move(edge + p.period)

        # sample at edge + t_sample against V_L while pumping, V_H while resting
        # The latch reads the preamplifier, which shows vbb as it was t_react earlier, so a
        # stroke that ends less than t_react before the sample is seen in part or not at
        # all, and a t_react beyond t_sample reaches into the period before. The decision
        # still gates the next edge only.
        sample = edge + p.t_sample
        period_time, period_vbb = zip(*points[previous:])
        sampled = float(np.interp(sample - p.t_react, period_time, period_vbb))
        decision = sampled > p.threshold(decision)
        samples.append(sample)
        decisions.append(decision)

        # burst count
        if pumping:
            run += 1
            if run > max_run:
                break
        elif run:
            run = 0
            ended += 1
            if ended > bursts:
                break

    time, vbb_points = (np.array(column) for column in zip(*points))
    keep = np.append(np.diff(time) > 0, True)
    time, vbb_points = time[keep], vbb_points[keep]
    strokes = np.array(strokes)

    # a rectangular pass phase, for the same burst finder as the benches
    edges = np.concatenate([strokes, strokes + PHASE_WIDTH])
    edges = np.concatenate([edges - 1e-12, edges + 1e-12])
    grid = np.union1d(time, edges[(edges > time[0]) & (edges < time[-1])])
    vbb_grid = np.interp(grid, time, vbb_points)
    index = np.searchsorted(strokes, grid, side="right") - 1
    since = grid - strokes[np.clip(index, 0, None)] if len(strokes) else np.full_like(grid, np.inf)
    phase = np.where((index >= 0) & (since < PHASE_WIDTH), PHASE_LEVEL, 0.0)
    return Record(grid, vbb_grid, phase, strokes, np.array(samples), np.array(decisions, dtype=bool))


# FIGURES

def figures(parameters, iload, bursts=24, spectrum_step=1e-9):
    record = simulate(parameters, iload, bursts=bursts)
    time, vbb, phase = record.time, record.vbb, record.phase
    threshold_error = 0.5 * (parameters.v_low + parameters.v_high) - TARGET
    capacity = parameters.charge(parameters.v_low) / parameters.period - parameters.i_divider
    try:
        cycle = limit_cycle(time, phase, PHASE_LEVEL, parameters.period)
    except MeasureError:
        cycle = None

    regulating = cycle is not None and cycle.cycles >= 2
    if regulating:
        window = (cycle.start, cycle.stop)
        strokes, burst_period = cycle.strokes_per_burst, cycle.period
        spur_frequency, spur_dbv = largest_spur(*spectrum(time, vbb, *window, step=spectrum_step))
    else:
        # pumping at every edge: the load is more than the pump can hold
        window = (0.5 * time[-1], time[-1])
        strokes, burst_period = float(len(record.strokes)), window[1] - window[0]
        spur_frequency, spur_dbv = 1.0 / parameters.period, float("nan")

    vbb_mean = mean(time, vbb, *window)
    return Figures(
        iload=iload,
        vbb_mean=vbb_mean,
        mean_error=vbb_mean - TARGET,
        threshold_error=threshold_error,
        ripple=peak_to_peak(time, vbb, *window),
        strokes_per_burst=strokes,
        burst_period=burst_period,
        spur_frequency=spur_frequency,
        spur_dbv=spur_dbv,
        regulating=regulating,
        capacity=capacity,
    )
