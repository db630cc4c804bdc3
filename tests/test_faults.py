import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, f"{' '.join(command)} in {folder}:\n{result.stdout}{result.stderr}"
    return result


def copy_sources(folder):
    for name in ("pukra", "design", "layout"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    return folder


# The writer runs from the copy's own folder, so that the copy's pukra is the one imported
def els_sa_devices(folder):
    run([sys.executable, "-m", "pukra", "netlist", "sky130"], folder)
    lines = (folder / "build" / "sky130" / "els_sa.spice").read_text().splitlines()
    return [line.split()[0] for line in lines if line.startswith("x")]


@pytest.mark.parametrize("device", ["mdnl", "mdnr"])
def test_precharge_fault_removes_one_device(tmp_path, device):
    intact = copy_sources(tmp_path / "intact")
    patched = copy_sources(tmp_path / "patched")
    run(["patch", "-p1", "--batch", "--fuzz=0", "-i", str(FAULTS / f"no_{device}.patch")], patched)

    intact_devices = els_sa_devices(intact)
    patched_devices = els_sa_devices(patched)
    assert f"x{device}" in intact_devices
    assert f"x{device}" not in patched_devices
    assert sorted(patched_devices + [f"x{device}"]) == sorted(intact_devices)
