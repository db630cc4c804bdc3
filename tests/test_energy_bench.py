# Energy bench: its figures on a stand-in cell with known charges, and on the schematic cells at tt
import re

import pytest

from benchdeck import bench_body, cell_netlists, final_block, is_number, kit_header, netlist_bench, pwl, simulate

RAIL = 1.8
LINE = 1.2
HALF = RAIL / 2
ENABLES = ("sae", "saeb", "acc", "accb", "preb", "oeb")
EDGE = 0.02
PULSE = 0.02
FINISH = 5.0
# read 1 opens its access gates at 2.8 ns and read 2 at 4.8 ns, so the window runs from 2.7 to 4.7 ns
WINDOW = (2.7, 4.7)
SENSE = 3.25
LOAD_FF = 10.0


def edges(line):
    """Crossing times at VDDH/2 of each enable, in ns, with the level it starts from."""
    return {
        "acc": (RAIL, [0.25, 0.8, 1.2, 2.8, 3.2, 4.8]),
        "accb": (0, [0.25, 0.8, 1.2, 2.8, 3.2, 4.8]),
        "preb": (RAIL, [0.3, 0.83, 2.0, 2.83, 4.0, 4.83]),
        "sae": (0, [1.25, 1.95, SENSE, SENSE + 0.7]),
        "saeb": (RAIL, [1.25, 1.95, SENSE, SENSE + 0.7]),
        "oeb": (RAIL, [1.35, 1.85, SENSE + 0.1, SENSE + 0.6]),
    }[line]


def enable(start, times):
    points, level = [(0, start)], start
    for time in sorted(times):
        other = RAIL - level
        points += [(time - EDGE / 2, level), (time + EDGE / 2, other)]
        level = other
    return points


def pulses(charges):
    """A current that delivers each (ns, fC) charge in a triangle PULSE ns wide, centred on its time."""
    points = [(0, 0)]
    for time, charge in sorted(charges):
        peak = 2 * charge * 1e-15 / (PULSE * 1e-9)
        points += [(time - PULSE / 2, 0), (time, peak), (time + PULSE / 2, 0)]
    return pwl(points)


def stand_in(loads=None, extra_edges=None, charges=None, missing=(), split_mv=100, wrong_read=False):
    """Deck with a stand-in cell: capacitors on enable pins charged through 1 kOhm from their drivers,
    and currents with known charges drawn into the cell through vddh, vnw, sll and slr."""
    loads = loads or {}
    extra_edges = extra_edges or {}
    charges = charges or {}

    inside = [f"c{pin} {pin} vss {value}f" for pin, value in loads.items()]
    for pin, listed in charges.items():
        inside.append(f"i{pin} {pin} vss {pulses(listed)}")

    outside = []
    for line in ENABLES:
        start, times = edges(line)
        drawn = pwl(enable(start, times + extra_edges.get(line, [])))
        node = "acc_moved" if line == "acc" and "acc node" in missing else line
        if line in loads:
            outside += [f"vdrive_{line} source_{line} 0 {drawn}", f"rdrive_{line} source_{line} drv_{line} 1k"]
        else:
            outside.append(f"vdrive_{line} drv_{line} 0 {drawn}")
        if f"vsense_{line}" in missing:
            outside.append(f"rshort_{line} drv_{line} {node} 1m")
        else:
            outside.append(f"vsense_{line} drv_{line} {node} 0")
    for pin, net in (("sll", "bl"), ("slr", "blb")):
        if f"vsense_{pin}" in missing:
            outside.append(f"rshort_{pin} {net} {pin} 1m")
        else:
            outside.append(f"vsense_{pin} {net} {pin} 0")
    for pin in ("vddh", "vnw"):
        name = f"vother_{pin}" if f"vdut_{pin}" in missing else f"vdut_{pin}"
        outside.append(f"{name} dut_{pin} 0 {RAIL}")
    rail_node = "vddl_moved" if "vddl node" in missing else "vddl"
    outside.append(f"vl {rail_node} 0 {LINE}")

    # read 0 drops q, read 1 drops qb; the bitline of the falling side sits below VDDL by the split
    split = split_mv / 1000
    outputs = {"q": [(0, RAIL), (1.4, RAIL), (1.45, 0), (2.3, 0), (2.35, RAIL)], "qb": [(0, RAIL)]}
    outputs["q" if wrong_read else "qb"] += [(SENSE + 0.15, RAIL), (SENSE + 0.2, 0), (4.3, 0), (4.35, RAIL)]
    bl = [(0, LINE), (0.9, LINE), (1.0, LINE - split), (1.6, LINE - split), (1.7, LINE)]
    blb = [(0, LINE), (2.9, LINE), (3.0, LINE - split), (3.6, LINE - split), (3.7, LINE)]

    inside = "\n".join(inside) or "rkeep vss 0 1"
    outside = "\n".join(outside)
    return f"""* stand-in cell for the final measurements of the energy bench
.subckt els_sa sll slr sae saeb acc accb preb oeb q qb vddh vnw vss
{inside}
.ends
xdut sll slr sae saeb acc accb preb oeb q qb dut_vddh dut_vnw 0 els_sa
{outside}
vbl bl 0 {pwl(bl)}
vblb blb 0 {pwl(blb)}
vq q 0 {pwl(outputs["q"])}
vqb qb 0 {pwl(outputs["qb"])}
.control
tran 1p {FINISH}n
{final_block("energy")}
.end
"""


def run(tmp_path, text):
    figures, log = simulate(tmp_path, text, "energy.spice", timeout=60)
    return {name: values[-1] for name, values in figures.items()}, log


def number(figures, name):
    value = figures.get(name)
    assert is_number(value), f"{name} = {value}"
    return float(value)


def test_capacitor_charged_on_an_enable_pin_gives_c_v_squared(tmp_path):
    figures, _ = run(tmp_path, stand_in(loads={"sae": LOAD_FF}))
    expected = LOAD_FF * RAIL * RAIL
    assert number(figures, "q_sae_fc") == pytest.approx(LOAD_FF * RAIL, rel=0.02)
    assert number(figures, "enable_fj") == pytest.approx(expected, rel=0.02)
    assert number(figures, "energy_fj") == pytest.approx(expected, rel=0.02)
    assert number(figures, "input_mv") == pytest.approx(100, abs=0.1)


def test_a_pin_that_swings_up_twice_counts_both_swings(tmp_path):
    figures, _ = run(tmp_path, stand_in(loads={"preb": LOAD_FF}, extra_edges={"preb": [3.3, 3.5]}))
    assert number(figures, "q_preb_fc") == pytest.approx(2 * LOAD_FF * RAIL, rel=0.02)
    assert number(figures, "energy_fj") == pytest.approx(2 * LOAD_FF * RAIL * RAIL, rel=0.02)


@pytest.mark.parametrize("charged, other", [("sae", "oeb"), ("oeb", "sae")])
def test_every_enable_pin_is_counted(tmp_path, charged, other):
    figures, _ = run(tmp_path, stand_in(loads={charged: LOAD_FF, other: 2 * LOAD_FF}))
    assert number(figures, f"q_{charged}_fc") == pytest.approx(LOAD_FF * RAIL, rel=0.02)
    assert number(figures, f"q_{other}_fc") == pytest.approx(2 * LOAD_FF * RAIL, rel=0.02)
    assert number(figures, "enable_fj") == pytest.approx(3 * LOAD_FF * RAIL * RAIL, rel=0.02)


@pytest.mark.parametrize("drawn, returned, part_fj", [(3.0, 4.0, 0.0), (3.0, 2.95, 0.05 * LINE)])
def test_vddl_counts_only_a_net_charge_drawn(tmp_path, drawn, returned, part_fj):
    charges = {"sll": [(3.0, drawn), (3.8, -returned)]}
    figures, _ = run(tmp_path, stand_in(charges=charges))
    assert number(figures, "q_sll_fc") == pytest.approx(drawn - returned, abs=1e-3)
    assert number(figures, "vddl_fj") == pytest.approx(part_fj, abs=1e-3)
    assert number(figures, "energy_fj") == pytest.approx(part_fj, abs=1e-3)


def test_each_bitline_is_netted_on_its_own(tmp_path):
    charges = {"sll": [(3.0, 2.0)], "slr": [(3.0, -5.0)]}
    figures, _ = run(tmp_path, stand_in(charges=charges))
    assert number(figures, "q_slr_fc") == pytest.approx(-5.0, abs=1e-3)
    assert number(figures, "vddl_fj") == pytest.approx(2.0 * LINE, abs=1e-3)


@pytest.mark.parametrize("vddh_fc, vnw_fc", [(30.0, 5.0), (5.0, 30.0)])
def test_vddh_and_vnw_parts_add_up(tmp_path, vddh_fc, vnw_fc):
    charges = {"vddh": [(3.4, vddh_fc)], "vnw": [(3.6, vnw_fc)], "sll": [(3.0, 1.0)]}
    figures, _ = run(tmp_path, stand_in(loads={"accb": LOAD_FF}, charges=charges))
    parts = {name: number(figures, f"{name}_fj") for name in ("vddh", "vnw", "enable", "vddl")}
    assert parts["vddh"] == pytest.approx(RAIL * vddh_fc, rel=1e-3)
    assert parts["vnw"] == pytest.approx(RAIL * vnw_fc, rel=1e-3)
    assert parts["vddl"] == pytest.approx(LINE * 1.0, rel=1e-3)
    assert number(figures, "energy_fj") == pytest.approx(sum(parts.values()), rel=1e-6)
    assert number(figures, "energy_fj") == pytest.approx(RAIL * (vddh_fc + vnw_fc + LOAD_FF * RAIL) + LINE, rel=0.01)


@pytest.mark.parametrize("time, counted", [(WINDOW[0] - 0.02, False), (WINDOW[0] + 0.02, True),
                                           (WINDOW[1] - 0.02, True), (WINDOW[1] + 0.02, False)])
def test_charge_just_inside_and_just_outside_the_window(tmp_path, time, counted):
    figures, _ = run(tmp_path, stand_in(charges={"vddh": [(time, 10.0)]}))
    assert number(figures, "vddh_fj") == pytest.approx(RAIL * 10.0 if counted else 0, abs=0.01)


@pytest.mark.parametrize("missing, failed", [
    ("vsense_preb", {"q_preb_fc", "enable_fj"}),
    ("vsense_slr", {"q_slr_fc", "vddl_fj"}),
    ("vdut_vddh", {"vddh_fj"}),
    ("vdut_vnw", {"vnw_fj"}),
])
def test_missing_source_fails_its_part_and_the_sum(tmp_path, missing, failed):
    figures, log = run(tmp_path, stand_in(loads={"sae": LOAD_FF}, missing=(missing,)))
    assert missing in log
    assert figures["energy_fj"] == "failed"
    for name in failed:
        assert figures[name] == "failed"
    for name in {"q_sae_fc", "enable_fj", "vddh_fj", "vnw_fj", "vddl_fj"} - failed:
        assert is_number(figures[name])


@pytest.mark.parametrize("missing", ["acc node", "vddl node"])
def test_missing_node_gives_no_figure(tmp_path, missing):
    figures, _ = run(tmp_path, stand_in(loads={"sae": LOAD_FF}, missing=(missing,)))
    assert figures["energy_fj"] == "failed"
    assert not any(is_number(value) for name, value in figures.items() if name.endswith("_fj"))


def test_wrong_read_gives_no_figure(tmp_path):
    figures, log = run(tmp_path, stand_in(loads={"sae": LOAD_FF}, wrong_read=True))
    assert "read 1 did not drop qb alone" in log
    assert figures["energy_fj"] == "failed"


# The drawn bench on the schematic netlists at tt. The output inverters' own PMOS go onto a rail of
# their own, so that their charge can be held against the 20 fF load that they recharge every read.

OUTPUT_RAIL = """
foreach group output
  unlet drawn charge
  let drawn = i(v.xdut.vgroup_output)
  meas tran charge integ drawn from=$&start to=$&finish
  let value = charge*vrail*1e15
  echo group_output_fj = $&value
end
.endc"""


def split_output_rail(cell):
    """The cell netlist with the sources of mspl and mspr on a rail fed from vddh through a 0 V source."""
    lines = []
    for line in cell.split("\n"):
        if re.match(r"xmsp[lr] ", line):
            fields = line.split()
            assert fields[3] == "vddh", line
            fields[3] = "vddh_output"
            line = " ".join(fields)
        if line.startswith(".ends"):
            lines.append("vgroup_output vddh vddh_output 0")
        lines.append(line)
    return "\n".join(lines)


def test_vddh_part_at_tt_exceeds_the_output_load_recharge(tmp_path):
    cells = cell_netlists(tmp_path)
    load_ff = float(re.search(r"out_load=(\d+(?:\.\d+)?)f", cells["bank"]).group(1))
    (tmp_path / "sky130" / "els_sa.spice").write_text(split_output_rail(cells["els_sa"]))
    text = netlist_bench("energy", tmp_path)
    assert text.count("\n.endc") == 1
    includes = "".join(f".include {tmp_path}/sky130/{name}.spice\n" for name in ("els_sa", "column16", "bank"))
    title = text.split("\n", 1)[0]
    deck = f"{title}\n{kit_header('tt', tmp_path)}{includes}{bench_body(text.replace(chr(10) + '.endc', OUTPUT_RAIL))}\n.end\n"
    figures, log = run(tmp_path, deck)

    load_fj = load_ff * RAIL * RAIL
    names = ["energy_fj", "vddh_fj", "enable_fj", "vddl_fj", "input_mv", "group_output_fj"]
    values = {name: float(figures[name]) for name in names if is_number(figures.get(name))}
    assert len(values) == len(names), f"figures {figures}\n{log[-3000:]}"
    print(f"energy at tt on the schematic: {values}")
    assert values["vddh_fj"] > load_fj
    assert load_fj < values["group_output_fj"] < 1.25 * load_fj
