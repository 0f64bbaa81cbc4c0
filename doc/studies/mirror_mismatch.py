import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from petrel.build import load  # noqa: E402

# input currents of benches/primitives/mirror.sp
CURRENTS = {"mirror_n_small": 1e-6, "mirror_tvc_n": 70e-9, "mirror_p_small": 1e-6, "mirror_tvc_p": 70e-9}
MODELS = Path(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/combined"))

DECK = """gm/id of the input units
.lib {models} tt
Vsupply vdd 0 3.3
{source}
x1 d d {rail} {rail} {device} w={w} l={l} m={count}
.control
set num_threads=1
op
print @m.x1.m{device}[gm] @m.x1.m{device}[id]
.endc
.end
"""


def threshold_mismatch_mv_um(device):
    """The kit's Pelgrom coefficient of one device instance, sw_mm_vth0, in mV um."""
    text = (MODELS / "continuous" / "models_global.spice").read_text()
    found = re.search(rf"sw_mm_vth0_{device}\s*=\s*(\S+)", text)
    if not found:
        raise SystemExit(f"no sw_mm_vth0 for {device} in the kit's models")
    return 1000 * float(found.group(1))


def gm_over_id(mirror, current):
    device = mirror.kit.mos[mirror.polarity]["device"]
    if mirror.polarity == "nmos":
        source, rail = f"Iin vdd d {current}", "0"
    else:
        source, rail = f"Iin d 0 {current}", "vdd"
    deck = DECK.format(models=MODELS / "sky130.lib.spice", source=source, rail=rail, device=device,
                       w=mirror.w / 1000, l=mirror.l / 1000, count=mirror.input_units * mirror.fingers)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "gm_id.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    values = dict(re.findall(r"\[(gm|id)\] = (\S+)", result.stdout))
    if result.returncode or set(values) != {"gm", "id"}:
        raise SystemExit(f"ngspice gave no operating point for {mirror.name}:\n{result.stdout[-1000:]}")
    return float(values["gm"]) / abs(float(values["id"]))


print(f"{'output':<22} {'gm/id (1/V)':>11} {'sigma Vt finger (mV)':>20} {'3 sigma (%)':>11}")
for name, current in CURRENTS.items():
    mirror = load(ROOT / "designs" / f"{name}.toml")
    device = mirror.kit.mos[mirror.polarity]["device"]
    finger = threshold_mismatch_mv_um(device) / math.sqrt(mirror.w * mirror.l / 1e6)
    ratio = gm_over_id(mirror, current)
    inputs = mirror.input_units * mirror.fingers
    for index, units in enumerate(mirror.output_units):
        outputs = units * mirror.fingers
        sigma_mv = finger * math.sqrt(1 / inputs + 1 / outputs)
        label = f"{name} OUT{index + 1}"
        print(f"{label:<22} {ratio:11.2f} {finger:20.3f} {300 * ratio * sigma_mv / 1000:11.2f}")
