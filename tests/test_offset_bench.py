# The offset bench: its bisection on a stand-in latch with a known trip point, and one-point checks
# of its figure on the schematic cell at tt
import re
import tomllib

import pytest

from benchdeck import ROOT, bench_body, cell_netlists, kit_header, netlist_bench, simulate

STANDIN = ROOT / "tests" / "cases" / "offset_standin.spice"
SHARING = 20 / 30
# the bench searches the released split over plus and minus span, so the stand-in's settled range
SPAN = 0.15
SETTLED_RANGE_MV = SPAN * SHARING * 1000


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return bench_body(netlist_bench("offset", tmp_path_factory.mktemp("offset_netlist")))


def standin_run(folder, bench, **values):
    parameters = " ".join(f"{name}={value}" for name, value in values.items())
    text = (f"* offset bench on the stand-in latch\n.param vdd=1.8 vddl=1.2\n"
            f"{STANDIN.read_text()}\n{bench}\n.param {parameters}\n.end\n")
    return simulate(folder, text)


def offset(figures, log):
    values = figures.get("offset_mv")
    assert values and len(values) == 1, f"no single offset_mv in the log:\n{log[-3000:]}"
    return values[0]


@pytest.mark.parametrize("threshold_mv", [7.3, -7.3])
def test_trip_point_found_for_either_sign(tmp_path, bench, threshold_mv):
    figures, log = standin_run(tmp_path, bench, thr=f"{threshold_mv}m")
    assert float(offset(figures, log)) == pytest.approx(threshold_mv, abs=0.1)


def test_sharing_ratio_and_common_level_of_the_stand_in(tmp_path, bench):
    figures, log = standin_run(tmp_path, bench, thr="3m")
    assert float(figures["sharing_ratio"][0]) == pytest.approx(SHARING, rel=0.01)
    assert float(figures["common_v"][0]) == pytest.approx(0.9, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_trip_just_inside_the_range_is_found(tmp_path, bench, sign):
    threshold_mv = sign * (SETTLED_RANGE_MV - 1)
    figures, log = standin_run(tmp_path, bench, thr=f"{threshold_mv}m")
    assert float(offset(figures, log)) == pytest.approx(threshold_mv, abs=0.1)


@pytest.mark.parametrize("sign", [1, -1])
def test_trip_just_outside_the_range_gives_no_figure(tmp_path, bench, sign):
    threshold_mv = sign * (SETTLED_RANGE_MV + 1)
    figures, log = standin_run(tmp_path, bench, thr=f"{threshold_mv}m")
    assert offset(figures, log) == "failed"


def test_a_latch_that_reads_inverted_gives_no_figure(tmp_path, bench):
    figures, log = standin_run(tmp_path, bench, thr="5m", sense=-1)
    assert offset(figures, log) == "failed"


def test_a_latch_that_never_reaches_a_rail_gives_no_figure(tmp_path, bench):
    figures, log = standin_run(tmp_path, bench, thr="5m", swing=0.4)
    assert offset(figures, log) == "failed"


def test_a_missing_sense_node_gives_no_figure(tmp_path, bench):
    figures, log = standin_run(tmp_path, bench.replace("v(xdut.outl)", "v(xdut.nonode)"), thr="5m")
    values = figures.get("offset_mv", [])
    assert not any(re.fullmatch(r"[-+0-9.eE]+", value) for value in values), log[-2000:]


# One-point checks on the schematic cell at tt, without mismatch

def kit_run(folder, bench, cell, common=None):
    """The offset bench with the given cell; with common, the bitlines are held there by the bench sources."""
    netlists = cell_netlists(folder / "netlists")
    if common is not None:
        bench = bench.replace("let base[0] = v(vddl)", f"let base[0] = {common}")
        bench = re.sub(r"^(vrelease release 0 ).*$", r"\g<1>1", bench, flags=re.M)
    text = (f"* offset bench on the schematic cell\n{kit_header('tt', folder)}{netlists['bank']}\n"
            f"{netlists['column16']}\n{cell}\n{bench}\n.end\n")
    figures, log = simulate(folder, text)
    return figures, log


def shifted_cell(text, millivolts):
    """els_sa with a fixed source in series with the gate of mnl, raising the gate above outr."""
    line = re.search(r"^xmnl outl outr (.*)$", text, re.M)
    assert line, "no xmnl line with its gate on outr"
    return text.replace(line.group(0), f"xmnl outl mnl_gate {line.group(1)}\nvshift mnl_gate outr {millivolts}m")


@pytest.fixture(scope="module")
def kit_figures(tmp_path_factory, bench):
    base = tmp_path_factory.mktemp("offset_kit")
    cell = cell_netlists(base / "cell")["els_sa"]
    runs = {}
    for name, text in (("plain", cell), ("shifted", shifted_cell(cell, 10))):
        folder = base / name
        folder.mkdir()
        runs[name] = kit_run(folder, bench, text)
    common = float(runs["shifted"][0]["common_v"][0])
    folder = base / "held"
    folder.mkdir()
    runs["held"] = kit_run(folder, bench, shifted_cell(cell, 10), common=common)
    return runs


def gate_shift_moves(kit_figures):
    plain = float(offset(*kit_figures["plain"]))
    shifted = float(offset(*kit_figures["shifted"]))
    print(f"offset without shift {plain:.3f} mV, with 10 mV on mnl {shifted:.3f} mV")
    return shifted - plain


def test_gate_shift_on_mnl_moves_the_offset_by_the_sketch_weight(kit_figures):
    # A higher gate on mnl pulls outl down harder, so the cell reads a falling outl until slr is below sll.
    assert gate_shift_moves(kit_figures) == pytest.approx(-0.85 * 10, rel=0.2)


def test_gate_shift_on_mnl_moves_the_offset_by_the_hand_weight(kit_figures):
    # By hand: the latch senses from about 1.67 V with its head at VDDH, so the PMOS pair starts off and
    # the NMOS pair alone sets the trip. Its weight referred to the latch split is then 1, and the latch
    # split equals the settled bitline split once the nodes have tracked the bitlines.
    assert gate_shift_moves(kit_figures) == pytest.approx(-1.0 * 10, rel=0.2)


def test_bitlines_held_at_the_common_level_trip_at_the_same_split(kit_figures):
    released = float(offset(*kit_figures["shifted"]))
    held = float(offset(*kit_figures["held"]))
    print(f"trip with released bitlines {released:.3f} mV, held at the common level {held:.3f} mV")
    assert held == pytest.approx(released, rel=0.2)


@pytest.mark.xfail(strict=True, reason="listed miss (R2): pukra size wrote a weight of 1.134 for mnl, and 10 mV on the "
                   "schematic cell moves the offset by 10.06 mV (1.006), 12.7% apart; the model refers its trip to the "
                   "settled split by the latency read's latch-to-bitline ratio (0.88), where the offset bench lets the latch "
                   "track the bitlines for 140 ps")
def test_gate_shift_on_mnl_moves_the_offset_by_pukra_weight(kit_figures):
    # R2 and R24: the weight that pukra size wrote beside the sizes, from its own gate-shift runs of the
    # model, against the offset bench's move for the same 10 mV on the schematic cell
    predictions = tomllib.loads((ROOT / "design" / "sky130" / "els_sa.toml").read_text())["predictions"]
    weight = predictions["weights"]["mnl"]
    print(f"pukra's weight of mnl {weight:.3f}")
    assert gate_shift_moves(kit_figures) == pytest.approx(-weight * 10, rel=0.1)
