# Current-limit spread by device group

import os
import re
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
CORNERS = {"typical": ("tt", "typ", 3.0, 27), "slow": ("ss", "wcs", 2.7, -40),
           "fast": ("ff", "bcs", 3.6, 125)}
GROUPS = {
    "all": [".*"],
    "none": [],
    "summing_mirrors": [r"iloop_gi\.X(MS|RM)\d"],
    "pmos_tails": [r"iloop_gi\.XMP[34]"],
    "pmos_pair": [r"iloop_gi\.XMP[12]"],
    "threshold": [r"iloop_gi\.XMX1", r"iloop_gi\.XRX"],
    "bias": [r"bias\..*"],
    "sense": [r"pass_array\.XMS1", r"iloop_gi\.XRS"],
    "pass": [r"pass_array\.XMP\d+"],
}
DEVICE = re.compile(r"^(X\S+) .*\b(sg13_hv_[np]mos|rppd|rhigh)\b")


def netlist(name, keep):
    # switch off mismatch outside the group
    lines = []
    for line in (ROOT / "circuits" / f"{name}.sp").read_text().splitlines():
        line = line.split(";")[0].rstrip()
        match = DEVICE.match(line)
        if match and not any(re.fullmatch(pattern, f"{name}.{match.group(1)}") for pattern in keep):
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


# Sweep the pass gate with VOUT in a short and LIM held. The limit is the output current at which
# the limiter's net current into LIM changes sign, so the integrator and the OTA are left out.
def deck(corner, seed, keep):
    process, resistor, vdd, temp = CORNERS[corner]
    models = MODELS / "models"
    return f"""* Limit under mismatch
.lib {models}/cornerMOShv.lib mos_{process}_mismatch
.lib {models}/cornerRES.lib res_{resistor}_mismatch
.lib {models}/cornerCAP.lib cap_{resistor}
.option seed={seed} reltol=1e-5 abstol=1e-13 rshunt=1e12
.temp {temp}
{netlist("bias", keep)}{netlist("iloop_gi", keep)}{netlist("pass_array", keep)}
Vin VIN 0 {vdd}
Vbias_supply bias_supply 0 3.0
Ibias bias_supply IBIAS 5u
Xbias VIN 0 IBIAS VBN VBNC VBP VBPC bias
Vgate G 0 {vdd - 1.0}
Xpass VIN G VOUT SENSE pass_array
Vout VOUT 0 0.012
Xlimiter VIN 0 VOUT SENSE HP HP VOUT SENSE VOUT INJE INJD TAIL LIM VBN VBP iloop_gi
Vinje INJE 0 0.25
Vinjd INJD 0 0.25
Rtail TAIL 0 1g
Vlim LIM 0 0.8
.control
dc Vgate {vdd - 2.2} {vdd - 0.6} 2m
wrdata sweep.txt i(Vlim) i(Vout)
.endc
.end
"""


def limit(corner, seed, keep, folder):
    (folder / "run.sp").write_text(deck(corner, seed, keep))
    osdi = MODELS / "osdi"
    init = "set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {osdi}/{name}.osdi\n" for name in ("psp103", "r3_cmc", "mosvar"))
    (folder / ".spiceinit").write_text(init)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0 or not (folder / "sweep.txt").exists():
        raise RuntimeError(f"ngspice failed at {corner}, seed {seed}:\n{run.stdout[-2000:]}")
    data = np.loadtxt(folder / "sweep.txt")
    (folder / "sweep.txt").unlink()
    net, output = data[:, 1], data[:, 3]

    # interpolate where the net current into LIM changes sign
    changes = np.where(np.sign(net[:-1]) != np.sign(net[1:]))[0]
    if len(changes) == 0:
        raise RuntimeError(f"the limiter never balances at {corner}, seed {seed}")
    k = changes[-1]
    fraction = net[k] / (net[k] - net[k + 1])
    return 1000 * (output[k] + fraction * (output[k + 1] - output[k]))


def main(corner, samples, groups):
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        nominal = limit(corner, 1, GROUPS["none"], folder)
        print(f"limit_spread: {corner}, no mismatch: {nominal:.2f} mA", flush=True)
        for group in groups:
            values = [limit(corner, seed, GROUPS[group], folder) for seed in range(1, samples + 1)]
            print(f"limit_spread: {corner}, {group}, {samples} samples: mean "
                  f"{statistics.mean(values):.2f} mA, sigma {statistics.pstdev(values):.2f} mA, "
                  f"{min(values):.2f} to {max(values):.2f} mA", flush=True)


if __name__ == "__main__":
    if len(sys.argv) < 3 or sys.argv[1] not in CORNERS:
        sys.exit(f"usage: limit_spread.py {{{','.join(CORNERS)}}} SAMPLES [{' '.join(GROUPS)}]")
    main(sys.argv[1], int(sys.argv[2]), sys.argv[3:] or list(GROUPS))
