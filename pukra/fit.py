"""`pukra fit KIT`: the mismatch coefficient Avt and the device tables, from ngspice runs on the kit itself.

Mismatch: device pairs on a grid of geometries at the typical corner with the kit's mismatch section,
one deck a geometry. Vth by the constant-current method, the same on both kits. Avt is a device's:
sigma(Vth) = sigma(delta Vth)/sqrt(2) of a pair = Avt/sqrt(W L).

Device tables: drain current, gm, gds, gate and drain capacitance against L and per um of width, at the
four corners of the specification, from an operating point and two one-point AC runs at each bias.
"""
import math
import os
import statistics
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import spice
from .kits import KitError, get_kit

# The constant-current threshold: |Id| = I_CRIT x W/L at |Vds| = VDS_LIN, the gate swept in STEP volts
I_CRIT = 100e-9
VDS_LIN = 0.05
STEP = 0.002
PAIRS = 100
MISMATCH_WIDTHS = (0.5, 1.0, 2.0, 4.0)
MISMATCH_LENGTHS = (None, 0.25, 0.5, 1.0)  # None is the kit's minimum
TABLE_WIDTHS = (0.5, 1.0, 2.0, 4.0)
TABLE_LENGTHS = (None, 0.18, 0.25, 0.35, 0.5, 1.0)
# the full bias grid is written for this width; the others get the four bias points of WIDTH_POINTS
TABLE_FULL_WIDTH = 1.0
AC_FREQUENCY = 1e8
KINDS = ("nmos", "pmos")
TABLE_KINDS = ("nmos", "pmos", "pmos_vnw")
# current grids for the sizing model: W = 1 um, |Vgs| in VDDH/36 steps, |Vds| at VDDH (k/24)^2, body at the
# source and reverse-biased by VDDH - VDDL and by VDDH
IV_GATE_STEPS = 36
IV_DRAIN_STEPS = 24
IV_WIDTH = 1.0
GENERATOR = "pukra/fit.py"


class FitError(ValueError):
    pass


# ---------------------------------------------------------------- the threshold and Avt

def vth_constant_current(gates, currents, critical):
    """The gate voltage at which the current first reaches the critical current, interpolated in log(I).

    gates rise in magnitude; currents are magnitudes at those gates."""
    if len(gates) != len(currents) or len(gates) < 2:
        raise FitError("a gate sweep needs two or more points, as many currents as gates")
    for index, current in enumerate(currents):
        if current >= critical:
            if index == 0:
                raise FitError(f"the current is already {current:.3g} A at the sweep's first gate voltage, "
                               f"over the critical {critical:.3g} A")
            below = currents[index - 1]
            if below <= 0:
                raise FitError(f"a current of {below:.3g} A below the crossing can't be interpolated in log")
            share = (math.log(critical) - math.log(below)) / (math.log(current) - math.log(below))
            return gates[index - 1] + share * (gates[index] - gates[index - 1])
    raise FitError(f"the current never reaches the critical {critical:.3g} A (largest {max(currents):.3g} A)")


@dataclass(frozen=True)
class Geometry:
    kind: str
    width: float
    length: float
    pairs: int
    seed: int
    vth_mean: float  # V
    delta_mean: float  # mV, mean of the pair differences
    sigma_delta: float  # mV
    sigma_vth: float  # mV, of one device
    avt: float  # mV um, of one device

    @property
    def area(self):
        return self.width * self.length


def pair_statistics(kind, width, length, vths, seed):
    """Avt of one geometry from the thresholds of its devices, taken as pairs (0, 1), (2, 3) and so on."""
    if len(vths) < 4 or len(vths) % 2:
        raise FitError(f"{kind} {width}/{length}: {len(vths)} thresholds do not make two or more pairs")
    deltas = [1e3 * (vths[index] - vths[index + 1]) for index in range(0, len(vths), 2)]
    sigma_delta = statistics.stdev(deltas)
    sigma_vth = sigma_delta / math.sqrt(2)
    return Geometry(kind, width, length, len(deltas), seed, statistics.fmean(vths), statistics.fmean(deltas),
                    sigma_delta, sigma_vth, sigma_vth * math.sqrt(width * length))


def least_squares_avt(geometries):
    """The single Avt through the origin of sigma(Vth) against 1/sqrt(W L), with the geometry it misses most
    and by how much (a share of that geometry's own sigma)."""
    if not geometries:
        raise FitError("no geometry to fit")
    xs = [1 / math.sqrt(geometry.area) for geometry in geometries]
    ys = [geometry.sigma_vth for geometry in geometries]
    avt = sum(x * y for x, y in zip(xs, ys)) / sum(x * x for x in xs)
    errors = [(abs(avt * x - y) / y, geometry) for x, y, geometry in zip(xs, ys, geometries)]
    worst, where = max(errors, key=lambda item: item[0])
    return avt, worst, where


# terms of the geometry fit: Avt = a0 + a1/L + a2/W + a3/(W L), the shape of the kit's own mismatch formulas
GEOMETRY_TERMS = ("1", "1/L", "1/W", "1/(W L)")


def _terms(width, length):
    return (1.0, 1 / length, 1 / width, 1 / (width * length))


def geometry_fit(geometries):
    """Avt against geometry with the terms of GEOMETRY_TERMS, by least squares on the relative error, so that
    the sampling error of each geometry (about 7% with 100 pairs) averages out over the grid.

    Returns the coefficients (mV um) and the largest relative residual."""
    if len(geometries) < len(GEOMETRY_TERMS):
        raise FitError(f"{len(geometries)} geometries can't fit {len(GEOMETRY_TERMS)} terms")
    size = len(GEOMETRY_TERMS)
    normal = [[0.0] * (size + 1) for _ in range(size)]
    for geometry in geometries:
        row = [term / geometry.avt for term in _terms(geometry.width, geometry.length)]
        for i in range(size):
            for j in range(size):
                normal[i][j] += row[i] * row[j]
            normal[i][size] += row[i]  # the target avt / avt = 1
    coefficients = _solve(normal)
    residual = max(abs(avt_from(coefficients, geometry.width, geometry.length) - geometry.avt) / geometry.avt
                   for geometry in geometries)
    return coefficients, residual


def _solve(augmented):
    """Gauss-Jordan elimination with partial pivoting of a small augmented matrix."""
    size = len(augmented)
    rows = [list(row) for row in augmented]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise FitError("the geometries do not set every term of the fit (a singular system)")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return tuple(rows[i][size] / rows[i][i] for i in range(size))


def avt_from(coefficients, width, length):
    """Avt (mV um) of the geometry fit at a size."""
    if width <= 0 or length <= 0:
        raise FitError(f"a size of {width}/{length} um has no Avt")
    return sum(c * t for c, t in zip(coefficients, _terms(width, length)))


def nearest_geometry(geometries, kind, width, length):
    """The grid geometry of a type nearest a size, by distance in log W and log L."""
    candidates = [geometry for geometry in geometries if geometry.kind == kind]
    if not candidates:
        raise FitError(f"no {kind} geometry in the Avt table")
    if width <= 0 or length <= 0:
        raise FitError(f"a size of {width}/{length} um has no nearest geometry")

    def distance(geometry):
        return math.hypot(math.log(geometry.width / width), math.log(geometry.length / length))
    return min(candidates, key=distance)


# ---------------------------------------------------------------- decks

def _sign(kind):
    return 1 if kind == "nmos" else -1


def _device(kit, kind):
    return kit.device("nmos" if kind == "nmos" else "pmos")


def mismatch_deck(kit, kind, width, length, pairs, seed, vdd):
    """One deck a geometry: 2 x pairs devices on one gate, each drain through its own ammeter."""
    sign = _sign(kind)
    lines = [f"* pukra fit {kit.name}: mismatch of {pairs} {kind} pairs, W/L = {width}/{length} um",
             *kit.model_lines("tt", mismatch=True),
             f".option seed={seed}",
             ".temp 27",
             "vg g 0 dc 0",
             f"vd d 0 dc {sign * VDS_LIN}"]
    size = kit.size_text(width, length, 1)
    for index in range(1, 2 * pairs + 1):
        lines.append(f"vd{index} d d{index} 0")
        lines.append(f"x{index} d{index} g 0 0 {_device(kit, kind)} {size}")
    lines += _save(["v(g)"] + [f"i(vd{index})" for index in range(1, 2 * pairs + 1)])
    lines += [".control", "set filetype=ascii",
              f"dc vg 0 {sign * vdd:.4f} {sign * STEP}",
              "write mismatch.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def mismatch_thresholds(raw_path, kind, width, length, pairs):
    plots = spice.read_raw(raw_path)
    _, data = plots[0]
    gates = data.get("v(g)")
    if gates is None:
        raise FitError(f"{raw_path}: no gate voltage v(g)")
    gates = [abs(value) for value in gates]
    critical = I_CRIT * width / length
    vths = []
    for index in range(1, 2 * pairs + 1):
        name = f"i(vd{index})"
        if name not in data:
            raise FitError(f"{raw_path}: no current {name}")
        vths.append(vth_constant_current(gates, [abs(value) for value in data[name]], critical))
    return vths


def _save(vectors):
    """A .save card, in lines of ten vectors, so that the raw file holds only what is read."""
    return [(".save " if start == 0 else "+ ") + " ".join(vectors[start:start + 10]) for start in range(0, len(vectors), 10)]


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    vddl: float


def read_corners(kit, signoff="signoff"):
    """The corners of the locked specification: process, temperature, VDDH and VDDL."""
    path = kit.spec_path(signoff)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise FitError(f"{path}: no such file (the locked specification gives the corners)") from None
    except tomllib.TOMLDecodeError as error:
        raise FitError(f"{path}: {error}") from None
    corners = []
    for entry in table.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                                  float(entry["params"]["vddl"])))
        except (KeyError, TypeError, ValueError):
            raise FitError(f"{path}: a corner lacks its name, process, temp, vdd or params.vddl") from None
    if not corners:
        raise FitError(f"{path}: no [[corner]]")
    return corners


def table_biases(corner):
    """(|Vgs|, |Vds|) of the full grid: the gate in sixths of VDDH, the drain at 50 mV, VDDH - VDDL, VDDL and VDDH."""
    gates = [round(corner.vdd * step / 6, 6) for step in range(7)]
    drains = [VDS_LIN, round(corner.vdd - corner.vddl, 6), corner.vddl, corner.vdd]
    return [(gate, drain) for gate in gates for drain in drains]


def width_points(corner):
    """The bias points written for every width: on in saturation and in the linear region, off at VDDH and at VDDL."""
    return [(corner.vdd, corner.vdd), (corner.vdd, VDS_LIN), (0.0, corner.vdd), (0.0, corner.vddl)]


def table_devices(kit):
    lengths = [kit.lmin if length is None else length for length in TABLE_LENGTHS]
    return [(length, width) for length in lengths for width in TABLE_WIDTHS]


def table_deck(kit, kind, corner):
    """One deck a corner and type: every L and W of the table, with an ammeter on each gate and drain."""
    sign = _sign(kind)
    body = corner.vdd - corner.vddl if kind == "pmos_vnw" else 0.0
    lines = [f"* pukra fit {kit.name}: device table of {kind} at {corner.name}",
             *kit.model_lines(corner.process),
             f".temp {corner.temp:g}",
             "vg g 0 dc 0 ac 0",
             "vd d 0 dc 0 ac 0",
             f"vb b 0 dc {body:.6f}"]
    for index, (length, width) in enumerate(table_devices(kit), 1):
        lines.append(f"vg{index} g g{index} 0")
        lines.append(f"vd{index} d d{index} 0")
        lines.append(f"x{index} d{index} g{index} 0 b {_device(kit, kind)} {kit.size_text(width, length, 1)}")
    lines += _save(["v(g)", "v(d)"] + [f"i(v{pin}{index})" for index in range(1, len(table_devices(kit)) + 1)
                                       for pin in "gd"])
    lines += [".control", "set filetype=ascii", "set appendwrite"]
    for gate, drain in table_biases(corner):
        lines += [f"alter vg dc = {sign * gate:.6f}", f"alter vd dc = {sign * drain:.6f}",
                  "op", "write table.raw",
                  "alter @vg[acmag] = 1", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", "write table.raw",
                  "alter @vg[acmag] = 0", "alter @vd[acmag] = 1", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                  "write table.raw", "alter @vd[acmag] = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Point:
    kind: str
    length: float
    width: float
    vgs: float
    vds: float
    id: float  # uA per um
    gm: float  # uS per um
    gds: float  # uS per um
    cgg: float  # fF per um
    cdd: float  # fF per um
    cgd: float = 0.0  # fF per um, gate to drain


def table_points(raw_path, kit, kind, corner):
    plots = spice.read_raw(raw_path)
    biases = table_biases(corner)
    if len(plots) != 3 * len(biases):
        raise FitError(f"{raw_path}: {len(plots)} plots where {3 * len(biases)} were expected")
    sign = _sign(kind)
    omega = 2 * math.pi * AC_FREQUENCY
    points = []
    for step, (gate, drain) in enumerate(biases):
        (op_name, op), (_, gate_ac), (_, drain_ac) = plots[3 * step: 3 * step + 3]
        if not op_name.startswith("Operating"):
            raise FitError(f"{raw_path}: plot {3 * step + 1} is {op_name!r}, not an operating point")
        for name, want in (("v(g)", sign * gate), ("v(d)", sign * drain)):
            got = _first(op, name, raw_path)
            if abs(got - want) > 1e-6:
                raise FitError(f"{raw_path}: {name} is {got} V at bias {step}, where {want} V was set")
        for index, (length, width) in enumerate(table_devices(kit), 1):
            drain_current = f"i(vd{index})"
            gate_current = f"i(vg{index})"
            cgg = _first(gate_ac, gate_current, raw_path).imag / omega / width * 1e15
            cdd = _first(drain_ac, drain_current, raw_path).imag / omega / width * 1e15
            # the gate drives the held drain through Cgd: the drain's ammeter carries -j w Cgd
            cgd = -_first(gate_ac, drain_current, raw_path).imag / omega / width * 1e15
            if cgg <= 0 or cdd <= 0:
                raise FitError(f"{raw_path}: {kind} {width}/{length} at {gate}/{drain} V has a capacitance that "
                               f"is not positive (cgg {cgg:.3g} fF, cdd {cdd:.3g} fF)")
            points.append(Point(kind, length, width, gate, drain,
                                abs(_first(op, drain_current, raw_path)) / width * 1e6,
                                _first(gate_ac, drain_current, raw_path).real / width * 1e6,
                                _first(drain_ac, drain_current, raw_path).real / width * 1e6,
                                cgg, cdd, cgd))
    return points


def _first(data, name, path):
    if name not in data or not data[name]:
        raise FitError(f"{path}: no vector {name}")
    return data[name][0]


def iv_bodies(corner):
    return (0.0, round(corner.vdd - corner.vddl, 6), round(corner.vdd, 6))


def iv_drains(corner):
    """|Vds| points of the current grids, dense near zero where the linear region bends: VDDH (k/N)^2."""
    return tuple(round(corner.vdd * (step / IV_DRAIN_STEPS) ** 2, 6) for step in range(IV_DRAIN_STEPS + 1))


def iv_gates(corner):
    return tuple(round(corner.vdd * step / IV_GATE_STEPS, 6) for step in range(IV_GATE_STEPS + 1))


def iv_deck(kit, kind, corner):
    """One deck a corner and type: drain current over a gate and drain grid, for every L at W = 1 um."""
    sign = _sign(kind)
    lengths = [kit.lmin if length is None else length for length in TABLE_LENGTHS]
    lines = [f"* pukra fit {kit.name}: current grid of {kind} at {corner.name}",
             *kit.model_lines(corner.process),
             f".temp {corner.temp:g}",
             "vg g 0 dc 0",
             "vd d 0 dc 0",
             "vb b 0 dc 0"]
    for index, length in enumerate(lengths, 1):
        lines.append(f"vd{index} d d{index} 0")
        lines.append(f"x{index} d{index} g 0 b {_device(kit, kind)} {kit.size_text(IV_WIDTH, length, 1)}")
    lines += _save(["v(g)", "v(d)"] + [f"i(vd{index})" for index in range(1, len(lengths) + 1)])
    lines += [".control", "set filetype=ascii", "set appendwrite"]
    gate_step = corner.vdd / IV_GATE_STEPS
    for body in iv_bodies(corner):
        # reverse body bias: the NMOS body below its source, the PMOS body above
        lines.append(f"alter vb dc = {-sign * body:.6f}")
        for drain in iv_drains(corner):
            lines += [f"alter vd dc = {sign * drain:.6f}",
                      f"dc vg 0 {sign * (corner.vdd + gate_step / 2):.6f} {sign * gate_step:.6f}",
                      "write iv.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Curve:
    """Drain current (uA per um) of one type, length and body bias, at |Vgs| = gates[i] and |Vds| = drains[j]."""
    kind: str
    length: float
    body: float
    gates: tuple
    drains: tuple
    currents: tuple  # one row of drain points for each gate point


def iv_curves(raw_path, kit, kind, corner):
    plots = spice.read_raw(raw_path)
    bodies = iv_bodies(corner)
    gates, drains = iv_gates(corner), iv_drains(corner)
    if len(plots) != len(bodies) * len(drains):
        raise FitError(f"{raw_path}: {len(plots)} plots where {len(bodies) * len(drains)} were expected")
    lengths = [kit.lmin if length is None else length for length in TABLE_LENGTHS]
    curves = []
    for number, body in enumerate(bodies):
        columns = {index: [] for index in range(1, len(lengths) + 1)}
        for step, drain in enumerate(drains):
            _, data = plots[number * len(drains) + step]
            if "v(g)" not in data or len(data["v(g)"]) != len(gates):
                raise FitError(f"{raw_path}: the gate sweep has not {len(gates)} points")
            for point, gate in enumerate(gates):
                if abs(abs(data["v(g)"][point]) - gate) > 1e-3:
                    raise FitError(f"{raw_path}: point {point} of a sweep is not at |Vgs| {gate} V")
            if abs(abs(_first(data, "v(d)", raw_path)) - drain) > 1e-6:
                raise FitError(f"{raw_path}: a sweep is not at |Vds| {drain} V")
            for index in columns:
                name = f"i(vd{index})"
                if name not in data or len(data[name]) != len(gates):
                    raise FitError(f"{raw_path}: no current {name} over the gate sweep")
                columns[index].append([abs(value) / IV_WIDTH * 1e6 for value in data[name]])
        for index, length in enumerate(lengths, 1):
            # rows by gate point, across the drain points
            rows = tuple(tuple(columns[index][step][point] for step in range(len(drains))) for point in range(len(gates)))
            curves.append(Curve(kind, length, body, gates, drains, rows))
    return curves


# ---------------------------------------------------------------- files

def header_line(kit):
    return f"# generated by `pukra fit {kit.name}` ({GENERATOR}); do not edit, run the command again"


def write_avt(path, kit, geometries):
    lines = [header_line(kit),
             f"# mismatch at tt with the kit's mismatch section, 27 C; {geometries[0].pairs} pairs a geometry, one deck a geometry",
             f"# Vth by constant current: |Id| = {I_CRIT * 1e9:g} nA x W/L at |Vds| = {VDS_LIN * 1e3:g} mV, "
             f"the gate swept in {STEP * 1e3:g} mV steps and interpolated in log(Id)",
             "# sigma_vth = sigma(dVth)/sqrt(2) of the pairs, the coefficient of one device; avt = sigma_vth x sqrt(W L)",
             "# geometry type w_um l_um pairs seed vth_mean_v dvth_mean_mv sigma_dvth_mv sigma_vth_mv avt_mv_um"]
    for geometry in geometries:
        lines.append(f"geometry {geometry.kind} {geometry.width:g} {geometry.length:g} {geometry.pairs} {geometry.seed} "
                     f"{geometry.vth_mean:.4f} {geometry.delta_mean:.3f} {geometry.sigma_delta:.3f} "
                     f"{geometry.sigma_vth:.3f} {geometry.avt:.3f}")
    lines.append("# the single least-squares Avt through the origin, and the geometry that it misses most (share of its sigma)")
    lines.append("# fit type avt_mv_um worst_error_pct worst_w_um worst_l_um")
    fitted = {}
    for kind in KINDS:
        ours = [geometry for geometry in geometries if geometry.kind == kind]
        if ours:
            avt, worst, where = least_squares_avt(ours)
            lines.append(f"fit {kind} {avt:.3f} {100 * worst:.1f} {where.width:g} {where.length:g}")
            fitted[kind] = geometry_fit(ours)
    lines.append("# the geometry fit, Avt = a0 + a1/L + a2/W + a3/(W L) in mV um with W and L in um, by least squares on")
    lines.append("# the relative error over the grid, and its largest residual against one geometry's own Avt")
    lines.append("# model type a0 a1 a2 a3 worst_residual_pct")
    for kind, (coefficients, residual) in fitted.items():
        lines.append(f"model {kind} " + " ".join(f"{c:.5g}" for c in coefficients) + f" {100 * residual:.1f}")
    _write(path, lines)


def _write(path, lines):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def _records(path):
    """(line number, words, line) of each line of a generated file that is not blank or a comment."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise FitError(f"{path}: no such file; run `pukra fit KIT`") from None
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split()
        if words and not words[0].startswith("#"):
            yield number, words, line


def read_avt(path):
    """The geometries and the single fits of an Avt file. A missing file or a garbled line fails."""
    path = Path(path)
    geometries, fits, models = [], {}, {}
    for number, words, line in _records(path):
        try:
            if words[0] == "geometry" and len(words) == 11 and words[1] in KINDS:
                geometries.append(Geometry(words[1], float(words[2]), float(words[3]), int(words[4]), int(words[5]),
                                           *map(float, words[6:11])))
                continue
            if words[0] == "fit" and len(words) == 6 and words[1] in KINDS:
                fits[words[1]] = float(words[2])
                continue
            if words[0] == "model" and len(words) == 3 + len(GEOMETRY_TERMS) and words[1] in KINDS:
                models[words[1]] = tuple(float(word) for word in words[2:2 + len(GEOMETRY_TERMS)])
                continue
        except ValueError:
            pass
        raise FitError(f"{path}:{number}: garbled line: {line[:80]!r}")
    if not geometries:
        raise FitError(f"{path}: no geometry line")
    for kind in {geometry.kind for geometry in geometries}:
        if kind not in fits or kind not in models:
            raise FitError(f"{path}: no fit or model line for {kind}")
    return AvtTable(geometries, fits, models)


@dataclass(frozen=True)
class AvtTable:
    geometries: list
    fits: dict  # type: the single Avt through the origin
    models: dict  # type: coefficients of the geometry fit

    def avt(self, kind, width, length):
        """Avt (mV um) at a size, from the geometry fit."""
        if kind not in self.models:
            raise FitError(f"no {kind} in the Avt table")
        return avt_from(self.models[kind], width, length)

    def sigma_vth(self, kind, width, length):
        """sigma(Vth) of one device (mV)."""
        return self.avt(kind, width, length) / math.sqrt(width * length)


def write_table(path, kit, corner, points):
    lines = [header_line(kit),
             f"# corner {corner.name}: process {corner.process}, {corner.temp:g} C, VDDH {corner.vdd:g} V, VDDL {corner.vddl:g} V",
             "# per um of width: id in uA, gm and gds in uS, cgg, cdd and cgd in fF; |Vgs| and |Vds| in V",
             "# nmos and pmos: source and body at one potential; pmos_vnw: the body "
             f"{corner.vdd - corner.vddl:g} V above the source (channel at VDDL, well at VDDH)",
             f"# operating point, then AC at {AC_FREQUENCY / 1e6:g} MHz: gm, cgg and cgd with the gate driven, gds and cdd "
             "with the drain driven; cdd holds the drain junction",
             f"# every bias for W = {TABLE_FULL_WIDTH:g} um; the other widths at Vgs/Vds of VDDH/VDDH, VDDH/50 mV, 0/VDDH and 0/VDDL",
             f"corner {corner.name} {corner.process} {corner.temp:g} {corner.vdd:g} {corner.vddl:g}",
             "# type l_um w_um vgs_v vds_v id_ua gm_us gds_us cgg_ff cdd_ff cgd_ff"]
    keep = {(round(gate, 6), round(drain, 6)) for gate, drain in width_points(corner)}
    for point in points:
        if point.width != TABLE_FULL_WIDTH and (round(point.vgs, 6), round(point.vds, 6)) not in keep:
            continue
        lines.append(f"{point.kind} {point.length:g} {point.width:g} {point.vgs:.4g} {point.vds:.4g} "
                     f"{point.id:.4e} {point.gm:.4e} {point.gds:.4e} {point.cgg:.4g} {point.cdd:.4g} {point.cgd:.4g}")
    _write(path, lines)


def write_iv(path, kit, corner, curves):
    drains = curves[0].drains
    lines = [header_line(kit),
             f"# corner {corner.name}: process {corner.process}, {corner.temp:g} C, VDDH {corner.vdd:g} V, VDDL {corner.vddl:g} V",
             f"# |Id| in uA per um at W = {IV_WIDTH:g} um, from DC sweeps of the gate; each line is one |Vgs| across the drain points",
             "# body: reverse bias of the body against the source in V (NMOS body below, PMOS body above)",
             f"corner {corner.name} {corner.process} {corner.temp:g} {corner.vdd:g} {corner.vddl:g}",
             "drains " + " ".join(f"{drain:.6g}" for drain in drains),
             "# type l_um body_v vgs_v id_ua at each drain point"]
    for curve in curves:
        for gate, row in zip(curve.gates, curve.currents):
            lines.append(f"{curve.kind} {curve.length:g} {curve.body:g} {gate:.6g} " + " ".join(f"{value:.4e}" for value in row))
    _write(path, lines)


def read_iv(path):
    """The corner and the current grids of an IV file. A missing file, a garbled line or a ragged grid fails."""
    path = Path(path)
    corner, drains, rows = None, None, {}
    for number, words, line in _records(path):
        try:
            if words[0] == "corner" and len(words) == 6:
                corner = Corner(words[1], words[2], float(words[3]), float(words[4]), float(words[5]))
                continue
            if words[0] == "drains" and len(words) > 2:
                drains = tuple(float(word) for word in words[1:])
                continue
            if words[0] in KINDS and drains is not None and len(words) == 4 + len(drains):
                key = (words[0], float(words[1]), float(words[2]))
                rows.setdefault(key, []).append((float(words[3]), tuple(float(word) for word in words[4:])))
                continue
        except ValueError:
            pass
        raise FitError(f"{path}:{number}: garbled line: {line[:80]!r}")
    if corner is None or drains is None or not rows:
        raise FitError(f"{path}: no corner, drain or current lines")
    curves = []
    for (kind, length, body), points in rows.items():
        gates = tuple(gate for gate, _ in points)
        if list(gates) != sorted(gates) or len(gates) < 3:
            raise FitError(f"{path}: the gate points of {kind} {length} um, body {body} V are not rising")
        curves.append(Curve(kind, length, body, gates, drains, tuple(row for _, row in points)))
    return corner, curves


def read_table(path):
    """The corner and the points of a device table. A missing file, a garbled line or no corner line fails."""
    path = Path(path)
    corner, points = None, []
    for number, words, line in _records(path):
        try:
            if words[0] == "corner" and len(words) == 6:
                corner = Corner(words[1], words[2], float(words[3]), float(words[4]), float(words[5]))
                continue
            if words[0] in TABLE_KINDS and len(words) == 11:
                points.append(Point(words[0], *map(float, words[1:11])))
                continue
        except ValueError:
            pass
        raise FitError(f"{path}:{number}: garbled line: {line[:80]!r}")
    if corner is None:
        raise FitError(f"{path}: no corner line")
    if not points:
        raise FitError(f"{path}: no device line")
    return corner, points


def table_point(points, kind, length, width, vgs, vds):
    """The table's point at a grid size and bias; a point off the grid fails."""
    for point in points:
        if (point.kind == kind and abs(point.length - length) < 1e-6 and abs(point.width - width) < 1e-6
                and abs(point.vgs - vgs) < 1e-3 and abs(point.vds - vds) < 1e-3):
            return point
    raise FitError(f"no {kind} point at {width}/{length} um, |Vgs| {vgs} V, |Vds| {vds} V in the table")


# ---------------------------------------------------------------- the command

@dataclass
class Job:
    name: str
    deck: str
    read: object  # called with the raw file's path


def mismatch_jobs(kit, pairs):
    jobs = []
    seed = 0
    lengths = [kit.lmin if length is None else length for length in MISMATCH_LENGTHS]
    for kind in KINDS:
        for length in lengths:
            for width in MISMATCH_WIDTHS:
                seed += 1

                def read(path, kind=kind, width=width, length=length, seed=seed):
                    vths = mismatch_thresholds(path / "mismatch.raw", kind, width, length, pairs)
                    return pair_statistics(kind, width, length, vths, seed)
                jobs.append(Job(f"mismatch_{kind}_w{width:g}_l{length:g}",
                                mismatch_deck(kit, kind, width, length, pairs, seed, kit.vddh), read))
    return jobs


def corner_jobs(kit, corners, part, kinds, deck, points):
    """One job a corner and type: the deck's raw file PART.raw read by points(path, kit, kind, corner)."""
    jobs = []
    for corner in corners:
        for kind in kinds:
            def read(path, kind=kind, corner=corner):
                return points(path / f"{part}.raw", kit, kind, corner)
            jobs.append(Job(f"{part}_{kind}_{corner.name}", deck(kit, kind, corner), read))
    return jobs


def table_jobs(kit, corners):
    return corner_jobs(kit, corners, "table", TABLE_KINDS, table_deck, table_points)


def iv_jobs(kit, corners):
    return corner_jobs(kit, corners, "iv", KINDS, iv_deck, iv_curves)


def run_jobs(kit, jobs, folder, workers, report=print):
    """Each job in a run folder of its own, at most `workers` ngspice runs at once, one thread each."""
    results = {}
    init = kit.spice_init()
    started = time.monotonic()

    def one(job):
        path = Path(folder, job.name)
        begin = time.monotonic()
        spice.run(job.deck, path, init, name=job.name)
        return job.read(path), time.monotonic() - begin

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(one, job): job for job in jobs}
        try:
            for done, future in enumerate(as_completed(futures), 1):
                job = futures[future]
                results[job.name], seconds = future.result()
                report(f"pukra fit {kit.name}: {done}/{len(jobs)} {job.name} in {seconds:.1f} s "
                       f"({time.monotonic() - started:.0f} s so far)")
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


def fit(kit_name, out="kits", build="build", signoff="signoff", workers=None, pairs=PAIRS, parts=("mismatch", "tables", "iv"),
        report=print):
    kit = get_kit(kit_name)
    corners = read_corners(kit, signoff)
    workers = workers or os.cpu_count() or 1
    folder = Path(build, "fit", kit.name)
    jobs = []
    if "mismatch" in parts:
        jobs += mismatch_jobs(kit, pairs)
    if "tables" in parts:
        jobs += table_jobs(kit, corners)
    if "iv" in parts:
        jobs += iv_jobs(kit, corners)
    results = run_jobs(kit, jobs, folder, workers, report)
    written = []
    if "mismatch" in parts:
        geometries = [results[job.name] for job in jobs if job.name.startswith("mismatch_")]
        path = Path(out, kit.name, "avt.txt")
        write_avt(path, kit, geometries)
        written.append(path)
    if "tables" in parts:
        for corner in corners:
            points = [point for kind in TABLE_KINDS for point in results[f"table_{kind}_{corner.name}"]]
            path = Path(out, kit.name, f"devices_{corner.name}.txt")
            write_table(path, kit, corner, points)
            written.append(path)
    if "iv" in parts:
        for corner in corners:
            curves = [curve for kind in KINDS for curve in results[f"iv_{kind}_{corner.name}"]]
            path = Path(out, kit.name, f"iv_{corner.name}.txt")
            write_iv(path, kit, corner, curves)
            written.append(path)
    return written


__all__ = ["FitError", "KitError", "fit", "read_avt", "read_table", "read_iv", "nearest_geometry", "least_squares_avt",
           "pair_statistics", "vth_constant_current", "table_point"]
