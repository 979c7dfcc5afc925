import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_poly_resistors_make_thermal_noise(tmp_path):
    # the comparator noise estimate rests on rhigh and rppd being noisy in .noise
    if not os.environ.get("PDK_ROOT") or not shutil.which("ngspice"):
        pytest.fail("PDK_ROOT or ngspice is missing, so the resistor noise check cannot run")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, tmp_path / ".spiceinit")
    shutil.copy(ROOT / "tests" / "cases" / "resistor_noise.spice", tmp_path)

    done = subprocess.run(["ngspice", "-b", "resistor_noise.spice"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"), timeout=120)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))

    assert done.returncode == 0, done.stderr
    assert float(figures["r_high"]) == pytest.approx(900e3, rel=0.05)
    assert float(figures["r_ppd"]) == pytest.approx(25.5e3, rel=0.05)
    assert float(figures["high_ratio"]) == pytest.approx(1, abs=0.02)
    assert float(figures["ppd_ratio"]) == pytest.approx(1, abs=0.02)
