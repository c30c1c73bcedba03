"""Charge account of one pump stroke by driven net, read from the charge bench's signoff sim run folders."""

import argparse
import sys
import tomllib
from pathlib import Path

from biaspump.post import METERED
from summary import SweepError, load_config, read_figures, rst_table, runs

TOTALS = (
    "total_stroke_fc", "total_idle_fc", "remainder_stroke_fc", "remainder_idle_fc", "pumped_fc",
    "ideal_uw_per_ua", "overhead_uw_per_ua", "idle_uw", "request_fc", "tail_fc",
)
HEADER = ("Net", "Stroke (fC)", "Idle period (fC)", "Own (fC)", "Of pumped (%)")


def shown(value):
    # round first, so that a tiny negative value does not print as -0.0
    return f"{round(value, 1) + 0.0:.1f}"


def nets(figures):
    """Stroke and idle-period charge of every metered net, by its label."""
    found = {}
    for block, (_, cell) in METERED.items():
        prefix = f"{block}_"
        for name, value in figures.items():
            if name.startswith(prefix) and name.endswith("_stroke_fc"):
                net = name[len(prefix):-len("_stroke_fc")]
                idle = figures.get(f"{prefix}{net}_idle_fc")
                if idle is None:
                    raise SweepError(f"{block} net {net} has a stroke charge and no idle-period charge")
                found[f"{cell}/{net}"] = (value, idle)
    return found


def account(folder):
    figures = read_figures(folder)
    missing = [name for name in TOTALS if name not in figures]
    if missing:
        raise SweepError(f"{folder} gave no {', '.join(missing)}: the run failed")
    lines = nets(figures)
    if not lines:
        raise SweepError(f"{folder} gave no metered net: the run failed")
    lines["wells and bodies (remainder)"] = (figures["remainder_stroke_fc"], figures["remainder_idle_fc"])
    pumped = figures["pumped_fc"]
    if pumped <= 0:
        raise SweepError(f"{folder}: the stroke pumped {pumped:g} fC")

    ranked = sorted(lines.items(), key=lambda item: item[1][0], reverse=True)
    ranked.append(("Total", (figures["total_stroke_fc"], figures["total_idle_fc"])))
    rows = [(label, shown(stroke), shown(idle), shown(stroke - idle), shown(100 * (stroke - idle) / pumped))
            for label, (stroke, idle) in ranked]

    per_charge = figures["ideal_uw_per_ua"] / pumped
    blocks = []
    for _, cell in METERED.values():
        own = sum(stroke - idle for label, (stroke, idle) in lines.items() if label.startswith(f"{cell}/"))
        blocks.append(f"{cell} {own:.1f} fC ({own * per_charge:.2f} uW/uA)")
    before = [
        f"Pumped charge per stroke {pumped:.1f} fC. The ideal, that charge drawn once from vcc through "
        f"the phi_pump pull-up, is {figures['ideal_uw_per_ua']:.2f} uW/uA, and the overhead above it "
        f"{figures['overhead_uw_per_ua']:.2f} uW/uA.",
        f"Idle period {figures['total_idle_fc']:.1f} fC, {figures['idle_uw']:.2f} uW at 50 MHz (the fixed clock load).",
    ]
    after = [
        f"The stroke's own charge by block: {' and '.join(blocks)}.",
        f"Outside the stroke's period, the period before it (the request's rise) draws {figures['request_fc']:.1f} fC "
        f"and the period after it {figures['tail_fc']:.1f} fC more than an idle period.",
    ]
    return "\n".join(before) + "\n\n" + rst_table(HEADER, rows) + "\n\n" + "\n".join(after)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_dir", type=Path, help="the spec folder of a signoff sim run")
    parser.add_argument("--config", default="sweeps/charge.toml")
    args = parser.parse_args(argv)

    try:
        config = load_config(args.config)
        corners = [corner["name"] for corner in config["corner"]]
        tables = []
        for corner, settings, sample, folder in runs(args.spec_dir, "charge", corners):
            if sample is None:
                title = corner + (f", {settings}" if settings else "")
                tables.append(f"{title}\n{'-' * len(title)}\n\n{account(folder)}")
        if not tables:
            raise SweepError(f"{args.spec_dir / 'charge'} holds no run")
    except (SweepError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"sweeps/charge.py: {error}", file=sys.stderr)
        return 1
    print("\n\n".join(tables))
    return 0


if __name__ == "__main__":
    sys.exit(main())
