# The final measurements of the latency bench, run on drawn waveforms whose figures are known by hand.
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).parents[1] / "xschem" / "latency.sch"
READ_STARTS = (0.5, 2.5, 4.5, 6.5)
FALLING = ("q", "qb", "q", "qb")
RAIL = 1.8


def final_block():
    text = BENCH.read_text()
    control = re.search(r'value="(\.control\n.*?\.endc)', text, re.S).group(1)
    control = control.replace("\\{", "{").replace("\\}", "}")
    start = control.index("* final run with every read")
    return control[start:]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.4g}n {value:.6g}" for time, value in points) + ")"


def deck(latencies_ps, dips, residue_mv=0.0, wrong_read=None, sae_edges=True):
    """Waveforms of four reads: sae crosses VDDH/2 0.3 ns into each read, the read's output crosses it
    latency_ps later, and the other output dips to the depths listed for that read."""
    half = RAIL / 2
    sae = [(0, 0)]
    outputs = {"q": [(0, RAIL)], "qb": [(0, RAIL)]}
    for read, start in enumerate(READ_STARTS):
        fire = start + 0.3
        if sae_edges:
            sae += [(fire - 0.02, 0), (fire + 0.02, RAIL), (fire + 0.9, RAIL), (fire + 0.94, 0)]
        falling = FALLING[read] if read != wrong_read else ("qb" if FALLING[read] == "q" else "q")
        steady = "qb" if falling == "q" else "q"
        crossing = fire + latencies_ps[read] / 1000
        outputs[falling] += [(crossing - 0.02, RAIL), (crossing, half), (crossing + 0.02, 0),
                             (start + 1.5, 0), (start + 1.6, RAIL)]
        depths = dips[read]
        for number, depth in enumerate(depths):
            moment = fire + 0.2 + 0.2 * number
            outputs[steady] += [(moment - 0.05, RAIL), (moment, RAIL * (1 - depth / 100)), (moment + 0.05, RAIL)]
    for name in outputs:
        outputs[name].sort()
    split = residue_mv / 1000
    return f"""* drawn waveforms for the final measurements of the latency bench
.subckt els_sa sll slr sae saeb oeb q qb vddh vnw vss
voutl outl 0 {pwl([(0, 1.2), (2.0, 1.2 - split), (2.7, 1.2 - split)])}
voutr outr 0 1.2
.ends
xdut sll slr sae saeb oeb q qb vddh vnw 0 els_sa
vsae sae 0 {pwl(sae)}
vq q 0 {pwl(outputs["q"])}
vqb qb 0 {pwl(outputs["qb"])}
vsll sll 0 1.1
vslr slr 0 1.2
vh vddh 0 {RAIL}
.control
set half = {half}
set rail = {RAIL}
{final_block()}
.end
"""


def run(tmp_path, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = tmp_path / "measure.spice"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S*)$", result.stdout, re.M):
        figures.setdefault(name, []).append(value)
    return figures, result.stdout + result.stderr


def numbers(values):
    return [float(value) for value in values]


def test_figures_match_the_drawn_waveforms(tmp_path):
    figures, _ = run(tmp_path, deck((150, 200, 250, 300), ((1,), (2,), (3,), (4,)), residue_mv=5))
    assert numbers(figures["latency_ps"]) == pytest.approx([150, 200], abs=1)
    assert numbers(figures["droop_pct"]) == pytest.approx([1, 2, 3, 4], abs=0.05)
    assert numbers(figures["residue_mv"]) == pytest.approx([5], abs=0.1)
    # reads 0 and 2 pull bl down and reads 1 and 3 pull blb down, so the split counts against the odd reads here
    assert numbers(figures["input_mv"]) == pytest.approx([100, -100, 100, -100], abs=0.1)


def test_droop_just_past_the_limit(tmp_path):
    figures, _ = run(tmp_path, deck((150, 200, 250, 300), ((10.1,), (9.9,), (0,), (0,))))
    droop = numbers(figures["droop_pct"])
    assert droop[0] == pytest.approx(10.1, abs=0.05)
    assert droop[1] == pytest.approx(9.9, abs=0.05)


@pytest.mark.parametrize("dips", [(3, 7), (7, 3)])
def test_droop_takes_the_deeper_dip_in_either_order(tmp_path, dips):
    figures, _ = run(tmp_path, deck((150, 200, 250, 300), (dips, (0,), (0,), (0,))))
    assert numbers(figures["droop_pct"])[0] == pytest.approx(7, abs=0.05)


def test_latency_is_not_taken_from_the_other_read(tmp_path):
    figures, _ = run(tmp_path, deck((420, 130, 250, 300), ((0,), (0,), (0,), (0,))))
    assert numbers(figures["latency_ps"]) == pytest.approx([420, 130], abs=1)


def test_wrong_output_falling_gives_no_latency(tmp_path):
    figures, log = run(tmp_path, deck((150, 200, 250, 300), ((0,), (0,), (0,), (0,)), wrong_read=1))
    assert "fall1" in log and "out of interval" in log
    assert figures["latency_ps"][0] != ""
    assert figures["latency_ps"][1:] in ([], [""])


def test_missing_sense_enable_gives_no_figures(tmp_path):
    figures, log = run(tmp_path, deck((150, 200, 250, 300), ((0,), (0,), (0,), (0,)), sae_edges=False))
    assert "sae0" in log and "out of interval" in log
    assert all(value == "" for value in figures.get("latency_ps", []))
