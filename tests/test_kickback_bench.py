# Kickback bench: its figures on drawn bitlines in two runs, and on the schematic cells at tt
import pytest

from benchdeck import bench_body, cell_netlists, final_block, is_number, kit_header, netlist_bench, pwl, simulate

RAIL = 1.8
LINE = 1.2
EDGE = 0.02
FINISH = 4.9
SENSE = 3.25
SPLIT = 0.1
# read 2 opens its access gates at 4.8 ns, so the window ends at 4.7 ns
WINDOW_END = 4.7


def bitline(name, falling, node):
    """A drawn bitline with a bump of bump_NAME volts at at_NAME in the run with sae firing, filtered by
    1 kOhm and 20 fF so that the two runs take time steps of their own."""
    low = LINE - SPLIT if falling else LINE
    base = pwl([(0, LINE), (2.9, LINE), (3.0, low), (3.6, low), (3.7, LINE)])
    bump = (f"pwl(0 0 {{at_{name}-30p}} 0 {{at_{name}}} {{bump_{name}*fire}} {{at_{name}+150p}} {{bump_{name}*fire}} "
            f"{{at_{name}+180p}} 0)")
    return (f"vline_{name} drawn_{name} 0 {base}\n"
            f"vbump_{name} bumped_{name} drawn_{name} {bump}\n"
            f"rline_{name} bumped_{name} {node} 1k\n"
            f"cline_{name} {node} 0 20f")


def deck(bumps=None, fire_first=1, missing=(), held_step="7p"):
    """Two runs of drawn waveforms: the first with sae firing in read 1 and the bumps, the second with
    sae held low and no bumps. Bumps are (volts, ns) on sll and slr."""
    bumps = bumps or {}
    parameters = [f"fire={fire_first}"]
    for name in ("sll", "slr"):
        size, time = bumps.get(name, (0, 3.5))
        parameters += [f"bump_{name}={size}", f"at_{name}={time}n"]
    acc = [(0, RAIL)]
    for index, time in enumerate([0.25, 0.8, 1.2, 2.8, 3.2, 4.8]):
        level = RAIL if index % 2 == 0 else 0
        acc += [(time - EDGE / 2, level), (time + EDGE / 2, RAIL - level)]
    sae = ("pwl(0 0 1.24n 0 1.26n 1.8 1.94n 1.8 1.96n 0 "
           f"{SENSE - EDGE / 2}n 0 {SENSE + EDGE / 2}n {{1.8*fire}} {SENSE + 0.69}n {{1.8*fire}} {SENSE + 0.71}n 0)")
    sense = "" if "timing_sense" in missing else f"vtiming_sense timing_sense 0 {SENSE}n\n"
    acc_node = "acc_moved" if "acc" in missing else "acc"
    lines = bitline("sll", False, "sll") + "\n" + bitline("slr", True, "slr_moved" if "slr" in missing else "slr")
    return f"""* drawn bitlines for the final measurements of the kickback bench
.param {" ".join(parameters)}
vh dut_vddh 0 {RAIL}
{sense}vacc {acc_node} 0 {pwl(acc)}
vsae sae 0 {sae}
{lines}
.control
tran 1p {FINISH}n
set firing = $curplot
alterparam fire = 0
reset
tran 1p {FINISH}n 0 {held_step}
set held = $curplot
{final_block("kickback")}
.end
"""


def run(tmp_path, text):
    figures, log = simulate(tmp_path, text, "kickback.spice", timeout=60)
    return {name: values[-1] for name, values in figures.items()}, log


def number(figures, name):
    value = figures.get(name)
    assert is_number(value), f"{name} = {value}"
    return float(value)


@pytest.mark.parametrize("held_step", ["7p", "13p"])
def test_identical_waveforms_with_sae_held_low_in_both_runs_give_zero(tmp_path, held_step):
    figures, _ = run(tmp_path, deck(fire_first=0, held_step=held_step))
    for name in ("kickback_sll_mv", "kickback_slr_mv", "kickback_mv"):
        assert abs(number(figures, name)) < 1


@pytest.mark.parametrize("first, second", [("sll", "slr"), ("slr", "sll")])
def test_the_larger_of_two_bumps_is_printed(tmp_path, first, second):
    figures, _ = run(tmp_path, deck(bumps={first: (0.030, 3.6), second: (0.020, 4.0)}))
    assert number(figures, f"kickback_{first}_mv") == pytest.approx(30, abs=1)
    assert number(figures, f"kickback_{second}_mv") == pytest.approx(20, abs=1)
    assert number(figures, "kickback_mv") == pytest.approx(30, abs=1)


def test_a_falling_bump_counts_by_its_size(tmp_path):
    figures, _ = run(tmp_path, deck(bumps={"slr": (-0.025, 3.6)}))
    assert number(figures, "kickback_mv") == pytest.approx(25, abs=1)


@pytest.mark.parametrize("time, counted", [(3.0, False), (3.3, True), (4.5, True)])
def test_a_bump_before_sae_rises_is_not_counted(tmp_path, time, counted):
    figures, _ = run(tmp_path, deck(bumps={"sll": (0.030, time)}))
    assert number(figures, "kickback_mv") == pytest.approx(30 if counted else 0, abs=1)


def test_a_bump_after_the_window_is_not_counted(tmp_path):
    figures, _ = run(tmp_path, deck(bumps={"sll": (0.030, WINDOW_END + 0.1)}))
    assert number(figures, "kickback_mv") < 1


@pytest.mark.parametrize("missing", ["timing_sense", "acc", "slr"])
def test_missing_node_gives_no_figure(tmp_path, missing):
    figures, _ = run(tmp_path, deck(bumps={"sll": (0.030, 3.6)}, missing=(missing,)))
    assert figures["kickback_mv"] == "failed"


# The drawn bench on the schematic netlists at tt, as it runs and with sae held low in both runs

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kickback")
    cell_netlists(folder)
    return folder, netlist_bench("kickback", folder)


def bench_deck(text, folder, where):
    title = text.split("\n", 1)[0]
    includes = "".join(f".include {folder}/sky130/{name}.spice\n" for name in ("els_sa", "column16", "bank"))
    return f"{title}\n{kit_header('tt', where)}{includes}{bench_body(text)}\n.end\n"


FIRING_RUN = "\n  reset\n  tran 2p $tstop\n  set firing = $curplot\n"


@pytest.mark.parametrize("held_in_both", [False, True])
def test_schematic_cell_at_tt(drawn, held_in_both):
    """With sae held low in the first measured run too, both runs are the same read (R12)."""
    folder, text = drawn
    assert text.count(FIRING_RUN) == 1
    if held_in_both:
        text = text.replace(FIRING_RUN, "\n  alterparam fire = 0" + FIRING_RUN)
    where = folder / ("held" if held_in_both else "firing")
    where.mkdir()
    figures, log = run(where, bench_deck(text, folder, where))
    kickback = number(figures, "kickback_mv")
    print(f"kickback at tt on the schematic, sae held low in both runs {held_in_both}: {kickback} mV")
    assert kickback < 1 if held_in_both else 0 <= kickback < 1000
