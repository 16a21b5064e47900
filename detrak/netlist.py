"""Reader for the hand-written cell schematics cells/CELL.spice."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import rules as rule_table


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str          # n or p
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float


@dataclass(frozen=True)
class Netlist:
    name: str
    ports: tuple
    devices: tuple
    path: str

    @property
    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found |= {device.drain, device.gate, device.source, device.body}
        return sorted(found)


_NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(u|n)?$", re.I)


def _length(text, where):
    match = _NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the size {text!r}")
    value = float(match.group(1))
    unit = (match.group(2) or "").lower()
    if unit == "n":
        value *= 1e-3
    return round(value, 6)


def _lines(text):
    merged = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and merged:
            merged[-1] += " " + line.lstrip()[1:]
        else:
            merged.append(line.strip())
    return merged


def read(path, ports=None, rules=None, bodies=("VNB", "VPB")):
    """Read one subcircuit; ports, if given, is the port list the cell must have."""
    rules = rules or rule_table.load()
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such schematic")
    lines = _lines(path.read_text())
    subckts = [line for line in lines if line.lower().startswith(".subckt")]
    if len(subckts) != 1:
        raise NetlistError(f"{path}: expected one .subckt, found {len(subckts)}")
    head = subckts[0].split()
    if len(head) < 2:
        raise NetlistError(f"{path}: .subckt without a name")
    name, found_ports = head[1], tuple(head[2:])
    if path.stem != name:
        raise NetlistError(f"{path}: subcircuit {name} does not match the file name")
    if len(set(found_ports)) != len(found_ports):
        raise NetlistError(f"{path}: {name} repeats a port")
    if ports is not None:
        missing = [p for p in ports if p not in found_ports]
        extra = [p for p in found_ports if p not in ports]
        if missing:
            raise NetlistError(f"{path}: {name} is missing port {' '.join(missing)}")
        if extra:
            raise NetlistError(f"{path}: {name} has unexpected port {' '.join(extra)}")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError(f"{path}: {name} has no .ends")

    models = {rules.devices["nfet"]: "n", rules.devices["pfet"]: "p"}
    devices = []
    inside = False
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            inside = True
            continue
        if lower.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        if line[0] in "xXmM":
            words = line.split()
            positional = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            where = f"{path}: {words[0]}"
            if len(positional) != 5:
                raise NetlistError(f"{where}: expected drain gate source body model")
            drain, gate, source, body, model = positional
            if model not in models:
                raise NetlistError(f"{where}: unknown device {model}")
            for key in params:
                if key not in ("w", "l"):
                    raise NetlistError(f"{where}: unsupported parameter {key}")
            if "w" not in params or "l" not in params:
                raise NetlistError(f"{where}: W and L are both needed")
            width = _length(params["w"], where)
            length = _length(params["l"], where)
            if width < rules.devices["min_width"] - 1e-9:
                raise NetlistError(
                    f"{where}: width {width} um is under {rules.devices['min_width']} um")
            strip = rules.n_strip if models[model] == "n" else rules.p_strip
            room = round(strip[1] - strip[0], 6)
            count = math.ceil(width / room - 1e-9)
            if width / count < rules.devices["min_width"] - 1e-9:
                raise NetlistError(
                    f"{where}: width {width} um folds into {count} fingers of {width / count:.3f} um on the "
                    f"{room} um {models[model]} strip, under the {rules.devices['min_width']} um minimum; "
                    f"use up to {room} um or at least {2 * rules.devices['min_width']:g} um")
            if abs(length - rules.devices["length"]) > 1e-9:
                raise NetlistError(f"{where}: length {length} um, the template has {rules.devices['length']} um")
            devices.append(Device(words[0], models[model], drain, gate, source, body, width, length))
        elif line.startswith("."):
            raise NetlistError(f"{path}: unexpected {line.split()[0]} inside {name}")
        else:
            raise NetlistError(f"{path}: unknown element {line.split()[0]}")
    names = [d.name for d in devices]
    if len(set(names)) != len(names):
        raise NetlistError(f"{path}: repeated device name")
    for device in devices:
        expected = bodies[0] if device.kind == "n" else bodies[1]
        if device.body != expected:
            raise NetlistError(f"{path}: {device.name} body is {device.body}, expected {expected}")
    return Netlist(name, found_ports, tuple(devices), str(path))


def check_cell_rules(schematic, cell):
    """The cell rules of the library: an input drives only gates, and no output drives
    a gate inside the cell, so that each output comes from a stage of its own and its
    load changes no other output's delay."""
    for device in schematic.devices:
        for pin in cell.inputs:
            if pin in (device.source, device.drain):
                raise NetlistError(f"{schematic.path}: input {pin} reaches the diffusion of {device.name}; "
                                   "an input drives only gates")
        if device.gate in cell.outputs:
            raise NetlistError(f"{schematic.path}: output {device.gate} drives the gate of {device.name}; "
                               "an output drives no logic inside its cell")
    for pin in cell.outputs:
        if not any(pin in (d.source, d.drain) for d in schematic.devices):
            raise NetlistError(f"{schematic.path}: output {pin} is driven by no device")
