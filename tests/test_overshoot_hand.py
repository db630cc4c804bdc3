# Overshoot of enr against a hand estimate from the operating point just before the oeb edge
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benchdeck import kit_files

ROOT = Path(__file__).parents[1]
CASE = ROOT / "tests" / "cases" / "overshoot_enr.spice"
VDDH = 1.8
EDGE = 20e-12


def simulate(tmp_path):
    models, spinit = kit_files("tt")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")

    written = subprocess.run([sys.executable, "-m", "pukra", "netlist", "sky130", "--build", str(tmp_path)],
                             cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert written.returncode == 0, written.stderr
    (tmp_path / "models.spice").write_text(f'.lib "{models}" tt\n')
    (tmp_path / ".spiceinit").write_text(spinit.read_text())
    shutil.copy(CASE, tmp_path / CASE.name)

    result = subprocess.run(["ngspice", "-b", CASE.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    names = ("enable_cgdo", "enable_cgso", "enable_cgg", "enable_capbd", "enable_vth", "enable_gds",
             "pass_cgso", "pass_capbs", "enr_before", "outr_before", "outl_before", "kick_mv")
    missing = [name for name in names if name not in figures]
    assert not missing, f"no {missing} in the ngspice log:\n{result.stdout[-3000:]}{result.stderr[-3000:]}"
    return {name: float(figures[name]) for name in names}


def test_enr_overshoot_by_hand(tmp_path):
    figures = simulate(tmp_path)
    assert figures["outl_before"] < 0.01
    assert figures["outr_before"] == pytest.approx(VDDH, abs=0.01)
    assert figures["enr_before"] == pytest.approx(VDDH, abs=0.01)

    # enr after the edge: the drain of mdenr and the source of mdpr, both devices off
    overlap = figures["enable_cgdo"]
    node = figures["enable_capbd"] + figures["enable_cgdo"] + figures["pass_capbs"] + figures["pass_cgso"]

    # channel of mdenr before the edge
    drive = VDDH - figures["enable_vth"]
    channel = (figures["enable_cgg"] - figures["enable_cgso"] - figures["enable_cgdo"]) * drive
    beta = figures["enable_gds"] / drive
    rate = VDDH / EDGE

    # Half the channel charge leaves toward enr, but the channel still conducts during the edge and returns
    # part of it to vddh. With v = enr - VDDH, node*dv/dt = channel*rate/(2*drive) - beta*(drive - rate*t)*v
    # up to the cutoff at t = drive/rate, which leaves the share below (one half for an abrupt edge).
    b = drive * math.sqrt(beta / (rate * node))
    share = 0.5 * math.sqrt(math.pi / 2) / b * math.erf(b / math.sqrt(2))
    hand_mv = (overlap * VDDH + share * channel) / node * 1000

    simulated_mv = figures["kick_mv"]
    print(f"enr overshoot: simulated {simulated_mv:.1f} mV, hand {hand_mv:.1f} mV "
          f"(overlap {overlap * 1e15:.3f} fF, node {node * 1e15:.3f} fF, channel {channel * 1e15:.3f} fC, "
          f"share {share:.3f})")
    assert hand_mv / 1.5 < simulated_mv < hand_mv * 1.5
