import math
import tomllib
from pathlib import Path

from .kit import ParameterError, kit_named


def read_toml(path):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise ParameterError(f"{path}: no such parameter file") from None
    except OSError as error:
        raise ParameterError(f"{path}: cannot be read ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not TOML ({error})") from None


def check_keys(table, required, optional, where):
    unknown = sorted(set(table) - set(required) - set(optional))
    if unknown:
        raise ParameterError(f"{where}: unknown key '{unknown[0]}'")
    for key in required:
        if key not in table:
            raise ParameterError(f"{where}: missing key '{key}'")


def length_nm(table, key, minimum_nm, kit, where):
    """A length in um, returned in nm on the kit's grid."""
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where}: '{key}' must be a length in um, not {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{where}: '{key}' must be a finite length, not {value}")
    nm = value * 1000.0
    whole = round(nm)
    if abs(nm - whole) > 1e-6 or whole % kit.grid_nm:
        raise ParameterError(f"{where}: '{key}' = {value} um is off the {kit.grid_nm} nm grid")
    if whole < minimum_nm:
        raise ParameterError(
            f"{where}: '{key}' = {value} um is below the kit's minimum of {minimum_nm / 1000:g} um")
    return whole


def count(table, key, where, minimum=1):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{where}: '{key}' must be a whole number, not {value!r}")
    if value < minimum:
        raise ParameterError(f"{where}: '{key}' must be at least {minimum}, not {value}")
    return value


def choice(table, key, options, where):
    value = table[key]
    if value not in options:
        raise ParameterError(f"{where}: '{key}' must be one of {', '.join(options)}, not {value!r}")
    return value


def cell_name(table, where):
    name = table["name"]
    if not isinstance(name, str) or not name.isidentifier() or not name.islower():
        raise ParameterError(f"{where}: 'name' must be a lower-case identifier, not {name!r}")
    return name


def header(table, where):
    """The keys that every parameter set has: primitive, name and kit."""
    try:
        kit = kit_named(table["kit"])
    except ParameterError as error:
        raise ParameterError(f"{where}: {error}") from None
    return cell_name(table, where), kit
