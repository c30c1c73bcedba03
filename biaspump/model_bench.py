import json
import math
import os
import re
import subprocess
import sys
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

def parameters(run_dir, header, netlist, log):
    def bench(name, overrides=None, title=None, body=None):
        folder = run_dir / name
        text = body if body is not None else bench_body(name.split("_")[0], overrides)
        return simulate(folder, name.split("_")[0], title or name, text, header, netlist)

    well = bench("well", title="Well: the 100 pF MIM load discharged by 1 uA", body=WELL_DECK)
    (c_well_pf,) = need(well, "well", "c_well_pf")
    c_well = c_well_pf * 1e-12

    # stroke charge at two well voltages
    charges = []
    for label, vstart in (("rest", "0"), ("regulated", "-1.2")):
        pump = bench(f"pump_{label}", {"vstart": vstart})
        charges.append(need(pump, "pump", "stroke_v", "stroke_pc", "vbb_lift_mv", "transfer_half_ns"))
    (v_rest, q_rest, _, _), (v_regulated, q_regulated, lift_mv, half_ns) = charges
    step = q_regulated * 1e-12 / NOMINAL_WELL
    lift = lift_mv * 1e-3

    # thresholds and delays
    loop = bench("loop")
    v_low, v_high, t_on_ns, delay_ns, delay_best_ns = need(
        loop, "loop", "lower_v", "upper_v", "t_on_ns", "delay_ns", "delay_best_ns"
    )
    detector = bench("detector")
    trip_fall, trip_rise, i_divider_ua, fall_ns, small_ns = need(
        detector, "detector", "trip_fall_v", "trip_rise_v", "ivref_ua", "comp_delay_ns",
        "comp_small_delay_ns",
    )

    # fall delay against overdrive, from the detector's 20 mV and 10 mV steps
    middle = 0.5 * (trip_fall + trip_rise)
    overdrive_large = 0.020 - (middle - v_low)
    overdrive_small = 0.010 - (middle - v_low)
    if overdrive_small <= 0 or small_ns <= fall_ns:
        raise BenchError(
            f"detector: the 10 mV step gives {overdrive_small * 1e3:.2f} mV overdrive and "
            f"{small_ns:.2f} ns against {fall_ns:.2f} ns, so no fall-delay law can be fitted"
        )
    off_product = (small_ns - fall_ns) * 1e-9 / (1 / overdrive_small - 1 / overdrive_large)
    t_off_floor = fall_ns * 1e-9 - off_product / overdrive_large

    # the latch: clock edge to pass turn-on, from the best and worst of eight phases
    period = 20e-9
    t_stroke = 0.5 * (delay_best_ns + delay_ns) * 1e-9 - 0.5 * period - t_on_ns * 1e-9

    # linear charge transfer whose half-stroke time matches the pump bench's
    t_transfer = half_ns * 1e-9 * (lift + step) / (lift + 0.5 * step)

    values = dict(
        c_well=c_well,
        v_low=v_low,
        v_high=v_high,
        t_on=t_on_ns * 1e-9,
        t_off_floor=t_off_floor,
        off_product=off_product,
        t_stroke=t_stroke,
        t_transfer=t_transfer,
        lift=lift,
        v_charge=(v_rest, v_regulated),
        q_charge=(q_rest * 1e-12 * c_well / NOMINAL_WELL, q_regulated * 1e-12 * c_well / NOMINAL_WELL),
        i_divider=i_divider_ua * 1e-6,
        period=period,
    )
    json.dump(values, log, indent=1)
    return Parameters.from_mapping(values)


def transistors(run_dir, header, netlist):
    simulate(
        run_dir / "regulation", "regulation", "Regulation at 20 uA",
        bench_body("regulation", {"iload": "20u"}), header, netlist,
    )


def regulation_environment(run_dir, vdd):
    return {"SIGNOFF_DIR": str(run_dir / "regulation"), "SIGNOFF_VDD": vdd, "SIGNOFF_ILOAD": "20u"}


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
        with open(run_dir / "parameters.json", "w") as log:
            model = parameters(run_dir, header, netlist, log)
        results = {label: figures(model, load) for label, load in LOADS.items()}
        transistors(run_dir, header, netlist)
    except (BenchError, ModelError, MeasureError, RawFileError, post.PostError, OSError) as error:
        print(f"biaspump.model_bench ({corner}): {error}", file=sys.stderr)
        return 1

    # A regulation record without whole limit cycles leaves the agreement unmeasured, and
    # its row fails for want of a figure, while the model's own figures still print.
    lines = [
        ("ripple_mv", results["20u"].ripple * 1e3),
        ("strokes_per_burst", results["20u"].strokes_per_burst),
        ("capacity_ua", results["25u"].capacity * 1e6),
    ]
    try:
        measured = post.regulation(regulation_environment(run_dir, vdd))
    except (MeasureError, RawFileError, post.PostError) as error:
        print(f"biaspump.model_bench ({corner}): regulation record: {error}", file=sys.stderr)
        measured = None
    if measured is not None:
        measured = dict(measured)
        transistor_ripple = measured["ripple_mv"]
        signed = 100.0 * (lines[0][1] - transistor_ripple) / transistor_ripple
        lines += [
            ("transistor_ripple_mv", transistor_ripple),
            ("ripple_error_pct", abs(signed)),
            ("ripple_error_signed_pct", signed),
            ("transistor_strokes_per_burst", measured["strokes_per_burst"]),
            ("transistor_vbb_mean", measured["vbb_mean"]),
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
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
