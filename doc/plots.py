"""Writes the datasheet plots from sign-off simulations (the core extracted from its layout) (make plots)."""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import tc  # noqa: E402

CONFIG = "signoff/sorva.toml"
RUNS = ROOT / "build" / "signoff"


def simulate(bench, corner):
    """One plain-corner run; the bench's folder is emptied by the next run, so read it at once.

    signoff sim exits non-zero when a row is missed, so the run is judged by the files it left.
    """
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True)
    if "runs in" not in done.stdout:
        sys.exit(f"signoff sim {bench} at {corner} did not run:\n{done.stdout}{done.stderr}")
    folders = sorted((RUNS / f"sorva.sim.{bench}" / "spec" / bench).glob(f"{corner}*"))
    if len(folders) != 1:
        sys.exit(f"expected one run folder for {bench} at {corner}, found {len(folders)}")
    return folders[0]


def finish(figure, axes, xlabel, ylabel, title, name):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name)


def temperature_plot():
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in ("tt", "slow", "fast"):
        folder = simulate("tc", corner)
        code, trimmed, ready, sweep = tc.parse((folder / "tc.log").read_text())
        if not ready:
            sys.exit(f"tc at {corner}: the core did not start")
        label = f"{corner}, code {code}, {tc.box_tc(sweep, trimmed):.0f} ppm/C"
        axes.plot(list(tc.TEMPERATURES), np.array(sweep) * 1e3, marker=".", label=label)
    finish(figure, axes, "temperature (C)", "VREF (mV)", "VREF after a 27 C trim, extracted core",
           "vref_temperature.png")


def startup_plot():
    folder = simulate("startup", "tt")
    data = np.loadtxt(folder / "startup_wave.txt")
    time, vref, ready = data[:, 0] * 1e6, data[:, 1], data[:, 3]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(time, vref * 1e3, label="VREF")
    axes.plot(time, ready / ready.max() * 600, label="ready (scaled)", alpha=0.6)
    finish(figure, axes, "time (us)", "mV", "Start-up at tt, PD high from 150 to 170 us", "startup.png")


if __name__ == "__main__":
    temperature_plot()
    startup_plot()
