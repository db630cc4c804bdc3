"""`pukra size KIT`: the sizes of els_sa from the specification, the kit's fitted tables and the wiring of
the current layout, with the model's predictions at every corner beside them."""
import math
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import fit, model, netlist, sizes as sizes_module, topology
from .kits import get_kit


class SizingError(ValueError):
    pass


# lines of the plan's budgets
OFFSET_SIGMA_MV = 12.0
OFFSET_BAND_MV = 36.0
LATENCY_LINE_PS = 400.0  # 500 ps less the 100 ps margin, at the slowest corner
RESTORE_LINE_MV = 10.0
# the model's residue against which the preset is sized: a tenth of the line, because on the extracted cell
# at ss_cold the bench left 67 mV where the model, with the bench's own access timing, left 10.9 mV
# (1.59 um preset, doc/sizing.rst)
RESTORE_MODEL_LINE_MV = RESTORE_LINE_MV / 10
TRACKING_LINE = 0.05
DROOP_LINE_PCT = 1.0  # a tenth of the row, for the read with 5 sigma of opposing offset
ENERGY_LINE_FJ = 250.0
STATIC_LINE_NA = 20.0
# shares of the static line at the hot fast corner, nA
STATIC_SHARES = {"preset": 6.0, "head": 4.0, "foot": 4.0, "buffer": 4.0}
STATIC_GROUPS = {
    "preset": ("mprl", "mprr"),
    "head": ("mhead", "mpl", "mpr"),
    "foot": ("mfoot", "mnl", "mnr"),
    "buffer": ("mdenl", "mdenr", "mdpl", "mdpr", "msnl", "msnr", "mspl", "mspr", "mdnl", "mdnr"),
}
# devices that are off between reads and may be lengthened against leakage, by group
OFF_DEVICES = {"preset": ("mprl", "mprr"), "head": ("mhead",), "foot": ("mfoot",), "buffer": ("mdenl", "mdenr", "msnl", "msnr")}
# the plan's floor for PMOS that sit off with VDDH on one side (R17, R22), by kit
PMOS_OFF_FLOOR = {"sky130": 0.25}
# the shortest latch pair whose offset on the extracted cell matched the Vth-mismatch fit, by kit. On
# SKY130 a 1.5/0.3 um finger read 8.02 mV against 7.6 mV predicted, while 1.5/0.2 um read 13.1 mV against
# 10.1 mV and 1.72/0.18 um 18.7 mV against 11.8 mV (doc/sizing.rst)
LATCH_LENGTH_FLOOR = {"sky130": 0.3}
OUTPUT_LOAD_FF = 20.0
PAIRS = (("mnl", "mnr"), ("mpl", "mpr"), ("mtnl", "mtnr"), ("mtpl", "mtpr"), ("mprl", "mprr"), ("mdenl", "mdenr"),
         ("mdpl", "mdpr"), ("mdnl", "mdnr"), ("mspl", "mspr"), ("msnl", "msnr"))
OE_DELAYS = tuple(range(60, 241, 10))
# the latency bench's first runs hold the access gates open this long
PROBE_WINDOW = 0.5e-9
# added to the model's shortest oeb delay: the model sees no mismatch beyond 5 sigma and no asymmetry of the
# layout other than its wiring totals, and a drawn cell once needed 30 ps more than its schematic
OE_MARGIN_PS = 40


# where the search starts: widths (um) and finger counts of the hand calculation, at the kit's minimum length
START = {"mnl": (3.0, 2), "mpl": (1.0, 2), "mhead": (2.0, 2), "mfoot": (4.0, 2), "mtnl": (None, 1), "mtpl": (2.0, 2),
         "mprl": (3.0, 2), "mdenl": (2.0, 2), "mdpl": (2.0, 2), "mdnl": (1.0, 1), "mspl": (1.0, 1), "msnl": (2.0, 2)}


def start_sizes(kit):
    """The search's start: the hand calculation's widths at the kit's minimum length, the access NMOS at
    the minimum width (R19)."""
    start = {}
    for name, kind, *_ in topology.ELS_SA:
        key = name if name in START else name[:-1] + "l"
        width, fingers = START[key]
        start[name] = sizes_module.Size(kit.wmin if width is None else width, kit.lmin, fingers)
    return start


def _grid(value, step=0.005):
    return round(round(value / step) * step, 4)


def with_size(cell, names, width=None, length=None, fingers=None):
    changed = dict(cell)
    for name in names:
        size = changed[name]
        changed[name] = sizes_module.Size(_grid(width) if width is not None else size.width,
                                          _grid(length) if length is not None else size.length,
                                          fingers if fingers is not None else size.fingers)
    return changed


@dataclass
class Corners:
    data: dict  # corner name -> model.KitData
    names: list

    @property
    def hot(self):
        return "ff_hot" if "ff_hot" in self.data else self.names[-1]

    @property
    def slow(self):
        return "ss_cold" if "ss_cold" in self.data else self.names[0]


def refuse_nmos_lengthening(kit, name, kind, length):
    """A longer sg13_lv_nmos leaks more at the hot fast corner (R10), so no NMOS is lengthened there."""
    if kit.name == "ihp-sg13g2" and kind == "nmos" and length > kit.lmin + 1e-9:
        raise SizingError(f"{kit.name}: {name} would be lengthened to {length:g} um to cut leakage, but a longer "
                          f"{kit.nmos} leaks more at ff_hot; no NMOS is lengthened on this kit")


def avt_sigma(avt, kind, size):
    """sigma(Vth) of a device in mV: each finger is an instance with its own mismatch."""
    finger = size.width / size.fingers
    return avt.sigma_vth(kind, finger, size.length) / math.sqrt(size.fingers)


def meets_offset(sigma_mv, mean_mv):
    """The offset lines: sigma at most 12 mV, and the mean plus 3 sigma at most 36 mV (R4)."""
    return sigma_mv <= OFFSET_SIGMA_MV and abs(mean_mv) + 3 * sigma_mv <= OFFSET_BAND_MV


def pair_sigma(avt, cell, weight, names=("mnl", "mnr"), kind="nmos"):
    """Offset sigma of a pair at one weight. Where its two devices carry different Avt, the worse one sets
    the figure for both, so the width is chosen for it."""
    worst = max(avt_sigma(avt, kind, cell[name]) for name in names)
    return weight * math.sqrt(2) * worst


def offset_sigma(avt, cell, weights):
    """Pelgrom sigma of each device, weighted, added in quadrature over both sides of every pair."""
    kinds = {name: kind for name, kind, *_ in topology.ELS_SA}
    total = 0.0
    for name, weight in weights.items():
        sigma = avt_sigma(avt, kinds[name], cell[name])
        total += (weight * sigma) ** 2
    return math.sqrt(total)


@dataclass
class Sizing:
    kit: object
    cell: dict
    oe_delay: float
    context: object
    corners: Corners
    avt: object
    weights: dict = field(default_factory=dict)
    timings: dict = field(default_factory=dict)
    edges: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    mean: float = 0.0  # mean offset, V, from the last gate-shift runs
    log: object = print

    def refresh(self, names=None):
        for name in names or self.corners.names:
            data = self.corners.data[name]
            self.edges[name] = model.enable_edges(data, self.cell, self.context)
            self.timings[name], _ = model.find_timing(data, self.cell, self.context, self.edges[name], 0.1,
                                                      self.oe_delay)

    def read(self, corner, cell=None, stop="cycle"):
        cell = cell or self.cell
        data = self.corners.data[corner]
        timing = replace(self.timings[corner], oe_delay=self.oe_delay)
        return model.run_read(data, cell, self.context, timing, self.edges[corner], stop=stop)


def choose_lengths(sizing):
    """Lengthen the devices that are off between reads until each group of the static line holds its share
    at the hot fast corner, each off current taken at the drain voltage the device sees in idle."""
    kit = sizing.kit
    floor = PMOS_OFF_FLOOR.get(kit.name, kit.lmin)
    kinds = {name: kind for name, kind, *_ in topology.ELS_SA}
    for group, names in OFF_DEVICES.items():
        for name in names:
            if kinds[name] == "pmos" and sizing.cell[name].length < floor:
                sizing.cell = with_size(sizing.cell, [name], length=floor)
    data = sizing.corners.data[sizing.corners.hot]
    lengths = sorted({point.length for point in data.points})
    for _ in range(len(lengths)):
        _, _, by_device, _ = model.static_figures(data, sizing.cell, sizing.context)
        over = []
        for group, names in STATIC_GROUPS.items():
            current = sum(by_device[name][0] for name in names) * 1e9
            if current > STATIC_SHARES[group]:
                over.append((group, current))
        if not over:
            return
        changed = False
        for group, current in over:
            for name in OFF_DEVICES[group]:
                longer = [length for length in lengths if length > sizing.cell[name].length + 1e-9]
                if not longer:
                    note = (f"static, {group}: {current:.2f} nA at {sizing.corners.hot} against its {STATIC_SHARES[group]:g} nA "
                            f"with {name} at the table's longest length")
                    if note not in sizing.notes:
                        sizing.notes.append(note)
                    continue
                try:
                    refuse_nmos_lengthening(kit, name, kinds[name], longer[0])
                except SizingError as refusal:
                    note = f"static, {group}: {current:.2f} nA at {sizing.corners.hot} against its {STATIC_SHARES[group]:g} nA; {refusal}"
                    if note not in sizing.notes:
                        sizing.notes.append(note)
                    continue
                sizing.cell = with_size(sizing.cell, [name], length=longer[0])
                changed = True
            sizing.log(f"pukra size {kit.name}: {group} leaks {current:.2f} nA at {sizing.corners.hot}")
        if not changed:
            return


def choose_latch_pair(sizing, ratio):
    """The latch NMOS pair: the least gate area whose offset meets the sigma and band lines, referred to
    the settled bitline split. Two fingers each, for the common-centroid row."""
    kit = sizing.kit
    weight = sizing.weights.get("mnl", 1.0 / ratio)
    candidates = []
    floor = LATCH_LENGTH_FLOOR.get(kit.name, kit.lmin)
    lengths = [length for length in (kit.lmin, 0.18, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5) if length >= floor]
    for length in lengths:
        finger = max(kit.wmin, 0.42 if kit.name == "sky130" else kit.wmin)
        while finger <= 4.0:
            trial = with_size(sizing.cell, ["mnl", "mnr"], width=2 * finger, length=length, fingers=2)
            others = {name: value for name, value in sizing.weights.items() if name not in ("mnl", "mnr")}
            sigma = math.hypot(pair_sigma(sizing.avt, trial, weight), offset_sigma(sizing.avt, trial, others))
            # a 1% guard, so that the weights of the chosen pair do not tip it over the line
            if meets_offset(sigma / 0.99, abs(sizing.mean) * 1e3 / 0.99):
                candidates.append((2 * finger * length, length, finger, sigma))
                break
            finger = round(finger + 0.05, 4)
    if not candidates:
        raise SizingError("no latch pair up to 4 um fingers meets the offset lines")
    area, length, finger, sigma = min(candidates)
    sizing.cell = with_size(sizing.cell, ["mnl", "mnr"], width=2 * finger, length=length, fingers=2)
    sizing.log(f"pukra size {kit.name}: latch pair 2 x {finger:g}/{length:g} um, {sigma:.2f} mV predicted")


def two_finger_widths(kit, widest=6.0):
    """Total widths of two-finger devices, from two minimum fingers in 0.25 um steps."""
    least = 2 * max(kit.wmin, 0.42 if kit.name == "sky130" else kit.wmin)
    widths = [least]
    while widths[-1] + 0.25 <= widest + 1e-9:
        widths.append(round(widths[-1] + 0.25, 3))
    return widths


def smallest(sizing, names, widths, meets, what):
    """The narrowest width of the list for which meets(cell) holds, by bisection over the sorted list."""
    widths = sorted(widths)
    test = meets

    def meets(cell):
        try:
            return test(cell)
        except model.ModelError:
            return False

    low, high = 0, len(widths) - 1
    if not meets(with_size(sizing.cell, names, width=widths[high])):
        sizing.cell = with_size(sizing.cell, names, width=widths[high])
        sizing.notes.append(f"{what}: not met at the widest {names[0]} of {widths[high]:g} um")
        return False
    while low < high:
        middle = (low + high) // 2
        if meets(with_size(sizing.cell, names, width=widths[middle])):
            high = middle
        else:
            low = middle + 1
    sizing.cell = with_size(sizing.cell, names, width=widths[low])
    return True


def latest_close(timing):
    """The bench's search can hold the access gates open for as long as its first runs do, so the restore
    line is judged with the gates closing that late and the preset starting late with them."""
    return replace(timing, access=timing.wordline + PROBE_WINDOW)


def residue_at_latest_close(sizing, corner, cell=None):
    cell = cell or sizing.cell
    data = sizing.corners.data[corner]
    timing = latest_close(replace(sizing.timings[corner], oe_delay=sizing.oe_delay))
    read = model.run_read(data, cell, sizing.context, timing, sizing.edges[corner], stop="cycle")
    return abs(read.trace.at("outr", read.t1) - read.trace.at("outl", read.t1))


def choose_preset(sizing):
    corner = sizing.corners.slow

    def meets(cell):
        return residue_at_latest_close(sizing, corner, cell) * 1e3 <= RESTORE_MODEL_LINE_MV

    smallest(sizing, ["mprl", "mprr"], two_finger_widths(sizing.kit), meets, f"restore at {corner}")


def choose_access(sizing):
    corner = sizing.corners.slow
    data = sizing.corners.data[corner]

    def meets(cell):
        timing = replace(sizing.timings[corner], oe_delay=sizing.oe_delay)
        return model.tracking_error(data, cell, sizing.context, timing, sizing.edges[corner]) <= TRACKING_LINE

    smallest(sizing, ["mtpl", "mtpr"], two_finger_widths(sizing.kit, 3.0), meets, f"tracking at {corner}")


def sense_latency(sizing, corner, cell=None, foot_length=None, split=None):
    cell = cell or sizing.cell
    data = sizing.corners.data[corner]
    read = sizing.read(corner, cell, stop="sae")
    state = model.state_at(read.trace, read.s0 - 20e-12)
    timing = replace(sizing.timings[corner], oe_delay=sizing.oe_delay)
    trace, s0 = model.run_sense(data, cell, sizing.context, timing, sizing.edges[corner], state,
                                read.latch if split is None else split, foot_length=foot_length)
    return model.latency_of(data, trace, s0), model.droop_of(data, trace, s0), read


def choose_foot(sizing):
    corner = sizing.corners.slow

    def meets(cell):
        latency, _, _ = sense_latency(sizing, corner, cell)
        return latency is not None and latency * 1e12 <= LATENCY_LINE_PS

    smallest(sizing, ["mfoot"], two_finger_widths(sizing.kit, 8.0), meets, f"latency at {corner}")


def choose_oe_delay(sizing, sigma_mv):
    """The shortest oeb delay whose read with 5 sigma of opposing offset (a 1 sigma split) keeps the
    droop of the other output under a tenth of the row at every corner."""
    for delay in OE_DELAYS:
        sizing.oe_delay = delay * 1e-12
        worst = 0.0
        for corner in sizing.corners.names:
            read = sizing.read(corner, stop="sae")
            split = sigma_mv * 1e-3 * read.latch / read.input
            latency, droop, _ = sense_latency(sizing, corner, split=split)
            if latency is None:
                worst = math.inf
                break
            worst = max(worst, droop)
        if worst <= DROOP_LINE_PCT:
            sizing.oe_delay = (delay + OE_MARGIN_PS) * 1e-12
            sizing.log(f"pukra size {sizing.kit.name}: oeb {delay} ps after sae meets the droop line ({worst:.2f}% at a "
                       f"1 sigma split), {delay + OE_MARGIN_PS} ps with the margin")
            return
    raise SizingError(f"no oeb delay up to {OE_DELAYS[-1]} ps keeps the droop of a 1 sigma read under {DROOP_LINE_PCT}%")


def offset_weights(sizing, names=("mnl", "mpl"), with_mean=True):
    """Weights of the latch devices on the settled bitline split, from gate-shift runs of the model's sense
    at tt: the trip point's move for a 10 mV shift of each device."""
    corner = "tt" if "tt" in sizing.corners.data else sizing.corners.names[0]
    data = sizing.corners.data[corner]
    read = sizing.read(corner, stop="sae")
    state = model.state_at(read.trace, read.s0 - 20e-12)
    timing = replace(sizing.timings[corner], oe_delay=sizing.oe_delay)
    edges = sizing.edges[corner]
    ratio = read.latch / read.input
    base = model.trip_split(data, sizing.cell, sizing.context, timing, edges, state, asymmetry=False)
    weights = dict(sizing.weights)
    for name in names:
        shifted = model.trip_split(data, sizing.cell, sizing.context, timing, edges, state, shifts={name: 0.01},
                                   asymmetry=False)
        weight = abs(shifted - base) / 0.01 / ratio
        partner = name[:-1] + "r"
        weights[name] = weights[partner] = weight
    mean = model.trip_split(data, sizing.cell, sizing.context, timing, edges, state) / ratio if with_mean else None
    return weights, mean, ratio, base / ratio


# ---------------------------------------------------------------- predictions

def predict_corner(sizing, corner, sigma_mv, mean_mv):
    data = sizing.corners.data[corner]
    vdd = data.corner.vdd
    read = sizing.read(corner)
    trace = read.trace
    latency = model.latency_of(data, trace, read.s0)
    if latency is None:
        raise SizingError(f"{corner}: the model's 100 mV read does not drop q alone")
    droop = model.droop_of(data, trace, read.s0)
    split = sigma_mv * 1e-3 * read.latch / read.input
    small_latency, small_droop, _ = sense_latency(sizing, corner, split=split)
    long_latency, _, _ = sense_latency(sizing, corner, foot_length=4 * sizing.cell["mfoot"].length)
    residue = abs(trace.at("outr", read.t1) - trace.at("outl", read.t1))
    latest = residue_at_latest_close(sizing, corner)
    energy, parts, pins, vddl_net = model.energy_parts(data, sizing.cell, sizing.context, read)
    static, static_parts, by_device, levels = model.static_figures(data, sizing.cell, sizing.context)
    target = (6 * sigma_mv + abs(mean_mv)) * 1e-3 + residue
    delay, _ = model.sae_delay(data, sizing.cell, sizing.context, sizing.edges[corner], sizing.oe_delay, target)
    timing = sizing.timings[corner]
    # the wake bench's first read: 0.9 ns of preset, 250 ps of access and 30 ps to sae, by its own plan,
    # then the sae driver's delay and the read
    wake = 0.9e-9 + 0.25e-9 + 30e-12 + sizing.edges[corner]["sae"]["rise"][0] + latency
    return {
        "latency_ps": latency * 1e12,
        "droop_pct": max(droop, small_droop),
        "latency_long_foot_ps": long_latency * 1e12 if long_latency else math.inf,
        "restore_residue_mv": residue * 1e3,
        "restore_residue_latest_close_mv": latest * 1e3,
        "sae_delay_ps": delay * 1e12,
        "sae_target_mv": target * 1e3,
        "energy_fj": energy * 1e15,
        "static_na": static * 1e9,
        "wake_ns": wake * 1e9,
        "input_mv": read.input * 1e3,
        "latch_mv": read.latch * 1e3,
        "common_v": read.common,
        "wordline_ps": timing.wordline * 1e12,
        "access_ps": timing.access * 1e12,
        "energy_parts_fj": {name: value * 1e15 for name, value in parts.items()},
        "vddl_net_fj": vddl_net * 1e15,
        "pin_charge_fc": {name: value * 1e15 for name, value in pins.items()},
        "static_parts_na": {name: value * 1e9 for name, value in static_parts.items()},
        "static_devices_na": {name: current * 1e9 for name, (current, _) in by_device.items()},
        "idle_drain_v": {name: vds for name, (_, vds) in by_device.items()},
        "one_sigma_latency_ps": small_latency * 1e12 if small_latency else math.inf,
    }


def check_energy(figures, corner):
    """The energy line: a figure over it is a conflict the command reports, never accepted silently."""
    value = figures["energy_fj"]
    if value > ENERGY_LINE_FJ:
        return f"energy at {corner}: {value:.1f} fJ, {value - ENERGY_LINE_FJ:.1f} fJ over the {ENERGY_LINE_FJ:g} fJ line"
    return None


def conflicts(predictions):
    lines = []
    for corner, figures in predictions.items():
        energy = check_energy(figures, corner)
        if energy:
            lines.append(energy)
        if figures["latency_ps"] > LATENCY_LINE_PS:
            lines.append(f"latency at {corner}: {figures['latency_ps']:.1f} ps against the {LATENCY_LINE_PS:g} ps line")
        residue = max(figures["restore_residue_mv"], figures.get("restore_residue_latest_close_mv", 0.0))
        if residue > RESTORE_LINE_MV:
            lines.append(f"restore at {corner}: {residue:.2f} mV against {RESTORE_LINE_MV:g} mV")
        if figures["static_na"] > STATIC_LINE_NA:
            lines.append(f"static current at {corner}: {figures['static_na']:.2f} nA against {STATIC_LINE_NA:g} nA")
        if figures["droop_pct"] > DROOP_LINE_PCT:
            lines.append(f"droop at {corner}: {figures['droop_pct']:.2f}% against {DROOP_LINE_PCT:g}%")
    return lines


# ---------------------------------------------------------------- the command

def read_wiring(path):
    """Extracted wiring per net (fF), as `pukra wiring --write` records it. A missing file fails."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no wiring file; extract the layout and run `pukra wiring NETLIST --write {path}`")
    try:
        table = sizes_module.read_toml(path)
    except sizes_module.SizesError as error:
        raise SizingError(str(error)) from None
    nets = table.get("nets")
    if not isinstance(nets, dict) or not nets:
        raise SizingError(f"{path}: no [nets] table")
    for name, value in nets.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise SizingError(f"{path}: the wiring of {name} is not a capacitance: {value!r}")
    missing = [name for name in ("outl", "outr", "outlb", "outrb") if name not in nets]
    if missing:
        raise SizingError(f"{path}: no wiring for {', '.join(missing)}")
    return dict(nets)


def load_corners(kit, kits, signoff):
    corners = fit.read_corners(kit, signoff)
    names = [corner.name for corner in corners]
    return Corners({name: model.load_kit_data(kit, name, kits) for name in names}, names)


def size(kit_name, design="design", kits="kits", signoff="signoff", report=print):
    kit = get_kit(kit_name)
    started = time.monotonic()
    folder = Path(design, kit.name)
    column_kit, column, _, _ = sizes_module.load(folder / "column16.toml", netlist.COLUMN_DEVICES)
    if column_kit.name != kit.name:
        raise SizingError(f"{folder / 'column16.toml'}: sizes are for {column_kit.name}, not {kit.name}")
    bank = netlist.load_bank(folder / "bank.toml", kit)
    wiring = read_wiring(folder / "wiring.toml")
    context = model.Context(column, bank, wiring, OUTPUT_LOAD_FF * 1e-15)
    corners = load_corners(kit, kits, signoff)
    avt = fit.read_avt(Path(kits, kit.name, "avt.txt"))

    def log(text):
        report(f"{text} ({time.monotonic() - started:.0f} s)")

    sizing = Sizing(kit, start_sizes(kit), 130e-12, context, corners, avt, log=log)
    log(f"pukra size {kit.name}: tables of {', '.join(corners.names)} read")
    choose_lengths(sizing)
    sizing.refresh()
    log(f"pukra size {kit.name}: wordline and access timing found at every corner")
    first = sizing.read("tt" if "tt" in corners.data else corners.names[0], stop="sae")
    choose_latch_pair(sizing, first.latch / first.input)
    choose_preset(sizing)
    log(f"pukra size {kit.name}: preset {sizing.cell['mprl'].width:g} um")
    choose_access(sizing)
    log(f"pukra size {kit.name}: access PMOS {sizing.cell['mtpl'].width:g} um")
    choose_foot(sizing)
    log(f"pukra size {kit.name}: foot {sizing.cell['mfoot'].width:g} um")
    # the weights depend on the pair, so pair and weights are settled together at tt
    tt = "tt" if "tt" in corners.data else corners.names[0]
    sizing.refresh([tt])
    # the weights depend on the pair a little: weigh, choose, weigh again, and choose once more only
    # where the second weights put the pair over a line
    weights, mean, ratio, _ = offset_weights(sizing, ("mnl",))
    sizing.weights, sizing.mean = weights, mean
    choose_latch_pair(sizing, ratio)
    sizing.refresh([tt])
    weights, mean, ratio, _ = offset_weights(sizing)
    sizing.weights, sizing.mean = weights, mean
    sigma = offset_sigma(avt, sizing.cell, weights)
    if not meets_offset(sigma, mean * 1e3):
        choose_latch_pair(sizing, ratio)
        sizing.refresh([tt])
        weights, mean, ratio, _ = offset_weights(sizing)
        sizing.weights, sizing.mean = weights, mean
        sigma = offset_sigma(avt, sizing.cell, weights)
    if not meets_offset(sigma / 1.01, mean * 1e3 / 1.01):
        sizing.notes.append(f"offset: {sigma:.2f} mV sigma and {mean * 1e3:+.2f} mV mean")
    log(f"pukra size {kit.name}: offset weights {weights['mnl']:.3f} (NMOS) and {weights['mpl']:.3f} (PMOS), "
        f"sigma {sigma:.2f} mV, mean {mean * 1e3:+.2f} mV")
    choose_oe_delay(sizing, sigma)
    choose_lengths(sizing)
    sizing.refresh()
    predictions = {}
    for name in corners.names:
        predictions[name] = predict_corner(sizing, name, sigma, mean * 1e3)
        log(f"pukra size {kit.name}: {name} predicted, latency {predictions[name]['latency_ps']:.0f} ps, "
            f"energy {predictions[name]['energy_fj']:.0f} fJ")
    unmet = sizing.notes + conflicts(predictions)
    result = {"sizes": sizing.cell, "oe_delay_ps": round(sizing.oe_delay * 1e12), "offset_sigma_mv": sigma,
              "offset_mean_mv": mean * 1e3, "weights": weights, "sharing_ratio": ratio, "corners": predictions,
              "conflicts": unmet, "seconds": time.monotonic() - started}
    path = folder / "els_sa.toml"
    path.write_text(sizes_text(kit, result))
    log(f"pukra size {kit.name}: wrote {path}")
    for line in unmet:
        report(f"pukra size {kit.name}: conflict: {line}")
    return result, path


def _number(value):
    if isinstance(value, float):
        if math.isinf(value):
            return "inf"
        return f"{value:.4g}"
    return str(value)


def sizes_text(kit, result):
    lines = [f"# generated by `pukra size {kit.name}` (pukra/size.py) from the locked specification, kits/{kit.name}/ "
             f"and design/{kit.name}/wiring.toml; do not edit, run the command again",
             "# w is the total width and l the length, both in um; nf is the finger count",
             f'kit = "{kit.name}"',
             f"oe_delay_ps = {result['oe_delay_ps']}",
             f"output_load_ff = {OUTPUT_LOAD_FF:g}",
             "",
             "[devices]"]
    for name, size in result["sizes"].items():
        lines.append(f"{name} = {{w = {size.width:g}, l = {size.length:g}, nf = {size.fingers}}}")
    lines += ["", "# predictions of the sizing model; the offset is at tt, referred to the settled bitline split",
              "[predictions]",
              f"offset_sigma_mv = {_number(result['offset_sigma_mv'])}",
              f"offset_mean_mv = {_number(result['offset_mean_mv'])}",
              f"sharing_ratio = {_number(result['sharing_ratio'])}",
              "weights = {" + ", ".join(f"{name} = {_number(value)}" for name, value in result["weights"].items()) + "}"]
    for corner, figures in result["corners"].items():
        lines += ["", f"[predictions.{corner}]"]
        tables = []
        for key, value in figures.items():
            if isinstance(value, dict):
                tables.append((key, value))
            else:
                lines.append(f"{key} = {_number(value)}")
        for key, value in tables:
            lines.append(f"{key} = {{" + ", ".join(f"{name} = {_number(number)}" for name, number in value.items()) + "}")
    if result["conflicts"]:
        lines += ["", "# lines that these sizes do not meet"]
        lines += [f"# {line}" for line in result["conflicts"]]
    return "\n".join(lines) + "\n"
