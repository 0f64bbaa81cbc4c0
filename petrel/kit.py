from dataclasses import dataclass


class ParameterError(ValueError):
    """A parameter set that cannot be built. The message names the key."""


@dataclass(frozen=True)
class Kit:
    name: str
    grid_nm: int
    mos: dict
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
    magicrc="$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc",
    models="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice",
)

KITS = {SKY130.name: SKY130}


def kit_named(name):
    if not isinstance(name, str) or name not in KITS:
        raise ParameterError(f"kit: '{name}' is not a kit of this library (known: {', '.join(KITS)})")
    return KITS[name]
