from .geometry import Device
from .kit import ParameterError
from .params import length_nm

# geometry of the kit's thick-oxide generators in nm (guard ring off, full metal, gate contacts on top)
CONTACT_PITCH_EXTRA = 290   # column pitch is L plus this
DIFF_GAP = 600              # diffusion to diffusion between units
GATE_BAR_LOW = 160          # above the diffusion edge
GATE_BAR_HIGH = 640
STRIP_HALF = 115
PAD = 430
VIA = 260
MCON = 170
BUS = 480
BUS_PITCH = 1000
TAP_GAP = 800               # diffusion edge to a tap strip in the channel
TAP_STRIP = 500
BUS_FIRST = TAP_GAP + TAP_STRIP + 800   # diffusion edge to the centre of the first bus
GATE_CONTACT_SHIFT = 155    # the generator centres its bounding box, which holds one gate contact row


def unit_device(kit, polarity, w, l, fingers):
    """The generator call of one unit, as a Magic cell to place."""
    device = kit.mos[polarity]["device"]
    return Device("unit", f"sky130::{device}", {
        "w": w / 1000, "l": l / 1000, "nf": fingers, "guard": 0,
        "full_metal": 1, "topc": 1, "botc": 0})


def column_pitch(l):
    return l + CONTACT_PITCH_EXTRA


def diff_width(l, fingers):
    return fingers * column_pitch(l) + CONTACT_PITCH_EXTRA


def columns(l, fingers):
    """x of each source and drain column about the unit's centre, left to right."""
    half = fingers * column_pitch(l) // 2
    return [-half + k * column_pitch(l) for k in range(fingers + 1)]


def row_unit_size(table, polarity, kit, where):
    """unit_w and unit_l of a unit that stands in a row with others, in nm."""
    w, l = unit_size(table, "unit_w", "unit_l", polarity, kit, where)
    # magic grows a thick-oxide marker narrower than 0.84 um to that width unevenly, which
    # leaves hvi.2a notches between nmos units narrower than 0.47 um (0.84 less 2 x 0.185)
    floor = kit.mos[polarity]["row_w_min_nm"]
    if w < floor:
        raise ParameterError(
            f"{where}: 'unit_w' = {w / 1000:g} um is below {floor / 1000:g} um, "
            f"the narrowest {polarity} unit whose thick-oxide marker a row keeps clean")
    return w, l


def unit_size(table, w_key, l_key, polarity, kit, where):
    """Width and length of a unit in nm, at least the kit's minimums and on an even grid."""
    rules = kit.mos[polarity]
    w = length_nm(table, w_key, rules["w_min_nm"], kit, where)
    l = length_nm(table, l_key, rules["l_min_nm"], kit, where)
    for key, value in ((w_key, w), (l_key, l)):
        if value % (2 * kit.grid_nm):
            raise ParameterError(
                f"{where}: '{key}' must be a multiple of {2 * kit.grid_nm} nm, "
                "because the generator centres the device on the grid")
    return w, l


class UnitRow:
    """Sizes of a row of equal units, for a primitive with w, l and fingers in nm."""

    @property
    def half_w(self):
        return self.w // 2

    @property
    def column_pitch(self):
        return column_pitch(self.l)

    @property
    def diff_width(self):
        return diff_width(self.l, self.fingers)

    @property
    def pitch(self):
        return self.diff_width + DIFF_GAP

    def columns(self):
        return columns(self.l, self.fingers)
