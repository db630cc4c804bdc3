# Static current bench: its figure on stand-in currents, and at ff_hot against an operating point
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benchdeck import cell_netlists, final_block, is_number, kit_files, netlist_bench, pwl, require, simulate

ROOT = Path(__file__).parents[1]
IDLE = ROOT / "tests" / "cases" / "static_idle.spice"
PINS = ("vddh", "vnw", "sll", "slr")
RAIL = 1.8
HALF = RAIL / 2
LINE = 1.2
SENSE = 1.33
IDLE_START = 2.8
FINISH = 10.0

# ff_hot: process, temperature, VDDH, VDDL
FF_HOT = ("ff", 125, 1.98, 1.32)


def stand_in(currents_na, early_na=None, missing=(), wrong_read=False, sense_edge=True):
    """Deck with a stand-in cell that draws each pin's current from the pin to ground.

    A current starts at its early value, if one is given, and reaches its final value 1 ns before the
    end of the run."""
    early_na = early_na or currents_na
    sources = []
    for pin in PINS:
        final = currents_na[pin]
        start = early_na[pin]
        sources.append(f"i{pin} {pin} vss {pwl([(0, start * 1e-9), (FINISH - 1, final * 1e-9)])}")

    supply = {"vddh": ("vddh", RAIL), "vnw": ("vnw", RAIL), "sll": ("bl", LINE), "slr": ("blb", LINE)}
    outside = []
    for pin, (net, level) in supply.items():
        if pin in ("vddh", "vnw"):
            outside.append(f"v{net} {net} 0 {level}")
        if pin in missing:
            outside.append(f"vshort_{pin} {net} dut_{pin} 0" if pin in ("vddh", "vnw") else f"rshort_{pin} {net} {pin} 1")
        else:
            cell = f"dut_{pin}" if pin in ("vddh", "vnw") else pin
            outside.append(f"vsense_{pin} {net} {cell} 0")

    # row 0 read: bl falls, q falls and qb stays high
    falling, steady = ("qb", "q") if wrong_read else ("q", "qb")
    sae = [(0, 0), (SENSE - 0.01, 0), (SENSE + 0.01, RAIL), (SENSE + 0.7, RAIL), (SENSE + 0.72, 0)]
    if not sense_edge:
        sae = [(0, 0)]
    drawn = {
        falling: [(0, RAIL), (SENSE + 0.25, RAIL), (SENSE + 0.3, 0), (IDLE_START - 0.5, 0), (IDLE_START - 0.4, RAIL)],
        steady: [(0, RAIL), (SENSE + 0.3, RAIL - 0.02), (SENSE + 0.4, RAIL)],
    }
    line = [(0, LINE), (0.85, LINE), (1.0, LINE - 0.3), (SENSE + 0.2, LINE - 0.3), (SENSE + 0.3, LINE)]

    text = "\n".join(sources)
    outside = "\n".join(outside)
    return f"""* stand-in cell for the final measurements of the static bench
.subckt els_sa sll slr sae saeb acc accb preb oeb q qb vddh vnw vss
{text}
.ends
xdut sll slr sae saeb acc accb preb oeb q qb dut_vddh dut_vnw 0 els_sa
{outside}
vbl bl 0 {pwl(line)}
vblb blb 0 {LINE}
vsae sae 0 {pwl(sae)}
vq q 0 {pwl(drawn["q"])}
vqb qb 0 {pwl(drawn["qb"])}
vsaeb saeb 0 0
vacc acc 0 0
vaccb accb 0 0
vpreb preb 0 0
voeb oeb 0 0
.control
set half = {HALF}
set idle = {IDLE_START}e-9
set finish = {FINISH}e-9
tran 10p {FINISH}n
{final_block("static")}
.end
"""


def run(tmp_path, text):
    figures, log = simulate(tmp_path, text, "static.spice", timeout=60)
    return {name: values[-1] for name, values in figures.items()}, log


def test_parts_count_by_magnitude(tmp_path):
    currents = {"vddh": 3.0, "vnw": -1.5, "sll": -2.5, "slr": 0.5}
    figures, _ = run(tmp_path, stand_in(currents))
    for pin, current in currents.items():
        assert float(figures[f"static_{pin}_na"]) == pytest.approx(abs(current), rel=1e-4)
    assert float(figures["static_na"]) == pytest.approx(7.5, rel=1e-4)


def test_parts_are_taken_at_the_end_of_the_tail(tmp_path):
    early = {"vddh": 120.0, "vnw": 40.0, "sll": -60.0, "slr": 0.0}
    currents = {"vddh": 2.0, "vnw": 0.4, "sll": -0.3, "slr": 0.25}
    figures, _ = run(tmp_path, stand_in(currents, early_na=early))
    assert float(figures["static_na"]) == pytest.approx(2.95, rel=1e-4)


@pytest.mark.parametrize("total", [19.9, 20.1])
def test_sum_near_the_limit(tmp_path, total):
    currents = {"vddh": total - 3.0, "vnw": 1.0, "sll": -1.0, "slr": 1.0}
    figures, _ = run(tmp_path, stand_in(currents))
    assert float(figures["static_na"]) == pytest.approx(total, rel=1e-4)


@pytest.mark.parametrize("pin", PINS)
def test_missing_sense_source_gives_no_figure(tmp_path, pin):
    currents = {"vddh": 3.0, "vnw": 1.0, "sll": 0.5, "slr": 0.5}
    figures, log = run(tmp_path, stand_in(currents, missing=(pin,)))
    assert f"vsense_{pin}" in log
    assert figures[f"static_{pin}_na"] == "failed"
    assert figures["static_na"] == "failed"
    for other in PINS:
        if other != pin:
            assert is_number(figures[f"static_{other}_na"])


def test_wrong_read_gives_no_figure(tmp_path):
    currents = {"vddh": 3.0, "vnw": 1.0, "sll": 0.5, "slr": 0.5}
    figures, log = run(tmp_path, stand_in(currents, wrong_read=True))
    assert "did not drop q alone" in log
    assert figures["static_na"] == "failed"


def test_missing_sense_edge_gives_no_figure(tmp_path):
    currents = {"vddh": 3.0, "vnw": 1.0, "sll": 0.5, "slr": 0.5}
    figures, log = run(tmp_path, stand_in(currents, sense_edge=False))
    assert "out of interval" in log or "failed" in log
    assert not is_number(figures.get("static_na"))
    assert not is_number(figures.get("input_mv"))


# One point against a second simulation: the bench at ff_hot on the schematic netlists, and an
# operating point of the idle state with the same cell, column and drivers.

def prepare(tmp_path):
    process, temp, vdd, vddl = FF_HOT
    models, spinit = kit_files(process)
    cell_netlists(tmp_path)
    bench = Path(tmp_path) / "static.spice"
    netlist_bench("static", tmp_path)
    require("ngspice")

    (tmp_path / "corner.spice").write_text(f'.lib "{models}" {process}\n.temp {temp}\n.param vdd={vdd} vddl={vddl}\n')
    (tmp_path / ".spiceinit").write_text(spinit.read_text() + "set num_threads=1\n")
    title, body = bench.read_text().split("\n", 1)
    includes = "".join(f".include sky130/{name}.spice\n" for name in ("els_sa", "column16", "bank"))
    (tmp_path / "bench.spice").write_text(f"{title}\n.include corner.spice\n{includes}{body}")
    shutil.copy(IDLE, tmp_path / "idle.spice")


def simulate_deck(tmp_path, deck, names):
    result = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    missing = [name for name in names if not is_number(figures.get(name))]
    assert not missing, f"no {missing} in the log of {deck}:\n{result.stdout[-3000:]}{result.stderr[-3000:]}"
    return {name: float(figures[name]) for name in names}


def test_ff_hot_against_an_operating_point_of_idle(tmp_path):
    prepare(tmp_path)
    bench = simulate_deck(tmp_path, "bench.spice", ["static_na"] + [f"static_{pin}_na" for pin in PINS])
    idle = simulate_deck(tmp_path, "idle.spice", [f"idle_{pin}_na" for pin in PINS] + ["stored_row0", "stored_row1"])

    assert idle["stored_row0"] < 0.1
    assert idle["stored_row1"] > FF_HOT[2] - 0.1
    operating_point = sum(abs(idle[f"idle_{pin}_na"]) for pin in PINS)
    parts = ", ".join(f"{pin} {bench[f'static_{pin}_na']:.4f}/{abs(idle[f'idle_{pin}_na']):.4f}" for pin in PINS)
    print(f"static current at ff_hot: bench {bench['static_na']:.4f} nA, operating point {operating_point:.4f} nA ({parts})")
    assert bench["static_na"] == pytest.approx(operating_point, rel=0.05)
