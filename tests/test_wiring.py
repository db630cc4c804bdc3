from pathlib import Path

import pytest

from pukra import cli, wiring

CASES = Path(__file__).parent / "cases"


def write(tmp_path, lines):
    path = tmp_path / "extracted.spice"
    path.write_text("* test netlist\n" + "\n".join(lines) + "\n")
    return path


def test_totals_by_hand():
    pairs = wiring.read_capacitors(CASES / "wiring_small.spice")
    # outl: 0.5 to outr, 0.3 to foot through its pieces, 1.0 to vss
    assert wiring.total(pairs, "outl") == pytest.approx(1.8)
    assert wiring.total(pairs, "outr") == pytest.approx(1.8)
    assert wiring.total(pairs, "outlb") == pytest.approx(0.9)
    assert wiring.total(pairs, "outrb") == pytest.approx(0.7)
    # a capacitor between two pieces of one net is no wiring to another net
    assert wiring.total(pairs, "head") == 0


def test_report_against_the_line():
    text = wiring.report(CASES / "wiring_small.spice")
    assert "outl     1.800  line 2  met" in text
    assert "outlb    0.900  line 0.8  over by 0.100" in text
    assert "outrb    0.700  line 0.8  met" in text
    assert "foot 0.300 against foot 0.100 (+0.200)" in text
    assert "no switching net couples to outlb or outrb" in text


@pytest.mark.parametrize("value, verdict", [("2.001f", "over by 0.001"), ("1.999f", "met")])
def test_just_past_the_line(tmp_path, value, verdict):
    path = write(tmp_path, [f"C0 outl vss {value}", f"C1 outr vss {value}", "C2 outlb vss 0.5f", "C3 outrb vss 0.5f"])
    assert verdict in wiring.report(path).splitlines()[1]


@pytest.mark.parametrize("foot, head, expected", [((0.4, 0.1), (0.2, 0.1), "foot"), ((0.2, 0.1), (0.4, 0.1), "head")])
def test_largest_mirror_difference_in_either_order(tmp_path, foot, head, expected):
    path = write(tmp_path, [f"C0 outl foot {foot[0]}f", f"C1 outr foot {foot[1]}f",
                            f"C2 outl head {head[0]}f", f"C3 outr head {head[1]}f"])
    rows = wiring.mirror_differences(wiring.read_capacitors(path), "outl", "outr")
    assert wiring.worst(rows, set(wiring.SWITCHING))[0] == expected
    assert wiring.worst(rows, set(wiring.SWITCHING))[4] == pytest.approx(0.3)


def test_mirror_nets_are_paired(tmp_path):
    path = write(tmp_path, ["C0 outl sll 0.3f", "C1 outr slr 0.3f", "C2 outl slr 0.05f"])
    rows = {row[0]: row for row in wiring.mirror_differences(wiring.read_capacitors(path), "outl", "outr")}
    assert rows["sll"][4] == pytest.approx(0)
    assert rows["slr"][4] == pytest.approx(0.05)


def test_missing_netlist():
    with pytest.raises(wiring.WiringError, match="no such netlist"):
        wiring.read_capacitors(CASES / "absent.spice")


@pytest.mark.parametrize("line, message", [("C0 outl vss wide", "cannot read"), ("C0 outl vss", "two nodes and a value"),
                                           ("C0 outl vss 1x", "cannot read")])
def test_garbled_capacitor(tmp_path, line, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.read_capacitors(write(tmp_path, [line]))


def test_no_capacitors(tmp_path):
    with pytest.raises(wiring.WiringError, match="no capacitors"):
        wiring.read_capacitors(write(tmp_path, ["R0 outl outl__1 10"]))


def test_node_without_capacitance(tmp_path):
    with pytest.raises(wiring.WiringError, match="no capacitance on outlb"):
        wiring.report(write(tmp_path, ["C0 outl vss 1f", "C1 outr vss 1f"]))


def test_cli_reports_a_missing_netlist(capsys):
    assert cli.main(["wiring", str(CASES / "absent.spice")]) == 2
    assert "no such netlist" in capsys.readouterr().err
