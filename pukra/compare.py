"""`pukra compare KIT`: the predictions of the sizes file against the figures of the last sign-off run."""
import csv
import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .fit import FitError, read_corners
from .kits import KitError, get_kit

BAND = 0.25
OFFSET_CORNER = "tt"
OFFSET_UNIT = "mV"
HEADER = ["row", "where", "value", "unit", "netlist"]


class CompareError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    row: str
    key: str
    bench: str
    unit: str
    banded: bool


# measured at every corner and read as the greatest value there, which is the worst read of the row
CORNER_FIGURES = (
    Figure("latency", "latency_ps", "latency", "ps", True),
    Figure("output_droop", "droop_pct", "latency", "%", False),
    Figure("energy", "energy_fj", "energy", "fJ", False),
    Figure("static_current", "static_na", "static", "nA", False),
    Figure("wake", "wake_ns", "wake", "ns", False),
)
# enable pins whose charge at each corner is read from the energy bench's log (R19)
PINS = ("sae", "saeb", "acc", "accb", "preb", "oeb")
PIN_UNIT = "fC"
PIN_NETLIST = "energy log"
UNITS = {"offset_sigma": OFFSET_UNIT, "offset_3sigma": OFFSET_UNIT, **{figure.row: figure.unit for figure in CORNER_FIGURES}}


@dataclass(frozen=True)
class Row:
    figure: str
    corner: str
    predicted: float | None
    measured: float | None
    unit: str
    netlist: str
    error: float | None
    result: str


@dataclass(frozen=True)
class Miss:
    key: str
    reason: str

    def line(self):
        return f"{self.key:<37} {self.reason}"


@dataclass
class Comparison:
    kit: str
    sizes: Path
    values: Path
    rows: list
    misses: list

    def text(self):
        head = ("figure", "corner", "predicted", "measured", "unit", "netlist", "error", "result")
        cells = [head] + [(row.figure, row.corner, _format(row.predicted), _format(row.measured), row.unit,
                           row.netlist or "-", _percent(row.error), row.result) for row in self.rows]
        widths = [max(len(line[column]) for line in cells) for column in range(len(head))]
        lines = [f"pukra compare {self.kit}: predictions of {self.sizes} against {self.values}",
                 f"Only offset_sigma, latency and each enable pin's charge are held to the {100 * BAND:g}% band.", ""]
        lines += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in cells]
        lines.append("")
        if self.misses:
            lines.append("misses, as rows for signoff/pending:")
            lines += [miss.line() for miss in self.misses]
        else:
            lines.append("no miss")
        return "\n".join(lines)


def _format(value):
    if value is None:
        return "-"
    if value == 0:
        return "0"
    decimals = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def _percent(error):
    return "-" if error is None else f"{100 * error:+.1f}%"


# ---------------------------------------------------------------- inputs

def _toml(path, what):
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CompareError(f"{path}: no such file ({what})") from None
    except ValueError as error:
        raise CompareError(f"{path}: not valid TOML ({error})") from None


def _number(table, key, where):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CompareError(f"{where} {key} is not a number: {value!r}")
    return float(value)


def read_predictions(path, kit, corners):
    """The offset predictions (at tt) and each corner's predictions of the figures that sign-off measures."""
    table = _toml(path, "the sizes file with the predictions")
    if table.get("kit", kit.name) != kit.name:
        raise CompareError(f"{path}: kit is {table['kit']!r}, not {kit.name!r}")
    predictions = table.get("predictions")
    if not isinstance(predictions, dict):
        raise CompareError(f"{path}: no [predictions] table")

    offset = {key: _number(predictions, key, f"{path}: [predictions]")
              for key in ("offset_sigma_mv", "offset_mean_mv") if key in predictions}

    by_corner = {}
    for corner in corners:
        section = predictions.get(corner)
        if not isinstance(section, dict):
            raise CompareError(f"{path}: no [predictions.{corner}] table, and {corner} is a corner of the specification")
        by_corner[corner] = {figure.key: _number(section, figure.key, f"{path}: [predictions.{corner}]")
                             for figure in CORNER_FIGURES if figure.key in section}
        charges = section.get("pin_charge_fc")
        if charges is not None:
            if not isinstance(charges, dict) or set(charges) != set(PINS):
                raise CompareError(f"{path}: [predictions.{corner}] pin_charge_fc must give each of {', '.join(PINS)}")
            by_corner[corner]["pin_charge_fc"] = {pin: _number(charges, pin, f"{path}: [predictions.{corner}] pin_charge_fc")
                                                  for pin in PINS}
    return offset, by_corner


def read_benches(path):
    table = _toml(path, "the sign-off configuration")
    benches = table.get("bench", [])
    if not isinstance(benches, list) or not all(isinstance(bench, dict) and isinstance(bench.get("name"), str)
                                                for bench in benches):
        raise CompareError(f"{path}: a [[bench]] entry without a name")
    return {bench["name"] for bench in benches}


def check_report(path):
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise CompareError(f"{path}: no such file (the report of `signoff run`)") from None
    except ValueError as error:
        raise CompareError(f"{path}: not valid JSON ({error})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict) or not isinstance(checks.get("spec"), dict):
        raise CompareError(f"{path}: no checks.spec section, so the run holds no specification figures")


def read_values(path, corners):
    """The values of the rows that compare reads, by (row, corner) and then by netlist, in file order.

    Every row must hold a number. The rows that compare reads must also name a corner and carry the unit of
    their prediction."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CompareError(f"{path}: no such file (the values of the specification check)") from None
    except ValueError as error:
        raise CompareError(f"{path}: not readable as text ({error})") from None

    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != HEADER:
        found = ",".join(header) if header else "missing"
        raise CompareError(f"{path}: the header is {found!r}, not {','.join(HEADER)!r}")

    values = {}
    for fields in reader:
        where = f"{path}:{reader.line_num}"
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise CompareError(f"{where}: {len(fields)} fields, not {len(HEADER)}")
        row, place, text_value, unit, netlist = fields
        try:
            value = float(text_value)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CompareError(f"{where}: {row} has a value that is not a number: {text_value!r}")
        if row not in UNITS:
            continue

        match = re.match(r"\s*([^\s,]+)", place)
        corner = match.group(1) if match else ""
        if corner not in corners:
            raise CompareError(f"{where}: {row} is at {place!r}, which names no corner of the specification "
                               f"({', '.join(corners)})")
        if unit != UNITS[row]:
            raise CompareError(f"{where}: {row} is in {unit!r}, not {UNITS[row]!r}")
        if not netlist:
            raise CompareError(f"{where}: {row} names no netlist")
        values.setdefault((row, corner), {}).setdefault(netlist, []).append(value)
    return values


def read_pin_charges(path):
    """Each enable pin's charge in fC from the log of one run of the energy bench, printed once each."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CompareError(f"{path}: no such file (the log of the energy bench)") from None
    found = {}
    for pin, value in re.findall(r"^q_(\w+)_fc = (\S*)\s*$", text, re.M):
        found.setdefault(pin, []).append(value)
    charges = {}
    for pin in PINS:
        values = found.get(pin, [])
        if len(values) != 1:
            raise CompareError(f"{path}: q_{pin}_fc is printed {len(values)} times, where once is expected")
        try:
            charge = float(values[0])
        except ValueError:
            charge = math.nan
        if not math.isfinite(charge):
            raise CompareError(f"{path}: q_{pin}_fc is not a number: {values[0]!r}")
        charges[pin] = charge
    return charges


# ---------------------------------------------------------------- the comparison

def _rows(figure, corner, predicted, unit, measured, banded, values_path):
    """Rows of one figure at one corner, one for each netlist that measured it."""
    if predicted is None:
        if not measured:
            return [Row(figure, corner, None, None, unit, "", None, "not predicted")]
        return [Row(figure, corner, None, value, unit, netlist, None, "not predicted")
                for netlist, value in measured.items()]

    rows = []
    for netlist, value in measured.items():
        error = (predicted - value) / value if value else None
        if not banded:
            result = "printed"
        elif error is None:
            raise CompareError(f"{values_path}: {figure} at {corner} measures 0 {unit} ({netlist}), "
                               "so no error can be formed against it")
        else:
            result = "agrees" if abs(error) <= BAND else "miss"
        rows.append(Row(figure, corner, predicted, value, unit, netlist, error, result))
    return rows


def _measured(values, row, corner, pick, needed, values_path, bench):
    measured = {netlist: pick(found) for netlist, found in values.get((row, corner), {}).items()}
    if needed and not measured:
        raise CompareError(f"{values_path}: no {row} value at {corner}, though the {bench} bench is configured "
                           "and the figure is predicted there")
    return measured


def _offset_rows(offset, benches, values, values_path):
    sigma = offset.get("offset_sigma_mv")
    mean = offset.get("offset_mean_mv")
    ends = (None, None) if sigma is None or mean is None else (mean - 3 * sigma, mean + 3 * sigma)
    names = ("offset_sigma", "offset_3sigma low", "offset_3sigma high")
    def single(found):
        if len(found) != 1:
            raise CompareError(f"{values_path}: offset_sigma has {len(found)} values at {OFFSET_CORNER} on one netlist, "
                               "where one is expected")
        return found[0]

    if "offset" not in benches:
        return [Row(name, OFFSET_CORNER, predicted, None, OFFSET_UNIT, "", None, "not measured")
                for name, predicted in zip(names, (sigma, *ends))]

    rows = _rows("offset_sigma", OFFSET_CORNER, sigma, OFFSET_UNIT,
                 _measured(values, "offset_sigma", OFFSET_CORNER, single, sigma is not None, values_path, "offset"),
                 True, values_path)
    for name, predicted, pick in zip(names[1:], ends, (min, max)):
        measured = _measured(values, "offset_3sigma", OFFSET_CORNER, pick, predicted is not None, values_path, "offset")
        rows += _rows(name, OFFSET_CORNER, predicted, OFFSET_UNIT, measured, False, values_path)
    return rows


def compare(kit_name, design="design", signoff="signoff", build="build/signoff"):
    try:
        kit = get_kit(kit_name)
        corners = [corner.name for corner in read_corners(kit, signoff)]
    except (KitError, FitError) as error:
        raise CompareError(str(error)) from None

    sizes_path = Path(design, kit.name, "els_sa.toml")
    offset, predicted = read_predictions(sizes_path, kit, corners)
    benches = read_benches(Path(signoff, f"els_sa_{kit.spec_name}.toml"))
    run = Path(build, f"els_sa_{kit.spec_name}")
    check_report(run / "report.json")
    values_path = run / "spec" / "values.csv"
    values = read_values(values_path, corners)

    rows = _offset_rows(offset, benches, values, values_path)
    for figure in CORNER_FIGURES:
        for corner in corners:
            guess = predicted[corner].get(figure.key)
            if figure.bench not in benches:
                rows.append(Row(figure.row, corner, guess, None, figure.unit, "", None, "not measured"))
                continue
            measured = _measured(values, figure.row, corner, max, guess is not None, values_path, figure.bench)
            rows += _rows(figure.row, corner, guess, figure.unit, measured, figure.banded, values_path)

    for corner in corners:
        guesses = predicted[corner].get("pin_charge_fc")
        if guesses is None:
            continue
        if "energy" not in benches:
            rows += [Row(f"pin_charge_{pin}", corner, guesses[pin], None, PIN_UNIT, "", None, "not measured")
                     for pin in PINS]
            continue
        charges = read_pin_charges(run / "spec" / "energy" / corner / "run.log")
        for pin in PINS:
            rows += _rows(f"pin_charge_{pin}", corner, guesses[pin], PIN_UNIT, {PIN_NETLIST: charges[pin]}, True,
                          values_path)

    # one pending row a key, so a figure that misses on two netlists gives one row with both reasons
    reasons = {}
    for row in rows:
        if row.result == "miss":
            key = f"pukra:agreement:{kit.name}_{row.figure}_{row.corner}"
            reasons.setdefault(key, []).append(
                f"predicted {_format(row.predicted)} {row.unit}, measured {_format(row.measured)} {row.unit} "
                f"({row.netlist}), {_percent(row.error)}")
    misses = [Miss(key, "; ".join(texts)) for key, texts in reasons.items()]
    return Comparison(kit.name, sizes_path, values_path, rows, misses)
