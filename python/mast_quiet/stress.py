"""Gate stress of every MOS device over a transient."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import MeasurementError

MOS_MODEL_TYPES = {"psp103va", "pspnqs103va"}
OTHER_MODEL_TYPES = {"r3_cmc"}
NODES_PER_LINE = 20


@dataclass
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass
class GateStress:
    volts: float
    device: str
    terminal: str
    time: float
    devices: int


def _cards(path):
    """Fields of each card in an ngspice `listing expand`, with the card's line in that file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such listing (did the deck write it?)")
    for number, line in enumerate(path.open(), start=1):
        head, colon, card = line.partition(" : ")
        if colon and head.strip().isdigit() and card.strip():
            yield number, card.split()


def mos_devices(path):
    """MOS devices of an expanded listing, with their terminal nodes.

    Devices of the OSDI models (letter n) are sorted by their model's type. A type that is
    neither MOS nor known to be something else stops the measurement, so no transistor can
    go unread. Built-in MOSFETs (letter m) are taken as they are.
    """
    model_types = {}
    instances = []
    for number, fields in _cards(path):
        if fields[0] == ".model" and len(fields) >= 3:
            model_types[fields[1]] = fields[2]
        elif fields[0][0] in "mn" and not fields[0].startswith("."):
            if len(fields) < 6:
                raise MeasurementError(f"{path}:{number}: device {fields[0]} without four nodes and a model")
            instances.append((number, fields))

    devices = []
    for number, fields in instances:
        name = fields[0]
        if name[0] == "n":
            model_type = model_types.get(fields[5])
            if model_type is None:
                raise MeasurementError(f"{path}:{number}: model {fields[5]} of {name} is not listed")
            if model_type in OTHER_MODEL_TYPES:
                continue
            if model_type not in MOS_MODEL_TYPES:
                raise MeasurementError(f"{path}:{number}: {name} has model type {model_type}, neither MOS nor known")
        devices.append(Mos(name, *fields[1:5]))
    if not devices:
        raise MeasurementError(f"{path}: no MOS device listed")
    return devices


def write_save_script(devices, path):
    """Write an ngspice script that sets stress_nodes to every node a MOS terminal touches."""
    nodes = sorted({node for device in devices for node in (device.drain, device.gate, device.source)} - {"0"})
    lines = ["*ng_script", "set stress_nodes = ( )"]
    for start in range(0, len(nodes), NODES_PER_LINE):
        chunk = " ".join(f"v({node})" for node in nodes[start:start + NODES_PER_LINE])
        lines.append(f"set stress_nodes = ( $stress_nodes {chunk} )")
    Path(path).write_text("\n".join(lines) + "\n")
    return len(nodes)


def read_raw(path):
    """Vector names and data of a real ngspice binary rawfile, one row a time point."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such rawfile (did the transient run?)")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path}: not a binary rawfile")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    if fields.get("Flags", "").split() != ["real"]:
        raise MeasurementError(f"{path}: flags {fields.get('Flags')!r}, expected real data")
    variables = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    start = header.index("Variables:") + 1
    names = [line.split()[1].lower() for line in header[start:start + variables]]
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size != variables * points:
        raise MeasurementError(f"{path}: {data.size} values where {variables} x {points} were announced")
    if points < 2:
        raise MeasurementError(f"{path}: {points} time points")
    if not np.isfinite(data).all():
        raise MeasurementError(f"{path}: values that are not finite")
    return names, data.reshape(points, variables)


class Waves:
    """Node voltages of a rawfile by node name, with ground at zero."""

    def __init__(self, names, data):
        if names[0] != "time":
            raise MeasurementError(f"first vector is {names[0]}, not time")
        self.data = data
        self.time = data[:, 0]
        self.index = {name[2:-1]: column for column, name in enumerate(names)
                      if name.startswith("v(") and name.endswith(")")}

    def node(self, name):
        if name == "0":
            return np.zeros(len(self.time))
        if name not in self.index:
            raise MeasurementError(f"node {name} was not saved")
        return self.data[:, self.index[name]]


def gate_stress(devices, waves, window=None):
    """Largest |Vgs| or |Vgd| of any device over the time points that window selects."""
    if window is None:
        window = np.ones(len(waves.time), dtype=bool)
    if not window.any():
        raise MeasurementError("the time window holds no point")
    unread = sorted({node for device in devices for node in (device.drain, device.gate, device.source)
                     if node != "0" and node not in waves.index})
    if unread:
        shown = ", ".join(unread[:5]) + (" and more" if len(unread) > 5 else "")
        raise MeasurementError(f"{len(unread)} MOS terminal nodes were not saved: {shown}")
    worst = None
    for device in devices:
        gate = waves.node(device.gate)[window]
        for terminal, other in (("gs", device.source), ("gd", device.drain)):
            volts = np.abs(gate - waves.node(other)[window])
            point = int(np.argmax(volts))
            if worst is None or volts[point] > worst.volts:
                worst = GateStress(float(volts[point]), device.name, terminal,
                                   float(waves.time[window][point]), len(devices))
    return worst
