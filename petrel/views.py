import re
import shutil
import subprocess
from pathlib import Path

from .measures import LOG, MeasureError, read_log, value

# xschem pin directions, and the netlist's PININFO letters, in the words of each block's PORTS
DIRECTION = {"in": "input", "out": "output", "inout": "inout"}
PININFO = {"I": "input", "O": "output", "B": "inout"}

HEADER = re.compile(r"v \{xschem version=\S+")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PIN = re.compile(rf"B 5(?: {NUMBER}){{4}} \{{([^{{}}]*)\}}")
ATTRIBUTE = re.compile(r'(\w+)=("[^"]*"|\S+)')
FIGURES = re.compile(r"^(\S+) (\S+): (.*)$")

# the kit's ngspice settings, as signoff runs its benches
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# how far each testbench figure may lie from its bench's
LIMITS_MV = {
    "vsen_mv": 1.0,
    # the op-amp's testbench and bench run the same circuit at reltol=1e-5, which lets 0.5 V move by 5 uV
    "follower_error_mv": 0.01,
}


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error


# symbol against netlist

def symbol_pins(path):
    """Pins of an xschem symbol in file order, as (name, direction, pinnumber)."""
    lines = read(path).splitlines()
    if not lines or not HEADER.match(lines[0]):
        raise MeasureError(f"{path} does not begin with an xschem version line")

    pins = []
    for number, line in enumerate(lines, start=1):
        if line.split()[:2] != ["B", "5"]:
            continue
        match = PIN.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: pin box not understood: {line.strip()}")
        attributes = {key: text.strip('"') for key, text in ATTRIBUTE.findall(match[1])}
        missing = [key for key in ("name", "dir", "pinnumber") if key not in attributes]
        if missing:
            raise MeasureError(f"{path}:{number}: pin without {', '.join(missing)}")
        if attributes["dir"] not in DIRECTION:
            raise MeasureError(f"{path}:{number}: pin direction {attributes['dir']!r} is not in, out or inout")
        if not attributes["pinnumber"].isdigit():
            raise MeasureError(f"{path}:{number}: pinnumber {attributes['pinnumber']!r} is not a number")
        pins.append((attributes["name"], DIRECTION[attributes["dir"]], int(attributes["pinnumber"])))

    if not pins:
        raise MeasureError(f"{path} has no pins")
    return pins


def netlist_ports(path, cell):
    """Ports of a subcircuit with their PININFO directions, in .subckt order."""
    lines = read(path).splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != cell:
            continue
        names = words[2:]
        following = lines[index + 1] if index + 1 < len(lines) else ""
        if not following.startswith("*.PININFO "):
            raise MeasureError(f"{path}: .subckt {cell} is not followed by a *.PININFO line")
        directions = {}
        for field in following.split()[1:]:
            name, _, letter = field.partition(":")
            if letter not in PININFO:
                raise MeasureError(f"{path}: PININFO field {field!r} not understood")
            directions[name] = PININFO[letter]
        if sorted(directions) != sorted(names):
            raise MeasureError(f"{path}: PININFO names {sorted(directions)} are not the ports {names}")
        return [(name, directions[name]) for name in names]
    raise MeasureError(f"{path} has no .subckt {cell}")


def pin_differences(pins, ports):
    """Every way in which the symbol's pins differ from the ports; empty when they agree."""
    differences = []
    for position, ((name, direction, number), (port, wanted)) in enumerate(zip(pins, ports), start=1):
        if name != port:
            differences.append(f"pin {position} is {name}, port {position} is {port}")
        elif direction != wanted:
            differences.append(f"pin {name} is {direction}, port {port} is {wanted}")
        if number != position:
            differences.append(f"pin {name} has pinnumber {number} in place {position}")
    for name, _, _ in pins[len(ports):]:
        differences.append(f"pin {name} is no port")
    for port, _ in ports[len(pins):]:
        differences.append(f"port {port} has no pin")
    return differences


# testbench

def netlist(schematic, rcfile, folder):
    """SPICE netlist of a schematic, written by xschem in batch into folder."""
    if shutil.which("xschem") is None:
        raise MeasureError("xschem is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{Path(schematic).stem}.spice"
    path.unlink(missing_ok=True)

    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "-o", str(folder), "-N", path.name,
               str(schematic)]
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "xschem.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise MeasureError(f"xschem exited {result.returncode} on {schematic}; see {folder / 'xschem.log'}")
    if not path.is_file():
        raise MeasureError(f"xschem wrote no {path}")
    return path


def included(path, cell):
    """The file that a netlist includes for the subcircuit cell."""
    for line in read(path).splitlines():
        words = line.split()
        if len(words) != 2 or words[0].lower() != ".include":
            continue
        source = Path(path).parent / words[1].strip("\"'")
        if source.is_file() and re.search(rf"^\.subckt\s+{re.escape(cell)}\s", source.read_text(),
                                          re.IGNORECASE | re.MULTILINE):
            return source.resolve()
    raise MeasureError(f"{path} includes no file with .subckt {cell}")


def instance_nets(path, cell):
    """Nets of the one instance of cell in a netlist, in port order."""
    found = [line.split() for line in read(path).splitlines()
             if line[:1] in "xX" and len(line.split()) > 1 and line.split()[-1] == cell]
    if len(found) != 1:
        raise MeasureError(f"{path} has {len(found)} instances of {cell}, not one")
    return found[0][1:-1]


def simulate(path, name):
    """Run ngspice in batch on a netlist in its own folder; the figure that it prints as name."""
    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice is not on PATH")
    path = Path(path)
    folder = path.parent
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / LOG).unlink(missing_ok=True)

    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    (folder / LOG).write_text(result.stdout + result.stderr)
    if result.returncode:
        raise MeasureError(f"ngspice exited {result.returncode} on {path.name}; see {folder / LOG}")
    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines()
              if line.strip().lower().startswith("error")]
    if errors:
        raise MeasureError(f"ngspice on {path.name}: {errors[0]}")
    return value(read_log(folder), name)


def bench_figure(printed, bench, corner, name):
    """One figure from the line 'BENCH CORNER: name=value, ...' that signoff sim prints."""
    for line in printed.splitlines():
        match = FIGURES.match(line.strip())
        if not match or (match[1], match[2]) != (bench, corner):
            continue
        figures = dict(field.strip().partition("=")[::2] for field in match[3].split(","))
        if name not in figures:
            raise MeasureError(f"{bench} at {corner} printed no {name}")
        try:
            return float(figures[name])
        except ValueError:
            raise MeasureError(f"{bench} at {corner} printed {name}={figures[name]!r}") from None
    raise MeasureError(f"no figures of {bench} at {corner} in the output")


def agrees(name, testbench_mv, bench_mv):
    """The testbench's figure is within its limit of the bench's; a figure that is not a number never agrees."""
    if name not in LIMITS_MV:
        raise MeasureError(f"no limit for the testbench figure {name}")
    return abs(testbench_mv - bench_mv) <= LIMITS_MV[name]
