import csv
import os
import re
import sys
from pathlib import Path

from .measure import (
    MeasureError,
    crossings,
    largest_spur,
    limit_cycle,
    mean,
    peak_to_peak,
    settle_time,
    spectrum,
)
from .raw import RawFileError, read_raw


class PostError(Exception):
    """A run that the post step cannot measure."""


SUFFIXES = {
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "mil": 25.4e-6,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
    "a": 1e-18,
}
NUMBER = re.compile(
    r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)",
    re.IGNORECASE,
)

def parse_spice_number(text):
    """A SPICE value such as 10u, 1meg or 1.8 (units after the suffix are ignored)."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise PostError(f"cannot read '{text}' as a SPICE number")
    number, suffix, _ = match.groups()
    return float(number) * (SUFFIXES[suffix.lower()] if suffix else 1.0)


def _setting(environ, name):
    if name not in environ:
        raise PostError(f"{name} is not set")
    return environ[name]


def _number_setting(environ, name):
    try:
        return parse_spice_number(_setting(environ, name))
    except PostError as error:
        raise PostError(f"{name}: {error}") from None


# BENCHES

def regulation(environ):
    run_dir = Path(_setting(environ, "SIGNOFF_DIR"))
    vdd = _number_setting(environ, "SIGNOFF_VDD")
    iload = _number_setting(environ, "SIGNOFF_ILOAD")
    if iload < 0:
        raise PostError(f"SIGNOFF_ILOAD is negative ({iload:g} A)")

    raw = read_raw(run_dir / "regulation.raw")
    time = raw.time
    vbb = raw["vbb"]
    isupply = raw["isupply"]
    ibench = raw["ibench"]

    cycle = limit_cycle(time, raw["phase"], vdd)
    window = (cycle.start, cycle.stop)
    vbb_mean = mean(time, vbb, *window)
    ripple = peak_to_peak(time, vbb, *window)
    spur_frequency, spur_level = largest_spur(*spectrum(time, vbb, *window))

    # isupply is the generator's vcc pin alone, ibench the bench's buffers and sink reference.
    # A negative supply current means the deck kept the source's own sign convention.
    supply_current = mean(time, isupply, *window)
    if supply_current <= 0:
        raise PostError(
            f"mean isupply is {supply_current:.4g} A, it must be the positive current drawn from vcc"
        )
    supply = vdd * supply_current
    bench_supply = vdd * mean(time, ibench, *window)
    output = abs(vbb_mean) * iload

    figures = [
        ("vbb_mean", vbb_mean),
        ("ripple_mv", ripple * 1e3),
        ("strokes_per_burst", cycle.strokes_per_burst),
        ("cycle_us", cycle.period * 1e6),
        ("spur_mhz", spur_frequency * 1e-6),
        ("spur_dbv", spur_level),
        ("supply_uw", supply * 1e6),
        ("output_uw", output * 1e6),
        ("efficiency_pct", 100.0 * output / supply),
        ("bench_supply_uw", bench_supply * 1e6),
    ]
    return figures


# one vcc source per block in the power bench, and the bench's own parts
BLOCKS = ("pump", "detector", "clock", "mirror", "bench")


def power(environ):
    run_dir = Path(_setting(environ, "SIGNOFF_DIR"))
    vdd = _number_setting(environ, "SIGNOFF_VDD")
    iload = _number_setting(environ, "SIGNOFF_ILOAD")
    if iload < 0:
        raise PostError(f"SIGNOFF_ILOAD is negative ({iload:g} A)")

    raw = read_raw(run_dir / "power.raw")
    time = raw.time
    cycle = limit_cycle(time, raw["phase"], vdd)
    window = (cycle.start, cycle.stop)

    supplies = {block: vdd * mean(time, raw[f"i{block}"], *window) for block in BLOCKS}
    generator = sum(supplies[block] for block in BLOCKS if block != "bench")
    if generator <= 0:
        raise PostError(
            f"the four blocks draw {generator:.4g} W in all, it must be the positive power drawn from vcc"
        )
    vbb_mean = mean(time, raw["vbb"], *window)

    figures = [(f"{block}_uw", supplies[block] * 1e6) for block in BLOCKS]
    figures += [
        ("generator_uw", generator * 1e6),
        ("output_uw", abs(vbb_mean) * iload * 1e6),
        ("vbb_mean", vbb_mean),
        ("window_start_us", cycle.start * 1e6),
        ("window_stop_us", cycle.stop * 1e6),
        ("cycles", cycle.cycles),
    ]
    return figures


# metered blocks of the charge bench, by the deck's instance and the leaf cell
METERED = {"clock": ("xclock", "clock_driver"), "pump": ("xpump", "pump_stage")}
METER_TABLES = "build/charge/{cell}_metered.csv"  # written by sweeps/meter.py


def _meter_table(path):
    try:
        with open(path, newline="") as table:
            rows = list(csv.DictReader(table))
    except OSError as error:
        raise PostError(f"cannot read the meter table {path} ({error.strerror}): run make charge") from None
    if not rows or any(not row.get("meter") or not row.get("net") for row in rows):
        raise PostError(f"{path} lists no meters, or a meter without its net")
    return rows


def _charge(time, current, window):
    start, stop = window
    return mean(time, current, start, stop) * (stop - start)


def charge(environ):
    run_dir = Path(_setting(environ, "SIGNOFF_DIR"))
    vdd = _number_setting(environ, "SIGNOFF_VDD")

    raw = read_raw(run_dir / "charge.raw")
    time = raw.time

    # WINDOWS
    # The counted stroke is the last one. The period before it holds the request's rise,
    # so the idle period is the one before that.
    edges = crossings(time, raw["clock"], 0.5 * vdd, "rising")
    strokes = crossings(time, raw["phase"], 0.5 * vdd, "rising")
    if len(strokes) == 0:
        raise PostError("phi_pass never rises: the bench made no stroke")
    index = int((edges <= strokes[-1]).sum()) - 1
    if index < 2 or index + 2 >= len(edges):
        raise PostError(
            f"the stroke at {strokes[-1] * 1e9:.1f} ns needs two clock periods before it and one after"
        )
    idle = (edges[index - 2], edges[index - 1])
    request = (edges[index - 1], edges[index])
    stroke = (edges[index], edges[index + 1])
    after = (edges[index + 1], edges[index + 2])
    if ((strokes >= idle[0]) & (strokes < stroke[0])).any():
        raise PostError(f"phi_pass rises within the two periods before the stroke at {stroke[0] * 1e9:.1f} ns")

    # METERS BY DRIVEN NET
    nets = {}
    for block, (instance, cell) in METERED.items():
        table = Path(METER_TABLES.format(cell=cell))
        rows = _meter_table(table)
        listed = {f"v.{instance}.{row['meter']}".lower() for row in rows}
        in_raw = {name.lower()[2:-1] for name in raw.vectors if name.lower().startswith(f"i(v.{instance}.")}
        if listed != in_raw:
            unknown = sorted(in_raw - listed) + sorted(listed - in_raw)
            raise PostError(f"{table} and the run disagree on the meters ({', '.join(unknown[:3])}): run make charge")
        for row in rows:
            net = re.sub(r"\W", "_", row["net"].lower())
            current = raw[f"v.{instance}.{row['meter']}"]
            sums = nets.setdefault(f"{block}_{net}", [0.0, 0.0])
            sums[0] += _charge(time, current, stroke)
            sums[1] += _charge(time, current, idle)

    # TOTALS
    supply = raw["isupply"]
    total = {name: _charge(time, supply, window)
             for name, window in (("stroke", stroke), ("idle", idle), ("request", request), ("after", after))}
    meters_stroke = sum(sums[0] for sums in nets.values())
    meters_idle = sum(sums[1] for sums in nets.values())
    pumped = _charge(time, raw["ipumped"], stroke) - _charge(time, raw["ipumped"], idle)
    if pumped <= 0:
        raise PostError(f"the stroke pumped {pumped * 1e15:.4g} fC out of vbb, it must be positive")
    own = total["stroke"] - total["idle"]

    figures = []
    for name, (stroke_charge, idle_charge) in nets.items():
        figures += [(f"{name}_stroke_fc", stroke_charge * 1e15), (f"{name}_idle_fc", idle_charge * 1e15)]
    figures += [
        ("total_stroke_fc", total["stroke"] * 1e15),
        ("total_idle_fc", total["idle"] * 1e15),
        ("meters_stroke_fc", meters_stroke * 1e15),
        ("meters_idle_fc", meters_idle * 1e15),
        ("remainder_stroke_fc", (total["stroke"] - meters_stroke) * 1e15),
        ("remainder_idle_fc", (total["idle"] - meters_idle) * 1e15),
        ("pumped_fc", pumped * 1e15),
        ("ideal_uw_per_ua", vdd),
        ("overhead_uw_per_ua", (own - pumped) * vdd / pumped),
        ("idle_uw", total["idle"] * vdd / (idle[1] - idle[0]) * 1e6),
        ("request_fc", (total["request"] - total["idle"]) * 1e15),
        ("tail_fc", (total["after"] - total["idle"]) * 1e15),
        ("stroke_start_ns", stroke[0] * 1e9),
        ("idle_start_ns", idle[0] * 1e9),
    ]
    return figures


def startup(environ):
    run_dir = Path(_setting(environ, "SIGNOFF_DIR"))
    vdd = _number_setting(environ, "SIGNOFF_VDD")

    raw = read_raw(run_dir / "startup.raw")
    time = raw.time
    vbb = raw["vbb"]

    enable = crossings(time, raw["en"], 0.5 * vdd, "rising")
    if len(enable) == 0:
        raise PostError(f"en never rises through {0.5 * vdd:.3g} V")

    final = mean(time, vbb, time[-1] - 0.2 * (time[-1] - time[0]), time[-1])
    settle = settle_time(time, vbb, enable[0], final=final)
    return [("settle_us", settle * 1e6), ("final_v", final)]


BENCHES = {"regulation": regulation, "power": power, "charge": charge, "startup": startup}


# COMMAND LINE

def main(argv=None, environ=None):
    argv = sys.argv[1:] if argv is None else argv
    environ = os.environ if environ is None else environ
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m biaspump.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2

    bench = argv[0]
    try:
        figures = BENCHES[bench](environ)
    except (PostError, RawFileError, MeasureError) as error:
        corner = environ.get("SIGNOFF_CORNER", "?")
        print(f"biaspump.post {bench} ({corner}): {error}", file=sys.stderr)
        return 1

    # Print only after every figure is measured, so a failed run prints none
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
