import os
import subprocess
from collections import Counter
from dataclasses import replace
from pathlib import Path

from pukra import netlist, topology

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "layout" / "sky130" / "els_sa.tcl"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
MODELS = {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"}

EXTRACT = """load els_sa
extract all
ext2spice lvs
ext2spice -o extracted.spice
quit -noprompt
"""


def magic(script, folder, **env):
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600,
                            env={**os.environ, **env})
    return result.stdout + result.stderr


def committed_sizes():
    _, sizes, _, scalars = netlist.load_els_sa(ROOT / "design" / "sky130" / "els_sa.toml")
    return sizes, scalars


def draw(folder, sizes, scalars):
    (folder / "sizes.tcl").write_text(netlist.sizes_tcl(sizes, scalars, "test", "test_layout.py"))
    return magic(GENERATOR, folder, SIZES="sizes.tcl", OUT="els_sa")


def extracted_devices(folder):
    (folder / "extract.tcl").write_text(EXTRACT)
    magic(folder / "extract.tcl", folder)
    devices = Counter()
    for line in (folder / "extracted.spice").read_text().splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        values = dict(field.split("=") for field in fields if "=" in field)
        devices[(fields[5], round(float(values["w"]), 4), round(float(values["l"]), 4))] += 1
    return devices


def expected_devices(sizes):
    kinds = {name: kind for name, kind, *_ in topology.ELS_SA}
    devices = Counter()
    for name, size in sizes.items():
        devices[(MODELS[kinds[name]], round(size.finger_width, 4), size.length)] += size.fingers
    # one dummy beyond each end of the two latch rows, the size of the row's end device
    for name in ("mnr", "mpl"):
        devices[(MODELS[kinds[name]], round(sizes[name].finger_width, 4), sizes[name].length)] += 2
    return devices


# The generator's fingers come in 0.01 um steps, so widths such as 0.545 and 0.605 um need their strip
def test_odd_finger_widths_are_drawn_exactly(tmp_path):
    sizes, scalars = committed_sizes()
    sizes["mnl"] = sizes["mnr"] = replace(sizes["mnl"], width=1.21, length=0.21)
    sizes["mfoot"] = replace(sizes["mfoot"], width=0.85)
    assert sizes["mtpl"].finger_width == 0.545

    log = draw(tmp_path, sizes, scalars)
    assert (tmp_path / "els_sa.gds").exists(), log
    assert extracted_devices(tmp_path) == expected_devices(sizes)


def test_length_off_the_generator_grid_is_refused(tmp_path):
    sizes, scalars = committed_sizes()
    sizes["mnl"] = sizes["mnr"] = replace(sizes["mnl"], length=0.205)

    log = draw(tmp_path, sizes, scalars)
    assert "draws gate lengths on a 0.01 um grid only, not 0.205 um" in log
    assert not (tmp_path / "els_sa.gds").exists()


def test_missing_device_is_refused(tmp_path):
    sizes, scalars = committed_sizes()
    del sizes["mtpl"]

    log = draw(tmp_path, sizes, scalars)
    assert "sizes(mtpl)" in log
    assert not (tmp_path / "els_sa.gds").exists()


def test_garbled_width_is_refused(tmp_path):
    sizes, scalars = committed_sizes()
    text = netlist.sizes_tcl(sizes, scalars, "test", "test_layout.py")
    garbled = text.replace("set sizes(mtpl) {w 1.09 l 0.15 nf 2 wf 0.545}", "set sizes(mtpl) {w 1.09 l 0.15 nf 2 wf 0.5x}")
    assert garbled != text
    (tmp_path / "sizes.tcl").write_text(garbled)

    log = magic(GENERATOR, tmp_path, SIZES="sizes.tcl", OUT="els_sa")
    assert "0.5x" in log
    assert not (tmp_path / "els_sa.gds").exists()
