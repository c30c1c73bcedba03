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


BENCHES = {"regulation": regulation, "power": power, "startup": startup}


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
