from dataclasses import dataclass


class ParameterError(ValueError):
    """A parameter set that cannot be built. The message names the key."""


@dataclass(frozen=True)
class Kit:
    name: str
    grid_nm: int
    mos: dict
    resistor: dict
    mim: dict
    magicrc: str
    models: str


SKY130 = Kit(
    name="sky130",
    grid_nm=5,
    mos={
        "nmos": {"device": "sky130_fd_pr__nfet_g5v0d10v5", "w_min_nm": 420, "l_min_nm": 500,
                 "row_w_min_nm": 470},
        "pmos": {"device": "sky130_fd_pr__pfet_g5v0d10v5", "w_min_nm": 420, "l_min_nm": 500,
                 "row_w_min_nm": 420},
    },
    # res_xhigh_po comes in fixed widths, each its own device
    resistor={"device": "sky130_fd_pr__res_xhigh_po_{width}", "widths_nm": (350, 690, 1410, 2850, 5730),
              "l_min_nm": 500},
    # the kit allows 2 to 30 um; below 10 um the bottom plate's fringe is too large a share
    mim={"device": "sky130_fd_pr__cap_mim_m3_1", "kit_min_nm": 2000, "min_nm": 10000, "max_nm": 30000},
    magicrc="$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc",
    models="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
)

KITS = {SKY130.name: SKY130}


def kit_named(name):
    if not isinstance(name, str) or name not in KITS:
        raise ParameterError(f"kit: '{name}' is not a kit of this library (known: {', '.join(KITS)})")
    return KITS[name]
