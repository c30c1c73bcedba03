from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from biaspump.raw import read_raw

RUNS = Path("build/signoff")
OUT = Path("doc")


def startup():
    raw = read_raw(RUNS / "bias_pump.sim.startup/spec/startup/tt/startup.raw")
    time = raw.time * 1e6
    figure, axis = plt.subplots(figsize=(5, 2.8), dpi=100)
    axis.plot(time, raw["vbb"], label="vbb")
    axis.plot(time, raw["en"], label="en", alpha=0.6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Start-up into 100 pF and 10 uA, tt, extracted core")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="right")
    figure.tight_layout()
    figure.savefig(OUT / "startup_tt.png")


def regulation():
    raw = read_raw(RUNS / "bias_pump.sim.regulation/spec/regulation/tt_iload_20u/regulation.raw")
    time = raw.time * 1e6
    keep = time > time[-1] - 1.0
    figure, axis = plt.subplots(figsize=(5, 2.8), dpi=100)
    axis.plot(time[keep], raw["vbb"][keep] * 1e3)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vbb (mV)")
    axis.set_title("Regulated vbb at 20 uA, tt, extracted core")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "regulation_tt_20u.png")


if __name__ == "__main__":
    for plot in (startup, regulation):
        plot()
