import argparse
import inspect
import shutil
import subprocess
import sys
from dataclasses import dataclass
from functools import reduce
from pathlib import Path

from .build import magicrc, run_magic
from .floorplan import FloorplanError
from .geometry import Rect, um
from .kit import ParameterError
from .loader import BLOCKS, load
from .render import TEMPLATES

# RST is the one logic pin of the blocks; every other pin carries an analog level or current
USES = {"VDD": "power", "VDDA": "power", "VSS": "ground", "RST": "signal"}

# magic reads inout back as bidirectional, which it writes as DIRECTION INOUT
CLASSES = {"input": "input", "output": "output", "inout": "bidirectional"}

# each pin is only its labelled metal 3; the rest of every net is written under OBS
OPTIONS = "-pinonly"


class LefError(Exception):
    """A LEF that could not be written, or came out without the block's pins."""


@dataclass(frozen=True)
class Port:
    name: str
    number: int
    direction: str
    use: str


def block_ports(block):
    """(name, direction) of each port, in subcircuit order, from the PORTS of the block's module."""
    table = getattr(inspect.getmodule(block), "PORTS", None)
    if table is None:
        raise LefError(f"{block.name} has no list of ports with their directions")
    names = [name for name, _ in table]
    if names != list(block.ports()):
        raise LefError(f"{block.name} has ports {' '.join(block.ports())}, but PORTS lists {' '.join(names)}")
    unknown = [f"{name} {direction}" for name, direction in table if direction not in CLASSES]
    if unknown:
        raise LefError(f"{block.name}: port direction not input, output or inout: {', '.join(unknown)}")
    return list(table)


def ports(block):
    """The block's pins in subcircuit order."""
    return [Port(name, number, CLASSES[direction], USES.get(name, "analog"))
            for number, (name, direction) in enumerate(block_ports(block), start=1)]


def floorplan_box(block, gds):
    boxes = [instance.box() for instance in block.instances(gds)]
    return reduce(Rect.union, boxes)


def header(source):
    return f"# written by python3 -m petrel.lef from {source}\n"


def script(block, gds, box, lef):
    return TEMPLATES.get_template("lef.tcl.j2").render(
        cell=block.name, gds=gds, box=box, ports=ports(block), lef=lef, options=OPTIONS, um=um)


def check_pins(text, cell, pins):
    """The written macro must hold the block's pins and no others, in port order."""
    if f"MACRO {cell}\n" not in text or f"END {cell}\n" not in text:
        raise LefError(f"the LEF has no macro {cell}")
    found = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    wanted = [port.name for port in pins]
    if found != wanted:
        raise LefError(f"the LEF has pins {' '.join(found) or 'none'}, not {' '.join(wanted)}")


def write(design, target, gds_folder="build/gds"):
    """LEF of a block from its GDS in gds_folder, beside the cells it places; Magic runs in target's folder."""
    target = Path(target).resolve()
    target.unlink(missing_ok=True)
    block = load(design)
    if not isinstance(block, tuple(BLOCKS.values())):
        raise ParameterError(f"{design} is a primitive; only a block gets a LEF")
    if not hasattr(block, "instances"):
        raise LefError(f"{block.name} has no layout")
    pins = ports(block)
    gds_folder = Path(gds_folder).resolve()
    gds = gds_folder / f"{block.name}.gds"
    if not gds.is_file():
        raise LefError(f"no GDS of {block.name} at {gds}")
    box = floorplan_box(block, gds_folder)

    workdir = target.parent / block.name
    shutil.rmtree(workdir, ignore_errors=True)
    workdir.mkdir(parents=True)
    written = workdir / f"{block.name}.lef"
    tcl = workdir / "lef.tcl"
    tcl.write_text(script(block, gds, box, written))
    try:
        run_magic(tcl.name, workdir, magicrc(block.kit), written)
    except subprocess.TimeoutExpired as error:
        raise LefError(f"magic took longer than {error.timeout:g} s on {tcl}") from error

    text = written.read_text()
    check_pins(text, block.name, pins)
    target.write_text(header(Path(design).as_posix()) + text)
    return block, box, pins


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m petrel.lef", description="LEF of a block, written by Magic")
    parser.add_argument("design", help="the block's parameter file")
    parser.add_argument("lef", help="the LEF to write")
    parser.add_argument("--gds", default="build/gds", help="folder of the block's GDS and its cells'")
    args = parser.parse_args(argv)
    try:
        block, box, pins = write(args.design, args.lef, args.gds)
    except (LefError, ParameterError, FloorplanError, RuntimeError, OSError) as error:
        print(f"lef: FAIL {error}", file=sys.stderr)
        return 1
    print(f"lef: {block.name} {box.width / 1000:.3f} x {box.height / 1000:.3f} um, "
          f"{len(pins)} pins, in {args.lef}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
