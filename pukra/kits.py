import os
from dataclasses import dataclass
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    nmos: str
    pmos: str
    vddh: float
    vddl: float
    lmin: float
    wmin: float
    grid: float
    # instance parameters, sizes in um
    size_format: str
    mult_format: str
    length_grid: tuple
    # source and drain length beyond the gate, for junction areas in schematic netlists
    diffusion_extension: float = 0.0
    # the name in signoff/els_sa_NAME.limits.toml, the locked specification with the corners
    spec_name: str = ""

    def spec_path(self, signoff="signoff"):
        return Path(signoff, f"els_sa_{self.spec_name}.limits.toml")

    def model_lines(self, process, mismatch=False):
        """The lines that load the kit's transistor models at a process corner (tt, ss, ff), with the
        kit's mismatch section where asked."""
        if process not in ("tt", "ss", "ff"):
            raise KitError(f"unknown process corner {process!r}")
        root = pdk_root()
        if self.name == "sky130":
            # the combined library: it loads in a third of the time of the ngspice one
            section = process + ("_mm" if mismatch else "")
            return [f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice {section}"]
        folder = f"{root}/ihp-sg13g2/libs.tech/ngspice/models"
        section = f"mos_{process}" + ("_mismatch" if mismatch else "")
        return [f".lib {folder}/cornerMOSlv.lib {section}"]

    def spice_init(self):
        """The .spiceinit lines of a run: one thread, and the kit's own start-up."""
        lines = ["set num_threads=1", "set ng_nomodcheck"]
        if self.name == "sky130":
            lines.append("set ngbehavior=hsa")
        else:
            osdi = sorted(Path(pdk_root(), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
            if not osdi:
                raise KitError(f"no compiled models (*.osdi) under {pdk_root()}/ihp-sg13g2/libs.tech/ngspice/osdi")
            lines += [f"osdi {path}" for path in osdi]
        return lines

    def device(self, kind):
        if kind == "nmos":
            return self.nmos
        if kind == "pmos":
            return self.pmos
        raise KitError(f"unknown device type {kind!r}")

    def size_text(self, width, length, fingers):
        text = self.size_format.format(w=_um(width), l=_um(length), nf=fingers)
        if self.diffusion_extension:
            text += " " + _junctions(width, fingers, self.diffusion_extension)
        return text

    def parallel_text(self, finger_width, length, count):
        # wide bench devices as parallel units, because the model bins stop short of their width
        # On SKY130 m= multiplies the instance and the model's own mult= scales its mismatch to the count
        return self.size_text(finger_width, length, 1) + " " + self.mult_format.format(m=count)


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root or not Path(root).is_dir():
        raise KitError(f"PDK_ROOT is not set to a folder (it is {root!r})")
    return root


def _um(value):
    return f"{value:.4g}"


def _junctions(width, fingers, extension):
    # shared inner diffusions: the drain takes the odd strips, the source the even ones
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return (f"ad={_um(drains * finger * extension)} as={_um(sources * finger * extension)} "
            f"pd={_um(2 * drains * (finger + extension))} ps={_um(2 * sources * (finger + extension))}")


KITS = {
    "sky130": Kit(
        name="sky130",
        nmos="sky130_fd_pr__nfet_01v8",
        pmos="sky130_fd_pr__pfet_01v8",
        vddh=1.8,
        vddl=1.2,
        lmin=0.15,
        wmin=0.42,
        grid=0.005,
        size_format="w={w} l={l} nf={nf}",
        mult_format="m={m} mult={m}",
        length_grid=(0.15, 0.5, 1.0),
        diffusion_extension=0.29,
        spec_name="sky130",
    ),
    "ihp-sg13g2": Kit(
        name="ihp-sg13g2",
        nmos="sg13_lv_nmos",
        pmos="sg13_lv_pmos",
        vddh=1.2,
        vddl=0.8,
        lmin=0.13,
        wmin=0.15,
        grid=0.005,
        size_format="w={w}u l={l}u ng={nf}",
        mult_format="m={m}",
        length_grid=(0.13, 0.5, 1.0),
        spec_name="sg13g2",
    ),
}


def get_kit(name):
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit {name!r} (known kits: {known})") from None
