import re
from collections import defaultdict
from pathlib import Path

# wiring line of the plan's budgets, fF on each node
LINE = {"outl": 2.0, "outr": 2.0, "outlb": 0.8, "outrb": 0.8}

MIRROR = {"outl": "outr", "sll": "slr", "outlb": "outrb", "enl": "enr", "q": "qb"}
MIRROR.update({right: left for left, right in list(MIRROR.items())})

UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}


class WiringError(ValueError):
    pass


def _farads(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)[fF]?", text)
    if not match or match.group(2).lower() not in UNITS:
        raise WiringError(f"{where}: cannot read the capacitance {text!r}")
    return float(match.group(1)) * UNITS[match.group(2).lower()]


def net(node):
    # rc extraction splits a net into NET__* pieces
    return node.split("__")[0]


def read_capacitors(path):
    """Capacitance in fF between each pair of nets of an extracted netlist, both orders."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    pairs = defaultdict(float)
    found = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise WiringError(f"{path}:{number}: a capacitor needs two nodes and a value")
        value = _farads(fields[3], f"{path}:{number}") * 1e15
        first, second = net(fields[1]), net(fields[2])
        if first == second:
            continue
        pairs[first, second] += value
        pairs[second, first] += value
        found += 1
    if not found:
        raise WiringError(f"{path}: no capacitors")
    return dict(pairs)


def total(pairs, node):
    return sum(value for (first, _), value in pairs.items() if first == node)


def mirror_differences(pairs, left, right):
    """(net, C to left, mirror net, C to right, difference) for every net either side touches."""
    others = {second for first, second in pairs if first == left}
    others |= {MIRROR.get(second, second) for first, second in pairs if first == right}
    others -= {left, right}
    rows = []
    for other in sorted(others):
        mirrored = MIRROR.get(other, other)
        to_left = pairs.get((left, other), 0.0)
        to_right = pairs.get((right, mirrored), 0.0)
        rows.append((other, to_left, mirrored, to_right, to_left - to_right))
    return rows


def worst(rows, nets):
    """The row of the largest difference among the given nets."""
    chosen = [row for row in rows if row[0] in nets]
    if not chosen:
        raise WiringError(f"none of {sorted(nets)} touches the node")
    return max(chosen, key=lambda row: abs(row[4]))


SWITCHING = ("outl", "outr", "foot", "head", "sae", "saeb", "acc", "accb", "preb", "oeb", "sll", "slr", "outlb", "outrb", "enl", "enr")


def report(path):
    pairs = read_capacitors(path)
    lines = [f"wiring of {path}, fF (sum of every capacitor on the net and its pieces)"]
    for node, line in LINE.items():
        value = total(pairs, node)
        if not value:
            raise WiringError(f"{path}: no capacitance on {node}")
        lines.append(f"{node:6s} {value:7.3f}  line {line:g}  {'met' if value <= line else 'over by %.3f' % (value - line)}")
    for left, right in (("outl", "outr"), ("outlb", "outrb")):
        lines.append(f"{left} - {right}: {total(pairs, left) - total(pairs, right):+.4f}")
        rows = mirror_differences(pairs, left, right)
        switching = {*SWITCHING} - {left, right}
        if not any(row[0] in switching for row in rows):
            lines.append(f"no switching net couples to {left} or {right}")
            continue
        other, to_left, mirrored, to_right, difference = worst(rows, switching)
        lines.append(f"largest mirror difference of {left} on a switching net: {other} {to_left:.3f} against {mirrored} {to_right:.3f} ({difference:+.3f})")
    return "\n".join(lines)
