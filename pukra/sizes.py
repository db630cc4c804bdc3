import tomllib
from dataclasses import dataclass
from pathlib import Path

from .kits import get_kit


class SizesError(ValueError):
    pass


@dataclass(frozen=True)
class Size:
    width: float
    length: float
    fingers: int

    @property
    def finger_width(self):
        return self.width / self.fingers


def _number(table, key, where):
    if key not in table:
        raise SizesError(f"{where}: missing {key!r}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizesError(f"{where}: {key!r} is not a number: {value!r}")
    return value


def _on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6


def read_size(table, where, kit):
    if not isinstance(table, dict):
        raise SizesError(f"{where}: expected a table of w, l and nf")
    unknown = set(table) - {"w", "l", "nf"}
    if unknown:
        raise SizesError(f"{where}: unknown keys {sorted(unknown)}")
    width = _number(table, "w", where)
    length = _number(table, "l", where)
    fingers = table.get("nf", 1)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SizesError(f"{where}: nf must be a whole number of at least 1, not {fingers!r}")
    size = Size(float(width), float(length), fingers)
    if size.length < kit.lmin - 1e-9:
        raise SizesError(f"{where}: l = {length} um is under the kit's {kit.lmin} um")
    if size.finger_width < kit.wmin - 1e-9:
        raise SizesError(f"{where}: finger width {size.finger_width:g} um is under the kit's {kit.wmin} um")
    if not _on_grid(size.finger_width, kit.grid) or not _on_grid(size.length, kit.grid):
        raise SizesError(f"{where}: finger width and length must lie on the {kit.grid} um grid")
    return size


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise SizesError(f"{path}: no such sizes file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not valid TOML ({error})") from None


def load(path, devices, required_scalars=()):
    """Read a sizes file and check it against the device names that the topology needs."""
    path = Path(path)
    data = read_toml(path)

    if "kit" not in data:
        raise SizesError(f"{path}: missing 'kit'")
    kit = get_kit(data["kit"])

    table = data.get("devices")
    if not isinstance(table, dict):
        raise SizesError(f"{path}: missing [devices] table")
    missing = [name for name in devices if name not in table]
    if missing:
        raise SizesError(f"{path}: no size for {', '.join(missing)}")
    extra = sorted(set(table) - set(devices))
    if extra:
        raise SizesError(f"{path}: sizes for devices that the topology does not have: {', '.join(extra)}")
    sizes = {name: read_size(table[name], f"{path} [devices.{name}]", kit) for name in devices}

    scalars = {}
    for key in required_scalars:
        scalars[key] = _number(data, key, str(path))
        if scalars[key] <= 0:
            raise SizesError(f"{path}: {key!r} must be positive")
    return kit, sizes, data, scalars
