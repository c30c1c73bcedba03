from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


@dataclass
class LimitCycleRecord:
    vdd: float
    period: float
    ripple: float
    mean: float
    strokes: int
    slope: float
    step: float
    first_burst: float
    clock_period: float
    stroke_delay: float
    stroke_fall: float
    base_current: float
    stroke_charge: float
    stroke_times: np.ndarray
    offset: float
    time: np.ndarray
    phase: np.ndarray
    isupply: np.ndarray
    stroke_current: np.ndarray

    def vbb_at(self, time):
        time = np.asarray(time, dtype=float)
        drop = np.zeros_like(time)
        for stroke in self.stroke_times:
            drop += np.clip((time - stroke - self.stroke_delay) / self.stroke_fall, 0.0, 1.0)
        return self.offset + self.slope * time - self.step * drop

    @property
    def vbb(self):
        return self.vbb_at(self.time)

    @property
    def window(self):
        return self.first_burst + self.period, self.first_burst + 7 * self.period


def _limit_cycle_record():
    vdd = 1.8
    period = 1.37e-6
    ripple = 23e-3
    target_mean = -1.2
    strokes = 3
    clock_period = 20e-9
    stroke_delay = 0.5e-9
    stroke_fall = 2e-9
    pulse_width = 8e-9
    edge = 0.5e-9
    first_burst = 0.15e-6
    base_current = 20e-6
    current_peak = 1e-3
    current_width = 4e-9

    # Leakage lifts vbb at a constant slope, each stroke drops it by one step
    slope = ripple / (period - (strokes - 1) * clock_period - stroke_fall)
    step = slope * period / strokes

    # Settling burst of five strokes, then seven bursts of three
    stroke_times = []
    for burst in range(8):
        count = 5 if burst == 0 else strokes
        start = first_burst + burst * period
        stroke_times += [start + k * clock_period for k in range(count)]
    stroke_times = np.array(stroke_times)
    stop = first_burst + 7.6 * period

    # Sample grid
    # Fine steps around every stroke mimic the simulator's own time steps, so an
    # unweighted sample mean would be visibly wrong.
    grid = [np.arange(0.0, stop, 10e-9), [stop]]
    for stroke in stroke_times:
        grid.append(np.arange(stroke - 1e-9, stroke + 6e-9, 0.1e-9))
        grid.append(
            stroke
            + np.array(
                [
                    0.0,
                    -edge / 2,
                    edge / 2,
                    pulse_width - edge / 2,
                    pulse_width + edge / 2,
                    stroke_delay,
                    stroke_delay + stroke_fall,
                    current_width / 2,
                    current_width,
                ]
            )
        )
    time = np.unique(np.concatenate(grid))
    time = time[(time >= 0) & (time <= stop)]

    # Phase and supply current
    phase = np.zeros_like(time)
    stroke_current = np.zeros_like(time)
    for stroke in stroke_times:
        rise = np.clip((time - stroke + edge / 2) / edge, 0, 1)
        fall = np.clip((time - stroke - pulse_width + edge / 2) / edge, 0, 1)
        phase += vdd * (rise - fall)
        stroke_current += current_peak * np.clip(
            1 - np.abs(time - stroke - current_width / 2) / (current_width / 2), 0, 1
        )

    record = LimitCycleRecord(
        vdd=vdd,
        period=period,
        ripple=ripple,
        mean=target_mean,
        strokes=strokes,
        slope=slope,
        step=step,
        first_burst=first_burst,
        clock_period=clock_period,
        stroke_delay=stroke_delay,
        stroke_fall=stroke_fall,
        base_current=base_current,
        stroke_charge=0.5 * current_peak * current_width,
        stroke_times=stroke_times,
        offset=0.0,
        time=time,
        phase=phase,
        isupply=base_current + stroke_current,
        stroke_current=stroke_current,
    )

    # Place the steady peak, just as the second burst starts, at mean + ripple / 2
    peak_time = first_burst + period + stroke_delay
    record.offset = target_mean + ripple / 2 - record.vbb_at([peak_time])[0]
    return record


@pytest.fixture(scope="session")
def limit_cycle_record():
    return _limit_cycle_record()


# RAW FILE WRITER

def _write_raw(path, vectors, binary=True, plotname="Transient Analysis"):
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    is_complex = any(column.dtype.kind == "c" for column in columns)
    points = len(columns[0])
    kinds = {"time": "time", "frequency": "frequency"}
    lines = [
        "Title: biaspump test record",
        "Date: none",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if is_complex else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = kinds.get(name, "current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")

    table = np.column_stack(columns).astype(complex if is_complex else float)
    if binary:
        lines.append("Binary:")
        if is_complex:
            data = np.column_stack([table.real, table.imag]).reshape(points, 2, -1)
            data = data.transpose(0, 2, 1).reshape(-1)
        else:
            data = table.reshape(-1)
        payload = ("\n".join(lines) + "\n").encode() + data.astype("<f8").tobytes()
    else:
        lines.append("Values:")
        for point, row in enumerate(table):
            for column, value in enumerate(row):
                text = f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value:.15e}"
                lines.append(f" {point}\t{text}" if column == 0 else f"\t{text}")
            lines.append("")
        payload = "\n".join(lines).encode()
    Path(path).write_bytes(payload)
    return Path(path)


@pytest.fixture(scope="session")
def write_raw():
    return _write_raw
