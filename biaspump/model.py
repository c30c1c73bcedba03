import math
from dataclasses import dataclass, fields

import numpy as np

from .measure import MeasureError, largest_spur, limit_cycle, mean, peak_to_peak, spectrum

TARGET = -1.20
PHASE_WIDTH = 9e-9  # pass phase high time, for the burst finder only
PHASE_LEVEL = 1.0
LIFT_TIME = 10e-12  # the step is drawn as a 10 ps edge


class ModelError(ValueError):
    """Parameters or a load that the model cannot run with."""


@dataclass(frozen=True)
class Parameters:
    c_well: float  # F, well and load capacitance
    v_low: float  # V, request falls once vbb is below
    v_high: float  # V, request rises once vbb is above
    t_on: float  # s, upper crossing to request high
    t_off_floor: float  # s, fall delay at large overdrive
    off_product: float  # V s, fall delay times overdrive above the floor
    t_stroke: float  # s, sampling clock edge to pass turn-on
    t_transfer: float  # s, pass turn-on to the end of the charge transfer
    lift: float  # V, start-of-stroke step
    v_charge: tuple  # V, two well voltages of the pump bench
    q_charge: tuple  # C, stroke charge at those voltages
    i_divider: float  # A, detector divider current into the well
    period: float = 20e-9
    clock_phase: float = 5e-9  # first rising edge

    @classmethod
    def from_mapping(cls, values):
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
            items = value if isinstance(value, tuple) else (value,)
            for item in items:
                if not isinstance(item, (int, float)) or not math.isfinite(item):
                    raise ModelError(f"{field.name} is not a finite number ({value!r})")
        for name in ("c_well", "period", "t_transfer"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive ({getattr(self, name):g})")
        for name in ("t_on", "t_off_floor", "off_product", "t_stroke", "i_divider", "clock_phase"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative ({getattr(self, name):g})")
        if not self.v_low < self.v_high:
            raise ModelError(
                f"thresholds in the wrong order: v_low {self.v_low:g} V is not below "
                f"v_high {self.v_high:g} V"
            )
        if self.t_stroke + LIFT_TIME + self.t_transfer >= self.period:
            raise ModelError("t_stroke + t_transfer must end within one clock period")
        if len(self.v_charge) != 2 or len(self.q_charge) != 2:
            raise ModelError("v_charge and q_charge each hold two values")
        if self.v_charge[0] == self.v_charge[1]:
            raise ModelError("v_charge holds the same voltage twice")

    def t_off(self, overdrive):
        # t_off = t_off_floor + off_product / overdrive, fitted to the detector bench's two steps
        if overdrive is None or overdrive <= 0:
            return math.inf
        return self.t_off_floor + self.off_product / overdrive

    def charge(self, vbb):
        # q(vbb), a line through the pump bench's strokes at two well voltages
        (v_first, v_second), (q_first, q_second) = self.v_charge, self.q_charge
        return q_second + (q_first - q_second) * (vbb - v_second) / (v_first - v_second)


@dataclass
class Record:
    time: np.ndarray
    vbb: np.ndarray
    phase: np.ndarray
    strokes: np.ndarray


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


# STROKE BY STROKE

def simulate(parameters, iload, bursts=24, start=None, max_periods=400_000, max_run=2000):
    """vbb, piecewise linear, from start until the given number of bursts has ended.

    A burst longer than max_run strokes ends the record: the pump cannot hold the load.
    """
    p = parameters
    if not isinstance(iload, (int, float)) or not math.isfinite(iload) or iload < 0:
        raise ModelError(f"iload must be a non-negative current ({iload!r})")

    # dv/dt = (iload + i_divider) / C_well between strokes, charge balance on the well
    slope = (iload + p.i_divider) / p.c_well

    state = {"time": 0.0, "vbb": p.v_low - 1e-3 if start is None else float(start)}
    state["high"] = state["vbb"] > p.v_high
    points = [(state["time"], state["vbb"])]
    request = state["high"]
    pending = []  # request changes not yet reached, (time, level)
    strokes = []

    # the request follows the comparator t_on (loop bench ramp) or t_off(overdrive) later
    def flip(level, moment, overdrive=None):
        state["high"] = level
        pending.append((moment + (p.t_on if level else p.t_off(overdrive)), level))

    def advance(until, rate):
        # a threshold already passed after the lift counts from now
        if not state["high"] and rate > 0 and state["vbb"] >= p.v_high:
            flip(True, state["time"])

        # a further stroke below V_L adds overdrive, so a pending fall comes sooner
        if not state["high"] and rate < 0 and pending and not pending[-1][1]:
            sooner = state["time"] + p.t_off(p.v_low - (state["vbb"] + rate * (until - state["time"])))
            if sooner < pending[-1][0]:
                pending[-1] = (sooner, False)
        while state["time"] < until:
            stop, level = until, None
            if not state["high"] and rate > 0:
                crossing = state["time"] + (p.v_high - state["vbb"]) / rate
                if crossing < stop:
                    stop, level = crossing, True
            elif state["high"] and rate < 0 and state["vbb"] > p.v_low:
                crossing = state["time"] + (p.v_low - state["vbb"]) / rate
                if crossing < stop:
                    stop, level = crossing, False
            state["vbb"] += rate * (stop - state["time"])
            state["time"] = stop
            points.append((stop, state["vbb"]))
            if level is not None:
                flip(level, stop, p.v_low - (state["vbb"] + rate * (until - stop)))

    edge = p.clock_phase
    advance(edge, slope)
    ended = 0
    run = 0
    pumping = False
    for _ in range(max_periods):
        # the clock driver's latch passes the request at the rising edge
        for moment, level in sorted(pending):
            if moment <= edge:
                request = level
        pending[:] = [(moment, level) for moment, level in pending if moment > edge]
        next_edge = edge + p.period

        if request:
            # lift by the start-of-stroke step, then lower by q(vbb)/C_well over the transfer,
            # both from the pump bench, t_stroke after the edge (loop bench phases)
            turn_on = edge + p.t_stroke
            advance(turn_on, slope)
            before = state["vbb"]
            state["time"] += LIFT_TIME
            state["vbb"] += p.lift + slope * LIFT_TIME
            points.append((state["time"], state["vbb"]))
            drop = p.lift + p.charge(before) / p.c_well
            advance(state["time"] + p.t_transfer, slope - drop / p.t_transfer)
            strokes.append(turn_on)
            pumping = True
            run += 1
            if run > max_run:
                break
        elif pumping:
            pumping = False
            run = 0
            ended += 1
            if ended > bursts:
                advance(next_edge, slope)
                break

        advance(next_edge, slope)
        edge = next_edge

    time, vbb = (np.array(column) for column in zip(*points))
    keep = np.append(np.diff(time) > 0, True)
    time, vbb = time[keep], vbb[keep]
    strokes = np.array(strokes)

    # a rectangular pass phase, for the same burst finder as the benches
    edges = np.concatenate([strokes, strokes + PHASE_WIDTH])
    edges = np.concatenate([edges - 1e-12, edges + 1e-12])
    grid = np.union1d(time, edges[(edges > time[0]) & (edges < time[-1])])
    vbb = np.interp(grid, time, vbb)
    index = np.searchsorted(strokes, grid, side="right") - 1
    since = grid - strokes[np.clip(index, 0, None)] if len(strokes) else np.full_like(grid, np.inf)
    phase = np.where((index >= 0) & (since < PHASE_WIDTH), PHASE_LEVEL, 0.0)
    return Record(grid, vbb, phase, strokes)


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
