# The bank's wide devices are written as parallel units of one kit device; the kit's models must
# multiply their current by the count.

from benchdeck import kit_header, simulate
from pukra import netlist
from pukra.kits import get_kit
from pukra.sizes import Size


def test_parallel_units_multiply_the_current(tmp_path):
    kit = get_kit("sky130")
    unit = Size(2.0, 0.15, 1)
    one = netlist.parallel_line(kit, "one", "pmos", "d1", "g", "s", "s", unit, 1)
    many = netlist.parallel_line(kit, "many", "pmos", "d2", "g", "s", "s", unit, 32)
    deck = f"""* parallel units of the bank's devices
{kit_header("tt", tmp_path)}
vs s 0 1.8
vg g 0 0
vd1 d1 0 1.0
vd2 d2 0 1.0
{one}
{many}
.control
op
let single = abs(i(vd1))
let parallel = abs(i(vd2))
let ratio = parallel/single
echo single_a = $&single
echo ratio = $&ratio
.endc
.end
"""
    figures, log = simulate(tmp_path, deck)
    assert "ratio" in figures, log
    assert abs(float(figures["ratio"][0]) - 32) < 0.01
    # a 2/0.15 um PMOS at 1.8 V gate drive and 0.8 V across carries a few hundred microamperes
    assert 100e-6 < float(figures["single_a"][0]) < 1e-3
