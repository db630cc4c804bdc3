# Final measurements of the latency bench, run on drawn waveforms whose figures are known by hand

import pytest

from benchdeck import final_block, is_number, pwl, simulate

RAIL = 1.8
HALF = RAIL / 2
CYCLE = 2.0
STARTS = (0.8, 2.8, 4.8, 6.8)
DIRECTION = (1, -1, 1, -1)
FALLING = ("q", "qb", "q", "qb")
PROBES = ("outl", "outr", "outlb", "outrb", "head", "foot", "enl", "enr")
MARGINS = ("preset_acc", "preset_accb", "sense_acc", "sense_accb", "overlap_acc_min", "overlap_acc_max",
           "overlap_accb_min", "overlap_accb_max", "output_preset")

# resting levels of the probed nodes, all below the rail
RESTING = {"outlb": 0.2, "outrb": 0.2, "head": 1.7, "foot": 0.1, "enl": 1.75, "enr": 1.75}
LATCH_REST = 0.9
LINE_REST = 1.2
# between read 0 and the residue of read 1, where the latch nodes rest
EXCURSION_AT = 2.2
EDGE = 0.02


def sense_time(k):
    return STARTS[k] + 0.43


def edges():
    """Crossing times at VDDH/2 in ns, keyed as the bench counts them: (line, rise or fall, number)."""
    times = {("acc", "fall", 1): 0.25, ("accb", "rise", 1): 0.25, ("preb", "fall", 1): 0.30}
    for k, start in enumerate(STARTS):
        sense = sense_time(k)
        times[("acc", "rise", k + 1)] = start
        times[("accb", "fall", k + 1)] = start
        times[("preb", "rise", k + 1)] = start + 0.03
        times[("acc", "fall", k + 2)] = start + 0.4
        times[("accb", "rise", k + 2)] = start + 0.4
        times[("sae", "rise", k + 1)] = sense
        times[("oeb", "fall", k + 1)] = sense + 0.1
        times[("oeb", "rise", k + 1)] = sense + 0.6
        times[("sae", "fall", k + 1)] = sense + 0.7
        times[("preb", "fall", k + 2)] = sense + 0.75
    return times


def enable(line, times):
    idle = {"acc": RAIL, "accb": 0, "preb": RAIL, "sae": 0, "oeb": RAIL}[line]
    points = [(0, idle)]
    for (name, kind, _), time in sorted(times.items(), key=lambda item: item[1]):
        if name != line:
            continue
        low, high = (0, RAIL) if kind == "rise" else (RAIL, 0)
        points += [(time - EDGE / 2, low), (time + EDGE / 2, high)]
    return points


def held(rest, levels):
    """Rest level with a plateau at each (from, to, level), entered and left in 50 ps."""
    points = [(0, rest)]
    for begin, end, level in sorted(levels):
        points += [(begin - 0.05, rest), (begin, level), (end, level), (end + 0.05, rest)]
    return points


def outputs(latencies_ps, dips, wrong_read):
    drawn = {"q": [(0, RAIL)], "qb": [(0, RAIL)]}
    for k, start in enumerate(STARTS):
        sense = sense_time(k)
        falling = FALLING[k]
        if k == wrong_read:
            falling = "qb" if falling == "q" else "q"
        steady = "qb" if falling == "q" else "q"
        crossing = sense + latencies_ps[k] / 1000
        drawn[falling] += [(crossing - 0.02, RAIL), (crossing, HALF), (crossing + 0.02, 0),
                           (start + 1.5, 0), (start + 1.6, RAIL)]
        for number, depth in enumerate(dips[k]):
            moment = sense + 0.2 + 0.2 * number
            drawn[steady] += [(moment - 0.05, RAIL), (moment, RAIL * (1 - depth / 100)), (moment + 0.05, RAIL)]
    return {name: sorted(points) for name, points in drawn.items()}


def storage(cells, rows):
    """Storage nodes of the column: row 1 holds a 1 and the others a 0, and each (time, q level) in
    cells[row] moves q there in 50 ps, with qb at the rail less q."""
    lines = []
    for row in rows:
        level = RAIL if row == 1 else 0.0
        points = [(0, level)]
        for time, moved in sorted(cells.get(row, ())):
            points += [(time - 0.05, points[-1][1]), (time, moved)]
        lines.append(f"vq{row} q{row} vss {pwl(points)}")
        lines.append(f"vqb{row} qb{row} vss {pwl([(time, RAIL - value) for time, value in points])}")
    return "\n".join(lines)


def deck(latencies_ps=(150, 200, 250, 300), dips=((0,), (0,), (0,), (0,)), inputs_mv=(100, 100, 100, 100),
         latches_mv=(300, 300, 300, 300), residue_mv=0.0, excursions_mv=None, moves=None, wrong_read=None,
         probes=PROBES, cells=None, rows=range(16)):
    times = edges()
    times.update(moves or {})
    times = {edge: time for edge, time in times.items() if time is not None}

    # bitline and latch splits, signed so that each read sees its own figure
    line_split = [(STARTS[k] + 0.1, STARTS[k] + 0.9, DIRECTION[k] * inputs_mv[k] / 1000) for k in range(4)]
    latch_split = [(STARTS[k] + 0.25, STARTS[k] + 0.9, DIRECTION[k] * latches_mv[k] / 1000) for k in range(4)]
    latch_split.append((STARTS[1] - 0.2, STARTS[1] + 0.1, residue_mv / 1000))

    def side(rest, split, sign):
        return [(time, rest + sign * level / 2) for time, level in held(0, split)]

    levels = {"outl": side(LATCH_REST, latch_split, -1), "outr": side(LATCH_REST, latch_split, 1)}
    for name, rest in RESTING.items():
        levels[name] = [(0, rest)]

    cell = []
    for name in probes:
        base = levels[name]
        rest = LATCH_REST if name in ("outl", "outr") else RESTING[name]
        excursion = (excursions_mv or {}).get(name)
        if excursion is None:
            cell.append(f"v{name} {name} 0 {pwl(base)}")
            continue
        peak = RAIL + excursion / 1000 - rest
        bump = [(0, 0), (EXCURSION_AT - 0.05, 0), (EXCURSION_AT, peak), (EXCURSION_AT + 0.05, 0)]
        cell.append(f"v{name} {name}_rest 0 {pwl(base)}")
        cell.append(f"v{name}_bump {name} {name}_rest {pwl(bump)}")
    cell = "\n".join(cell)

    drawn = outputs(latencies_ps, dips, wrong_read)
    column = storage(cells or {}, rows)
    starts = "\n".join(f"let starts[{k}] = {start}n" for k, start in enumerate(STARTS))
    direction = "\n".join(f"let direction[{k}] = {value}" for k, value in enumerate(DIRECTION))
    return f"""* drawn waveforms for the final measurements of the latency bench
.subckt els_sa sll slr sae saeb acc accb preb oeb q qb vddh vnw vss
{cell}
.ends
xdut sll slr sae saeb acc accb preb oeb q qb vddh vnw 0 els_sa
vh vddh 0 {RAIL}
vnw vnw 0 {RAIL}
vsaeb saeb 0 0
vsll sll 0 {pwl(side(LINE_REST, line_split, -1))}
vslr slr 0 {pwl(side(LINE_REST, line_split, 1))}
vq q 0 {pwl(drawn["q"])}
vqb qb 0 {pwl(drawn["qb"])}
.subckt column16 vss
{column}
.ends
xcol 0 column16
vacc acc 0 {pwl(enable("acc", times))}
vaccb accb 0 {pwl(enable("accb", times))}
vpreb preb 0 {pwl(enable("preb", times))}
vsae sae 0 {pwl(enable("sae", times))}
voeb oeb 0 {pwl(enable("oeb", times))}
.control
setplot const
let starts = vector(4)
{starts}
let direction = vector(4)
{direction}
setplot
set half = {HALF}
set rail = {RAIL}
set cycle = {CYCLE}e-9
set tstop = 9e-9
tran 1p 9n
{final_block("latency")}
.end
"""


def run(tmp_path, text):
    return simulate(tmp_path, text, "measure.spice", timeout=60)


def numbers(values):
    return [float(value) for value in values]


def margins(figures, k):
    return {name: float(figures[f"margin_{name}_ps"][k]) for name in MARGINS}


def test_figures_match_the_drawn_waveforms(tmp_path):
    figures, _ = run(tmp_path, deck(latencies_ps=(420, 130, 250, 300), dips=((3,), (4,), (5,), (6,)),
                                    inputs_mv=(100, 90, 80, 70), latches_mv=(300, 250, 200, 150), residue_mv=5))
    assert numbers(figures["latency_ps"]) == pytest.approx([420, 130], abs=0.5)
    assert numbers(figures["droop_pct"]) == pytest.approx([3, 4, 5, 6], abs=0.01)
    assert numbers(figures["residue_mv"]) == pytest.approx([5], abs=0.05)
    assert numbers(figures["input_mv"]) == pytest.approx([100, 90, 80, 70], abs=0.05)
    assert numbers(figures["latch_mv"]) == pytest.approx([300, 250, 200, 150], abs=0.05)
    assert numbers(figures["common_v"]) == pytest.approx([LATCH_REST] * 4, abs=0.001)


def test_margins_of_the_drawn_schedule(tmp_path):
    figures, _ = run(tmp_path, deck())
    later = {"preset_acc": 780, "preset_accb": 780, "sense_acc": 30, "sense_accb": 30, "overlap_acc_min": 10,
             "overlap_acc_max": 10, "overlap_accb_min": 10, "overlap_accb_max": 10, "output_preset": 150}
    first = dict(later, preset_acc=50, preset_accb=50)
    for k in range(4):
        assert margins(figures, k) == pytest.approx(first if k == 0 else later, abs=0.1)


@pytest.mark.parametrize("residue", [5, -5])
def test_residue_of_either_sign(tmp_path, residue):
    figures, _ = run(tmp_path, deck(residue_mv=residue))
    assert numbers(figures["residue_mv"]) == pytest.approx([5], abs=0.05)


def test_droop_just_past_ten_percent_and_just_under(tmp_path):
    figures, _ = run(tmp_path, deck(dips=((10.1,), (9.9,), (0,), (0,))))
    droop = numbers(figures["droop_pct"])
    assert droop[0] == pytest.approx(10.1, abs=0.01)
    assert droop[1] == pytest.approx(9.9, abs=0.01)


@pytest.mark.parametrize("dips", [(3, 7), (7, 3)])
def test_droop_takes_the_deeper_dip_in_either_order(tmp_path, dips):
    figures, _ = run(tmp_path, deck(dips=((0,), dips, (0,), (0,))))
    assert numbers(figures["droop_pct"]) == pytest.approx([0, 7, 0, 0], abs=0.01)


@pytest.mark.parametrize("excursion, percent", [(181, 10.056), (179, 9.944)])
def test_overshoot_just_past_ten_percent_and_just_under(tmp_path, excursion, percent):
    figures, _ = run(tmp_path, deck(excursions_mv={"enr": excursion}))
    assert numbers(figures["overshoot_mv_enr"]) == pytest.approx([excursion], abs=0.05)
    assert numbers(figures["overshoot_pct"]) == pytest.approx([percent], abs=0.005)


@pytest.mark.parametrize("excursions", [{"outr": 150, "enl": 120}, {"outr": 120, "enl": 150}])
def test_overshoot_takes_the_larger_of_two_nodes(tmp_path, excursions):
    figures, _ = run(tmp_path, deck(excursions_mv=excursions))
    for node, excursion in excursions.items():
        assert numbers(figures[f"overshoot_mv_{node}"]) == pytest.approx([excursion], abs=0.05)
    assert numbers(figures["overshoot_pct"]) == pytest.approx([150 / 18], abs=0.005)


@pytest.mark.parametrize("node", PROBES)
def test_overshoot_is_caught_on_every_probed_node(tmp_path, node):
    figures, _ = run(tmp_path, deck(excursions_mv={node: 90}))
    assert numbers(figures[f"overshoot_mv_{node}"]) == pytest.approx([90], abs=0.05)
    assert numbers(figures["overshoot_pct"]) == pytest.approx([5], abs=0.005)


def test_nodes_below_the_rail_give_no_overshoot(tmp_path):
    figures, _ = run(tmp_path, deck())
    for node in PROBES:
        assert numbers(figures[f"overshoot_mv_{node}"])[0] < -40
    assert numbers(figures["overshoot_pct"]) == [0]


def test_missing_probe_node_gives_no_overshoot(tmp_path):
    figures, log = run(tmp_path, deck(probes=[node for node in PROBES if node != "enl"], excursions_mv={"foot": 50}))
    assert "xdut.enl" in log and "Error" in log
    assert not any(is_number(value) for value in figures.get("overshoot_pct", []))


# Each edge is moved to a time that gives one read's margin exactly, and the sign tells which way the
# margin goes when the edge comes later. The other reads must keep their figures.
ORDERINGS = {
    "preset_acc": (0, ("acc", "fall", 1), 0.30, -1),
    "preset_accb": (0, ("accb", "rise", 1), 0.30, -1),
    "sense_acc": (2, ("acc", "fall", 4), sense_time(2), -1),
    "sense_accb": (2, ("accb", "rise", 4), sense_time(2), -1),
    "overlap_acc_min": (1, ("acc", "rise", 2), STARTS[1] + 0.03 - 0.020, -1),
    "overlap_acc_max": (1, ("acc", "rise", 2), STARTS[1] + 0.03 - 0.040, 1),
    "overlap_accb_min": (1, ("accb", "fall", 2), STARTS[1] + 0.03 - 0.020, -1),
    "overlap_accb_max": (1, ("accb", "fall", 2), STARTS[1] + 0.03 - 0.040, 1),
    "output_preset": (3, ("oeb", "rise", 4), sense_time(3) + 0.75, -1),
}


@pytest.mark.parametrize("margin", [-2, 2])
@pytest.mark.parametrize("name", ORDERINGS)
def test_enable_order_just_wrong_fails_only_its_read(tmp_path, name, margin):
    read, edge, zero, sign = ORDERINGS[name]
    figures, _ = run(tmp_path, deck(moves={edge: zero + sign * margin / 1000}))
    assert float(figures[f"margin_{name}_ps"][read]) == pytest.approx(margin, abs=0.1)
    droop = figures["droop_pct"]
    latency = figures["latency_ps"]
    for k in range(4):
        moved = k == read and margin < 0
        assert (droop[k] == "failed") == moved
        assert is_number(droop[k]) != moved
        if k < 2:
            assert (latency[k] == "failed") == moved
            assert is_number(latency[k]) != moved


@pytest.mark.parametrize("overlap_ps, passes", [(19, False), (21, True), (39, True), (41, False)])
def test_overlap_window(tmp_path, overlap_ps, passes):
    figures, _ = run(tmp_path, deck(moves={("preb", "rise", 2): STARTS[1] + overlap_ps / 1000}))
    droop = figures["droop_pct"]
    assert is_number(droop[1]) == passes
    assert (figures["latency_ps"][1] == "failed") != passes
    assert all(is_number(droop[k]) for k in (0, 2, 3))


def test_read_without_a_next_preset_fails(tmp_path):
    figures, log = run(tmp_path, deck(moves={("preb", "fall", 5): None}))
    assert "next_preset" in log and "out of interval" in log
    droop = figures["droop_pct"]
    assert droop[3] == "failed"
    assert all(is_number(value) for value in droop[:3])


def test_read_without_a_sense_edge_fails(tmp_path):
    figures, log = run(tmp_path, deck(moves={("sae", "rise", 2): None, ("sae", "fall", 2): None}))
    assert "out of interval" in log
    assert not is_number(figures["droop_pct"][1])
    assert not is_number(figures["latency_ps"][1])


def test_latency_is_not_taken_from_the_other_read(tmp_path):
    figures, _ = run(tmp_path, deck(latencies_ps=(130, 420, 250, 300)))
    assert numbers(figures["latency_ps"]) == pytest.approx([130, 420], abs=0.5)


def test_wrong_output_falling_gives_no_latency(tmp_path):
    figures, log = run(tmp_path, deck(wrong_read=1))
    assert "out of interval" in log and "v(qb)" in log
    assert is_number(figures["latency_ps"][0])
    assert not any(is_number(value) for value in figures["latency_ps"][1:])


def test_cells_that_keep_their_data_pass(tmp_path):
    figures, _ = run(tmp_path, deck())
    assert numbers(figures["flipped_cells"]) == [0, 0, 0, 0]
    assert all(is_number(value) for value in figures["latency_ps"])
    assert float(figures["storage_margin_v"][0]) == pytest.approx(RAIL, abs=1e-3)


def test_read_that_flips_an_unselected_cell_fails(tmp_path):
    # row 5 holds a 0 and is flipped during read 1, and stays flipped
    figures, log = run(tmp_path, deck(cells={5: [(3.5, RAIL)]}))
    assert numbers(figures["flipped_cells"]) == [0, 1, 1, 1]
    assert is_number(figures["latency_ps"][0])
    assert figures["latency_ps"][1] == "failed"
    assert figures["droop_pct"][1:] == ["failed"] * 3
    assert "read 1 leaves 1 stored cells flipped" in log


def test_flip_of_the_read_cell_fails(tmp_path):
    figures, _ = run(tmp_path, deck(cells={1: [(1.2, 0.0)]}))
    assert figures["latency_ps"] == ["failed", "failed"]


@pytest.mark.parametrize("end_q, intact", [(0.43, True), (0.47, False)])
def test_cell_left_near_half_rail(tmp_path, end_q, intact):
    # row 9 holds a 0; q rests at end_q after read 2, so the stored difference is 2*end_q - 1.8 V,
    # -0.94 and -0.86 V against a limit of half the rail
    figures, _ = run(tmp_path, deck(cells={9: [(5.5, end_q)]}))
    assert numbers(figures["flipped_cells"])[2:] == ([0, 0] if intact else [1, 1])
    assert is_number(figures["latency_ps"][0]) and is_number(figures["latency_ps"][1])


@pytest.mark.parametrize("first, second", [(0.6, 0.7), (0.7, 0.6)])
def test_storage_margin_is_the_least_of_two_disturbed_cells(tmp_path, first, second):
    # rows 3 and 12 are disturbed during read 0 and recover
    cells = {3: [(1.3, first), (1.5, 0.0)], 12: [(1.3, second), (1.5, 0.0)]}
    figures, _ = run(tmp_path, deck(cells=cells))
    assert numbers(figures["flipped_cells"]) == [0, 0, 0, 0]
    # the cell pushed further towards a 1 is the weaker one
    deepest = max(first, second)
    assert float(figures["storage_margin_v"][0]) == pytest.approx(RAIL - 2 * deepest, abs=5e-3)
    assert float(figures["storage_margin_row"][0]) == (3 if first > second else 12)


def test_missing_storage_node_fails_every_read(tmp_path):
    figures, _ = run(tmp_path, deck(rows=[row for row in range(16) if row != 9]))
    assert numbers(figures["flipped_cells"]) == [1, 1, 1, 1]
    assert figures["latency_ps"] == ["failed", "failed"]


def test_bitline_peak_of_each_read(tmp_path):
    figures, _ = run(tmp_path, deck(inputs_mv=(100, 300, 100, 100)))
    # each bitline rests at 1.2 V and one side rises by half the split
    assert numbers(figures["bitline_peak_v"]) == pytest.approx([1.25, 1.35, 1.25, 1.25], abs=2e-3)
