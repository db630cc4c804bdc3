# Power-down bench: its figures on stand-in currents, and on the schematic cells at tt and ff_hot
from pathlib import Path

import pytest

from benchdeck import (CORNERS, bench_body, cell_netlists, final_block, is_number, kit_header, netlist_bench,
                       pwl, simulate)

PINS = ("vnw", "sll", "slr")
ENABLES = ("acc", "accb", "preb", "oeb", "sae", "saeb")
RAIL = 1.8
LINE = 1.2
GATED = 1.4
FINISH = 10.0

# Of the six enables left active one at a time, preb drew the most at ff_hot (59 times the figure at
# rest) and oeb at tt (1.5 times). preb at tt draws less than the rest state, so each corner keeps its own.
ACTIVE = {"tt": ("oeb", "0"), "ff_hot": ("preb", "0")}
INTERNAL = ("outl", "outr", "outlb", "outrb", "head", "foot", "enl", "enr")


def stand_in(currents_na, early_na=None, missing=(), rail="vddh", finish=FINISH):
    """Deck with a stand-in cell that draws each pin's current from the pin to ground.

    A current starts at its early value, if one is given, and reaches its final value 1 ns before the
    end of the run."""
    early_na = early_na or currents_na
    sources = [f"ivddh vddh vss {0.5e-9}"]
    for pin in PINS:
        final = currents_na[pin]
        start = early_na[pin]
        sources.append(f"i{pin} {pin} vss {pwl([(0, start * 1e-9), (FINISH - 1, final * 1e-9)])}")

    supply = {"vnw": ("vdd_on", "dut_vnw"), "sll": ("bl", "sll"), "slr": ("blb", "slr")}
    outside = [f"von vdd_on 0 {RAIL}", f"vbl bl 0 {LINE}", f"vblb blb 0 {LINE}", f"vrail {rail} 0 {GATED}",
               f"vsense_vddh {rail} dut_vddh 0"]
    for pin, (net, cell) in supply.items():
        if pin in missing:
            outside.append(f"rshort_{pin} {net} {cell} 1")
        else:
            outside.append(f"vsense_{pin} {net} {cell} 0")

    text = "\n".join(sources)
    outside = "\n".join(outside)
    return f"""* stand-in cell for the final measurements of the power-down bench
.subckt els_sa sll slr sae saeb acc accb preb oeb q qb vddh vnw vss
{text}
rq q vss 1k
rqb qb vss 1k
.ends
xdut sll slr 0 0 0 0 0 0 q qb dut_vddh dut_vnw 0 els_sa
{outside}
.control
set finish = {finish}e-9
tran 10p {FINISH}n
{final_block("powerdown")}
.end
"""


def run(folder, text, name="powerdown.spice"):
    figures, log = simulate(folder, text, name, timeout=120)
    return {key: values[-1] for key, values in figures.items()}, log


def test_parts_count_by_magnitude(tmp_path):
    currents = {"vnw": 3.0, "sll": -2.5, "slr": 0.5}
    figures, _ = run(tmp_path, stand_in(currents))
    for pin, current in currents.items():
        assert float(figures[f"pdown_{pin}_na"]) == pytest.approx(abs(current), rel=1e-4)
    assert float(figures["pdown_na"]) == pytest.approx(6.0, rel=1e-4)
    assert float(figures["pdown_vddh_v"]) == pytest.approx(GATED, rel=1e-6)


def test_parts_count_by_magnitude_with_the_signs_swapped(tmp_path):
    currents = {"vnw": -0.5, "sll": 2.5, "slr": -3.0}
    figures, _ = run(tmp_path, stand_in(currents))
    assert float(figures["pdown_na"]) == pytest.approx(6.0, rel=1e-4)


def test_parts_are_taken_at_the_end_of_the_hold(tmp_path):
    early = {"vnw": 40.0, "sll": -60.0, "slr": 0.0}
    currents = {"vnw": 0.4, "sll": -0.3, "slr": 0.25}
    figures, _ = run(tmp_path, stand_in(currents, early_na=early))
    assert float(figures["pdown_na"]) == pytest.approx(0.95, rel=1e-4)


@pytest.mark.parametrize("total", [19.9, 20.1])
def test_sum_near_the_limit(tmp_path, total):
    currents = {"vnw": total - 2.0, "sll": -1.0, "slr": 1.0}
    figures, _ = run(tmp_path, stand_in(currents))
    assert float(figures["pdown_na"]) == pytest.approx(total, rel=1e-4)


@pytest.mark.parametrize("pin", PINS)
def test_missing_sense_source_gives_no_figure(tmp_path, pin):
    currents = {"vnw": 3.0, "sll": 0.5, "slr": 0.5}
    figures, log = run(tmp_path, stand_in(currents, missing=(pin,)))
    assert f"vsense_{pin}" in log
    assert figures[f"pdown_{pin}_na"] == "failed"
    assert figures["pdown_na"] == "failed"
    for other in PINS:
        if other != pin:
            assert is_number(figures[f"pdown_{other}_na"])


def test_missing_rail_gives_no_level(tmp_path):
    currents = {"vnw": 3.0, "sll": 0.5, "slr": 0.5}
    figures, _ = run(tmp_path, stand_in(currents, rail="vddh_elsewhere"))
    assert figures["pdown_vddh_v"] == "failed"
    assert is_number(figures["pdown_na"])


def test_hold_past_the_run_gives_no_figure(tmp_path):
    currents = {"vnw": 3.0, "sll": 0.5, "slr": 0.5}
    figures, _ = run(tmp_path, stand_in(currents, finish=2 * FINISH))
    for name in [f"pdown_{pin}_na" for pin in PINS] + ["pdown_na", "pdown_vddh_v"]:
        assert figures[name] == "failed"


# The drawn bench on the schematic netlists, with the kit's models

LEVELS = """
* settled levels of the cell's pins and inner nodes
foreach node acc accb preb oeb sae saeb bl blb q qb
  unlet level
  meas tran level find v($node) at=$finish
  echo level_$node = $&level
end
foreach node outl outr outlb outrb head foot enl enr
  unlet level
  meas tran level find v(xdut.$node) at=$finish
  echo inner_$node = $&level
end
.endc"""


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("powerdown")
    cell_netlists(folder)
    text = netlist_bench("powerdown", folder)
    return folder, text, {}


def bench_deck(text, corner, cells, where):
    title, _ = text.split("\n", 1)
    includes = "".join(f".include {cells}/sky130/{name}.spice\n" for name in ("els_sa", "column16", "bank"))
    return f"{title}\n{kit_header(corner, where)}{includes}{bench_body(text)}\n.end\n"


def run_corner(drawn, corner, text, name):
    folder, _, _ = drawn
    where = folder / name
    where.mkdir()
    return run(where, bench_deck(text, corner, folder, where))


def intact(drawn, corner):
    folder, text, cache = drawn
    if corner not in cache:
        assert text.count("\n.endc") == 1
        cache[corner] = run_corner(drawn, corner, text.replace("\n.endc", LEVELS), f"intact_{corner}")
    return cache[corner]


def figure(figures, log, name):
    value = figures.get(name)
    assert is_number(value), f"no {name}:\n{log[-3000:]}"
    return float(value)


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_active_enable_draws_more_than_power_down(drawn, corner):
    _, text, _ = drawn
    line, level = ACTIVE[corner]
    rest = {"acc": "0", "accb": "{vdd}", "preb": "{vdd}", "oeb": "{vdd}", "sae": "0", "saeb": "{vdd}"}[line]
    source = f"vin_{line} in_{line} 0 {rest}\n"
    assert text.count(source) == 1
    figures, log = run_corner(drawn, corner, text.replace(source, f"vin_{line} in_{line} 0 {level}\n"),
                              f"active_{line}_{corner}")
    intact_figures, intact_log = intact(drawn, corner)
    active = figure(figures, log, "pdown_na")
    rest_figure = figure(intact_figures, intact_log, "pdown_na")
    print(f"pdown_na at {corner}: {rest_figure:.5g} nA at rest, {active:.5g} nA with {line} active")
    assert active > rest_figure


def test_missing_sense_source_in_the_drawn_bench(drawn):
    _, text, _ = drawn
    source = "vsense_vnw vdd_on dut_vnw 0\n"
    assert text.count(source) == 1
    figures, log = run_corner(drawn, "tt", text.replace(source, "rshort_vnw vdd_on dut_vnw 1\n"), "missing_vnw")
    assert figures["pdown_vnw_na"] == "failed"
    assert figures["pdown_na"] == "failed"
    assert is_number(figures["pdown_sll_na"]) and is_number(figures["pdown_slr_na"])


def test_ff_hot_against_an_operating_point_of_the_cell_alone(drawn):
    """The operating point would sit on the latch's metastable point, with both nodes equal, so the inner
    nodes start from the bench's settled levels."""
    folder, _, _ = drawn
    figures, log = intact(drawn, "ff_hot")
    rail = figure(figures, log, "pdown_vddh_v")
    levels = {node: figure(figures, log, f"level_{node}") for node in ENABLES + ("bl", "blb", "q", "qb")}
    inner = {node: figure(figures, log, f"inner_{node}") for node in INTERNAL}
    sources = "\n".join(f"v{node} {node} 0 {levels[node]:.9g}" for node in ENABLES)
    start = " ".join([f"v({node})={levels[node]:.9g}" for node in ("q", "qb")]
                     + [f"v(xdut.{node})={level:.9g}" for node, level in inner.items()])

    where = folder / "cell_ff_hot"
    where.mkdir()
    deck = f"""* els_sa alone at the settled power-down levels of the bench
{kit_header("ff_hot", where)}.include {folder}/sky130/els_sa.spice
vrail vddh 0 {rail:.9g}
vwell vnw 0 {CORNERS["ff_hot"]["vdd"]}
vbl bl 0 {levels["bl"]:.9g}
vblb blb 0 {levels["blb"]:.9g}
vsense_vnw vnw dut_vnw 0
vsense_sll bl sll 0
vsense_slr blb slr 0
xdut sll slr sae saeb acc accb preb oeb q qb vddh dut_vnw 0 els_sa
{sources}
.nodeset {start}
.control
op
foreach pin vnw sll slr
  let value = i(vsense_$pin)*1e9
  echo cell_{{$pin}}_na = $&value
end
foreach node outl outr
  let value = v(xdut.$node)
  echo cell_{{$node}}_v = $&value
end
.endc
.end
"""
    cell, cell_log = run(where, deck, "cell.spice")
    parts = {pin: abs(figure(cell, cell_log, f"cell_{pin}_na")) for pin in PINS}
    bench = figure(figures, log, "pdown_na")
    print(f"pdown_na at ff_hot: bench {bench:.5g} nA, operating point {sum(parts.values()):.5g} nA")
    for node in ("outl", "outr"):
        assert figure(cell, cell_log, f"cell_{node}_v") == pytest.approx(inner[node], abs=0.01)
    for pin in PINS:
        assert figure(figures, log, f"pdown_{pin}_na") == pytest.approx(parts[pin], rel=0.05)
    assert bench == pytest.approx(sum(parts.values()), rel=0.05)
