# column16 layout: nets and devices of the extracted column, and the capacitance of bl against a hand sum
import os
import re
import shutil
import subprocess
from collections import defaultdict
from dataclasses import dataclass, replace
from pathlib import Path

import pytest

from benchdeck import kit_files
from pukra import fit, netlist, sizes, topology, wiring

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GENERATOR = ROOT / "layout" / "sky130" / "column16.tcl"
EXTRACTED = ROOT / "build" / "extracted" / "column16.spice"
SCHEMATIC = ROOT / "build" / "sky130" / "column16.spice"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

VDDL = 1.2
CHARGE_A = 10e-6
STEP_V = 0.1
# drain strip of the table's devices, the kit's diffusion extension
STRIP_UM = 0.29
TOLERANCE = 0.25


class ColumnError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float
    drain_area: float
    source_area: float


def read_devices(path):
    """Transistors of a netlist with their nodes, w, l, ad and as; continuation lines are joined."""
    path = Path(path)
    if not path.is_file():
        raise ColumnError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "xX":
            continue
        if len(fields) < 6 or any("=" in field for field in fields[:6]):
            raise ColumnError(f"{path}: cannot read the device line {line!r}")
        values = {}
        for field in fields[6:]:
            key, sign, value = field.partition("=")
            try:
                values[key.lower()] = float(value)
            except ValueError:
                raise ColumnError(f"{path}: cannot read {field!r} of {fields[0]}") from None
        missing = [key for key in ("w", "l", "ad", "as") if key not in values]
        if missing:
            raise ColumnError(f"{path}: {fields[0]} has no {', '.join(missing)}")
        devices.append(Device(*fields[:6], values["w"], values["l"], values["ad"], values["as"]))
    if not devices:
        raise ColumnError(f"{path}: no devices")
    return devices


def merged(devices):
    """Total width of the parallel fingers of each device, by model, gate, channel nets, body and length."""
    widths = defaultdict(float)
    for device in devices:
        key = (device.model, device.gate, tuple(sorted((device.drain, device.source))), device.body, round(device.length, 4))
        widths[key] += device.width
    return {key: round(width, 4) for key, width in widths.items()}


def nearest_width(points, kind, length, vgs, vds, width):
    """The table's width nearest to a finger's at a length and bias; a bias off the table fails."""
    widths = sorted({point.width for point in points if point.kind == kind and abs(point.length - length) < 1e-6
                     and abs(point.vgs - vgs) < 1e-3 and abs(point.vds - vds) < 1e-3})
    if not widths:
        raise ColumnError(f"no {kind} point at L {length} um, |Vgs| {vgs} V, |Vds| {vds} V in the table")
    return min(widths, key=lambda value: abs(value - width))


def table_capacitances(points, device):
    """cdd and cgd per um of a device that is off with the bitline at VDDL. The precharge PMOS have
    VDDL on both sides and their well at VDDH, so they take pmos_vnw at the table's smallest |Vds|."""
    if "nfet" in device.model:
        kind, vds = "nmos", VDDL
    elif "pfet" in device.model:
        kind, vds = "pmos_vnw", 0.05
    else:
        raise ColumnError(f"{device.name}: no table for {device.model}")
    width = nearest_width(points, kind, device.length, 0.0, vds, device.width)
    point = fit.table_point(points, kind, device.length, width, 0.0, vds)
    return point.cdd, point.cgd


def hand_capacitance(devices, net, points, wire_ff):
    """Wiring plus, for each device on the net, its junction from its area there and its gate
    overlap from its width. The table's cdd holds one drain strip of STRIP_UM a finger and its cgd."""
    total = wire_ff
    for device in devices:
        area = (device.drain_area if device.drain == net else 0.0) + (device.source_area if device.source == net else 0.0)
        if not area:
            continue
        cdd, cgd = table_capacitances(points, device)
        total += (cdd - cgd) * area / STRIP_UM + cgd * device.width
    return total


def charged_capacitance(log):
    """Capacitance in fF from the times at which the charge current took bl across STEP_V."""
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log, re.M))
    times = []
    for name in ("bl_low_s", "bl_high_s"):
        if name not in figures:
            raise ColumnError(f"no {name} in the ngspice log")
        try:
            times.append(float(figures[name]))
        except ValueError:
            raise ColumnError(f"cannot read {name} = {figures[name]!r}") from None
    if times[1] <= times[0]:
        raise ColumnError(f"bl crossed its upper level at {times[1]} s, not after its lower one at {times[0]} s")
    return CHARGE_A * (times[1] - times[0]) / STEP_V * 1e15


def agrees(measured, hand, tolerance=TOLERANCE):
    return abs(measured - hand) <= tolerance * hand


def require(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not installed")


def run(command, timeout, folder=ROOT, env=None):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout,
                            env={**os.environ, **(env or {})}, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        pytest.fail(f"{' '.join(command)} failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    return result.stdout + result.stderr


# The column as signoff extracts it, from a fresh build
@pytest.fixture(scope="module")
def extracted():
    for tool in ("make", "magic", "signoff"):
        require(tool)
    run(["make", "layout"], 900)
    EXTRACTED.unlink(missing_ok=True)
    run(["signoff", "extract", "signoff/els_sa_sky130.toml", "column16"], 600)
    if not EXTRACTED.is_file():
        pytest.fail(f"signoff extract wrote no {EXTRACTED}")
    return EXTRACTED


def test_extracted_column_keeps_every_net_name(extracted):
    devices = read_devices(extracted)
    nets = {node for device in devices for node in (device.drain, device.gate, device.source, device.body)}
    storage = {f"{node}{row}" for row in range(topology.COLUMN_ROWS) for node in ("q", "qb")}
    assert nets == set(topology.COLUMN_PORTS) | storage


def test_extracted_column_has_the_schematic_devices(extracted):
    devices = read_devices(extracted)
    schematic = merged(read_devices(SCHEMATIC))
    assert len(schematic) == topology.COLUMN_ROWS * len(topology.BITCELL) + len(topology.COLUMN_PRECHARGE)
    assert merged(devices) == schematic
    for device in devices:
        assert device.body == ("vnw" if "pfet" in device.model else "vss"), device


def test_bitline_capacitance_by_hand(extracted, tmp_path):
    devices = read_devices(extracted)
    wire = wiring.total(wiring.read_capacitors(extracted), "bl")
    _, points = fit.read_table(ROOT / "kits" / "sky130" / "devices_tt.txt")
    hand = hand_capacitance(devices, "bl", points, wire)

    require("ngspice")
    models, spinit = kit_files("tt")
    shutil.copy(extracted, tmp_path / "column16.spice")
    (tmp_path / "models.spice").write_text(f'.lib "{models}" tt\n')
    (tmp_path / ".spiceinit").write_text(spinit.read_text() + "\nset num_threads=1\n")
    deck = CASES / "column_bl_charge.spice"
    shutil.copy(deck, tmp_path / deck.name)
    measured = charged_capacitance(run(["ngspice", "-b", deck.name], 300, tmp_path))

    message = (f"bl at tt: {measured:.2f} fF from a 10 uA charge of the extracted column, {hand:.2f} fF by hand "
               f"({wire:.2f} fF of it wiring)")
    print(message)
    assert agrees(measured, hand), message


# Parsing and limits of the hand check

def write(tmp_path, lines):
    path = tmp_path / "netlist.spice"
    path.write_text("* test netlist\n.subckt cell bl wl vss\n" + "\n".join(lines) + "\n.ends\n")
    return path


def test_device_lines_and_continuations(tmp_path):
    path = write(tmp_path, ["X0 bl wl q vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42",
                            "+ as=0.2 ps=1.5 w=0.42 l=0.5"])
    (device,) = read_devices(path)
    assert (device.drain, device.source, device.width, device.length, device.drain_area, device.source_area) == \
        ("bl", "q", 0.42, 0.5, 0.1218, 0.2)


@pytest.mark.parametrize("line, message", [
    ("X0 bl wl q vss sky130_fd_pr__nfet_01v8 ad=0.1 as=0.1 w=0.4x l=0.5", "cannot read 'w=0.4x'"),
    ("X0 bl wl q vss sky130_fd_pr__nfet_01v8 ad=0.1 as=0.1 l=0.5", "has no w"),
    ("X0 bl wl w=0.42 l=0.5", "cannot read the device line"),
])
def test_garbled_device_line_fails(tmp_path, line, message):
    with pytest.raises(ColumnError, match=re.escape(message)):
        read_devices(write(tmp_path, [line]))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ColumnError, match="no such netlist"):
        read_devices(tmp_path / "absent.spice")
    with pytest.raises(ColumnError, match="no devices"):
        read_devices(write(tmp_path, ["C0 bl vss 1f"]))


def test_parallel_fingers_merge():
    finger = Device("X0", "bl", "pchb", "vddl", "vnw", "pfet", 2.0, 0.15, 0.29, 0.58)
    turned = replace(finger, name="X1", drain="vddl", source="bl")
    other = replace(finger, name="X2", gate="wl")
    assert merged([finger, turned, other]) == {("pfet", "pchb", ("bl", "vddl"), "vnw", 0.15): 4.0,
                                               ("pfet", "wl", ("bl", "vddl"), "vnw", 0.15): 2.0}


def point(width, cdd):
    return fit.Point("nmos", 0.5, width, 0.0, VDDL, 0.0, 0.0, 0.0, 1.0, cdd, 0.25)


@pytest.mark.parametrize("widths", [(0.5, 1.0), (1.0, 0.5)])
def test_nearest_width_in_both_orders(widths):
    points = [point(width, 0.7) for width in widths]
    assert nearest_width(points, "nmos", 0.5, 0.0, VDDL, 0.42) == 0.5
    assert nearest_width(points, "nmos", 0.5, 0.0, VDDL, 0.9) == 1.0


def test_bias_off_the_table_fails():
    with pytest.raises(ColumnError, match="no nmos point"):
        nearest_width([point(0.5, 0.7)], "nmos", 0.5, 0.0, 0.6, 0.42)


def test_hand_sum_by_hand():
    points = [point(0.5, 0.7)]
    gate = Device("X0", "bl", "wl", "q", "vss", "sky130_fd_pr__nfet_01v8", 0.42, 0.5, 0.1218, 0.2)
    away = replace(gate, name="X1", drain="q", source="qb")
    # (0.7 - 0.25) fF/um over one strip of 0.42 um, 0.25 fF/um of overlap over 0.42 um, and 1 fF of wire
    assert hand_capacitance([gate, away], "bl", points, 1.0) == pytest.approx(1.0 + 0.45 * 0.42 + 0.25 * 0.42)


@pytest.mark.parametrize("measured, expected", [(1.2499, True), (1.2501, False), (0.7501, True), (0.7499, False)])
def test_agreement_just_inside_and_past_the_band(measured, expected):
    assert agrees(measured, 1.0) is expected


def test_charge_times():
    assert charged_capacitance("bl_low_s = 1.0e-10\nbl_high_s = 2.5e-10\n") == pytest.approx(15.0)


@pytest.mark.parametrize("log, message", [
    ("bl_low_s = 1.0e-10\n", "no bl_high_s"),
    ("bl_low_s = 1.0e-10\nbl_high_s = failed\n", "cannot read bl_high_s"),
    ("bl_low_s = 2.0e-10\nbl_high_s = 1.0e-10\n", "not after"),
])
def test_garbled_charge_log_fails(log, message):
    with pytest.raises(ColumnError, match=message):
        charged_capacitance(log)


# The generator on other sizes

def committed_sizes():
    _, values, _, _ = sizes.load(ROOT / "design" / "sky130" / "column16.toml", netlist.COLUMN_DEVICES)
    return values


def draw(folder, text):
    require("magic")
    (folder / "sizes.tcl").write_text(text)
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(GENERATOR)], 300, folder,
               {"SIZES": "sizes.tcl", "OUT": "column16"})


CHECK = """gds read column16.gds
load column16
ext2spice lvs
extract all
ext2spice -o extracted.spice
select top cell
drc style drc(full)
drc check
drc catchup
puts "drc errors = [drc listall count total]"
quit -noprompt
"""


# Other cell and precharge sizes draw with the sizes asked and clean in Magic's rules: a longer pass gate,
# a wider pull-down and three precharge fingers, then a pass gate wider than the pull-down
@pytest.mark.parametrize("pass_gate, pull_down, pull_up, precharge, equaliser", [
    ((0.6, 0.3, 1), (1.2, 0.18, 1), (0.5, 0.15, 1), (4.5, 0.15, 3), (2.0, 0.15, 1)),
    ((1.0, 0.15, 1), (0.6, 0.15, 1), (0.84, 0.5, 1), (1.2, 0.25, 1), (1.5, 0.18, 1)),
])
def test_other_sizes_draw_exactly(tmp_path, pass_gate, pull_down, pull_up, precharge, equaliser):
    values = committed_sizes()
    for names, size in ((("mpgl", "mpgr"), pass_gate), (("mpdl", "mpdr"), pull_down), (("mpul", "mpur"), pull_up),
                        (("mpchl", "mpchr"), precharge), (("mpeq",), equaliser)):
        for name in names:
            values[name] = sizes.Size(*size)
    draw(tmp_path, netlist.sizes_tcl(values, {}, "test", "test_column.py"))
    assert (tmp_path / "column16.gds").is_file()

    (tmp_path / "check.tcl").write_text(CHECK)
    log = run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "check.tcl"], 300, tmp_path)
    assert re.search(r"^drc errors = 0$", log, re.M), log[-3000:]

    kit = netlist.get_kit("sky130")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(netlist.column16_spice(kit, values, "test", "test_column.py"))
    assert merged(read_devices(tmp_path / "extracted.spice")) == merged(read_devices(schematic))


def test_width_off_the_generator_grid_is_refused(tmp_path):
    values = committed_sizes()
    values["mpgl"] = values["mpgr"] = replace(values["mpgl"], width=0.425)
    log = draw(tmp_path, netlist.sizes_tcl(values, {}, "test", "test_column.py"))
    assert "0.01 um grid only, not 0.425 um" in log
    assert not (tmp_path / "column16.gds").exists()


def test_unequal_halves_are_refused(tmp_path):
    values = committed_sizes()
    values["mpdr"] = replace(values["mpdr"], width=1.0)
    log = draw(tmp_path, netlist.sizes_tcl(values, {}, "test", "test_column.py"))
    assert "mpdl and mpdr need equal sizes" in log
    assert not (tmp_path / "column16.gds").exists()


def test_equaliser_fingers_are_refused(tmp_path):
    values = committed_sizes()
    values["mpeq"] = replace(values["mpeq"], fingers=2)
    log = draw(tmp_path, netlist.sizes_tcl(values, {}, "test", "test_column.py"))
    assert "mpeq: the equaliser is drawn with one finger, not 2" in log
    assert not (tmp_path / "column16.gds").exists()


def test_missing_device_is_refused(tmp_path):
    values = committed_sizes()
    del values["mpeq"]
    log = draw(tmp_path, netlist.sizes_tcl(values, {}, "test", "test_column.py"))
    assert "sizes(mpeq)" in log
    assert not (tmp_path / "column16.gds").exists()


def test_garbled_width_is_refused(tmp_path):
    text = netlist.sizes_tcl(committed_sizes(), {}, "test", "test_column.py")
    garbled = text.replace("set sizes(mpdl) {w 0.84 l 0.15 nf 1 wf 0.84}", "set sizes(mpdl) {w 0.8x l 0.15 nf 1 wf 0.84}")
    assert garbled != text
    log = draw(tmp_path, garbled)
    assert "0.8x" in log
    assert not (tmp_path / "column16.gds").exists()
