# The cell read current that develops the bitline in the benches, against an operating point of one cell

import re

import pytest

from benchdeck import cell_netlists, kit_header, simulate
from test_column import extracted  # noqa: F401, the module fixture that builds and extracts the column

CORNER = "tt"
VDDL = 1.2
# A known capacitor slows the read, so that the wordline is fully up before the slope is taken,
# and a known current steps the floating bitline down before the read, for the total capacitance.
EXTRA_FF = 100
STEP_UA = 20.0
STEP_NS = 0.2
# the read's slope is taken between these levels below the bitline's level when the wordline rises
UPPER_MV = 30
LOWER_MV = 80


def column_deck(folder, column):
    rows = " ".join(["0"] * 15)
    return f"""* read current of column16 from the bitline slope
{kit_header(CORNER, folder)}
{column}
vh vddh 0 {{vdd}}
vnw vnw 0 {{vdd}}
vl vddl 0 {{vddl}}
vpch pchb 0 pwl(0 0 1n 0 1.02n {{vdd}})
iout bl 0 pwl(0 0 1.2n 0 1.201n {STEP_UA}u {1.2 + STEP_NS}n {STEP_UA}u {1.201 + STEP_NS}n 0)
vwl wl0 0 pwl(0 0 1.6n 0 1.62n {{vdd}})
xcol bl blb wl0 {rows} pchb vddh vddl vnw 0 column16
cext bl 0 {EXTRA_FF}f
.ic v(xcol.q0)=0 v(xcol.qb0)={{vdd}}
.control
tran 1p 2.6n
meas tran before find v(bl) at=1.19n
meas tran after find v(bl) at=1.45n
let farads = {STEP_UA}e-6*{STEP_NS}e-9/(before - after)
let bitline_ff = farads*1e15 - {EXTRA_FF}
echo bitline_ff = $&bitline_ff
meas tran start find v(bl) at=1.6n
let upper = start - {UPPER_MV}e-3
let lower = start - {LOWER_MV}e-3
let middle = (upper + lower)/2
echo middle_v = $&middle
meas tran t_upper when v(bl)=$&upper fall=1 from=1.6n
meas tran t_lower when v(bl)=$&lower fall=1 from=1.6n
let read_ua = farads*(upper - lower)/(t_lower - t_upper)*1e6
echo read_ua = $&read_ua
.endc
.end
"""


def cell_deck(folder, column, level):
    # row 0 of the column alone, with its bitline held at the middle of the slope
    devices = [line for line in column.splitlines() if re.match(r"xmp(gl|gr|dl|dr|ul|ur)0 ", line)]
    assert len(devices) == 6
    body = "\n".join(devices).replace("wl[0]", "wl")
    return f"""* read current of one cell at an operating point
{kit_header(CORNER, folder)}
vh vddh 0 {{vdd}}
vnw vnw 0 {{vdd}}
vss vss 0 0
vwl wl 0 {{vdd}}
vbl bl 0 {level:.4f}
vblb blb 0 {{vddl}}
{body}
.nodeset v(q0)=0 v(qb0)={{vdd}}
.control
op
let read_ua = -i(vbl)*1e6
echo read_ua = $&read_ua
let stored = v(qb0) - v(q0)
echo stored_v = $&stored
.endc
.end
"""


def figure(figures, name, log):
    values = figures.get(name)
    assert values and re.fullmatch(r"-?[\d.]+(e-?\d+)?", values[0]), f"no {name}:\n{log[-2000:]}"
    return float(values[0])


@pytest.mark.parametrize("netlist", ["schematic", "extracted"])
def test_read_current_against_one_cell(tmp_path, request, netlist):
    column = cell_netlists(tmp_path)["column16"]
    loaded = column if netlist == "schematic" else request.getfixturevalue("extracted").read_text()
    figures, log = simulate(tmp_path, column_deck(tmp_path, loaded), "column.spice")
    bitline_ff = figure(figures, "bitline_ff", log)
    from_slope = figure(figures, "read_ua", log)
    middle = figure(figures, "middle_v", log)
    figures, log = simulate(tmp_path, cell_deck(tmp_path, column, middle), "cell.spice")
    alone = figure(figures, "read_ua", log)
    assert figure(figures, "stored_v", log) > 1.0, "the cell alone did not hold its 0"
    message = f"{netlist} column: bitline {bitline_ff:.2f} fF, read current {from_slope:.2f} uA from the slope, {alone:.2f} uA alone"
    print(message)
    assert 2 < bitline_ff < 50, message
    assert from_slope == pytest.approx(alone, rel=0.2), message
