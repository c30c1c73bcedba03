import argparse
import json
import sys
from pathlib import Path

import numpy as np

from biaspump.measure import MeasureError, largest_spur, limit_cycle, spectrum
from biaspump.model import ModelError, Parameters, figures, simulate
from biaspump.raw import RawFileError, read_raw
from summary import rst_table

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_cold"]
TABLE_LOADS = np.arange(0, 26, 2.5) * 1e-6
PLOT_LOADS = np.arange(0, 25.01, 0.5) * 1e-6
BURSTS = 64
TOP_FREQUENCY = 50e6


def load_parameters(model_dir):
    found = {}
    for corner in CORNERS:
        path = model_dir / corner / "parameters.json"
        if not path.exists():
            raise SystemExit(f"spectra: {path} is missing; the model bench did not run at {corner}")
        try:
            found[corner] = Parameters.from_mapping(json.loads(path.read_text()))
        except ModelError as error:
            raise SystemExit(f"spectra: {path}: {error}")
    return found


def bench_spur(raw_path, vdd):
    raw = read_raw(raw_path)
    cycle = limit_cycle(raw.time, raw["phase"], vdd)
    return largest_spur(*spectrum(raw.time, raw["vbb"], cycle.start, cycle.stop))


# TABLES

def sweep(parameters):
    return {
        corner: [figures(parameters[corner], float(load), bursts=BURSTS) for load in TABLE_LOADS]
        for corner in CORNERS
    }


def spur_table(found):
    header = ["load (uA)"]
    for corner in CORNERS:
        header += [f"{corner} spur (MHz)", f"{corner} (dBV)"]
    rows = []
    for index, load in enumerate(TABLE_LOADS):
        row = [f"{load * 1e6:.1f}"]
        for corner in CORNERS:
            item = found[corner][index]
            if item.regulating:
                row += [f"{item.spur_frequency * 1e-6:.3f}", f"{item.spur_dbv:.1f}"]
            else:
                row += ["no regulation", ""]
        rows.append(row)
    return rst_table(header, rows)


def load_table(found):
    header = ["load (uA)"]
    for corner in CORNERS:
        header += [f"{corner} mean (V)", f"{corner} ripple (mV)", f"{corner} strokes"]
    rows = []
    for index, load in enumerate(TABLE_LOADS):
        row = [f"{load * 1e6:.1f}"]
        for corner in CORNERS:
            item = found[corner][index]
            row += [f"{item.vbb_mean:.4f}", f"{item.ripple * 1e3:.1f}", f"{item.strokes_per_burst:.2f}"]
        rows.append(row)
    return rst_table(header, rows)


# PLOTS

def plots(parameters, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (mean_axis, ripple_axis) = plt.subplots(1, 2, figsize=(7.5, 2.9), dpi=100)
    for corner in CORNERS:
        found = [figures(parameters[corner], float(load), bursts=24) for load in PLOT_LOADS]
        loads = PLOT_LOADS * 1e6
        mean_axis.plot(loads, [item.vbb_mean * 1e3 for item in found], label=corner)
        ripple_axis.plot(loads, [item.ripple * 1e3 for item in found], label=corner)
    mean_axis.set_ylabel("mean vbb (mV)")
    ripple_axis.set_ylabel("ripple, peak to peak (mV)")
    for axis in (mean_axis, ripple_axis):
        axis.set_xlabel("load (uA)")
        axis.grid(True, alpha=0.3)
    ripple_axis.legend(fontsize=7)
    figure.suptitle("Mean and ripple against load, model fitted to the extracted core", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "model_load.png")
    plt.close(figure)

    # spur spectrum against load at tt
    levels = []
    for load in PLOT_LOADS:
        record = simulate(parameters["tt"], float(load), bursts=BURSTS)
        cycle = limit_cycle(record.time, record.phase, 1.0, parameters["tt"].period)
        frequency, level = spectrum(record.time, record.vbb, cycle.start, cycle.stop)
        grid = np.linspace(0, TOP_FREQUENCY, 501)
        levels.append(np.interp(grid, frequency, np.maximum(level, -120)))
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    image = axis.imshow(
        np.array(levels), aspect="auto", origin="lower", cmap="viridis", vmin=-90, vmax=-40,
        extent=[0, TOP_FREQUENCY * 1e-6, PLOT_LOADS[0] * 1e6, PLOT_LOADS[-1] * 1e6],
    )
    figure.colorbar(image, label="dBV")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("load (uA)")
    axis.set_title("vbb spectrum against load, tt, model", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "spur_spectrum.png")
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="folder of make spectra's runs")
    parser.add_argument("--plots", type=Path, help="folder for the PNG files")
    args = parser.parse_args(argv)

    try:
        parameters = load_parameters(args.runs / "model/spec/model")
        found = sweep(parameters)
        print("Largest spur of vbb per load (model)\n")
        print(spur_table(found))
        print("\nMean, ripple and strokes per burst per load (model)\n")
        print(load_table(found))

        print("\nModel against the regulation bench at tt (extracted core)\n")
        rows = []
        for label, load in (("10u", 10e-6), ("20u", 20e-6)):
            found = figures(parameters["tt"], load, bursts=BURSTS)
            raw = args.runs / f"regulation/spec/regulation/tt_iload_{label}/regulation.raw"
            frequency, level = bench_spur(raw, 1.8)
            rows.append([
                f"{load * 1e6:.0f}", f"{found.spur_frequency * 1e-6:.3f}", f"{found.spur_dbv:.1f}",
                f"{frequency * 1e-6:.3f}", f"{level:.1f}",
            ])
        print(rst_table(["load (uA)", "model spur (MHz)", "model (dBV)", "bench spur (MHz)", "bench (dBV)"], rows))
        if args.plots:
            plots(parameters, args.plots)
    except (ModelError, MeasureError, RawFileError) as error:
        print(f"spectra: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
