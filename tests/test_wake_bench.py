# Wake bench: its window on drawn waveforms, and the rail's rise at tt against a hand calculation
import re

import pytest

from benchdeck import bench_body, cell_netlists, final_block, is_number, kit_header, netlist_bench, pwl, simulate

RAIL = 1.8
HALF = RAIL / 2
RELEASE = 0.2
CYCLE = 2.0
READS = 6
EDGE = 0.02
# sae rises this long after each cycle starts, oeb falls and rises after sae, and the output that a
# read drops falls LATENCY after sae
SENSE = 1.2
OEB_FALL = 0.15
OEB_RISE = 0.6
LATENCY = 0.3
FINISH = RELEASE + READS * CYCLE + 0.3


def sense(k):
    return RELEASE + k * CYCLE + SENSE


def step(points, time, level):
    """Moves a drawn waveform to level with an edge centred on time."""
    points += [(time - EDGE / 2, points[-1][1]), (time + EDGE / 2, level)]


def outputs(order, wrong):
    """q and qb of a run: read k drops q when k + order is even. A wrong read drops both outputs."""
    levels = {"q": [(0, 0)], "qb": [(0, 0)]}
    for name in levels:
        step(levels[name], RELEASE + 0.4, RAIL)
    for k in range(READS):
        falling = "q" if (k + order) % 2 == 0 else "qb"
        steady = "qb" if falling == "q" else "q"
        fall = sense(k) + LATENCY
        restore = sense(k) + OEB_RISE + 0.2
        step(levels[falling], fall, 0)
        step(levels[falling], restore, RAIL)
        if k in wrong:
            step(levels[steady], fall, 0)
            step(levels[steady], restore, RAIL)
    return levels


def run_deck(runs, rail_at_release=0.0, missing=()):
    """A deck with one transient run for each entry of runs, given as (order, wrong reads)."""
    sae = [(0, 0)]
    oeb = [(0, RAIL)]
    for k in range(READS):
        step(sae, sense(k), RAIL)
        step(sae, sense(k) + 0.7, 0)
        step(oeb, sense(k) + OEB_FALL, 0)
        step(oeb, sense(k) + OEB_RISE, RAIL)
    rail = [(0, 0), (RELEASE - 0.05, rail_at_release), (RELEASE + 0.05, rail_at_release), (RELEASE + 0.15, RAIL)]

    drawn = []
    for index, (order, wrong) in enumerate(runs):
        levels = outputs(order, wrong)
        for name in ("q", "qb"):
            drawn.append(f"v{name}{index} {name}{index} 0 {pwl(levels[name])}")
    pick = " + ".join(f"({{run}} == {index})*v(NAME{index})" for index in range(len(runs)))
    orders = " + ".join(f"({{run}} == {index})*{order}" for index, (order, _) in enumerate(runs))
    sweep = "\n".join(f"alterparam run = {index}\nreset\ntran 2p {FINISH}n\nset runs = ( $runs $curplot )"
                      for index in range(len(runs)))
    nodes = {
        "vddh": f"vvddh vddh 0 {pwl(rail)}",
        "sae": f"vsae sae 0 {pwl(sae)}",
        "oeb": f"voeb oeb 0 {pwl(oeb)}",
        "q": f"bq q 0 v={pick.replace('NAME', 'q')}",
        "qb": f"bqb qb 0 v={pick.replace('NAME', 'qb')}",
    }
    lines = "\n".join(line for name, line in nodes.items() if name not in missing)
    drawn = "\n".join(drawn)
    return f"""* drawn waveforms for the final measurements of the wake bench
.param run=0
.subckt els_sa sll slr sae saeb acc accb preb oeb q qb vddh vnw vss
voutlb outlb 0 0.3
voutrb outrb 0 1.2
.ends
xdut sll slr sae saeb acc accb preb oeb q qb vddh vnw 0 els_sa
vnw vnw 0 {RAIL}
vtiming_release timing_release 0 {RELEASE}n
vtiming_reads timing_reads 0 {READS}
vtiming_cycle timing_cycle 0 {CYCLE}n
btiming_order timing_order 0 v={orders}
{lines}
{drawn}
.control
set runs = ( )
{sweep}
{final_block("wake")}
.end
"""


def edge(k):
    """Time from release to the drawn output edge of read k, in ns."""
    return sense(k) + LATENCY - RELEASE


def measure(tmp_path, runs, **options):
    return simulate(tmp_path, run_deck(runs, **options), "measure.spice", timeout=120)


@pytest.mark.parametrize("order", [0, 1])
def test_every_read_right(tmp_path, order):
    figures, log = measure(tmp_path, [(order, ())])
    side = "q" if order == 0 else "qb"
    assert float(figures[f"wake_first_{side}_ns"][0]) == pytest.approx(edge(0), abs=0.002), log
    assert float(figures["wake_ns"][0]) == pytest.approx(edge(0), abs=0.002)
    assert float(figures["wake_vddh_v"][0]) == pytest.approx(0, abs=1e-6)
    assert float(figures["wake_outlb_v"][0]) == pytest.approx(0.3, abs=1e-6)
    assert float(figures["wake_outrb_v"][0]) == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("order", [0, 1])
def test_a_wrong_read_in_the_window_moves_wake_to_the_next_right_read(tmp_path, order):
    figures, log = measure(tmp_path, [(order, (1,))])
    assert float(figures["wake_ns"][0]) == pytest.approx(edge(2), abs=0.002), log


@pytest.mark.parametrize("order", [0, 1])
def test_a_wrong_read_before_the_window_is_passed_over(tmp_path, order):
    figures, log = measure(tmp_path, [(order, (0,))])
    assert float(figures["wake_ns"][0]) == pytest.approx(edge(1), abs=0.002), log


def test_a_wrong_last_read_leaves_no_window_after_read_one(tmp_path):
    # reads 0 and 2 to 5 right, read 1 and read 5 wrong: no four right reads in a row
    figures, log = measure(tmp_path, [(0, (1, 5))])
    assert float(figures["wake_ns"][0]) == pytest.approx(FINISH - RELEASE, abs=0.01), log


def test_no_right_read_prints_the_window_length(tmp_path):
    figures, log = measure(tmp_path, [(0, tuple(range(READS)))])
    assert float(figures["wake_ns"][0]) == pytest.approx(FINISH - RELEASE, abs=0.01), log
    assert "no four reads in a row are right" in log


@pytest.mark.parametrize("runs", [[(0, ()), (1, (0,))], [(1, (0,)), (0, ())]])
def test_the_slower_order_sets_wake(tmp_path, runs):
    figures, log = measure(tmp_path, runs)
    assert len(figures["wake_vddh_v"]) == 2, log
    assert float(figures["wake_ns"][0]) == pytest.approx(edge(1), abs=0.002)


def test_rail_just_below_the_limit_at_release_passes(tmp_path):
    figures, log = measure(tmp_path, [(0, ())], rail_at_release=0.099)
    assert float(figures["wake_vddh_v"][0]) == pytest.approx(0.099, abs=1e-4), log
    assert float(figures["wake_ns"][0]) == pytest.approx(edge(0), abs=0.002)


def test_rail_just_above_the_limit_at_release_fails(tmp_path):
    figures, log = measure(tmp_path, [(0, ())], rail_at_release=0.101)
    assert figures["wake_ns"] == ["failed"], log


@pytest.mark.parametrize("node", ["vddh", "sae", "oeb", "q", "qb"])
def test_a_missing_node_gives_no_figure(tmp_path, node):
    figures, log = measure(tmp_path, [(0, ())], missing=(node,))
    assert figures.get("wake_ns") == ["failed"], log


# pdiff to n-well junction and overlap of pfet_01v8 at tt (the kit's pshort_model): area and
# sidewall capacitance at zero bias in fF/um2 and fF/um, built-in potential and grading
AREA = (0.7408, 0.6587, 0.34629)
SIDEWALL = (0.09889, 0.7418, 0.29781)
GATE_EDGE = (0.23916, 1.4338, 0.9274)
OVERLAP = 0.05249
# gate oxide capacitance in fF/um2 (toxe 4.23 nm) and a threshold of 0.45 V
OXIDE = 8.16
THRESHOLD = 0.45
# In saturation the model takes 40% of the channel charge from the drain
DRAIN_SHARE = 0.4


def junction_charge(zero_bias, potential, grading, low, high):
    """Charge in fC that a junction takes up, per unit, as its reverse bias falls from high to low."""
    def term(bias):
        return (1 + bias / potential) ** (1 - grading)
    return zero_bias * potential / (1 - grading) * (term(high) - term(low))


def source_charge(line, bias_low, bias_high, swing):
    """Charge that one PMOS instance line takes up on its source as its source rises by swing."""
    fields = dict(item.split("=") for item in line.split() if "=" in item)
    width = float(fields["w"]) * float(fields.get("m", 1))
    area = float(fields["as"]) * float(fields.get("m", 1))
    perimeter = float(fields["ps"]) * float(fields.get("m", 1))
    return (area * junction_charge(*AREA, bias_low, bias_high)
            + (perimeter - width) * junction_charge(*SIDEWALL, bias_low, bias_high)
            + width * junction_charge(*GATE_EDGE, bias_low, bias_high)
            + width * OVERLAP * swing)


def test_rail_rise_against_a_hand_calculation(tmp_path):
    netlists = cell_netlists(tmp_path)
    rail = RAIL
    swing = rail / 2

    # the rail's charge to VDDH/2: the source junctions and overlaps of every PMOS of a cell whose
    # source is on vddh, 64 times, the header's drain, and the drain's share of the header's channel,
    # which forms at once when its gate falls in 1 ps
    cell_lines = [line for line in netlists["els_sa"].splitlines()
                  if line.startswith("x") and "pfet" in line and line.split()[3] == "vddh"]
    assert len(cell_lines) == 7
    cell = sum(source_charge(line, swing, rail, swing) for line in cell_lines)
    header_line = next(line for line in netlists["bank"].splitlines() if line.startswith("xmheader"))
    charge = 64 * cell + source_charge(header_line.replace("ad=", "as=", 1).replace("pd=", "ps=", 1),
                                       swing, rail, swing)
    fields = dict(item.split("=") for item in header_line.split() if "=" in item)
    header_area = float(fields["w"]) * float(fields["m"]) * float(fields["l"])
    charge += DRAIN_SHARE * header_area * OXIDE * (rail - THRESHOLD)

    # the header's current, averaged over the rise by Simpson's rule
    header = header_line.replace("xmheader rail gate supply supply", "xmheader drain 0 supply supply")
    deck = f"""* header current at three drain levels
{kit_header("tt", tmp_path)}
vsupply supply 0 {rail}
vdrain drain 0 0
{header}
.control
foreach level 0 {swing / 2} {swing}
  alter vdrain dc = $level
  op
  let current = abs(i(vdrain))
  echo header_a = $&current
end
.endc
.end
"""
    figures, log = simulate(tmp_path, deck, "header.spice", timeout=120)
    currents = [float(value) for value in figures.get("header_a", [])]
    assert len(currents) == 3, log
    average = (currents[0] + 4 * currents[1] + currents[2]) / 6
    hand_ps = charge * 1e-15 / average * 1e12

    # the bench at tt with the schematic cell, the header switched in 1 ps, order 0 only
    text = netlist_bench("wake", tmp_path)
    text = text.replace("header_edge=0.1n", "header_edge=1p")
    text = text.replace("foreach order 0 1", "foreach order 0").replace("tran 2p $&finish", "tran 0.5p 0.6n")
    includes = "\n".join(f".include {tmp_path / 'sky130' / name}.spice" for name in ("els_sa", "column16", "bank"))
    deck = f"* wake bench, rail rise\n{kit_header('tt', tmp_path)}{includes}\n{bench_body(text)}\n.end\n"
    figures, log = simulate(tmp_path, deck, "bench.spice", timeout=300)
    assert is_number(figures.get("rail_half_ns", [None])[0]), log
    simulated_ps = float(figures["rail_half_ns"][0]) * 1000

    ratio = simulated_ps / hand_ps
    print(f"rail to VDDH/2: {simulated_ps:.1f} ps simulated, {hand_ps:.1f} ps by hand "
          f"({charge:.0f} fC at {average * 1e3:.1f} mA)")
    assert 0.75 < ratio < 1.33
