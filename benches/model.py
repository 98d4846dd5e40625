#!/usr/bin/env python3
"""Model of the core against its transistors."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))

from mast_quiet.measure import MeasurementError, load_wrdata, phase_margin, psr_db  # noqa: E402
from mast_quiet.model import (RESPONSES, ModelError, Regulator, fit_parameters, load_parameters,  # noqa: E402
                              sweep, write_parameters)
from mast_quiet.spice_number import spice_number  # noqa: E402
from trim import environment  # noqa: E402

BLOCKS = ["ota", "follower", "pass_array", "iloop_gi"]
CONDITIONS = {"iload": 0.02, "esr": 0.01, "vrange": 1.8}

# core nets as the block deck names them; LIN and LREF are joined to SENSE and VOUT in ldo_top
DECK_NETS = {"vin": "vin", "vss": "0", "vout": "vout", "vfb": "inp", "vref": "vref", "hold_b": "hold",
             "e": "e", "vbn": "vbn", "vbnc": "vbnc", "vbp": "vbp", "vbpc": "vbpc", "sense": "sense",
             "hp": "hp", "gin": "gin", "gref": "gref", "lin": "sense", "lref": "vout", "g": "g", "fe": "fe",
             "fd": "fd", "tail": "tail", "tsw": "tsw"}

TITLE = {"blocks": "Model parameters from the core's blocks", "psr": "Supply rejection of the whole regulator",
         "loop": "Loop gains of the regulator"}


class BenchError(Exception):
    pass


def subcircuits(text):
    """Bodies of the subcircuits in a netlist, by lower-case name, with their port lists."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\.ends", text):
        ports = match.group(2).replace("\n+", " ").split()
        found[match.group(1).lower()] = ([port.lower() for port in ports if "=" not in port], match.group(3))
    return found


def block_ports():
    """For each block instance of the core's schematic, the core net on each of the block's ports."""
    core = subcircuits((ROOT / "circuits/ldo_core.sp").read_text())["ldo_core"][1]
    mapping = {}
    for line in core.splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0].upper().startswith("X") or words[-1].lower() not in BLOCKS:
            continue
        block = words[-1].lower()
        ports = subcircuits((ROOT / f"circuits/{block}.sp").read_text())[block][0]
        nets = [net.lower() for net in words[1:-1]]
        mapping[words[0].lower()] = (block, dict(zip(nets, ports)))
    return mapping


def wiring(netlist):
    """The extraction's wiring capacitors, placed on the block deck's nets or inside the blocks.

    A capacitor from a block's inside to a core net that is not one of the block's ports reaches
    that net through an extra port, core_NET. One between the insides of two blocks, or on a net
    that the block deck lacks, has no place and is counted as left out.
    """
    core = subcircuits(netlist).get("ldo_core")
    if core is None:
        raise BenchError("the netlist holds no ldo_core")
    instances = block_ports()
    top, inside, left_out, total = [], {block: [] for block in BLOCKS}, 0.0, 0.0
    extra = {block: set() for block in BLOCKS}
    for line in core[1].splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("C"):
            continue
        farads = spice_number(words[3])
        total += farads
        ends = [word.lower() for word in words[1:3]]
        owners = []
        for net in ends:
            prefix = net.split("_", 1)[0]
            owners.append(prefix if "_" in net and prefix in instances else None)
        if owners[0] is None and owners[1] is None:
            nets = [DECK_NETS.get(net) for net in ends]
            if None in nets:
                left_out += farads
                continue
            top.append(f"{words[0]} {nets[0]} {nets[1]} {farads:.6g}")
            continue
        owner = owners[0] or owners[1]
        block, ports = instances[owner]
        local = []
        for net, net_owner in zip(ends, owners):
            if net_owner == owner:
                local.append(net.split("_", 1)[1])
            elif net_owner is None and net in ports:
                local.append(ports[net])
            elif net_owner is None and net in DECK_NETS:
                local.append(f"core_{net}")
            else:
                local = None
                break
        if local is None:
            left_out += farads
            continue
        extra[block].update(name[5:] for name in local if name.startswith("core_"))
        inside[block].append(f"{words[0]} {local[0]} {local[1]} {farads:.6g}")
    return top, inside, extra, left_out, total


def add_ports(blocks, deck, extra):
    """Extra ports for the wiring that reaches core nets, on each block and on its instance in the deck."""
    for block in BLOCKS:
        nets = sorted(extra[block])
        if not nets:
            continue
        blocks, count = re.subn(rf"(?im)^(\.subckt\s+{block}\b[^\n]*)$",
                                lambda match: match.group(1) + "".join(f" core_{net}" for net in nets), blocks)
        if count != 1:
            raise BenchError(f"{block}: {count} definitions to give extra ports")
        deck, count = re.subn(rf"(?im)^(X\w+\s[^\n]*?)\s+{block}\s*$",
                              lambda match: match.group(1) + "".join(f" {DECK_NETS[net]}" for net in nets)
                              + f" {block}", deck)
        if count != 1:
            raise BenchError(f"{block}: {count} instances in the block deck")
    return blocks, deck


# kit devices and how many nets each takes
DEVICE_NETS = {"sg13_hv_pmos": 4, "sg13_hv_nmos": 4, "rhigh": 3, "rppd": 3, "cap_cmim": 2}


def device(words, where):
    """Model and nets of one device line, with the parameters that follow them."""
    model_at = next((k for k, word in enumerate(words) if "=" in word), len(words)) - 1
    model = words[model_at].lower()
    if model not in DEVICE_NETS or model_at - 1 != DEVICE_NETS[model]:
        raise BenchError(f"{where}: {words[0]} is not a kit device that the block deck knows")
    return model, [net.lower() for net in words[1:model_at]], words[model_at + 1:]


def device_key(model, nets):
    """What a device is, whichever way round its symmetric terminals were extracted."""
    if DEVICE_NETS[model] == 4:
        return model, frozenset((nets[0], nets[2])), nets[1], nets[3]
    return (model, frozenset(nets[:2])) + tuple(nets[2:])


def extracted_blocks(netlist, inside):
    """The blocks rebuilt from the extracted core's own devices, each with its wiring.

    Every device is given to the block whose inner net it touches, or else to the block of the
    schematic device that it matches on model and nets. A device with every terminal on one net
    (a dummy finger) does nothing and is dropped. Returns the blocks' text, the number of devices
    given to them and the number of dummies dropped.
    """
    core = subcircuits(netlist).get("ldo_core")
    if core is None:
        raise BenchError("the netlist holds no ldo_core")
    instances = block_ports()

    # schematic devices by what they are, on the core's nets
    owners = {}
    for instance, (block, ports) in instances.items():
        port_net = {port: net for net, port in ports.items()}
        for line in subcircuits((ROOT / f"circuits/{block}.sp").read_text())[block][1].splitlines():
            words = line.split(";")[0].split()
            if not words or not words[0].upper().startswith("X"):
                continue
            model, nets, _ = device(words, f"circuits/{block}.sp")
            flat = [port_net.get(net, f"{instance}_{net}") for net in nets]
            owners.setdefault(device_key(model, flat), set()).add(instance)

    # give each extracted device to its block, on the block's port names
    lines = {instance: [] for instance in instances}
    dummies = 0
    for line in core[1].splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model, nets, parameters = device(words, "extracted ldo_core")
        if len(set(nets)) == 1:
            dummies += 1
            continue
        inner = {net.split("_", 1)[0] for net in nets if "_" in net and net.split("_", 1)[0] in instances}
        candidates = inner or owners.get(device_key(model, nets), set())
        if len(candidates) != 1:
            raise BenchError(f"extracted {words[0]} ({model} on {' '.join(nets)}) matches no single block")
        instance = candidates.pop()
        ports = {net.lower(): port for net, port in instances[instance][1].items()}
        local = []
        for net in nets:
            if net.startswith(f"{instance}_"):
                local.append(net.split("_", 1)[1])
            elif net in ports:
                local.append(ports[net])
            else:
                raise BenchError(f"extracted {words[0]} reaches {net}, which is no port of {instance}")
        lines[instance].append(" ".join([words[0], *local, model, *parameters]))

    # write each block with its wiring
    text = []
    for instance, (block, _) in instances.items():
        ports = subcircuits((ROOT / f"circuits/{block}.sp").read_text())[block][0]
        text += [f".subckt {block} {' '.join(ports)}", "* devices from the extraction", *lines[instance]]
        if inside[block]:
            text += ["* wiring from the extraction", *inside[block]]
        text += [f".ends {block}", ""]
    return "\n".join(text), sum(len(block_lines) for block_lines in lines.values()), dummies


def blocks_with_wiring(inside, netlist):
    """The blocks' schematics, each with the extraction's capacitors on its inner nets.

    A block that the netlist defines already (the core's schematic) is taken from there.
    """
    defined = subcircuits(netlist)
    text = []
    for block in BLOCKS:
        if block in defined:
            if inside[block]:
                raise BenchError(f"{block} is in the netlist already, so its wiring has no place")
            continue
        source = (ROOT / f"circuits/{block}.sp").read_text()
        if inside[block]:
            lines = "\n".join(["* wiring from the extraction"] + inside[block]) + "\n"
            source = re.sub(r"(?im)^\.ends", lines + ".ends", source, count=1)
        text.append(source)
    return "\n".join(text)


def parameters_line(header):
    """Conditions the header does not set, at the supply-rejection row's values."""
    present = {match.lower() for match in re.findall(r"(?im)^\.param\s+(\w+)", header)}
    values = {name: float(os.environ.get(f"SIGNOFF_{name.upper()}", value)) for name, value in CONDITIONS.items()}
    missing = [f"{name}={value:g}" for name, value in values.items() if name not in present]
    return (".param " + " ".join(missing)) if missing else "", values


def body(path):
    """A project deck without its title and its own conditions, with $ROOT resolved."""
    lines = path.read_text().splitlines()[1:]
    kept = [line for line in lines if not re.match(r"(?i)^\.param\s+iload=", line)]
    return "\n".join(kept).replace("$ROOT", str(ROOT)) + "\n"


def write_deck(path, title, header, netlist, conditions, text):
    path.write_text(f"* {title}\n.include {header}\n.include {netlist}\n{conditions}\n{text}")


def run_spice(run_dir, deck, outputs):
    """Run one deck in batch; any failure, or an output it did not write, stops the bench."""
    log = deck.with_suffix(".log")
    for name in outputs:
        (run_dir / name).unlink(missing_ok=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck.name)], cwd=run_dir, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"(?i)^\s*error\b", line)
              or re.search(r"(?i)timestep too small|singular matrix|not regulated", line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{deck.name} failed (exit {result.returncode}): {'; '.join(errors[:3])}")
    missing = [name for name in outputs if not (run_dir / name).is_file()]
    if missing:
        raise BenchError(f"{deck.name} wrote no {', '.join(missing)}")
    return text


def board_network():
    """C_O and L_ESL of the board's output capacitor, as benches/lib/board.sp has them."""
    text = (ROOT / "benches/lib/board.sp").read_text()
    values = {}
    for name, key in (("Cout", "C_O"), ("Lesl", "L_ESL")):
        match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+(\S+)", text)
        if not match:
            raise BenchError(f"board.sp has no {name}")
        values[key] = spice_number(match.group(1))
    return values


def main():
    run_dir = Path(environment("DIR"))
    header_path = environment("HEADER")
    netlist_path = environment("NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    header = Path(header_path).read_text()
    netlist = Path(netlist_path).read_text()
    conditions, values = parameters_line(header)
    # MODEL_WIRING=0 leaves the extraction's wiring out and MODEL_DEVICES=schematic takes the
    # schematic's blocks, so that a run can show what each part of the extraction moves.
    with_wiring = os.environ.get("MODEL_WIRING", "1") != "0"
    with_devices = os.environ.get("MODEL_DEVICES", "extracted") != "schematic"
    print(f"model: {corner} corner, {values['iload'] * 1e3:g} mA, {values['vrange']:g} V range, "
          f"ESR {values['esr'] * 1e3:g} mOhm", flush=True)

    # rebuild the blocks from the extracted core, or take the schematic's, with the wiring placed
    top, inside, extra, left_out, total = wiring(netlist)
    if not with_wiring:
        top, inside, extra = [], {block: [] for block in BLOCKS}, {block: set() for block in BLOCKS}
    placed = sum(spice_number(line.split()[3]) for line in top + sum(inside.values(), []))
    defined = subcircuits(netlist)
    if with_devices and not any(block in defined for block in BLOCKS):
        blocks, devices, dummies = extracted_blocks(netlist, inside)
        source = "the extracted core's devices and wiring, block by block"
        print(f"model: {devices} extracted devices given to the blocks, {dummies} dummies dropped", flush=True)
    else:
        blocks = blocks_with_wiring(inside, netlist)
        source = ("schematic blocks with the extraction's wiring capacitance" if placed > 0
                  else "schematic blocks")
    print(f"model: parameters from {source}; {placed * 1e12:.3f} pF of {total * 1e12:.3f} pF of wiring placed, "
          f"{left_out * 1e12:.3f} pF left out, between two blocks' insides or on floating nets", flush=True)
    blocks, deck_body = add_ports(blocks, body(ROOT / "benches/model_blocks.sp"), extra)
    (run_dir / "model_wired_blocks.sp").write_text(blocks)
    block_text = (f".include {run_dir / 'model_wired_blocks.sp'}\n"
                  + ("* wiring between the blocks, from the extraction\n" + "\n".join(top) + "\n" if top else "")
                  + deck_body)

    # simulate the blocks and fit the model
    decks = {name: run_dir / f"model_{name}.sp" for name in TITLE}
    write_deck(decks["blocks"], TITLE["blocks"], header_path, netlist_path, conditions, block_text)
    print("model: simulating the blocks", flush=True)
    log = run_spice(run_dir, decks["blocks"], [f"{name}.txt" for name in RESPONSES])
    match = re.search(r"model_blocks: operating point vout (\S+)", log)
    print(f"model: blocks regulate at {float(match.group(1)):.4f} V" if match else "model: no operating point", flush=True)
    responses = {name: load_wrdata(run_dir / f"{name}.txt") for name in RESPONSES}
    parameters = fit_parameters(responses, values["esr"], board_network())
    parameter_file = run_dir / "model_parameters.json"
    write_parameters(parameter_file, parameters, corner=corner, source=source, **values)

    # whole regulator: supply rejection and both loops on the netlist as given
    write_deck(decks["psr"], TITLE["psr"], header_path, netlist_path, conditions, body(ROOT / "benches/psr.sp"))
    print("model: simulating the whole regulator's supply rejection", flush=True)
    run_spice(run_dir, decks["psr"], ["psr.txt"])
    freq, gain = load_wrdata(run_dir / "psr.txt")
    transistor = {"psr_10k_db": psr_db(freq, gain, 1e4), "psr_1m_db": psr_db(freq, gain, 1e6)}
    write_deck(decks["loop"], TITLE["loop"], header_path, netlist_path, conditions, body(ROOT / "benches/loop.sp"))
    print("model: simulating the loop gains", flush=True)
    run_spice(run_dir, decks["loop"], ["loop_v.txt", "loop_i.txt"])
    transistor["pm_vloop_deg"] = phase_margin(*load_wrdata(run_dir / "loop_v.txt")).pm_deg
    transistor["pm_iloop_deg"] = phase_margin(*load_wrdata(run_dir / "loop_i.txt")).pm_deg

    # model from its parameter file
    regulator = Regulator(load_parameters(parameter_file))
    model_freq = sweep()
    model_gain = regulator.supply_gain(model_freq)
    np.savetxt(run_dir / "model_psr.txt", np.column_stack([model_freq, model_gain.real, model_gain.imag]))
    vloop, iloop = regulator.margins(sweep(1e-2, 100e6))
    model = {"psr_10k_db": regulator.psr_db(1e4), "psr_1m_db": regulator.psr_db(1e6),
             "pm_vloop_deg": vloop.pm_deg, "pm_iloop_deg": iloop.pm_deg}
    tracking = regulator.gate_tracking([1e6])[0]

    # report
    print("model: parameters (SI units)")
    for name, value in parameters.items():
        print(f"model:   {name:6s} {value:.5g}")
    print(f"model: gate tracking error at 1 MHz {abs(1 - tracking):.4f}, I-loop peak gain {iloop.peak_gain:.3g}")
    for name in model:
        print(f"model_{name} = {model[name]:.3f}")
        print(f"transistor_{name} = {transistor[name]:.3f}")
    print(f"psr_1m_error_db = {model['psr_1m_db'] - transistor['psr_1m_db']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasurementError, ModelError, OSError) as error:
        print(f"model: failed, {error}", flush=True)
        sys.exit(1)
