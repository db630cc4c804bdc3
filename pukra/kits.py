from dataclasses import dataclass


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
    ),
}


def get_kit(name):
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit {name!r} (known kits: {known})") from None
