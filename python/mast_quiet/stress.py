"""Largest gate voltage over the MOS devices of an ngspice `show` listing."""

from dataclasses import dataclass
from pathlib import Path

from .measure import MeasurementError

MOS_HEADER = "PSP103VA"


@dataclass
class GateStress:
    volts: float
    device: str
    terminal: str
    devices: int


def _numbers(fields, path, number):
    try:
        return [float(value) for value in fields]
    except ValueError:
        raise MeasurementError(f"{path}:{number}: not a voltage in {' '.join(fields)!r}") from None


def gate_stress(path):
    """Worst |Vgs| or |Vgd| of every PSP MOS device in `show all : vgs vds` output."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such device listing (did the op run?)")
    worst = None
    devices = 0
    in_mos = False
    names = vgs = None
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if fields[0].endswith(":"):
                in_mos = fields[0] == MOS_HEADER + ":"
                continue
            if not in_mos:
                continue
            key, values = fields[0], fields[1:]
            if key == "device":
                names, vgs = values, None
            elif key == "model":
                continue
            elif key == "vgs":
                vgs = _numbers(values, path, number)
            elif key == "vds":
                vds = _numbers(values, path, number)
                if names is None or vgs is None or not len(names) == len(vgs) == len(vds):
                    raise MeasurementError(f"{path}:{number}: vds without matching device and vgs rows")
                for name, gate_source, drain_source in zip(names, vgs, vds):
                    devices += 1
                    for terminal, volts in (("gs", abs(gate_source)), ("gd", abs(gate_source - drain_source))):
                        if worst is None or volts > worst.volts:
                            worst = GateStress(volts, name, terminal, 0)
                names = vgs = None
            else:
                raise MeasurementError(f"{path}:{number}: unexpected row {key!r}")
    if worst is None:
        raise MeasurementError(f"{path}: no MOS device listed")
    worst.devices = devices
    return worst
