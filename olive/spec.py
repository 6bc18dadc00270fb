# ============================================================================
# olive/spec.py  Cell generator spec reader
# ============================================================================
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from olive import layers

DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
KINDS = ("logic", "tap", "fill")
WIRE_LAYERS = ("Metal1",)
SUPPLIES = ("VDD", "VSS", "VNW", "VPW")


class SpecError(Exception):
    pass


@dataclass
class Strip:
    device: str
    width: float
    nets: list


@dataclass
class Gate:
    column: int
    track: float
    side: str


@dataclass
class Wire:
    net: str
    layer: str
    path: list


@dataclass
class Spec:
    name: str
    kind: str
    sites: int
    ports: list
    nets: list = field(default_factory=list)
    strips: dict = field(default_factory=dict)
    gates: list = field(default_factory=list)
    wires: list = field(default_factory=list)
    path: Path = None


def _line(text, needle):
    """First line of the spec that holds needle, for messages."""
    for number, line in enumerate(text.splitlines(), start=1):
        if needle in line:
            return number
    return 1


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: cell spec is missing")
    text = path.read_text()
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from None

    def fail(needle, message):
        raise SpecError(f"{path}:{_line(text, needle)}: {message}")

    for key in ("name", "kind", "sites", "ports"):
        if key not in data:
            raise SpecError(f"{path}:1: missing key {key}")
    known = {"name", "kind", "sites", "ports", "nets", "nmos", "pmos", "gate", "wire"}
    for key in data:
        if key not in known:
            fail(key, f"unknown key {key}")
    if data["kind"] not in KINDS:
        fail(data["kind"], f"unknown kind {data['kind']!r}")
    if not isinstance(data["sites"], int) or data["sites"] < 1:
        fail("sites", "sites must be a whole number of at least 1")
    ports = list(data["ports"])
    for supply in SUPPLIES:
        if supply not in ports:
            fail("ports", f"ports must hold {supply}")
    nets = ports + list(data.get("nets", []))
    spec = Spec(data["name"], data["kind"], data["sites"], ports, list(data.get("nets", [])), path=path)

    def net(name):
        if name not in nets:
            fail(f'"{name}"', f"unknown net {name}")
        return name

    for kind in ("nmos", "pmos"):
        if kind not in data:
            continue
        entry = data[kind]
        device = entry.get("device", DEVICES[kind])
        if device != DEVICES[kind]:
            fail(device, f"unknown device {device} for the {kind} band")
        strip = entry.get("strip", [])
        if len(strip) < 3 or len(strip) % 2 == 0:
            fail("strip", f"{kind} strip must alternate diffusion and gate nets, odd length 3 or more")
        spec.strips[kind] = Strip(device, float(entry["w"]), [net(name) for name in strip])
    for entry in data.get("gate", []):
        net(entry["net"])
        column = entry["column"]
        if column % 2 != 1:
            fail("column", f"gate column {column} is a diffusion column")
        spec.gates.append(Gate(column, float(entry["track"]), entry.get("side", "left")))
    for entry in data.get("wire", []):
        layer = entry.get("layer", "")
        try:
            layers.lookup(layer)
        except layers.LayerError:
            fail(f'"{layer}"', f"unknown layer {layer}")
        if layer not in WIRE_LAYERS:
            fail(f'"{layer}"', f"wires are drawn on {', '.join(WIRE_LAYERS)} only")
        spec.wires.append(Wire(net(entry["net"]), layer, [tuple(point) for point in entry["path"]]))
    if spec.kind == "logic" and not spec.strips:
        fail("kind", "a logic cell needs an nmos or pmos strip")
    return spec
