"""pukra compare: the band, the greatest and least picks, each broken input, and a run on a sign-off report."""
import shutil
import tomllib
from pathlib import Path

import pytest

from pukra import compare

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "compare"
FIXTURES = ROOT / "tests" / "fixtures" / "compare"
VALUES = FIXTURES / "spec" / "values.csv"
RUN = Path("build", "signoff", "els_sa_sky130")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
ALL_BENCHES = ("offset", "latency", "energy", "static", "wake")

# figures of the fixture run
LATENCY_SS_COLD = 393.426
OFFSET_SIGMA = 8.020458214762433


# ---------------------------------------------------------------- a project folder

def project(tmp_path, sizes=CASES / "els_sa.toml", config=CASES / "els_sa_sky130.toml",
            limits=ROOT / "signoff" / "els_sa_sky130.limits.toml", report=FIXTURES / "report.json", values=VALUES):
    """A project folder in tmp_path. Each input is a file to copy, a text to write, or None for no file."""
    files = {Path("design", "sky130", "els_sa.toml"): sizes,
             Path("signoff", "els_sa_sky130.toml"): config,
             Path("signoff", "els_sa_sky130.limits.toml"): limits,
             RUN / "report.json": report,
             RUN / "spec" / "values.csv": values}
    for target, source in files.items():
        path = tmp_path / target
        path.parent.mkdir(parents=True, exist_ok=True)
        if isinstance(source, Path):
            shutil.copy(source, path)
        elif source is not None:
            path.write_text(source)
    return tmp_path


def run(root, kit="sky130"):
    return compare.compare(kit, root / "design", root / "signoff", root / "build" / "signoff")


def predictions():
    return tomllib.loads((CASES / "els_sa.toml").read_text())["predictions"]


def sizes_text(table):
    def entry(key, value):
        return f"{key} = {str(value).lower() if isinstance(value, bool) else repr(value)}"

    lines = ['kit = "sky130"', "", "[predictions]"]
    lines += [entry(key, value) for key, value in table.items() if not isinstance(value, dict)]
    for corner, section in table.items():
        if isinstance(section, dict):
            lines += ["", f"[predictions.{corner}]"] + [entry(key, value) for key, value in section.items()]
    return "\n".join(lines) + "\n"


def config_text(benches):
    return "".join(f'[[bench]]\nname = "{name}"\ndeck = "build/benches/{name}.spice"\n\n' for name in benches)


def values_text(rows):
    lines = ["row,where,value,unit,netlist"]
    lines += [f'{row},"{where}",{value!r},{unit},{netlist}' for row, where, value, unit, netlist in rows]
    return "\n".join(lines) + "\n"


def one(comparison, figure, corner, netlist="schematic"):
    found = [row for row in comparison.rows if (row.figure, row.corner) == (figure, corner)
             and row.netlist in (netlist, "")]
    assert len(found) == 1, found
    return found[0]


def changed(table, corner=None, **keys):
    table = predictions() if table is None else table
    section = table if corner is None else table[corner]
    section.update(keys)
    return table


def without_corner(corner):
    table = predictions()
    del table[corner]
    return table


# ---------------------------------------------------------------- the band

@pytest.mark.parametrize("error, result", [(0.249, "agrees"), (-0.249, "agrees"), (0.251, "miss"), (-0.251, "miss")])
@pytest.mark.parametrize("figure, corner, measured", [("latency", "ss_cold", LATENCY_SS_COLD),
                                                      ("offset_sigma", "tt", OFFSET_SIGMA)])
def test_band_of_25_percent(tmp_path, figure, corner, measured, error, result):
    guess = measured * (1 + error)
    if figure == "latency":
        table = changed(None, corner, latency_ps=guess)
    else:
        table = changed(None, offset_sigma_mv=guess)
    comparison = run(project(tmp_path, sizes=sizes_text(table)))

    row = one(comparison, figure, corner)
    assert row.measured == measured
    assert row.error == pytest.approx(error, abs=1e-9)
    assert row.result == result
    keys = [miss.key for miss in comparison.misses]
    assert (f"pukra:agreement:sky130_{figure}_{corner}" in keys) == (result == "miss")


def test_printed_figures_never_miss(tmp_path):
    table = changed(None, "ff_hot", static_na=100.0, droop_pct=10.0)
    comparison = run(project(tmp_path, sizes=sizes_text(table)))
    for figure in ("static_current", "output_droop"):
        row = one(comparison, figure, "ff_hot")
        assert row.result == "printed"
        assert abs(row.error) > 10
    assert [miss.key for miss in comparison.misses] == ["pukra:agreement:sky130_latency_ss_cold"]


# ---------------------------------------------------------------- greatest and least

@pytest.mark.parametrize("order", ["rising", "falling"])
def test_greatest_and_least_of_unequal_values_in_both_orders(tmp_path, order):
    units = {"latency": "ps", "output_droop": "%", "energy": "fJ", "static_current": "nA", "wake": "ns"}
    rows = [("offset_sigma", "tt, sigma of 40 samples", 8.0, "mV", "schematic")]
    spread = [-20.0, 25.0] if order == "rising" else [25.0, -20.0]
    rows += [("offset_3sigma", "tt, 3sigma of 40 samples", value, "mV", "schematic") for value in spread]
    for index, corner in enumerate(CORNERS):
        for figure, unit in units.items():
            pair = [100.0 + index, 200.0 + index]
            if order == "falling":
                pair.reverse()
            rows += [(figure, corner, value, unit, "schematic") for value in pair]

    comparison = run(project(tmp_path, config=config_text(ALL_BENCHES), values=values_text(rows)))
    for index, corner in enumerate(CORNERS):
        for figure in units:
            assert one(comparison, figure, corner).measured == 200.0 + index, (figure, corner)
    assert one(comparison, "offset_3sigma low", "tt").measured == -20.0
    assert one(comparison, "offset_3sigma high", "tt").measured == 25.0


def test_fixture_read_backwards_gives_the_same_rows(tmp_path):
    lines = VALUES.read_text().splitlines()
    backwards = "\n".join([lines[0]] + lines[:0:-1]) + "\n"
    forwards = run(project(tmp_path / "forwards"))
    assert run(project(tmp_path / "backwards", values=backwards)).rows == forwards.rows


# ---------------------------------------------------------------- inputs that fail

def _fixture_values(old, new):
    text = VALUES.read_text()
    assert old in text
    return text.replace(old, new)


FAILS = [
    ("nokit", {}, "unknown kit 'nokit'"),
    ("sky130", {"sizes": None}, "els_sa.toml: no such file"),
    ("sky130", {"sizes": 'kit = "sky130"\n\n[devices]\n'}, "no [predictions] table"),
    ("sky130", {"sizes": "[predictions\n"}, "not valid TOML"),
    ("sky130", {"sizes": sizes_text(without_corner("ss_hot"))}, "no [predictions.ss_hot] table"),
    ("sky130", {"sizes": sizes_text(changed(None, "tt", latency_ps="fast"))},
     "[predictions.tt] latency_ps is not a number: 'fast'"),
    ("sky130", {"sizes": sizes_text(changed(None, offset_sigma_mv=True))},
     "[predictions] offset_sigma_mv is not a number: True"),
    ("sky130", {"sizes": sizes_text(changed(None, "ff_hot", static_na=float("nan")))},
     "[predictions.ff_hot] static_na is not a number: nan"),
    ("sky130", {"sizes": 'kit = "ihp-sg13g2"\n' + sizes_text(predictions()).split("\n", 1)[1]},
     "kit is 'ihp-sg13g2', not 'sky130'"),
    ("sky130", {"config": None}, "els_sa_sky130.toml: no such file"),
    ("sky130", {"config": '[[bench]]\ndeck = "build/benches/latency.spice"\n'}, "a [[bench]] entry without a name"),
    ("sky130", {"limits": None}, "els_sa_sky130.limits.toml: no such file"),
    ("sky130", {"report": None}, "report.json: no such file"),
    ("sky130", {"report": CASES / "report_garbled.json"}, "report.json: not valid JSON"),
    ("sky130", {"report": CASES / "report_no_spec.json"}, "report.json: no checks.spec section"),
    ("sky130", {"values": None}, "values.csv: no such file"),
    ("sky130", {"values": ""}, "the header is 'missing'"),
    ("sky130", {"values": CASES / "values_wrong_header.csv"}, "the header is 'row,corner,value,unit,netlist'"),
    ("sky130", {"values": CASES / "values_non_number.csv"},
     "values.csv:6: latency has a value that is not a number: '384 ps'"),
    ("sky130", {"values": CASES / "values_unknown_corner.csv"},
     "values.csv:8: latency is at 'fast hot', which names no corner"),
    ("sky130", {"values": CASES / "values_wrong_unit.csv"}, "values.csv:6: latency is in 'ns', not 'ps'"),
    ("sky130", {"values": _fixture_values("wake,tt,1.56792,ns,schematic", "wake,tt,1.56792,ns")},
     "values.csv:33: 4 fields, not 5"),
    ("sky130", {"values": CASES / "values_no_latency_ss_cold.csv"}, "no latency value at ss_cold"),
    ("sky130", {"values": _fixture_values("latency,tt,303.966", "latency,tt,0").replace("latency,tt,283.078",
                                                                                       "latency,tt,0")},
     "latency at tt measures 0 ps"),
    ("sky130", {"values": VALUES.read_text() + 'offset_sigma,"tt, sigma of 40 samples",9.5,mV,schematic\n'},
     "offset_sigma has 2 values at tt"),
]


@pytest.mark.parametrize("kit, inputs, message", FAILS, ids=[message for _, _, message in FAILS])
def test_broken_input_fails_with_its_message(tmp_path, kit, inputs, message):
    root = project(tmp_path, **inputs)
    with pytest.raises(compare.CompareError) as failure:
        run(root, kit)
    assert message in str(failure.value)
    assert "\n" not in str(failure.value)


def test_unread_row_without_a_corner_is_accepted(tmp_path):
    # the fixture's area row is at "the bounding box of els_sa", and compare does not read that row
    assert "area,the bounding box of els_sa" in VALUES.read_text()
    run(project(tmp_path))


# ---------------------------------------------------------------- not measured, not predicted

def test_bench_not_configured_is_not_measured(tmp_path):
    comparison = run(project(tmp_path, config=config_text(["offset", "latency", "static"])))
    table = predictions()
    for corner in CORNERS:
        row = one(comparison, "wake", corner)
        assert row.result == "not measured"
        assert row.measured is None
        assert row.predicted == table[corner].get("wake_ns")
    lines = [line.split() for line in comparison.text().splitlines()]
    assert ["wake", "tt", "1.50", "-", "ns", "-", "-", "not", "measured"] in lines


def test_figure_without_a_prediction_is_not_predicted(tmp_path):
    comparison = run(project(tmp_path))
    row = one(comparison, "wake", "ff_hot")
    assert (row.predicted, row.measured, row.error, row.result) == (None, 1.51996, None, "not predicted")


# ---------------------------------------------------------------- two netlists

def test_each_netlist_gets_its_row_and_one_pending_row_a_key(tmp_path):
    values = VALUES.read_text() + "latency,ss_cold,500.0,ps,extracted\nlatency,tt,300.0,ps,extracted\n"
    comparison = run(project(tmp_path, values=values))
    assert one(comparison, "latency", "ss_cold", "extracted").result == "miss"
    assert one(comparison, "latency", "tt", "extracted").result == "agrees"
    assert [miss.line() for miss in comparison.misses] == [
        "pukra:agreement:sky130_latency_ss_cold predicted 290 ps, measured 393 ps (schematic), -26.3%; "
        "predicted 290 ps, measured 500 ps (extracted), -42.0%"]


# ---------------------------------------------------------------- the sign-off run of the fixture

def test_run_on_the_fixture(tmp_path):
    comparison = run(project(tmp_path))
    got = [(row.figure, row.corner, row.predicted, row.measured, row.netlist, row.result) for row in comparison.rows]
    want = [
        ("offset_sigma", "tt", 9.1, OFFSET_SIGMA, "schematic", "agrees"),
        ("offset_3sigma low", "tt", pytest.approx(-25.8), -21.8808082942873, "schematic", "printed"),
        ("offset_3sigma high", "tt", pytest.approx(28.8), 26.241940994287297, "schematic", "printed"),
        ("latency", "tt", 290.0, 303.966, "schematic", "agrees"),
        ("latency", "ss_hot", 360.0, 383.684, "schematic", "agrees"),
        ("latency", "ss_cold", 290.0, LATENCY_SS_COLD, "schematic", "miss"),
        ("latency", "ff_hot", 240.0, 262.188, "schematic", "agrees"),
        ("output_droop", "tt", 0.3, 0.250667, "schematic", "printed"),
        ("output_droop", "ss_hot", 0.35, 0.276111, "schematic", "printed"),
        ("output_droop", "ss_cold", 0.4, 0.475185, "schematic", "printed"),
        ("output_droop", "ff_hot", 0.3, 0.285303, "schematic", "printed"),
        ("energy", "tt", 210.0, None, "", "not measured"),
        ("energy", "ss_hot", 190.0, None, "", "not measured"),
        ("energy", "ss_cold", 185.0, None, "", "not measured"),
        ("energy", "ff_hot", 240.0, None, "", "not measured"),
        ("static_current", "tt", 0.05, 0.0360602, "schematic", "printed"),
        ("static_current", "ss_hot", 0.4, 0.365355, "schematic", "printed"),
        ("static_current", "ss_cold", 0.02, 0.0280469, "schematic", "printed"),
        ("static_current", "ff_hot", 1.5, 1.67272, "schematic", "printed"),
        ("wake", "tt", 1.5, 1.56792, "schematic", "printed"),
        ("wake", "ss_hot", 1.7, 1.68013, "schematic", "printed"),
        ("wake", "ss_cold", 1.8, 1.6996, "schematic", "printed"),
        ("wake", "ff_hot", None, 1.51996, "schematic", "not predicted"),
    ]
    assert got == want
    assert one(comparison, "offset_sigma", "tt").error == pytest.approx((9.1 - OFFSET_SIGMA) / OFFSET_SIGMA)

    text = comparison.text()
    lines = text.splitlines()
    assert lines[0].startswith("pukra compare sky130: predictions of ")
    assert lines[3].split() == ["figure", "corner", "predicted", "measured", "unit", "netlist", "error", "result"]
    assert "latency             ss_cold  290        393       ps    schematic  -26.3%  miss" in lines
    assert "energy              tt       210        -         fJ    -          -       not measured" in lines
    assert lines[-1] == ("pukra:agreement:sky130_latency_ss_cold predicted 290 ps, measured 393 ps (schematic), "
                         "-26.3%")


# ---------------------------------------------------------------- enable pin charges (R19)

PIN_GUESS = {"sae": 3.0, "saeb": 7.0, "acc": 8.0, "accb": 10.0, "preb": 17.0, "oeb": 18.0}


def with_pin_charges(guesses=PIN_GUESS):
    # the fixture run has no energy bench, so the energy figure itself is not predicted here
    table = predictions()
    for corner in CORNERS:
        table[corner]["pin_charge_fc"] = dict(guesses)
        del table[corner]["energy_fj"]
    return table


def pin_sizes_text(table):
    # the inline table of each corner's pin charges
    text = sizes_text({key: value for key, value in table.items()})
    return text.replace("'", '"').replace(": ", " = ")


def energy_logs(root, charges, corners=CORNERS):
    for corner in corners:
        log = root / RUN / "spec" / "energy" / corner / "run.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        lines = ["Circuit: energy bench", "energy_fj = 300"]
        lines += [f"q_{pin}_fc = {value}" for pin, value in charges.get(corner, charges["tt"]).items()]
        log.write_text("\n".join(lines) + "\n")


def pin_project(tmp_path, table=None):
    table = with_pin_charges() if table is None else table
    return project(tmp_path, sizes=pin_sizes_text(table), config=config_text(ALL_BENCHES))


def test_pin_charges_inline_tables_are_read(tmp_path):
    root = pin_project(tmp_path)
    energy_logs(root, {"tt": PIN_GUESS})
    comparison = run(root)
    row = one(comparison, "pin_charge_preb", "ff_hot", "energy log")
    assert (row.predicted, row.measured, row.result) == (17.0, 17.0, "agrees")


@pytest.mark.parametrize("error, result", [(0.249, "agrees"), (-0.249, "agrees"), (0.251, "miss"), (-0.251, "miss")])
def test_pin_charge_band_of_25_percent(tmp_path, error, result):
    root = pin_project(tmp_path)
    measured = dict(PIN_GUESS)
    measured["preb"] = PIN_GUESS["preb"] / (1 + error)
    energy_logs(root, {"tt": PIN_GUESS, "ff_hot": measured})
    comparison = run(root)
    row = one(comparison, "pin_charge_preb", "ff_hot", "energy log")
    assert row.error == pytest.approx(error, abs=1e-6)
    assert row.result == result
    keys = [miss.key for miss in comparison.misses if "pin_charge" in miss.key]
    assert keys == (["pukra:agreement:sky130_pin_charge_preb_ff_hot"] if result == "miss" else [])
    assert one(comparison, "pin_charge_preb", "tt", "energy log").result == "agrees"


@pytest.mark.parametrize("pin", ["sae", "oeb"])
def test_each_pin_is_compared_on_its_own(tmp_path, pin):
    root = pin_project(tmp_path)
    measured = dict(PIN_GUESS)
    measured[pin] = 2 * PIN_GUESS[pin]
    energy_logs(root, {"tt": measured})
    comparison = run(root)
    misses = {miss.key for miss in comparison.misses if "pin_charge" in miss.key}
    assert misses == {f"pukra:agreement:sky130_pin_charge_{pin}_{corner}" for corner in CORNERS}


def test_missing_energy_log_fails(tmp_path):
    root = pin_project(tmp_path)
    energy_logs(root, {"tt": PIN_GUESS}, corners=("tt", "ss_hot", "ss_cold"))
    with pytest.raises(compare.CompareError, match="log of the energy bench"):
        run(root)


def test_pin_missing_from_the_log_fails(tmp_path):
    root = pin_project(tmp_path)
    energy_logs(root, {"tt": {pin: value for pin, value in PIN_GUESS.items() if pin != "accb"}})
    with pytest.raises(compare.CompareError, match="q_accb_fc is printed 0 times"):
        run(root)


def test_pin_printed_twice_fails(tmp_path):
    root = pin_project(tmp_path)
    energy_logs(root, {"tt": PIN_GUESS})
    log = root / RUN / "spec" / "energy" / "ss_hot" / "run.log"
    log.write_text(log.read_text() + "q_sae_fc = 3.1\n")
    with pytest.raises(compare.CompareError, match="q_sae_fc is printed 2 times"):
        run(root)


def test_garbled_pin_charge_fails(tmp_path):
    root = pin_project(tmp_path)
    garbled = dict(PIN_GUESS)
    garbled["acc"] = "failed"
    energy_logs(root, {"tt": garbled})
    with pytest.raises(compare.CompareError, match="q_acc_fc is not a number"):
        run(root)


def test_prediction_without_every_pin_fails(tmp_path):
    short = {pin: value for pin, value in PIN_GUESS.items() if pin != "saeb"}
    root = pin_project(tmp_path, with_pin_charges(short))
    energy_logs(root, {"tt": PIN_GUESS})
    with pytest.raises(compare.CompareError, match="pin_charge_fc must give each of"):
        run(root)


def test_pin_charges_not_measured_without_the_energy_bench(tmp_path):
    benches = [name for name in ALL_BENCHES if name != "energy"]
    root = project(tmp_path, sizes=pin_sizes_text(with_pin_charges()), config=config_text(benches))
    comparison = run(root)
    row = one(comparison, "pin_charge_oeb", "ss_cold")
    assert (row.predicted, row.measured, row.result) == (18.0, None, "not measured")
