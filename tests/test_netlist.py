from pathlib import Path

import pytest

from pukra import cli, netlist, topology
from pukra.kits import KitError, get_kit
from pukra.sizes import SizesError

CASES = Path(__file__).parent / "cases"


def body(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


def test_els_sa_netlist_matches_expectation():
    kit, sizes, _, _ = netlist.load_els_sa(CASES / "els_sa_small.toml")
    text = netlist.els_sa_spice(kit, sizes, "test", "els_sa_small.toml")
    assert body(text) == body((CASES / "els_sa_small.spice").read_text())


def test_els_sa_ports_and_wells():
    kit, sizes, _, _ = netlist.load_els_sa(CASES / "els_sa_small.toml")
    lines = netlist.els_sa_spice(kit, sizes, "test", "x").splitlines()
    assert lines[1] == ".subckt els_sa sll slr sae saeb acc accb preb oeb q qb vddh vnw vss"
    devices = [line.split() for line in lines[2:-1]]
    assert len(devices) == 22
    for fields in devices:
        body_net = fields[4]
        assert body_net == ("vnw" if "pfet" in fields[5] else "vss")


def test_preset_and_access_enables():
    kit, sizes, _, _ = netlist.load_els_sa(CASES / "els_sa_small.toml")
    devices = {fields[0]: fields[1:5] for fields in map(str.split, netlist.els_sa_spice(kit, sizes, "test", "x").splitlines()[2:-1])}
    # drain, gate, source, body
    assert devices["xmprl"] == ["outl", "preb", "vddh", "vnw"]
    assert devices["xmprr"] == ["outr", "preb", "vddh", "vnw"]
    assert devices["xmtnl"][1] == devices["xmtnr"][1] == "acc"
    assert devices["xmtpl"][1] == devices["xmtpr"][1] == "accb"
    assert devices["xmhead"][1] == "saeb" and devices["xmfoot"][1] == "sae"


def test_column_wells_on_the_always_on_rail():
    kit, sizes, _, _ = netlist.sizes_module.load(Path("design/sky130/column16.toml"), netlist.COLUMN_DEVICES)
    lines = netlist.column16_spice(kit, sizes, "test", "x").splitlines()
    pmos = [line.split() for line in lines if "pfet" in line]
    assert len(pmos) == 16 * 2 + 3
    assert all(fields[4] == "vnw" for fields in pmos)
    assert ".subckt column16 bl blb " + " ".join(f"wl[{row}]" for row in range(16)) + " pchb vddh vddl vnw vss" in lines


def test_access_nmos_at_minimum_width():
    kit, sizes, _, _ = netlist.load_els_sa(Path("design/sky130/els_sa.toml"))
    for name in ("mtnl", "mtnr"):
        assert sizes[name].width == kit.wmin and sizes[name].fingers == 1
    for name in ("mprl", "mprr"):
        assert sizes[name].length >= 0.25


def test_outputs_follow_the_stored_bit():
    # stored 1 pulls blb and slr down, so outr falls and qb must be the output that falls
    drives = {drain: gate for name, kind, drain, gate, source in topology.ELS_SA if name.startswith("msn")}
    assert drives == {"q": "outlb", "qb": "outrb"}
    assert topology.TRUTH_TABLE[0] == (1, "blb", "qb", 1)


def test_junctions_by_hand():
    kit = get_kit("sky130")
    # 3 fingers of 1 um: drain on 2 strips, source on 2 strips
    assert kit.size_text(3.0, 0.15, 3) == "w=3 l=0.15 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16"
    assert get_kit("ihp-sg13g2").size_text(1.0, 0.13, 2) == "w=1u l=0.13u ng=2"


def test_column_has_sixteen_rows():
    kit, sizes, _, _ = netlist.sizes_module.load(Path("design/sky130/column16.toml"), netlist.COLUMN_DEVICES)
    text = netlist.column16_spice(kit, sizes, "test", "x")
    cells = [line.split() for line in text.splitlines() if line.startswith("xmp") and not line.startswith(("xmpch", "xmpeq"))]
    assert len(cells) == 16 * 6
    # the storage nodes of each row are named, so that they keep their names in the extracted column
    row15 = {fields[0]: fields[1:5] for fields in cells if fields[0].endswith("15")}
    assert row15["xmpgl15"] == ["bl", "wl[15]", "q15", "vss"]
    assert row15["xmpgr15"] == ["blb", "wl[15]", "qb15", "vss"]
    assert row15["xmpdl15"] == ["q15", "qb15", "vss", "vss"]
    assert row15["xmpur15"] == ["qb15", "q15", "vddh", "vnw"]


def test_missing_sizes_file():
    with pytest.raises(SizesError, match="no such sizes file"):
        netlist.load_els_sa(CASES / "absent.toml")


def test_garbled_sizes_file():
    with pytest.raises(SizesError, match="not valid TOML"):
        netlist.load_els_sa(CASES / "garbled.toml")


def test_missing_device(tmp_path):
    text = (CASES / "els_sa_small.toml").read_text().replace("mfoot = {w = 1.0, l = 0.15}\n", "")
    path = tmp_path / "short.toml"
    path.write_text(text)
    with pytest.raises(SizesError, match="no size for mfoot"):
        netlist.load_els_sa(path)


@pytest.mark.parametrize("entry, message", [
    ("{w = 0.41, l = 0.15}", "finger width"),
    ("{w = 1.0, l = 0.145}", "under the kit"),
    ("{w = 1.0, l = 0.152}", "grid"),
    ("{w = 1.0, l = 0.15, nf = 0}", "nf must be"),
    ("{w = \"wide\", l = 0.15}", "not a number"),
])
def test_bad_sizes(tmp_path, entry, message):
    text = (CASES / "els_sa_small.toml").read_text().replace("mfoot = {w = 1.0, l = 0.15}", f"mfoot = {entry}")
    path = tmp_path / "bad.toml"
    path.write_text(text)
    with pytest.raises(SizesError, match=message):
        netlist.load_els_sa(path)


def test_minimum_sizes_pass(tmp_path):
    text = (CASES / "els_sa_small.toml").read_text().replace("mfoot = {w = 1.0, l = 0.15}", "mfoot = {w = 0.42, l = 0.15}")
    path = tmp_path / "edge.toml"
    path.write_text(text)
    netlist.load_els_sa(path)


def test_nokit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        get_kit("nokit")
    with pytest.raises(KitError, match="nokit"):
        netlist.load_els_sa(CASES / "nokit.toml")


def test_cli_reports_errors(capsys):
    assert cli.main(["netlist", "nokit"]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_cli_writes_kit(tmp_path):
    assert cli.main(["netlist", "sky130", "--build", str(tmp_path)]) == 0
    written = sorted(path.name for path in (tmp_path / "sky130").iterdir())
    assert written == ["bank.spice", "column16.spice", "column16_sizes.tcl", "els_sa.spice", "els_sa_sizes.tcl"]
    first = (tmp_path / "sky130" / "els_sa.spice").read_text().splitlines()[0]
    assert first.startswith("* generated by 'pukra netlist sky130'")


def test_bank_load_stands_for_the_other_columns():
    kit, sizes, _, scalars = netlist.load_els_sa(CASES / "els_sa_small.toml")
    bank = netlist.load_bank(Path("design/sky130/bank.toml"), kit)
    text = netlist.bank_spice(kit, sizes, scalars, bank, "test", "x")
    loads = {line.split()[0]: line for line in text.splitlines() if line.startswith("xload_")}
    assert set(loads) == {"xload_sae_mfoot", "xload_saeb_mhead", "xload_acc_mtnl", "xload_acc_mtnr",
                          "xload_accb_mtpl", "xload_accb_mtpr", "xload_preb_mprl", "xload_preb_mprr",
                          "xload_oeb_mdenl", "xload_oeb_mdenr"}
    assert " preb " in loads["xload_preb_mprl"] and loads["xload_preb_mprl"].endswith("m=63 mult=63")
    driver = [line for line in text.splitlines() if line.startswith(".subckt bank_driver")]
    assert driver == [".subckt bank_driver sae_in saeb_in acc_in accb_in preb_in oeb_in sae saeb acc accb preb oeb vddh vbl vss"]
    # 63 columns besides the one in the bench; mnl is the only two-finger device of the small case
    assert loads["xload_sae_mfoot"].endswith("m=63 mult=63")
    assert " sae " in loads["xload_sae_mfoot"]
    assert ".param out_load=10f oe_delay=80p" in text


def test_sizes_for_the_layout():
    kit, sizes, _, scalars = netlist.load_els_sa(CASES / "els_sa_small.toml")
    lines = netlist.sizes_tcl(sizes, scalars, "test", "x").splitlines()
    assert "set sizes(mnl) {w 2 l 0.5 nf 2 wf 1}" in lines
    assert "set sizes(output_load_ff) 10" in lines


def test_garbled_bank_file():
    with pytest.raises(SizesError, match="not valid TOML"):
        netlist.load_bank(CASES / "garbled.toml", get_kit("sky130"))


def test_bank_header(tmp_path):
    kit, sizes, _, scalars = netlist.load_els_sa(Path("design/sky130/els_sa.toml"))
    bank = netlist.load_bank(Path("design/sky130/bank.toml"), kit)
    text = netlist.bank_spice(kit, sizes, scalars, bank, "test", "x")
    assert ".subckt rail_header gate rail supply" in text.splitlines()
    assert any(line.startswith("xmheader rail gate supply supply sky130_fd_pr__pfet_01v8") for line in text.splitlines())

    without = tmp_path / "bank.toml"
    source = Path("design/sky130/bank.toml").read_text()
    without.write_text(source[:source.index("[header]")])
    with pytest.raises(SizesError, match="missing \\[header\\] table"):
        netlist.load_bank(without, kit)
