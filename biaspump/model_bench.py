import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import post
from .measure import MeasureError
from .model import ModelError, Parameters, figures
from .raw import RawFileError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
GENERATOR = ROOT / "spice" / "vbb_generator.spice"
NOMINAL_WELL = 100e-12  # the pump bench reports charge against this
LOADS = {"0u": 0.0, "10u": 10e-6, "20u": 20e-6, "25u": 25e-6}
# simulations run at once for one corner, each an ngspice run of one thread in its own folder
WORKERS = 4

# transistor ripple, strokes and mean, then the absolute and signed ripple error, by load
AGREEMENT = {
    "10u": (
        "transistor_ripple_10u_mv", "transistor_strokes_10u", "transistor_vbb_mean_10u",
        "ripple_error_10u_pct", "ripple_error_10u_signed_pct",
    ),
    "20u": (
        "transistor_ripple_mv", "transistor_strokes_per_burst", "transistor_vbb_mean",
        "ripple_error_pct", "ripple_error_signed_pct",
    ),
}

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\b")
FAILED = re.compile(r"^\s*error\b|\berror:|aborted|timestep too small|no such command", re.IGNORECASE)

WELL_DECK = """xwell vbb 0 sky130_fd_pr__cap_mim_m3_1 W=223 L=223 MF=1
iwell vbb 0 1u
.ic v(vbb)=-1.19
.control
tran 1n 200n
meas tran well_start find v(vbb) at=50n
meas tran well_end find v(vbb) at=150n
let c_well_pf = 1u * 100n / (well_start - well_end) * 1e12
print c_well_pf
.endc
"""


class BenchError(RuntimeError):
    """A block simulation that failed or did not print what the model needs."""


# DECKS

def bench_body(name, overrides=None):
    """A bench deck without its title and its own copies of the cells, with parameters set."""
    overrides = dict(overrides or {})
    lines = (BENCHES / f"{name}.sp").read_text().splitlines()[1:]
    body = []
    for line in lines:
        words = line.split()
        if line.startswith(".include") and words[1].endswith("vbb_core.spice"):
            continue
        if line.startswith(".include") and words[1].endswith("vbb_generator.spice"):
            body += [
                text for text in GENERATOR.read_text().splitlines()
                if not text.startswith(".include")
            ]
            continue
        if line.strip().lower() == ".end":
            continue
        if line.startswith(".param") and overrides:
            kept = []
            for assignment in words[1:]:
                key = assignment.split("=")[0]
                if key in overrides:
                    kept.append(f"{key}={overrides.pop(key)}")
                else:
                    kept.append(assignment)
            line = ".param " + " ".join(kept)
        body.append(line)
    header = [f".param {key}={value}" for key, value in overrides.items()]
    return "\n".join(header + body)


def flat_names(body, netlist):
    """Inner nets of the extracted core by their flat names (x_pump.n3 becomes x_pump_n3)."""
    text = Path(netlist).read_text()
    if not re.search(r"\bx_(pump|detector)_\w+", text):
        return body
    return re.sub(r"\.x_(pump|detector)\.(\w+)", r".x_\1_\2", body)


def simulate(folder, name, title, body, header, netlist):
    """Run a deck in its own folder. signoff's SPICE_USERINIT_DIR gives one thread per run."""
    folder.mkdir(parents=True, exist_ok=True)
    body = flat_names(body, netlist)
    deck = folder / f"{name}.sp"
    deck.write_text(
        f"* {title}\n.include {header}\n.include {netlist}\n{body}\n.end\n"
    )
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if FAILED.search(line)]
    if done.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {done.returncode}"
        raise BenchError(f"{name}: ngspice failed ({detail}); see {log}")
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match[1]] = float(match[2])
    return values


def need(values, bench, *names):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"{bench}: no value for {', '.join(missing)}")
    return [values[name] for name in names]


# PARAMETERS FROM THE BLOCKS

def fit(well, pump_rest, pump_regulated, loop, detector, period=20e-9):
    """Model parameters from the figures that the block benches printed."""
    (c_well_pf,) = need(well, "well", "c_well_pf")
    c_well = c_well_pf * 1e-12

    # stroke charge at two well voltages
    pump = ("stroke_v", "stroke_pc", "vbb_lift_mv", "transfer_half_ns")
    v_rest, q_rest, _, _ = need(pump_rest, "pump", *pump)
    v_regulated, q_regulated, lift_mv, half_ns = need(pump_regulated, "pump", *pump)
    step = q_regulated * 1e-12 / NOMINAL_WELL
    lift = lift_mv * 1e-3

    # thresholds and the two timings left in the loop
    v_low, v_high, stroke_ns = need(loop, "loop", "lower_v", "upper_v", "stroke_ns")
    i_divider_ua, sample_ns, react_ns = need(detector, "detector", "ivref_ua", "sample_ns", "react_ns")

    # linear charge transfer whose half-stroke time matches the pump bench's
    t_transfer = half_ns * 1e-9 * (lift + step) / (lift + 0.5 * step)

    # sample_ns counts from the core's clk pin and stroke_ns from the generator's. The clock
    # driver's buffer between the two pins is in no block figure, so the model samples early
    # by that delay.
    return dict(
        c_well=c_well,
        v_low=v_low,
        v_high=v_high,
        t_sample=sample_ns * 1e-9,
        t_react=react_ns * 1e-9,
        t_stroke=stroke_ns * 1e-9,
        t_transfer=t_transfer,
        lift=lift,
        v_charge=(v_rest, v_regulated),
        q_charge=(q_rest * 1e-12 * c_well / NOMINAL_WELL, q_regulated * 1e-12 * c_well / NOMINAL_WELL),
        i_divider=i_divider_ua * 1e-6,
        period=period,
    )


def parameters(run_dir, header, netlist, log, pool):
    def bench(name, overrides=None, title=None, body=None):
        folder = run_dir / name
        text = body if body is not None else bench_body(name.split("_")[0], overrides)
        return pool.submit(simulate, folder, name.split("_")[0], title or name, text, header, netlist)

    # the longest first; the threshold and timing parts of the loop and detector benches,
    # which are all that the fit takes
    loop = bench("loop", {"full": "0"})
    detector = bench("detector", {"full": "0"})
    well = bench("well", title="Well: the 100 pF MIM load discharged by 1 uA", body=WELL_DECK)
    pump_rest = bench("pump_rest", {"vstart": "0"})
    pump_regulated = bench("pump_regulated", {"vstart": "-1.2"})

    values = fit(well.result(), pump_rest.result(), pump_regulated.result(), loop.result(), detector.result())
    json.dump(values, log, indent=1)
    return Parameters.from_mapping(values)


# TRANSISTORS

def transistors(run_dir, header, netlist, pool):
    """The regulation runs, started in the pool; the caller waits for them."""
    return [
        pool.submit(
            simulate, run_dir / f"regulation_{label}", "regulation", f"Regulation at {label[:-1]} uA",
            bench_body("regulation", {"iload": label}), header, netlist,
        )
        for label in AGREEMENT
    ]


def measured(run_dir, vdd, corner):
    """The regulation records' figures by load, None where a record has no whole limit cycle."""
    found = {}
    for label in AGREEMENT:
        environ = {"SIGNOFF_DIR": str(run_dir / f"regulation_{label}"), "SIGNOFF_VDD": vdd, "SIGNOFF_ILOAD": label}
        try:
            found[label] = dict(post.regulation(environ))
        except (MeasureError, RawFileError, post.PostError) as error:
            print(f"biaspump.model_bench ({corner}): regulation record at {label}: {error}", file=sys.stderr)
            found[label] = None
    return found


# FIGURES

def report(results, transistor):
    """Printed figures, the model's own first. A regulation record without whole limit
    cycles leaves that load's agreement unmeasured, and its row fails for want of a figure."""
    lines = [
        ("ripple_mv", results["20u"].ripple * 1e3),
        ("strokes_per_burst", results["20u"].strokes_per_burst),
        ("capacity_ua", results["25u"].capacity * 1e6),
    ]
    for label, names in AGREEMENT.items():
        found = transistor.get(label)
        if found is None:
            continue
        ripple_name, strokes_name, mean_name, error_name, signed_name = names
        model_ripple = results[label].ripple * 1e3
        signed = 100.0 * (model_ripple - found["ripple_mv"]) / found["ripple_mv"]
        lines += [
            (ripple_name, found["ripple_mv"]),
            (error_name, abs(signed)),
            (signed_name, signed),
            (strokes_name, found["strokes_per_burst"]),
            (mean_name, found["vbb_mean"]),
        ]
    for label, found in results.items():
        lines += [
            (f"vbb_mean_{label}", found.vbb_mean),
            (f"mean_error_{label}_mv", found.mean_error * 1e3),
            (f"ripple_{label}_mv", found.ripple * 1e3),
            (f"strokes_{label}", found.strokes_per_burst),
            (f"burst_{label}_ns", found.burst_period * 1e9),
            (f"spur_{label}_mhz", found.spur_frequency * 1e-6),
            (f"regulating_{label}", float(found.regulating)),
        ]
        if math.isfinite(found.spur_dbv):
            lines.append((f"spur_{label}_dbv", found.spur_dbv))
    return lines


# COMMAND LINE

def main(environ=None):
    environ = os.environ if environ is None else environ
    try:
        run_dir = Path(environ["SIGNOFF_DIR"])
        header, netlist = environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
        vdd = environ["SIGNOFF_VDD"]
        if "SPICE_USERINIT_DIR" not in environ:
            raise KeyError("SPICE_USERINIT_DIR")
    except KeyError as error:
        print(f"biaspump.model_bench: {error.args[0]} is not set", file=sys.stderr)
        return 2

    corner = environ.get("SIGNOFF_CORNER", "?")
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            regulation_runs = transistors(run_dir, header, netlist, pool)
            with open(run_dir / "parameters.json", "w") as log:
                model = parameters(run_dir, header, netlist, log, pool)
            for run in regulation_runs:
                run.result()
        results = {label: figures(model, load) for label, load in LOADS.items()}
    except (BenchError, ModelError, MeasureError, RawFileError, post.PostError, OSError) as error:
        print(f"biaspump.model_bench ({corner}): {error}", file=sys.stderr)
        return 1

    for name, value in report(results, measured(run_dir, vdd, corner)):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
