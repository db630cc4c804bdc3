# Bench decks for tests: xschem netlists of our drawings, kit headers and ngspice runs
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CORNERS = {
    "tt": {"process": "tt", "temp": 27, "vdd": 1.8, "vddl": 1.2},
    "ff_hot": {"process": "ff", "temp": 125, "vdd": 1.98, "vddl": 1.32},
    "ss_cold": {"process": "ss", "temp": -40, "vdd": 1.62, "vddl": 1.08},
}


def require(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not installed")


def netlist_bench(name, folder):
    """The xschem netlist of xschem/NAME.sch, written into folder."""
    require("xschem")
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    rcfile = Path(root) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        pytest.fail(f"{rcfile} is missing")
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    result = subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "--tcl",
         f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{ROOT / 'xschem'}", "-o", str(folder),
         str(ROOT / "xschem" / f"{name}.sch")],
        capture_output=True, text=True, timeout=120)
    deck = Path(folder) / f"{name}.spice"
    if result.returncode != 0 or not deck.is_file():
        pytest.fail(f"xschem did not netlist {name}.sch:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return deck.read_text()


def bench_body(text):
    """The deck without its title line and .end, ready to follow a header."""
    lines = text.split("\n")[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def kit_files(process):
    """The kit's combined model library, checked for the process's section, and its ngspice start-up file."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    models = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    spinit = Path(root) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    for path in (models, spinit):
        if not path.is_file():
            pytest.fail(f"{path} is missing")
    if not re.search(rf"^\.lib {process}\s*$", models.read_text(), re.M):
        pytest.fail(f"{models} has no section {process}")
    return models, spinit


def kit_header(corner, folder):
    """Models of a corner without mismatch, and its temperature and supplies."""
    values = CORNERS[corner]
    models, spinit = kit_files(values["process"])
    (Path(folder) / ".spiceinit").write_text(spinit.read_text() + "\nset num_threads=1\n")
    return (f'.lib "{models}" {values["process"]}\n.temp {values["temp"]}\n'
            f'.param vdd={values["vdd"]} vddl={values["vddl"]}\n')


def final_block(name):
    """The final measurements of the control block of xschem/NAME.sch, as ngspice reads them."""
    text = (ROOT / "xschem" / f"{name}.sch").read_text()
    control = re.search(r'name=control .*?value="(\.control\n.*?\.endc)', text, re.S).group(1)
    control = control.replace("\\{", "{").replace("\\}", "}")
    return control[control.index("* final measurements"):]


def cell_netlists(folder):
    """The schematic netlists of els_sa, column16 and the bank driver, written by pukra."""
    written = subprocess.run([sys.executable, "-m", "pukra", "netlist", "sky130", "--build", str(folder)],
                             cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert written.returncode == 0, written.stderr
    return {name: (Path(folder) / "sky130" / f"{name}.spice").read_text()
            for name in ("els_sa", "column16", "bank")}


def simulate(folder, text, name="run.spice", timeout=300):
    """Runs a deck in folder and returns its 'name = value' lines, each name with every value."""
    require("ngspice")
    path = Path(folder) / name
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            timeout=timeout)
    figures = {}
    for key, value in re.findall(r"^(\w+) = (\S*)$", result.stdout, re.M):
        figures.setdefault(key, []).append(value)
    return figures, result.stdout + result.stderr


def pwl(points):
    """A piecewise-linear source from (ns, V) points."""
    return "pwl(" + " ".join(f"{time:.6g}n {value:.6g}" for time, value in points) + ")"


def is_number(value):
    try:
        float(value)
    except (TypeError, ValueError):
        return False
    return True
