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


def _line(text, needle, start=1):
    """First line at or after start that holds needle outside a comment, for messages."""
    for number, line in enumerate(text.splitlines(), start=1):
        if number >= start and needle in line.split("#", 1)[0]:
            return number
    return start


def _key_line(text, key, start=1):
    """Line at or after start where key is given a value."""
    pattern = re.compile(rf"^\s*{re.escape(key)}\s*=")
    for number, line in enumerate(text.splitlines(), start=1):
        if number >= start and pattern.match(line):
            return number
    return start


def _table_line(text, name, index=0):
    """Line of the header of table name ([name], or the index-th [[name]])."""
    pattern = re.compile(rf"^\s*\[\[?\s*{re.escape(name)}\s*\]\]?")
    found = [number for number, line in enumerate(text.splitlines(), start=1) if pattern.match(line)]
    return found[index] if index < len(found) else 1


TABLE_KEYS = {
    "nmos": ({"w", "strip"}, {"device"}),
    "pmos": ({"w", "strip"}, {"device"}),
    "gate": ({"net", "column", "track"}, {"side"}),
    "wire": ({"net", "layer", "path"}, set()),
}


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: cell spec is missing")
    text = path.read_text()
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        where = re.search(r"at line (\d+)", str(error))
        raise SpecError(f"{path}:{where.group(1) if where else 1}: {error}") from None

    def fail(needle, message, start=1):
        raise SpecError(f"{path}:{_line(text, needle, start)}: {message}")

    def fail_at(number, message):
        raise SpecError(f"{path}:{number}: {message}")

    def check_table(name, entry, index=0):
        header = _table_line(text, name, index)
        if not isinstance(entry, dict):
            fail_at(header, f"{name} must be a table")
        needed, optional = TABLE_KEYS[name]
        for key in entry:
            if key not in needed | optional:
                fail_at(_key_line(text, key, header), f"unknown key {key} in [{name}]")
        for key in sorted(needed - set(entry)):
            fail_at(header, f"missing key {key} in [{name}]")
        return header

    for key in ("name", "kind", "sites", "ports"):
        if key not in data:
            raise SpecError(f"{path}:1: missing key {key}")
    known = {"name", "kind", "sites", "ports", "nets", "nmos", "pmos", "gate", "wire"}
    for key in data:
        if key not in known:
            fail_at(_key_line(text, key), f"unknown key {key}")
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
        header = check_table(kind, entry)
        device = entry.get("device", DEVICES[kind])
        if device != DEVICES[kind]:
            fail(device, f"unknown device {device} for the {kind} band", header)
        strip = entry["strip"]
        if not isinstance(strip, list) or len(strip) < 3 or len(strip) % 2 == 0:
            fail_at(_key_line(text, "strip", header),
                    f"{kind} strip must alternate diffusion and gate nets, odd length 3 or more")
        if not isinstance(entry["w"], (int, float)) or entry["w"] <= 0:
            fail_at(_key_line(text, "w", header), f"{kind} width w must be a positive number in um")
        spec.strips[kind] = Strip(device, float(entry["w"]), [net(name) for name in strip])
    for index, entry in enumerate(data.get("gate", [])):
        check_table("gate", entry, index)
        net(entry["net"])
        column = entry["column"]
        if column % 2 != 1:
            fail("column", f"gate column {column} is a diffusion column")
        spec.gates.append(Gate(column, float(entry["track"]), entry.get("side", "left")))
    for index, entry in enumerate(data.get("wire", [])):
        check_table("wire", entry, index)
        layer = entry["layer"]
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
