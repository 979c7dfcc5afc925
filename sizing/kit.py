import os
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"

CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 27.0, "vdd": 1.20},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": 0.0, "vdd": 1.14},
}


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise SimulationError(f"kit {KIT} not found under {root}")
    return kit


def header(corner):
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    setting = CORNERS[corner]
    lines = [
        f".lib {models}/cornerMOSlv.lib {setting['mos']}",
        f".lib {models}/cornerRES.lib {setting['res']}",
        f".lib {models}/cornerCAP.lib {setting['cap']}",
        f".temp {setting['temp']}",
        ".option method=gear reltol=1e-4",
    ]
    return "\n".join(lines) + "\n"


class Simulator:
    """Runs ngspice in batch mode, one thread, and counts the runs."""

    def __init__(self, workdir, limit):
        self.workdir = Path(workdir)
        self.limit = limit
        self.runs = 0

    def run(self, name, deck):
        if self.runs >= self.limit:
            raise SimulationError(f"simulation limit of {self.limit} runs reached")
        self.runs += 1
        folder = self.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(pdk_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
        (folder / "deck.spice").write_text(deck)
        environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
        done = subprocess.run(
            ["ngspice", "-b", "deck.spice"], cwd=folder, env=environment,
            capture_output=True, text=True)
        (folder / "ngspice.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise SimulationError(f"ngspice failed in {folder} (exit {done.returncode})")
        return folder, done.stdout
