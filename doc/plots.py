"""Writes the datasheet plots from sign-off simulations (the core extracted from its layout) (make plots)."""

import math
import re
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


def simulate(bench, corner, folder_name=None):
    """One plain-corner run; the bench's folder is emptied by the next run, so read it at once.

    signoff sim exits non-zero when a row is missed, so the run is judged by the files it left.
    A row with its own supply or temperature adds a folder beside the corner's (tt_temp_85_vdd_1.14),
    so the folder is taken by its exact name.
    """
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True)
    if "runs in" not in done.stdout:
        sys.exit(f"signoff sim {bench} at {corner} did not run:\n{done.stdout}{done.stderr}")
    folder = RUNS / f"sorva.sim.{bench}" / "spec" / bench / (folder_name or corner)
    if not folder.is_dir():
        sys.exit(f"no run folder for {bench} at {corner}")
    return folder


def printed(log, name):
    """A figure that a bench echoed once as 'name = number'; a dead circuit prints none."""
    found = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    if len(found) != 1:
        raise ValueError(f"{name} printed {len(found)} times")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} = {found[0]}")
    return value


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


def line_plot():
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in ("tt", "slow", "fast"):
        folder = simulate("line", corner)
        slope = printed((folder / "run.log").read_text(), "slope_mv_v")
        # columns: time, VDD, time, VREF, time, ready; the supply ramps from 150 to 350 us
        data = np.loadtxt(folder / "line_sweep.txt")
        ramp = (data[:, 0] >= 150e-6) & (data[:, 0] <= 350e-6)
        axes.plot(data[ramp, 1], data[ramp, 3] * 1e3, label=f"{corner}, {slope:.1f} mV/V")
    finish(figure, axes, "VDD (V)", "VREF (mV)", "Line regulation at code 14, extracted core", "line.png")


def psrr_plot():
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in ("tt", "slow", "fast"):
        folder = simulate("psrr", corner)
        at_1k = printed((folder / "run.log").read_text(), "psrr_1k_db")
        data = np.loadtxt(folder / "psrr_curve.txt")
        axes.semilogx(data[:, 0], data[:, 1], label=f"{corner}, {at_1k:.1f} dB at 1 kHz")
    finish(figure, axes, "frequency (Hz)", "PSRR (dB)", "Supply rejection at code 16, extracted core", "psrr.png")


def noise_plot():
    folder = simulate("noise", "tt")
    low_band = printed((folder / "run.log").read_text(), "noise_lf_uv")
    data = np.loadtxt(folder / "noise_curve.txt")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.loglog(data[:, 0], data[:, 1] * 1e9, label=f"tt, {low_band:.0f} uV rms from 0.1 to 10 Hz")
    finish(figure, axes, "frequency (Hz)", "nV/sqrt(Hz)", "VREF noise density at code 14, extracted core",
           "noise.png")


def trim_plot():
    folder = simulate("trim", "tt", "tt_temp_27")
    data = np.loadtxt(folder / "trim_wave.txt")
    time, vref, done = data[:, 0] * 1e6, data[:, 1], data[:, 3]
    bits = data[:, 5:14:2]
    shift = data[:, 15]
    half = done.max() / 2
    code = sum((bits[:, bit] > half) * (1 << bit) for bit in range(5))
    window = (time > 100) & (time < 480)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(time[window], vref[window] * 1e3, label="VREF")
    axes.axhline(600, color="grey", linestyle=":", label="VTGT")
    axes.set_ylim(570, 630)
    code_axes = axes.twinx()
    code_axes.step(time[window], code[window], where="post", color="tab:orange", label="ladder code")
    code_axes.plot(time[window], (shift[window] > half) * 2 - 4, color="tab:green", label="shift (high at -2)")
    code_axes.plot(time[window], (done[window] > half) * 2 - 8, color="tab:red", label="TRIM_DONE (high at -6)")
    code_axes.set_ylim(-10, 32)
    code_axes.set_ylabel("code")
    lines = axes.get_legend_handles_labels()
    more = code_axes.get_legend_handles_labels()
    axes.legend(lines[0] + more[0], lines[1] + more[1], fontsize=7, loc="upper right")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("One trim search at tt, TRIM_MODE high from 115 us")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "trim.png")


if __name__ == "__main__":
    temperature_plot()
    startup_plot()
    trim_plot()
    line_plot()
    psrr_plot()
    noise_plot()
