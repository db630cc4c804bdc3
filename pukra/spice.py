"""Running ngspice on a deck in a folder of its own, and reading the ASCII raw files that it writes."""
import math
import re
import subprocess
from pathlib import Path


class SpiceError(RuntimeError):
    pass


# lines of an ngspice log that make a run worthless
_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                    r"^Too (few|many) parameters for subcircuit|[Cc]an't find model|unknown subckt")


def log_errors(text):
    return [line.strip() for line in text.split("\n") if _ERROR.search(line)]


def run(deck_text, folder, init_lines, name="deck", ngspice="ngspice", timeout=3600):
    """Write the deck and a .spiceinit into the folder and run ngspice there; returns the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.raw"):
        old.unlink()
    (folder / ".spiceinit").write_text("\n".join(init_lines) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    try:
        done = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError(f"{ngspice} is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck}: ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = log_errors(log)
    if done.returncode != 0 or errors:
        first = errors[0] if errors else (log.strip().split("\n") or [""])[-1]
        raise SpiceError(f"{deck}: ngspice failed (exit {done.returncode}): {first}")
    return log


def read_raw(path):
    """The plots of an ASCII raw file, in order: a list of (plot name, {vector: list of values}).

    Complex values come back as Python complex numbers. A missing, empty or garbled file raises SpiceError."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path}: no raw file")
    lines = path.read_text().split("\n")
    plots = []
    at = 0
    while at < len(lines):
        if not lines[at].strip():
            at += 1
            continue
        if not lines[at].startswith("Title:"):
            raise SpiceError(f"{path}:{at + 1}: expected 'Title:', read {lines[at][:60]!r}")
        head = {}
        while at < len(lines) and not lines[at].startswith("Variables:"):
            key, _, value = lines[at].partition(":")
            head[key.strip()] = value.strip()
            at += 1
        try:
            count = int(head["No. Variables"])
            points = int(head["No. Points"])
            complex_values = "complex" in head["Flags"]
        except (KeyError, ValueError):
            raise SpiceError(f"{path}: a plot header lacks its variable or point count") from None
        at += 1
        names = []
        for _ in range(count):
            words = lines[at].split() if at < len(lines) else []
            if len(words) < 2:
                raise SpiceError(f"{path}:{at + 1}: garbled variable line")
            names.append(words[1])
            at += 1
        if at >= len(lines) or not lines[at].startswith("Values:"):
            raise SpiceError(f"{path}:{at + 1}: expected 'Values:'")
        at += 1
        data = {name: [] for name in names}
        for point in range(points):
            for index, name in enumerate(names):
                while index == 0 and at < len(lines) and not lines[at].strip():
                    at += 1  # ngspice puts a blank line between points
                if at >= len(lines):
                    raise SpiceError(f"{path}: the file ends inside point {point}")
                words = lines[at].split()
                if index == 0:
                    if len(words) != 2 or words[0] != str(point):
                        raise SpiceError(f"{path}:{at + 1}: expected point {point}")
                    text = words[1]
                elif len(words) != 1:
                    raise SpiceError(f"{path}:{at + 1}: garbled value line")
                else:
                    text = words[0]
                data[name].append(_value(text, complex_values, path, at))
                at += 1
        plots.append((head.get("Plotname", ""), data))
    if not plots:
        raise SpiceError(f"{path}: no plot in the raw file")
    return plots


def _value(text, complex_values, path, at):
    try:
        if complex_values:
            real, imag = text.split(",")
            value = complex(float(real), float(imag))
            if not (math.isfinite(value.real) and math.isfinite(value.imag)):
                raise ValueError
            return value
        value = float(text)
        if not math.isfinite(value):
            raise ValueError
        return value
    except ValueError:
        raise SpiceError(f"{path}:{at + 1}: not a number: {text!r}") from None
