"""Tables of the crossing and mismatch sweeps, read from signoff sim run folders."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

# ngspice prints a measure as "name = value", with "at=" or "from= to=" after it
FIGURE_LINE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)((\s+(at|from|to)=\s*[-+0-9.eE]+)*)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")


class SweepError(Exception):
    """A sweep whose run folders cannot be read."""


# CONFIGURATION

def load_config(path):
    path = Path(path)
    config = tomllib.loads(path.read_text())
    merged = {"corner": [], "spec": [], "bench": []}
    includes = config.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        child = load_config(include)
        for key in merged:
            merged[key] += child[key]
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def gating_rows(config):
    """Rows judged at any corner, by figure: no samples, no stretch, no corner list."""
    rows = {}
    for spec in config["spec"]:
        if spec.get("stretch") or spec.get("samples") or spec.get("corners"):
            continue
        rows.setdefault(spec["figure"], []).append(spec)
    return rows


# RUN FOLDERS

def read_figures(folder):
    figures = {}
    for name in ("run.log", "post.log"):
        log = folder / name
        if not log.exists():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def split_folder(name, corners):
    """Corner, settings and sample of a run folder such as ss_cold_iload_20u_sample_3."""
    sample = None
    match = SAMPLE.search(name)
    if match:
        sample = int(match.group(1))
        name = name[: match.start()]
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            return corner, name[len(corner) + 1:], sample
    raise SweepError(f"run folder {name} names no corner of the configuration")


def runs(spec_dir, bench, corners):
    bench_dir = spec_dir / bench
    if not bench_dir.is_dir():
        raise SweepError(f"{bench_dir} does not exist: the sweep did not run {bench}")
    for folder in sorted(bench_dir.iterdir()):
        if folder.is_dir():
            corner, settings, sample = split_folder(folder.name, corners)
            yield corner, settings, sample, folder


# CROSSINGS

def judge(value, row):
    if value is None or not math.isfinite(value):
        return "no value"
    low, high = row.get("min"), row.get("max")
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return "met"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def crossings(spec_dir, config, extra):
    corners = [corner["name"] for corner in config["corner"]]
    rows = gating_rows(config)
    benches = sorted(path.name for path in spec_dir.iterdir() if path.is_dir())
    lines = []
    misses = 0
    for bench in benches:
        for corner, settings, _, folder in runs(spec_dir, bench, corners):
            figures = read_figures(folder)
            where = corner + (f" ({settings.replace('_', ' = ', 1)})" if settings else "")
            judged = [(figure, row) for figure, specs in rows.items()
                      if figure.split(".")[0] == bench for row in specs]
            for figure, row in judged:
                value = figures.get(figure.split(".", 1)[1])
                status = judge(value, row)
                misses += status != "met"
                shown = "none" if value is None else f"{value:.4g}"
                lines.append((where, row["name"], shown, limit_text(row), status))
            for name in extra.get(bench, []):
                if name in figures:
                    lines.append((where, f"{bench}.{name}", f"{figures[name]:.4g}", "printed", ""))
    return lines, misses


# MISMATCH

def mismatch(spec_dir, config, bench, figure, target):
    corners = [corner["name"] for corner in config["corner"]]
    groups = {}
    for corner, settings, sample, folder in runs(spec_dir, bench, corners):
        if sample is None:
            continue
        value = read_figures(folder).get(figure)
        groups.setdefault((corner, settings), []).append((sample, value))
    lines = []
    for (corner, settings), samples in sorted(groups.items()):
        values = [value for _, value in samples if value is not None]
        missing = len(samples) - len(values)
        if len(values) < 2:
            raise SweepError(f"{corner} {settings}: {len(values)} samples gave {figure}")
        count = len(values)
        average = sum(values) / count
        sigma = math.sqrt(sum((value - average) ** 2 for value in values) / (count - 1))
        worst_sample, worst = max(((sample, value) for sample, value in samples if value is not None),
                                  key=lambda item: abs(item[1] - target))
        lines.append((corner, settings.replace("_", " = ", 1), count, missing, average, sigma,
                      average - 3 * sigma, average + 3 * sigma, worst, worst_sample))
    return lines


# OUTPUT

def rst_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    out.append(rule)
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["crossings", "mismatch"])
    parser.add_argument("spec_dir", type=Path, help="the spec folder of a signoff sim run")
    parser.add_argument("--config", default="sweeps/crossings.toml")
    parser.add_argument("--extra", action="append", default=[],
                        help="BENCH.NAME, a printed figure to list beside the rows")
    args = parser.parse_args(argv)

    try:
        config = load_config(args.config)
        if args.kind == "crossings":
            extra = {}
            for item in args.extra:
                bench, name = item.split(".", 1)
                extra.setdefault(bench, []).append(name)
            lines, misses = crossings(args.spec_dir, config, extra)
            print(rst_table(("Crossing", "Row or figure", "Value", "Limit", "Status"), lines))
            print(f"\n{misses} row values missed or not measured")
        else:
            lines = mismatch(args.spec_dir, config, "regulation", "vbb_mean", -1.2)
            shown = [(corner, settings, count, missing, f"{average:.4f}", f"{sigma * 1e3:.2f}",
                      f"{low:.4f}", f"{high:.4f}", f"{worst:.4f} ({sample})")
                     for corner, settings, count, missing, average, sigma, low, high, worst, sample in lines]
            print(rst_table(("Corner", "Load", "Samples", "Failed", "Mean (V)", "Sigma (mV)",
                             "Mean - 3 sigma", "Mean + 3 sigma", "Worst sample"), shown))
    except (SweepError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"sweeps/summary.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
