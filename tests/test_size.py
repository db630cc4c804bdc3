# The sizing model: its rules on small cases, and one-point checks of its predictions against ngspice runs
# of the schematic cell on the column with ideal enable edges
import math

import pytest

from benchdeck import ROOT, cell_netlists, kit_header, pwl, simulate
from pukra import fit, model, netlist, size, sizes
from pukra.kits import KitError, get_kit

EDGE = 50e-12
IDEAL = {pin: {"rise": (0.0, EDGE), "fall": (0.0, EDGE)} for pin in (*model.ENABLES, "wl", "pchb")}


# ---------------------------------------------------------------- rules

@pytest.mark.parametrize("left, right", [(sizes.Size(3.0, 0.3, 2), sizes.Size(1.5, 0.3, 2)),
                                         (sizes.Size(1.5, 0.3, 2), sizes.Size(3.0, 0.3, 2))])
def test_the_worse_device_of_a_pair_sets_its_sigma(left, right):
    avt = fit.read_avt(ROOT / "kits" / "sky130" / "avt.txt")
    narrow = size.avt_sigma(avt, "nmos", sizes.Size(1.5, 0.3, 2))
    assert narrow > size.avt_sigma(avt, "nmos", sizes.Size(3.0, 0.3, 2))
    assert size.pair_sigma(avt, {"mnl": left, "mnr": right}, 1.0) == pytest.approx(math.sqrt(2) * narrow)


@pytest.mark.parametrize("sigma, mean, meets", [
    (12.0, 0.0, True), (12.01, 0.0, False),
    (11.0, 2.9, True), (11.0, 3.01, False), (11.0, -3.01, False),
])
def test_the_offset_lines_hold_a_case_just_past_each(sigma, mean, meets):
    # R4: sigma at most 12 mV, and the mean plus 3 sigma near 36 mV, either sign of the mean
    assert size.meets_offset(sigma, mean) is meets


def test_energy_just_over_the_line_is_a_conflict():
    assert size.check_energy({"energy_fj": 250.1}, "ff_hot") is not None
    assert "0.1 fJ over" in size.check_energy({"energy_fj": 250.1}, "ff_hot")


def test_energy_just_under_the_line_is_accepted():
    assert size.check_energy({"energy_fj": 249.9}, "ff_hot") is None


def test_conflicts_name_each_line_and_corner():
    figures = {"energy_fj": 251.0, "latency_ps": 401.0, "restore_residue_mv": 10.5, "static_na": 20.5, "droop_pct": 1.2}
    lines = size.conflicts({"ff_hot": figures})
    assert len(lines) == 5 and all("ff_hot" in line for line in lines)
    assert size.conflicts({"ff_hot": {**figures, "energy_fj": 249.0, "latency_ps": 399.0, "restore_residue_mv": 9.0,
                                      "static_na": 19.0, "droop_pct": 0.9}}) == []


def test_a_longer_sg13g2_nmos_against_leakage_is_refused():
    kit = get_kit("ihp-sg13g2")
    with pytest.raises(size.SizingError, match="leaks more"):
        size.refuse_nmos_lengthening(kit, "mfoot", "nmos", 0.18)
    size.refuse_nmos_lengthening(kit, "mfoot", "nmos", kit.lmin)
    size.refuse_nmos_lengthening(kit, "mprl", "pmos", 0.5)
    size.refuse_nmos_lengthening(get_kit("sky130"), "mfoot", "nmos", 0.25)


def test_sg13g2_lengths_keep_every_nmos_at_the_minimum():
    kit = get_kit("ihp-sg13g2")
    corners = size.load_corners(kit, ROOT / "kits", ROOT / "signoff")
    _, column, _, _ = sizes.load(ROOT / "tests" / "cases" / "size" / "column16_sg13g2.toml", netlist.COLUMN_DEVICES)
    bank = netlist.load_bank(ROOT / "tests" / "cases" / "size" / "bank_sg13g2.toml", kit)
    context = model.Context(column, bank, {}, 20e-15)
    sizing = size.Sizing(kit, size.start_sizes(kit), 100e-12, context, corners, None, log=lambda text: None)
    size.choose_lengths(sizing)
    for name, kind, *_ in size.topology.ELS_SA:
        if kind == "nmos":
            assert sizing.cell[name].length == kit.lmin, name
    # the start's 4 um foot leaks over its share there, and the note says so instead of a longer foot
    assert any("foot" in note and "leaks more" in note for note in sizing.notes), sizing.notes


def test_the_sizing_of_nokit_fails():
    with pytest.raises(KitError):
        size.size("nokit")


@pytest.mark.parametrize("text, message", [
    (None, "no wiring file"),
    ("[nets]\nouto = 1.0\n", "no wiring for"),
    ("[nets\nouto = 1.0\n", "Expected"),
    ("[nets]\noutl = 1\noutr = 1\noutlb = 1\noutrb = -1\n", "not a capacitance"),
])
def test_a_missing_or_garbled_wiring_file_fails(tmp_path, text, message):
    path = tmp_path / "wiring.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(size.SizingError, match=message):
        size.read_wiring(path)


def test_the_device_model_matches_the_table_at_its_points():
    kit = get_kit("sky130")
    data = model.load_kit_data(kit, "ff_hot", ROOT / "kits")
    for kind, length, vgs, vds in (("nmos", 0.15, 1.98, 1.98), ("pmos", 0.25, 0.0, 0.66), ("nmos", 0.5, 0.66, 0.05)):
        point = fit.table_point(data.points, kind, length, 1.0, vgs, vds)
        mos = model.Mos(data, kind, 1.0, length)
        assert mos.magnitude(vgs, vds, 0.0) * 1e6 == pytest.approx(point.id, rel=0.02)


def test_offset_sigma_adds_the_weighted_devices_in_quadrature():
    avt = fit.read_avt(ROOT / "kits" / "sky130" / "avt.txt")
    cell = {"mnl": sizes.Size(3.0, 0.3, 2), "mnr": sizes.Size(3.0, 0.3, 2)}
    one = size.avt_sigma(avt, "nmos", cell["mnl"])
    # two fingers of 1.5/0.3 um, each its own instance: 7.6 mV a finger by the kit's formula
    assert one * math.sqrt(2) == pytest.approx(7.6, rel=0.05)
    assert size.offset_sigma(avt, cell, {"mnl": 1.0, "mnr": 1.0}) == pytest.approx(one * math.sqrt(2))
    assert size.offset_sigma(avt, cell, {"mnl": 2.0, "mnr": 0.0}) == pytest.approx(2 * one)


# ---------------------------------------------------------------- one-point checks against ngspice

def read_deck(folder, corner, timing, cell_text, column_text, stop, extra):
    """The schematic cell on column16 with the model's read-0 schedule as ideal sources."""
    kit = get_kit("sky130")
    data = model.load_kit_data(kit, corner, ROOT / "kits")
    waves, t0, s0, t1 = model.schedule(data.corner.vdd, timing, IDEAL)
    lines = ["* read cycle of the sizing model's schedule", kit_header(corner, folder), cell_text, column_text,
             "vh vddh 0 {vdd}", "vnw vnw 0 {vdd}", "vl vddl 0 {vddl}", "voff off 0 0",
             "xdut bl blb sae saeb acc accb preb oeb q qb vddh vnw 0 els_sa",
             "cq q 0 20f", "cqb qb 0 20f",
             "xcol bl blb wl0 " + " ".join(["off"] * 15) + " pchb vddh vddl vnw 0 column16"]
    for pin in (*model.ENABLES, "wl0", "pchb"):
        points = [(time * 1e9, level) for time, level in waves[pin].points]
        lines.append(f"v{pin} {pin} 0 {pwl(points)}")
    stored = " ".join(f"v(xcol.q{row})={'{vdd}' if row == 1 else 0} v(xcol.qb{row})={0 if row == 1 else '{vdd}'}"
                      for row in range(16))
    lines += [f".ic {stored}", ".control", f"tran 1p {stop * 1e9:.4f}n", *extra, ".endc", ".end"]
    return "\n".join(lines) + "\n", data, t0, s0, t1


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("size_cells")
    netlists = cell_netlists(folder)
    kit = get_kit("sky130")
    _, cell, _, _ = netlist.load_els_sa(ROOT / "design" / "sky130" / "els_sa.toml")
    _, column, _, _ = sizes.load(ROOT / "design" / "sky130" / "column16.toml", netlist.COLUMN_DEVICES)
    bank = netlist.load_bank(ROOT / "design" / "sky130" / "bank.toml", kit)
    return netlists, cell, model.Context(column, bank, {}, 20e-15)


# the restore check wants a residue of some millivolts, so this cell has the narrowest preset
NARROW_PRESET = sizes.Size(0.84, 0.25, 2)


@pytest.fixture(scope="module")
def cycle_at_ss_cold(tmp_path_factory, schematic):
    _, cell, context = schematic
    cell = {**cell, "mprl": NARROW_PRESET, "mprr": NARROW_PRESET}
    folder = tmp_path_factory.mktemp("size_cycle_cells")
    netlists = {"els_sa": netlist.els_sa_spice(get_kit("sky130"), cell, "test_size", "a narrow preset"),
                "column16": schematic[0]["column16"]}
    data = model.load_kit_data(get_kit("sky130"), "ss_cold", ROOT / "kits")
    timing, _ = model.find_timing(data, cell, context, IDEAL, 0.1, 100e-12)
    read = model.run_read(data, cell, context, timing, IDEAL, stop="cycle")
    folder = tmp_path_factory.mktemp("size_cycle")
    t0, s0, t1 = read.t0, read.s0, read.t1
    extra = [f"meas tran residue find v(xdut.outr) at={t1 * 1e9:.5f}n",
             f"meas tran residue_l find v(xdut.outl) at={t1 * 1e9:.5f}n",
             "let ipreb = -i(vpreb)", "let ipos = (ipreb gt 0)*ipreb",
             f"meas tran preb_charge integ ipos from={t0 * 1e9:.5f}n to={t1 * 1e9:.5f}n",
             f"meas tran split_r find v(blb) at={s0 * 1e9:.5f}n", f"meas tran split_l find v(bl) at={s0 * 1e9:.5f}n",
             "echo residue_mv = $&residue", "echo residue_l_mv = $&residue_l", "echo preb_fc = $&preb_charge",
             "echo input_r = $&split_r", "echo input_l = $&split_l"]
    deck, *_ = read_deck(folder, "ss_cold", timing, netlists["els_sa"], netlists["column16"], t1 + 20e-12, extra)
    figures, log = simulate(folder, deck)
    return read, data, figures, log, cell


def _value(figures, name, log):
    values = figures.get(name)
    assert values and values[0] not in ("", "failed"), f"no {name} in the log:\n{log[-3000:]}"
    return float(values[0])


def test_restore_residue_at_ss_cold_against_a_two_read_run(cycle_at_ss_cold):
    read, data, figures, log, _ = cycle_at_ss_cold
    predicted = abs(read.trace.at("outr", read.t1) - read.trace.at("outl", read.t1))
    simulated = abs(_value(figures, "residue_mv", log) - _value(figures, "residue_l_mv", log))
    print(f"residue at ss_cold: model {predicted * 1e3:.3f} mV, ngspice {simulated * 1e3:.3f} mV")
    assert simulated > 2e-3, "the narrow preset should leave some millivolts for the check"
    assert predicted == pytest.approx(simulated, rel=0.4)


def test_preb_pin_charge_against_the_simulated_positive_charge(cycle_at_ss_cold, schematic):
    read, data, figures, log, cell = cycle_at_ss_cold
    _, _, context = schematic
    _, _, pins, _ = model.energy_parts(data, cell, context, read)
    simulated = _value(figures, "preb_fc", log)
    print(f"preb charge at ss_cold: model {pins['preb'] * 1e15:.2f} fC, ngspice {simulated * 1e15:.2f} fC")
    assert pins["preb"] == pytest.approx(simulated, rel=0.4)


def test_settled_split_at_sae_against_the_same_schedule_in_ngspice(cycle_at_ss_cold):
    read, data, figures, log, _ = cycle_at_ss_cold
    simulated = _value(figures, "input_r", log) - _value(figures, "input_l", log)
    print(f"settled split at sae, ss_cold: model {read.input * 1e3:.1f} mV, ngspice {simulated * 1e3:.1f} mV")
    assert read.input == pytest.approx(simulated, rel=0.4)


def test_latch_split_at_the_sae_delay_against_a_short_run(tmp_path, schematic):
    netlists, cell, context = schematic
    data = model.load_kit_data(get_kit("sky130"), "ss_cold", ROOT / "kits")
    target = 0.072
    delay, read = model.sae_delay(data, cell, context, IDEAL, 100e-12, target)
    at = read.t0 + model.OVERLAP + delay
    held = model.Timing(0.6e-9, 0.65e-9, 100e-12)
    extra = [f"meas tran right find v(xdut.outr) at={at * 1e9:.5f}n", f"meas tran left find v(xdut.outl) at={at * 1e9:.5f}n",
             "echo right = $&right", "echo left = $&left"]
    deck, *_ = read_deck(tmp_path, "ss_cold", held, netlists["els_sa"], netlists["column16"], at + 50e-12, extra)
    figures, log = simulate(tmp_path, deck)
    simulated = _value(figures, "right", log) - _value(figures, "left", log)
    print(f"latch split at the sae delay ({delay * 1e12:.1f} ps), ss_cold: model {target * 1e3:.1f} mV, ngspice {simulated * 1e3:.1f} mV")
    assert target == pytest.approx(simulated, rel=0.4)
