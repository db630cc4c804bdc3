"""Table model of els_sa for the sizing: device currents from the kit's current grids (kits/KIT/iv_*.txt),
capacitances from the device tables and the extracted wiring, and short transients of the bench's read
cycle, stepped in Python."""
import bisect
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import fit, topology


class ModelError(ValueError):
    pass


# ---------------------------------------------------------------- kit data

@dataclass
class KitData:
    kit: object
    corner: object
    curves: dict  # (kind, length, body) -> fit.Curve
    points: list  # device table points
    lengths: dict  # kind -> sorted lengths of the grids
    bodies: tuple  # reverse body biases of the grids, rising from zero
    index: dict = field(default_factory=dict)  # (kind, length, width, vgs, vds) -> device table point
    devices: dict = field(default_factory=dict)  # built transistors, by their arguments


def load_kit_data(kit, corner_name, kits="kits"):
    folder = Path(kits, kit.name)
    corner, curves = fit.read_iv(folder / f"iv_{corner_name}.txt")
    table_corner, points = fit.read_table(folder / f"devices_{corner_name}.txt")
    if corner.name != corner_name or table_corner.name != corner_name:
        raise ModelError(f"{folder}: the files of {corner_name} hold corner {corner.name} and {table_corner.name}")
    by_key = {(curve.kind, curve.length, curve.body): curve for curve in curves}
    lengths = {kind: sorted({curve.length for curve in curves if curve.kind == kind}) for kind in fit.KINDS}
    bodies = sorted({curve.body for curve in curves})
    if len(bodies) < 2 or bodies[0] != 0:
        raise ModelError(f"{folder}/iv_{corner_name}.txt: expected grids at zero and at reverse body biases")
    for kind in fit.KINDS:
        if not lengths[kind]:
            raise ModelError(f"{folder}/iv_{corner_name}.txt: no {kind} grid")
        for length in lengths[kind]:
            for body in bodies:
                if (kind, length, body) not in by_key:
                    raise ModelError(f"{folder}/iv_{corner_name}.txt: no {kind} grid at L {length} um, body {body} V")
    index = {(point.kind, round(point.length, 4), round(point.width, 4), round(point.vgs, 3), round(point.vds, 3)): point
             for point in points}
    return KitData(kit, corner, by_key, points, lengths, tuple(bodies), index)


def _bracket(values, value):
    """Indices and weight of the two grid values around value, clamped at the ends."""
    if value <= values[0]:
        return 0, 0, 0.0
    if value >= values[-1]:
        last = len(values) - 1
        return last, last, 0.0
    upper = bisect.bisect_right(values, value)
    lower = upper - 1
    return lower, upper, (value - values[lower]) / (values[upper] - values[lower])


def _length_weights(lengths, length):
    # currents go about as 1/L, so the grids are blended in 1/L
    lower, upper, _ = _bracket(lengths, length)
    if lower == upper:
        return lower, upper, 0.0
    inverse = (1 / length - 1 / lengths[lower]) / (1 / lengths[upper] - 1 / lengths[lower])
    return lower, upper, inverse


def _table_value(data, kind, length, width, vgs, vds, name):
    """A device-table quantity per um at a length between the table's lengths and a width between its widths."""
    table_kind = kind
    key = ("grid", kind)
    if key not in data.devices:
        lengths = sorted({point.length for point in data.points if point.kind == table_kind})
        widths = sorted({point.width for point in data.points if point.kind == table_kind and point.length == lengths[0]})
        data.devices[key] = (lengths, widths)
    lengths, widths = data.devices[key]
    lower, upper, share = _length_weights(lengths, length)
    w_lower, w_upper, _ = _bracket(widths, width)
    if w_lower != w_upper:
        w_share = (math.log(width) - math.log(widths[w_lower])) / (math.log(widths[w_upper]) - math.log(widths[w_lower]))
    else:
        w_share = 0.0

    def at(l_index, w_index):
        point = data.index.get((table_kind, round(lengths[l_index], 4), round(widths[w_index], 4), round(vgs, 3),
                                round(vds, 3)))
        if point is None:
            point = fit.table_point(data.points, table_kind, lengths[l_index], widths[w_index], vgs, vds)
        return getattr(point, name)

    def across(l_index):
        return at(l_index, w_lower) * (1 - w_share) + at(l_index, w_upper) * w_share

    return across(lower) * (1 - share) + across(upper) * share


# ---------------------------------------------------------------- one transistor

class Mos:
    """A transistor of given total width, length and finger count at one corner.

    current(vg, vd, vs, vb) is the current into the drain, in A. Source and drain swap when the drain
    is the lower (NMOS) or higher (PMOS) terminal, so the device is symmetric."""

    def __init__(self, data, kind, width, length, fingers=1, shift=0.0, copies=1):
        if kind not in fit.KINDS:
            raise ModelError(f"unknown device type {kind!r}")
        self.kind = kind
        self.width = width
        self.length = length
        self.fingers = fingers
        self.sign = 1.0 if kind == "nmos" else -1.0
        # a threshold shift in V, as a gate-shift run applies it
        self.shift = shift
        vdd, vddl = data.corner.vdd, data.corner.vddl
        finger = width / fingers
        on = (_table_value(data, kind, length, finger, vdd, vdd, "id")
              / _table_value(data, kind, length, 1.0, vdd, vdd, "id"))
        off = (_table_value(data, kind, length, finger, 0.0, vdd, "id")
               / _table_value(data, kind, length, 1.0, 0.0, vdd, "id"))
        self.factor_on, self.factor_off = on, off
        self.vdd = vdd

        lengths = data.lengths[kind]
        lower, upper, share = _length_weights(lengths, length)
        grids = []
        for body in data.bodies:
            first = data.curves[kind, lengths[lower], body]
            second = data.curves[kind, lengths[upper], body]
            rows = [[(a * (1 - share) + b * share) * 1e-6 * width * copies for a, b in zip(row_a, row_b)]
                    for row_a, row_b in zip(first.currents, second.currents)]
            grids.append(rows)
        self.grids = grids
        self.gates = first.gates
        self.drains = first.drains
        self.gate_step = first.gates[1] - first.gates[0]
        # the drain points sit at VDDH (k/N)^2, so sqrt(|Vds|/VDDH) N indexes them
        self.drain_scale = (len(first.drains) - 1) / math.sqrt(first.drains[-1])
        for step, drain in enumerate(first.drains):
            if abs(math.sqrt(drain) * self.drain_scale - step) > 1e-3:
                raise ModelError(f"the drain points of the {kind} grid are not at VDDH (k/N)^2")
        self.bodies = data.bodies
        # constant-current threshold of the unshifted device at |Vds| = VDDH, as pukra fit takes it
        critical = fit.I_CRIT * width * copies / length
        self.vth = None
        for gate in range(len(self.gates) - 1):
            low, high = self.magnitude(self.gates[gate] + shift, vdd, 0.0), self.magnitude(self.gates[gate + 1] + shift, vdd, 0.0)
            if low <= critical < high:
                self.vth = self.gates[gate] + self.gate_step * math.log(critical / low) / math.log(high / low)
                break
        if self.vth is None:
            self.vth = vdd / 3

        # capacitances: gate averaged over the four bias points, diffusion from the off drain
        points = ((vdd, vdd), (vdd, fit.VDS_LIN), (0.0, vdd), (0.0, vddl))
        cgg = sum(_table_value(data, kind, length, finger, *bias, "cgg") for bias in points) / 4
        cdd = _table_value(data, kind, length, finger, 0.0, vddl, "cdd")
        self.c_gate = cgg * width * copies * 1e-15
        # gate to each side: the overlap alone when off, the overlap and half the channel when on
        self.c_overlap = _table_value(data, kind, length, finger, 0.0, vddl, "cgd") * width * copies * 1e-15
        inversion = (_table_value(data, kind, length, finger, vdd, fit.VDS_LIN, "cgg")
                     - _table_value(data, kind, length, finger, 0.0, vddl, "cgg"))
        self.c_channel = self.c_overlap + max(inversion, 0.0) / 2 * width * copies * 1e-15
        self.c_drain = cdd * finger * ((fingers + 1) // 2) * copies * 1e-15
        self.c_source = cdd * finger * ((fingers + 2) // 2) * copies * 1e-15

    def _grid(self, rows, vgs, vds):
        gate = vgs / self.gate_step
        drain = math.sqrt(vds) * self.drain_scale
        last_gate = len(rows) - 1
        last_drain = len(rows[0]) - 1
        if drain >= last_drain:
            d0, d1, dt = last_drain - 1, last_drain, drain - (last_drain - 1)
        else:
            d0 = int(drain)
            d1, dt = d0 + 1, drain - d0

        def row_value(index):
            row = rows[index]
            return row[d0] + (row[d1] - row[d0]) * dt

        if gate <= 0:
            # below the grid: the subthreshold slope of its first step
            low, high = row_value(0), row_value(1)
            if low <= 0 or high <= 0:
                return max(low, 0.0)
            return low * (high / low) ** gate
        if gate >= last_gate:
            low, high = row_value(last_gate - 1), row_value(last_gate)
            return high + (high - low) * (gate - last_gate)
        g0 = int(gate)
        share = gate - g0
        low, high = row_value(g0), row_value(g0 + 1)
        if low > 0 and high > 0:
            return low * (high / low) ** share
        return low + (high - low) * share

    def magnitude(self, vgs, vds, vsb):
        """|Id| in A for |Vgs|, |Vds| >= 0 and the reverse body bias vsb, with the threshold shift."""
        vgs -= self.shift
        bodies = self.bodies
        if vsb <= 0:
            value = self._grid(self.grids[0], vgs, vds)
        else:
            upper = 1
            while upper < len(bodies) - 1 and vsb > bodies[upper]:
                upper += 1
            share = (vsb - bodies[upper - 1]) / (bodies[upper] - bodies[upper - 1])
            if share > 1.2:
                share = 1.2
            first = self._grid(self.grids[upper - 1], vgs, vds)
            second = self._grid(self.grids[upper], vgs, vds)
            value = first + (second - first) * share
        if value < 0:
            value = 0.0
        # narrow and wide fingers: the table's width ratio, off below threshold and on at the rail
        blend = vgs / (0.5 * self.vdd)
        if blend < 0:
            blend = 0.0
        elif blend > 1:
            blend = 1.0
        return value * (self.factor_off + (self.factor_on - self.factor_off) * blend)

    def current(self, vg, vd, vs, vb):
        if self.sign > 0:
            if vd >= vs:
                return self.magnitude(vg - vs, vd - vs, vs - vb)
            return -self.magnitude(vg - vd, vs - vd, vd - vb)
        if vs >= vd:
            return -self.magnitude(vs - vg, vs - vd, vb - vs)
        return self.magnitude(vd - vg, vd - vs, vb - vd)


# ---------------------------------------------------------------- circuits and transients

@dataclass
class Circuit:
    """Devices between named nodes. Fixed nodes take a level or a function of time; free nodes have a
    capacitance to ground and are stepped."""
    devices: list = field(default_factory=list)  # (name, Mos, drain, gate, source, body)
    caps: dict = field(default_factory=dict)  # free node -> F
    fixed: dict = field(default_factory=dict)  # node -> level or function of t
    couplings: list = field(default_factory=list)  # (free node, driven node, F, device index)
    mutual: list = field(default_factory=list)  # (free node, free node, F)

    def add(self, name, mos, drain, gate, source, body):
        self.devices.append((name, mos, drain, gate, source, body))
        for node, cap in ((gate, mos.c_gate), (drain, mos.c_drain), (source, mos.c_source)):
            self.caps[node] = self.caps.get(node, 0.0) + cap
        # a driven gate couples its edges into the nodes on either side: through the overlaps, and while the
        # channel is open through half of its charge as well
        if callable(self.fixed.get(gate)):
            for node in (drain, source):
                if node not in self.fixed:
                    self.couplings.append((node, gate, (mos.c_overlap, mos.c_channel), len(self.devices) - 1))
        # between two stepped nodes the overlaps couple both ways, in every state
        if gate not in self.fixed:
            for node in (drain, source):
                if node not in self.fixed and node != gate:
                    self.mutual.append((gate, node, mos.c_overlap))

    def add_cap(self, node, cap):
        self.caps[node] = self.caps.get(node, 0.0) + cap


@dataclass
class Trace:
    times: list
    values: dict  # node -> list
    charge: dict  # fixed node -> charge delivered into the circuit (C), over the run

    def at(self, node, time):
        times = self.times
        index = bisect.bisect_left(times, time)
        if index <= 0:
            return self.values[node][0]
        if index >= len(times):
            return self.values[node][-1]
        t0, t1 = times[index - 1], times[index]
        v0, v1 = self.values[node][index - 1], self.values[node][index]
        return v0 + (v1 - v0) * (time - t0) / (t1 - t0)

    def crossing(self, node, level, start, falling=True):
        """First time after start when node crosses level in the given sense, or None."""
        values = self.values[node]
        times = self.times
        index = max(bisect.bisect_left(times, start), 1)
        for k in range(index, len(times)):
            before, after = values[k - 1], values[k]
            if (falling and before > level >= after) or (not falling and before < level <= after):
                return times[k - 1] + (times[k] - times[k - 1]) * (before - level) / (before - after)
        return None

    def lowest(self, node, start, stop):
        values = [value for time, value in zip(self.times, self.values[node]) if start <= time <= stop]
        if not values:
            raise ModelError(f"no sample of {node} between {start} and {stop}")
        return min(values)


def transient(circuit, start, stop, initial, step_limit=2e-12, dv_limit=0.004, probes=None, count=None, meters=()):
    """Forward-Euler steps, each as long as keeps every node's move under dv_limit. The charge that
    each fixed node delivers is summed for the energy."""
    free = sorted(circuit.caps.keys() - circuit.fixed.keys())
    missing = [node for node in free if node not in initial]
    if missing:
        raise ModelError(f"no start level for {', '.join(missing)}")
    index = {node: k for k, node in enumerate(free)}
    fixed_names = sorted(circuit.fixed)
    fixed_index = {node: len(free) + k for k, node in enumerate(fixed_names)}
    position = {**index, **fixed_index}
    functions = [(fixed_index[node], value) for node, value in circuit.fixed.items() if callable(value)]
    levels = [initial[node] for node in free] + [
        circuit.fixed[node] if not callable(circuit.fixed[node]) else circuit.fixed[node](start) for node in fixed_names]
    caps = [circuit.caps[node] for node in free]
    devices = [(mos.current, position[drain], position[gate], position[source], position[body])
               for _, mos, drain, gate, source, body in circuit.devices]
    names = [name for name, *_ in circuit.devices]
    metered = [names.index(name) for name in meters]
    metered_charge = [0.0] * len(metered)
    count_free = len(free)
    couplings = []
    for node, driven, (off_cap, on_cap), device in circuit.couplings:
        _, mos, drain, gate, source, _ = circuit.devices[device]
        couplings.append((index[node], position[driven], off_cap / circuit.caps[node], on_cap / circuit.caps[node],
                          mos.sign, mos.vth, position[drain], position[source]))
    mutual = []
    for first, second, cap in circuit.mutual:
        mutual.append((index[first], index[second], cap / circuit.caps[first]))
        mutual.append((index[second], index[first], cap / circuit.caps[second]))
    probes = probes or free
    probe_index = [position[node] for node in probes]
    times = [start]
    values = {node: [levels[position[node]]] for node in probes}
    charge = [0.0] * len(fixed_names)
    time = start
    step = step_limit / 10
    steps = 0
    limit = count or 2_000_000
    while time < stop:
        before = [levels[k] for k, _ in functions]
        for k, function in functions:
            levels[k] = function(time)
        if couplings and steps:
            moved = {k: levels[k] - old for (k, _), old in zip(functions, before)}
            for node, driven, off_share, on_share, sign, vth, drain, source in couplings:
                if sign > 0:
                    off = levels[driven] - min(levels[drain], levels[source]) < vth
                else:
                    off = max(levels[drain], levels[source]) - levels[driven] < vth
                levels[node] += moved[driven] * (off_share if off else on_share)
        currents = [0.0] * (count_free + len(fixed_names))
        device_currents = []
        for current, d, g, s, b in devices:
            i = current(levels[g], levels[d], levels[s], levels[b])
            device_currents.append(i)
            currents[d] -= i
            currents[s] += i
        rates = [currents[k] / caps[k] for k in range(count_free)]
        fastest = max(abs(rate) for rate in rates) if rates else 0.0
        step = min(step_limit, dv_limit / fastest) if fastest > 0 else step_limit
        step = min(step, stop - time)
        moves = [rate * step for rate in rates]
        if mutual:
            pushed = moves[:]
            for node, other, share in mutual:
                pushed[node] += moves[other] * share
            moves = pushed
        for k in range(count_free):
            levels[k] += moves[k]
        for k in range(len(fixed_names)):
            charge[k] -= currents[count_free + k] * step
        for k, device in enumerate(metered):
            metered_charge[k] += device_currents[device] * step
        time += step
        times.append(time)
        for node, k in zip(probes, probe_index):
            values[node].append(levels[k])
        steps += 1
        if steps > limit:
            raise ModelError(f"transient from {start} to {stop} s took more than {limit} steps")
    trace = Trace(times, values, {node: charge[k] for k, node in enumerate(fixed_names)})
    trace.metered = dict(zip(meters, metered_charge))
    return trace


def ramp(points):
    """A piecewise-linear source from (time, level) points."""
    times = [time for time, _ in points]
    levels = [level for _, level in points]

    def level(t):
        if t <= times[0]:
            return levels[0]
        if t >= times[-1]:
            return levels[-1]
        k = bisect.bisect_right(times, t)
        t0, t1 = times[k - 1], times[k]
        return levels[k - 1] + (levels[k] - levels[k - 1]) * (t - t0) / (t1 - t0)
    level.points = list(points)
    return level


def edge(level_from, level_to, centre, duration):
    """Points of a linear edge whose middle is at centre; duration is its 0 to 100% time."""
    return [(centre - duration / 2, level_from), (centre + duration / 2, level_to)]


# ---------------------------------------------------------------- the read cycle of the latency bench

# bench timing, as in xschem/latency.sch
T_PRESET = 0.25e-9
T_START = 0.8e-9
CYCLE = 2e-9
GAP = 50e-12
WINDOW = 0.7e-9
LEAD = 30e-12
OVERLAP = 30e-12
PRECHARGE_OFF = 0.2e-9
INPUT_EDGE = 20e-12

ENABLES = ("sae", "saeb", "acc", "accb", "preb", "oeb")
WIRED = ("outl", "outr", "outlb", "outrb", "head", "foot", "enl", "enr", "q", "qb", *ENABLES)


@dataclass
class Context:
    """What the model needs besides the cell's sizes: the column, the bank drivers, the wiring and the load."""
    column: dict  # device -> sizes.Size
    bank: dict  # as netlist.load_bank gives it
    wiring: dict  # net -> fF of extracted wiring
    out_load: float  # F on q and on qb
    rows: int = topology.COLUMN_ROWS


def _pin_loads(data, cell, context):
    """Gate capacitance on each enable pin: this cell, the other columns of the bank, and the pin's wiring."""
    kinds = {name: kind for name, kind, *_ in topology.ELS_SA}
    gates = {name: gate for name, _, _, gate, _ in topology.ELS_SA}
    loads = {}
    for pin in ENABLES:
        own = sum(_mos(data, kinds[name], cell[name]).c_gate for name in gates if gates[name] == pin)
        loads[pin] = own, own * (context.bank["columns"] - 1) + context.wiring.get(pin, 0.0) * 1e-15
    return loads


def _mos(data, kind, size, shift=0.0, length=None):
    key = (kind, size.width, length or size.length, size.fingers, shift)
    if key not in data.devices:
        data.devices[key] = Mos(data, kind, size.width, length or size.length, size.fingers, shift)
    return data.devices[key]


def buffer_edges(data, stage_first, stage_last, load):
    """Delay (input to output at VDDH/2) and 0-100% time of a two-inverter buffer's rising and falling
    output on a capacitive load, from a transient of the buffer with a 20 ps input edge."""
    vdd = data.corner.vdd
    results = {}
    for rising in (True, False):
        circuit = Circuit()
        start, end = (0.0, vdd) if rising else (vdd, 0.0)
        circuit.fixed = {"vdd": vdd, "vss": 0.0, "in": ramp([(50e-12, start), (50e-12 + INPUT_EDGE / 0.8, end)])}
        for stage, (size, node_in, node_out) in enumerate(((stage_first, "in", "mid"), (stage_last, "mid", "out"))):
            circuit.add(f"mp{stage}", _mos(data, "pmos", size["pmos"]), node_out, node_in, "vdd", "vdd")
            circuit.add(f"mn{stage}", _mos(data, "nmos", size["nmos"]), node_out, node_in, "vss", "vss")
        circuit.add_cap("out", load)
        trace = transient(circuit, 0.0, 1.5e-9, {"mid": vdd - start, "out": start}, step_limit=0.5e-12)
        middle = 50e-12 + INPUT_EDGE / 0.8 / 2
        crossing = trace.crossing("out", vdd / 2, 0.0, falling=not rising)
        low = trace.crossing("out", vdd * (0.1 if rising else 0.9), 0.0, falling=not rising)
        high = trace.crossing("out", vdd * (0.9 if rising else 0.1), 0.0, falling=not rising)
        if crossing is None or low is None or high is None:
            raise ModelError(f"a buffer on {load * 1e15:.1f} fF does not switch its output at {data.corner.name}")
        results["rise" if rising else "fall"] = (crossing - middle, (high - low) / 0.8)
    return results


def enable_edges(data, cell, context):
    """0-100% edge times of each pin and the delay of each driver, from the bank's buffers."""
    loads = _pin_loads(data, cell, context)
    stages = context.bank["stages"]
    buffers = {"sae": "sae", "saeb": "sae", "acc": "acc", "accb": "accb", "preb": "preb", "oeb": "oeb"}
    edges = {}
    for pin, buffer in buffers.items():
        own, other = loads[pin]
        edges[pin] = buffer_edges(data, stages[f"{buffer}_first"], stages[f"{buffer}_last"], own + other)
    # the wordline buffer drives the selected row's two pass gates
    gate = _mos(data, "nmos", context.column["mpgl"]).c_gate
    edges["wl"] = buffer_edges(data, stages["wl_first"], stages["wl_last"], 2 * gate)
    pass_gate = _mos(data, "pmos", context.column["mpchl"]).c_gate
    edges["pchb"] = buffer_edges(data, stages["pch_first"], stages["pch_last"],
                                 2 * pass_gate + _mos(data, "pmos", context.column["mpeq"]).c_gate)
    return edges


@dataclass
class Timing:
    wordline: float  # pulse width at the pin, s
    access: float  # access gates open, from t0 to their closing, s
    oe_delay: float  # oeb falling after sae, s


def schedule(vdd, timing, edges):
    """Pin waveforms of one read after an idle start and a preset, as the latency bench places them."""
    t0 = T_START
    t1 = t0 + CYCLE
    s0 = t0 + timing.access + LEAD

    def wave(pin, start_level, changes):
        points = [(0.0, start_level)]
        level = start_level
        for time in changes:
            target = 0.0 if level > vdd / 2 else vdd
            duration = edges[pin]["rise" if target > level else "fall"][1]
            points += edge(level, target, time, duration)
            level = target
        return ramp(points)

    waves = {
        "acc": wave("acc", vdd, [T_PRESET, t0, t0 + timing.access, t1]),
        "accb": wave("accb", 0.0, [T_PRESET, t0, t0 + timing.access, t1]),
        "preb": wave("preb", vdd, [T_PRESET + GAP, t0 + OVERLAP, s0 + WINDOW + GAP, t1 + OVERLAP]),
        "sae": wave("sae", 0.0, [s0, s0 + WINDOW]),
        "saeb": wave("saeb", vdd, [s0, s0 + WINDOW]),
        "oeb": wave("oeb", vdd, [s0 + timing.oe_delay, s0 + WINDOW - 0.1e-9]),
        "wl0": wave("wl", 0.0, [t0 + OVERLAP, t0 + OVERLAP + timing.wordline]),
        "pchb": wave("pchb", 0.0, [t0 - PRECHARGE_OFF, s0 + 0.1e-9]),
    }
    return waves, t0, s0, t1


def read_circuit(data, cell, context, waves, shifts=None, foot_length=None, asymmetry=True):
    """The cell on the column with read 0's cell selected (stored 0, pulls bl down) and the other rows
    storing 0 but row 1, as in the latency bench."""
    vdd, vddl = data.corner.vdd, data.corner.vddl
    shifts = shifts or {}
    circuit = Circuit()
    circuit.fixed = {"vddh": vdd, "vnw": vdd, "vss": 0.0, "vddl": vddl, "off": 0.0, "high": vdd, **waves}
    nodes = {"sll": "bl", "slr": "blb", "vddh": "vddh", "vnw": "vnw", "vss": "vss"}
    for name, kind, drain, gate, source in topology.ELS_SA:
        size = cell[name]
        length = foot_length if (name == "mfoot" and foot_length) else None
        mos = _mos(data, kind, size, shifts.get(name, 0.0), length)
        body = "vss" if kind == "nmos" else "vnw"
        circuit.add(name, mos, nodes.get(drain, drain), nodes.get(gate, gate), nodes.get(source, source), body)
    for node in WIRED:
        if node in circuit.fixed:
            continue
        wire = context.wiring.get(node, 0.0)
        if not asymmetry and node in ("outl", "outr"):
            wire = (context.wiring.get("outl", 0.0) + context.wiring.get("outr", 0.0)) / 2
        circuit.add_cap(node, wire * 1e-15)
    circuit.add_cap("q", context.out_load)
    circuit.add_cap("qb", context.out_load)

    # the selected cell, row 0, stores 0
    col = context.column
    circuit.add("mpgl", _mos(data, "nmos", col["mpgl"]), "bl", "wl0", "c0q", "vss")
    circuit.add("mpgr", _mos(data, "nmos", col["mpgr"]), "blb", "wl0", "c0qb", "vss")
    circuit.add("mpdl", _mos(data, "nmos", col["mpdl"]), "c0q", "c0qb", "vss", "vss")
    circuit.add("mpdr", _mos(data, "nmos", col["mpdr"]), "c0qb", "c0q", "vss", "vss")
    circuit.add("mpul", _mos(data, "pmos", col["mpul"]), "c0q", "c0qb", "vddh", "vnw")
    circuit.add("mpur", _mos(data, "pmos", col["mpur"]), "c0qb", "c0q", "vddh", "vnw")

    # unselected rows: row 1 stores 1, the rest 0; their pass gates leak and load the bitlines
    others = context.rows - 1
    gate_size = col["mpgl"]
    stored_zero = others - 1
    for name, count, bl_side, blb_side in (("zero", stored_zero, "off", "high"), ("one", 1, "high", "off")):
        if count <= 0:
            continue
        for side, node, level in (("l", "bl", bl_side), ("r", "blb", blb_side)):
            key = ("copies", gate_size, count)
            if key not in data.devices:
                data.devices[key] = Mos(data, "nmos", gate_size.width, gate_size.length, gate_size.fingers, copies=count)
            mos = data.devices[key]
            circuit.add(f"mpg_{name}_{side}", mos, node, "off", level, "vss")
    circuit.add("mpchl", _mos(data, "pmos", col["mpchl"]), "bl", "pchb", "vddl", "vnw")
    circuit.add("mpchr", _mos(data, "pmos", col["mpchr"]), "blb", "pchb", "vddl", "vnw")
    circuit.add("mpeq", _mos(data, "pmos", col["mpeq"]), "bl", "pchb", "blb", "vnw")
    for node in ("bl", "blb"):
        circuit.add_cap(node, context.wiring.get(f"column_{node}", 0.0) * 1e-15)
    return circuit


def idle_start(data):
    """Levels of the free nodes in idle, before the first preset; the sense and output nodes start at rest
    and the floating ones near where leakage would hold them."""
    vdd, vddl = data.corner.vdd, data.corner.vddl
    return {"bl": vddl, "blb": vddl, "outl": vddl, "outr": vddl, "head": vddl, "foot": max(vddl - 0.5, 0.0),
            "enl": vddl, "enr": vddl, "outlb": 0.0, "outrb": 0.0, "q": vdd, "qb": vdd, "c0q": 0.0, "c0qb": vdd}


@dataclass
class Read:
    trace: Trace
    t0: float
    s0: float
    t1: float
    input: float  # bitline split at sae, V
    latch: float  # latch split at sae, V
    common: float  # latch common level at sae, V


ACCESS = ("mtnl", "mtpl", "mtnr", "mtpr")


def run_read(data, cell, context, timing, edges, stop="sae", shifts=None, foot_length=None, asymmetry=True):
    waves, t0, s0, t1 = schedule(data.corner.vdd, timing, edges)
    circuit = read_circuit(data, cell, context, waves, shifts, foot_length, asymmetry)
    if stop == "sae":
        trace = transient(circuit, 0.0, s0, idle_start(data))
    else:
        # the cycle from the access gates opening to their next opening, counted apart for the energy
        before = transient(circuit, 0.0, t0, idle_start(data))
        state = {node: values[-1] for node, values in before.values.items()}
        cycle = transient(circuit, t0, t1 + 20e-12, state, meters=ACCESS)
        trace = Trace(before.times + cycle.times[1:],
                      {node: before.values[node] + cycle.values[node][1:] for node in before.values},
                      cycle.charge)
        trace.metered = cycle.metered
        trace.cycle = cycle
    split = trace.at("blb", s0) - trace.at("bl", s0)
    latch = trace.at("outr", s0) - trace.at("outl", s0)
    common = (trace.at("outr", s0) + trace.at("outl", s0)) / 2
    return Read(trace, t0, s0, t1, split, latch, common)


PROBES = (40e-12, 70e-12, 110e-12, 170e-12)


def find_timing(data, cell, context, edges, target, oe_delay, shifts=None, foot_length=None, steps=3):
    """The bench's wordline search: a first run with the access gates held open gives the tracking lag,
    then a secant on sqrt(split) against the pulse width sets the settled split at sae to the target."""
    # the bench takes the largest lag of its four first pulses
    lag = 0.0
    tracked_any = False
    plateaus = {}
    for probe in PROBES:
        first = run_read(data, cell, context, Timing(probe, 0.5e-9, oe_delay), edges, shifts=shifts,
                         foot_length=foot_length)
        trace = first.trace
        plateau = trace.at("blb", first.t0 + 0.48e-9) - trace.at("bl", first.t0 + 0.48e-9)
        plateaus[probe] = plateau
        if plateau <= 0.02:
            continue
        fire = 0.95 * plateau
        tracked = None
        for time, right, left in zip(trace.times, trace.values["outr"], trace.values["outl"]):
            if time > first.t0 - 0.1e-9 and right - left >= fire:
                tracked = time
                break
        if tracked is None:
            # not tracked by the time the plateau is read: the bench's lag runs to the end of its window
            tracked = first.t0 + 0.48e-9
        lag = max(lag, tracked - first.t0 - probe)
        tracked_any = True
    if not tracked_any:
        raise ModelError(f"{data.corner.name}: the latch split never reaches 95% of the bitline split")
    probe = max(probe for probe in PROBES if plateaus[probe] > 0.02) if any(value > 0.02 for value in plateaus.values()) else None
    if probe is None:
        raise ModelError(f"{data.corner.name}: no wordline pulse up to {PROBES[-1] * 1e12:g} ps develops 20 mV")
    plateau = plateaus[probe]

    want = math.sqrt(target)
    samples = []
    width = probe * math.sqrt(target / plateau)
    read = None
    for _ in range(steps):
        read = run_read(data, cell, context, Timing(width, width + lag, oe_delay), edges, shifts=shifts,
                        foot_length=foot_length)
        samples.append((width, math.sqrt(max(read.input, 0.0))))
        if len(samples) >= 2 and abs(samples[-1][1] - samples[-2][1]) > 1e-6:
            (w1, q1), (w2, q2) = samples[-2], samples[-1]
            width = w2 + (want - q2) * (w2 - w1) / (q2 - q1)
        else:
            width = width * want / max(samples[-1][1], 1e-3)
    best = min(samples, key=lambda sample: abs(sample[1] - want))
    return Timing(best[0], best[0] + lag, oe_delay), lag


# ---------------------------------------------------------------- figures of one corner

def state_at(trace, time):
    return {node: trace.at(node, time) for node in trace.values}


def run_sense(data, cell, context, timing, edges, state, split, shifts=None, foot_length=None, asymmetry=True,
              length=0.7e-9):
    """The sense alone: from the read's state 20 ps before sae, with the latch split set to `split`
    (outr above outl) about the latch's common level."""
    waves, t0, s0, t1 = schedule(data.corner.vdd, timing, edges)
    circuit = read_circuit(data, cell, context, waves, shifts, foot_length, asymmetry)
    start = s0 - 20e-12
    levels = dict(state)
    common = (levels["outl"] + levels["outr"]) / 2
    levels["outl"], levels["outr"] = common - split / 2, common + split / 2
    return transient(circuit, start, s0 + length, levels), s0


def latency_of(data, trace, s0):
    vdd = data.corner.vdd
    falling = trace.crossing("q", vdd / 2, s0)
    wrong = trace.crossing("qb", vdd / 2, s0)
    if falling is None or (wrong is not None and wrong < falling):
        return None
    return falling - s0


def droop_of(data, trace, s0):
    vdd = data.corner.vdd
    return (vdd - trace.lowest("qb", s0, s0 + WINDOW - 0.1e-9)) / vdd * 100


def trip_split(data, cell, context, timing, edges, state, shifts=None, asymmetry=True, span=0.03, steps=10):
    """The latch split at which the sense turns over, by bisection: the sign of the latch split
    0.4 ns after sae decides each step, as in the offset bench."""
    def decides_right(split):
        trace, s0 = run_sense(data, cell, context, timing, edges, state, split, shifts, asymmetry=asymmetry,
                              length=0.4e-9)
        return trace.at("outr", s0 + 0.4e-9) > trace.at("outl", s0 + 0.4e-9)

    low, high = -span, span
    if decides_right(low) or not decides_right(high):
        raise ModelError(f"{data.corner.name}: the trip point lies outside +-{span * 1e3:g} mV of latch split")
    for _ in range(steps):
        middle = (low + high) / 2
        if decides_right(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def idle_levels(data, cell, context):
    """Idle: the access gates on and the latch nodes at VDDL, every switch off. The floating nodes settle
    where their leakage balances; each is found by bisection, a few rounds over all of them."""
    vdd, vddl = data.corner.vdd, data.corner.vddl
    fixed = {"vddh": vdd, "vnw": vdd, "vss": 0.0, "outl": vddl, "outr": vddl, "sll": vddl, "slr": vddl,
             "sae": 0.0, "saeb": vdd, "acc": vdd, "accb": 0.0, "preb": vdd, "oeb": vdd}
    kinds = {name: kind for name, kind, *_ in topology.ELS_SA}
    devices = [(name, _mos(data, kinds[name], cell[name]), drain, gate, source, "vss" if kinds[name] == "nmos" else "vnw")
               for name, _, drain, gate, source in topology.ELS_SA]
    levels = {"head": vddl, "foot": vddl / 2, "enl": vddl, "enr": vddl, "outlb": 0.0, "outrb": 0.0, "q": vdd, "qb": vdd}

    def net(node, level):
        trial = {**fixed, **levels, node: level}
        total = 0.0
        for _, mos, drain, gate, source, body in devices:
            i = mos.current(trial[gate], trial[drain], trial[source], trial[body])
            if drain == node:
                total -= i
            if source == node:
                total += i
        return total

    for _ in range(6):
        for node in levels:
            low, high = -0.2, vdd + 0.2
            if net(node, low) < 0 or net(node, high) > 0:
                raise ModelError(f"{data.corner.name}: no idle level of {node} between {low} and {high} V")
            for _ in range(50):
                middle = (low + high) / 2
                if net(node, middle) > 0:
                    low = middle
                else:
                    high = middle
            levels[node] = (low + high) / 2
    all_levels = {**fixed, **levels}
    currents = {}
    for name, mos, drain, gate, source, body in devices:
        currents[name] = mos.current(all_levels[gate], all_levels[drain], all_levels[source], all_levels[body])
    return all_levels, currents, devices


def static_figures(data, cell, context):
    """Idle current of the cell's pins as the static bench sums it (vddh, sll and slr; vnw is not
    modelled), and each device's current with the drain voltage it sees."""
    levels, currents, devices = idle_levels(data, cell, context)
    vddh = 0.0
    pins = {"sll": 0.0, "slr": 0.0}
    for name, mos, drain, gate, source, body in devices:
        i = currents[name]
        if source == "vddh":
            vddh -= i
        if drain == "vddh":
            vddh += i
    # what the cell sends into each bitline: the current into its latch node from every other device
    for node, pin in (("outl", "sll"), ("outr", "slr")):
        total = 0.0
        for name, mos, drain, gate, source, body in devices:
            if name in ACCESS:
                continue
            if drain == node:
                total -= currents[name]
            if source == node:
                total += currents[name]
        pins[pin] = total
    parts = {"vddh": abs(vddh), "sll": abs(pins["sll"]), "slr": abs(pins["slr"])}
    by_device = {}
    for name, mos, drain, gate, source, body in devices:
        by_device[name] = (abs(currents[name]), abs(levels[drain] - levels[source]))
    return sum(parts.values()), parts, by_device, levels


def energy_parts(data, cell, context, read):
    """Energy of one read cycle (develop, sense and the preset after it), in J, by part, and the charge
    into each enable pin (C), as the energy bench counts them."""
    vdd, vddl = data.corner.vdd, data.corner.vddl
    charge = read.trace.charge
    metered = read.trace.metered
    from_bitlines = -sum(metered[name] for name in ACCESS)
    loads = _pin_loads(data, cell, context)
    pins = {}
    for pin in ENABLES:
        own, _ = loads[pin]
        pins[pin] = (own + context.wiring.get(pin, 0.0) * 1e-15) * vdd
    parts = {"vddh": charge["vddh"] * vdd, "vnw": 0.0, "vddl": max(0.0, from_bitlines * vddl),
             "enables": sum(pins.values()) * vdd}
    return sum(parts.values()), parts, pins, from_bitlines * vddl


def tracking_error(data, cell, context, timing, edges):
    """Shortfall of the latch split against the bitline split 150 ps after the wordline closes, with the
    access gates held open."""
    held = Timing(timing.wordline, 0.6e-9, timing.oe_delay)
    read = run_read(data, cell, context, held, edges)
    closing = read.t0 + OVERLAP + timing.wordline + 150e-12
    bitline = read.trace.at("blb", closing) - read.trace.at("bl", closing)
    latch = read.trace.at("outr", closing) - read.trace.at("outl", closing)
    return 1 - latch / bitline


def sae_delay(data, cell, context, edges, oe_delay, target):
    """Time from the wordline rising until the latch split reaches target, with the wordline and the
    access gates held on."""
    timing = Timing(0.6e-9, 0.65e-9, oe_delay)
    read = run_read(data, cell, context, timing, edges)
    start = read.t0 + OVERLAP
    for time, right, left in zip(read.trace.times, read.trace.values["outr"], read.trace.values["outl"]):
        if time > start and right - left >= target:
            return time - start, read
    raise ModelError(f"{data.corner.name}: the latch split never reaches {target * 1e3:.1f} mV")
