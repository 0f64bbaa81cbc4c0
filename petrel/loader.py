from .buffered import BufferedConverter
from .kit import ParameterError
from .mim import Mim
from .mirror import Mirror
from .opamp import OpAmp
from .opamp_folded import FoldedOpAmp
from .pair import Pair
from .params import read_toml
from .resistors import ResistorArray
from .rings import Ring
from .tvc import Converter

PRIMITIVES = {"mirror": Mirror, "ring": Ring, "resistor": ResistorArray, "mim": Mim, "pair": Pair}
BLOCKS = {"tvc": Converter, "opamp": OpAmp, "tvc_buffered": BufferedConverter, "opamp_folded": FoldedOpAmp}


def primitive_from_table(table, where):
    if "primitive" not in table:
        raise ParameterError(f"{where}: missing key 'primitive'")
    kind = table["primitive"]
    if not isinstance(kind, str) or kind not in PRIMITIVES:
        raise ParameterError(f"{where}: 'primitive' must be one of {', '.join(PRIMITIVES)}, not {kind!r}")
    return PRIMITIVES[kind].from_table(table, where)


def block_from_table(table, where):
    kind = table.get("block")
    if not isinstance(kind, str) or kind not in BLOCKS:
        raise ParameterError(f"{where}: 'block' must be one of {', '.join(BLOCKS)}, not {kind!r}")
    return BLOCKS[kind].from_table(table, where, load)


def load_primitive(path):
    return primitive_from_table(read_toml(path), str(path))


def load(path):
    """The primitive or block that a parameter file describes."""
    table = read_toml(path)
    if "block" in table:
        return block_from_table(table, str(path))
    return primitive_from_table(table, str(path))
