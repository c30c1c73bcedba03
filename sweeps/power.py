"""Table of supply power by block, read from the power bench's signoff sim run folders."""

import argparse
import sys
import tomllib
from pathlib import Path

from biaspump.post import PostError, parse_spice_number
from summary import SweepError, load_config, read_figures, rst_table, runs

COLUMNS = [
    ("pump_uw", "Pump stage"),
    ("detector_uw", "Level detector"),
    ("clock_uw", "Clock driver"),
    ("mirror_uw", "Bias mirror"),
    ("generator_uw", "Generator"),
    ("bench_uw", "Bench parts"),
    ("output_uw", "Output"),
]
WINDOW = ("window_start_us", "window_stop_us", "cycles")


def load(settings):
    name, _, value = settings.partition("_")
    if name != "iload" or not value:
        raise SweepError(f"run folder settings '{settings}' name no iload")
    try:
        return parse_spice_number(value)
    except PostError as error:
        raise SweepError(f"run folder settings '{settings}': {error}") from None


def lines(spec_dir, config):
    corners = [corner["name"] for corner in config["corner"]]
    found = []
    for corner, settings, sample, folder in runs(spec_dir, "power", corners):
        if sample is not None:
            continue
        figures = read_figures(folder)
        missing = [name for name, _ in COLUMNS if name not in figures]
        missing += [name for name in WINDOW if name not in figures]
        if missing:
            raise SweepError(f"{folder} gave no {', '.join(missing)}: the run failed")
        start, stop, cycles = (figures[name] for name in WINDOW)
        found.append((corner, load(settings), figures, f"{start:.2f} to {stop:.2f} ({cycles:.0f})"))
    if not found:
        raise SweepError(f"{spec_dir / 'power'} holds no run")
    found.sort(key=lambda line: (line[0], line[1]))
    return [
        (corner, f"{iload * 1e6:g}", *(f"{figures[name]:.1f}" for name, _ in COLUMNS), window)
        for corner, iload, figures, window in found
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_dir", type=Path, help="the spec folder of a signoff sim run")
    parser.add_argument("--config", default="sweeps/power.toml")
    args = parser.parse_args(argv)

    try:
        table = lines(args.spec_dir, load_config(args.config))
    except (SweepError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"sweeps/power.py: {error}", file=sys.stderr)
        return 1
    header = ("Corner", "Load (uA)", *(f"{title} (uW)" for _, title in COLUMNS), "Window (us, cycles)")
    print(rst_table(header, table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
