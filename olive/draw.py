# ============================================================================
# olive/draw.py  Cell layout generator on klayout.db
# ============================================================================
import math
import os
import tempfile
from pathlib import Path

import klayout.db as db

from olive import layers, rules as rule_table, spec as spec_reader, template as row_template

DBU = 0.001


class DrawError(Exception):
    pass


def snap(value, grid):
    return round(round(value / grid) * grid, 6)


def snap_up(value, grid):
    return row_template.snap_up(value, grid)


class Builder:
    def __init__(self, name, width, rules, template):
        self.rules, self.template = rules, template
        self.width, self.height = width, template.height
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.pins = []

    def index(self, name):
        layer, datatype = layers.lookup(name)
        return self.layout.layer(layer, datatype)

    def box(self, name, left, bottom, right, top):
        if right - left <= 0 or top - bottom <= 0:
            raise DrawError(f"empty {name} box at ({left}, {bottom})")
        self.cell.shapes(self.index(name)).insert(db.DBox(left, bottom, right, top))
        return (left, bottom, right, top)

    def region(self, name, region):
        self.cell.shapes(self.index(name)).insert(region)

    def label(self, metal, net, box):
        left, bottom, right, top = box
        self.box(f"{metal}.pin", *box)
        text = db.DText(net, db.DTrans((left + right) / 2, (bottom + top) / 2))
        text.size = 0.2
        self.cell.shapes(self.index(f"{metal}.text")).insert(text)

    # ------------------------------------------------------------------------
    # Frame shared by every cell
    # ------------------------------------------------------------------------
    def frame(self, psd_holes=()):
        t, width, height = self.template, self.width, self.height
        self.box("prBoundary.boundary", 0, 0, width, height)
        overhang = t.well_overhang
        self.box("nBuLay", -overhang, 0, width + overhang, height)
        self.box("NWell", 0, 0, width, t.strip_top)
        self.box("NWell", -overhang, t.nwell_bottom, width + overhang, height)
        implant = db.Region(self.dbox(0, t.psd_bottom, width, height))
        for hole in psd_holes:
            implant -= db.Region(self.dbox(*hole))
        self.region("pSD", implant)

        rail = t.rail_width / 2
        self.label("Metal1", "VSS", self.box("Metal1", 0, -rail, width, rail))
        self.label("Metal1", "VDD", self.box("Metal1", 0, height - rail, width, height + rail))
        bias = t.bias_rail_width / 2
        self.label("Metal2", "VPW", self.box("Metal2", 0, t.vpw_y - bias, width, t.vpw_y + bias))
        self.label("Metal2", "VNW", self.box("Metal2", 0, t.vnw_y - bias, width, t.vnw_y + bias))

    def dbox(self, left, bottom, right, top):
        return db.DBox(left, bottom, right, top).to_itype(DBU)

    # ------------------------------------------------------------------------
    # Contacts and vias
    # ------------------------------------------------------------------------
    def contacts(self, x_centre, bottom, top):
        """A column of contacts centred on x_centre within bottom..top; returns their y span."""
        r = self.rules
        pitch = r.cont_size + r.cont_space
        count = int(math.floor((top - bottom - r.cont_size) / pitch + 1e-9)) + 1
        if count < 1:
            raise DrawError("no room for a contact")
        span = (count - 1) * pitch + r.cont_size
        first = snap((bottom + top - span) / 2, r.grid)
        half = r.cont_size / 2
        for number in range(count):
            y = first + number * pitch
            self.box("Cont", x_centre - half, y, x_centre + half, y + r.cont_size)
        return first, first + span

    def via1(self, x_centre, y_centre):
        half = self.rules.via1_size / 2
        return self.box("Via1", x_centre - half, y_centre - half, x_centre + half, y_centre + half)


# ----------------------------------------------------------------------------
# Logic cells
# ----------------------------------------------------------------------------
def column_widths(spec, rules):
    """Width of each column along the strips: diffusions and gates, shared by both bands."""
    count = len(next(iter(spec.strips.values())).nets)
    for kind, strip in spec.strips.items():
        if len(strip.nets) != count:
            raise DrawError(f"{spec.path}: the nmos and pmos strips have different column counts")
    gate_nets = {}
    for kind, strip in spec.strips.items():
        for column in range(1, count, 2):
            gate_nets.setdefault(column, strip.nets[column])
            if gate_nets[column] != strip.nets[column]:
                raise DrawError(f"{spec.path}: gate column {column} has different nets in the two bands")

    end = rules.cont_active_enclosure + rules.cont_size + rules.cont_gate_space
    inner = 2 * rules.cont_gate_space + rules.cont_size
    widths, contacted = [], {}
    for column in range(count):
        if column % 2:
            widths.append(rules.gate_length)
            continue
        needs = 0.0
        for kind, strip in spec.strips.items():
            net = strip.nets[column]
            touched = contacted_net(spec, net)
            contacted[(kind, column)] = touched
            edge = column in (0, count - 1)
            if edge:
                needs = max(needs, end if touched else rules.active_extension)
            else:
                needs = max(needs, inner if touched else rules.poly_space)
        widths.append(snap_up(needs, rules.grid))
    return widths, contacted, gate_nets


def contacted_net(spec, net):
    """Diffusions of ports, wired nets and shared nets get contacts; a lone series node does not."""
    if net in spec.ports or any(wire.net == net for wire in spec.wires):
        return True
    uses = sum(strip.nets.count(net) for strip in spec.strips.values())
    return uses > 1


def draw_logic(builder, spec):
    r, t = builder.rules, builder.template
    builder.frame()
    widths, contacted, gate_nets = column_widths(spec, r)
    length = sum(widths)
    left = snap((builder.width - length) / 2, r.grid)
    if left < t.side_margin:
        raise DrawError(f"{spec.path}: {length:.3f} um of active does not fit {spec.sites} sites")
    edges = [left]
    for width in widths:
        edges.append(round(edges[-1] + width, 6))
    centre = [round((edges[i] + edges[i + 1]) / 2, 6) for i in range(len(widths))]
    # End contacts keep Cnt.c to the active edge and Cnt.f to the gate
    offset = r.cont_active_enclosure + r.cont_size / 2
    centre[0], centre[-1] = round(edges[0] + offset, 6), round(edges[-1] - offset, 6)

    bands = {}
    for kind, strip in spec.strips.items():
        limit = (t.nmos_top - t.nmos_bottom) if kind == "nmos" else (t.pmos_top - t.pmos_bottom)
        if strip.width > limit + 1e-9:
            raise DrawError(f"{spec.path}: {kind} width {strip.width} exceeds the band of {limit:.2f} um")
        if kind == "nmos":
            bands[kind] = (t.nmos_bottom, round(t.nmos_bottom + strip.width, 6))
        else:
            bands[kind] = (round(t.pmos_top - strip.width, 6), t.pmos_top)
        builder.box("Activ", edges[0], bands[kind][0], edges[-1], bands[kind][1])

    # Gates run through both bands
    low = min(band[0] for band in bands.values()) - r.poly_endcap
    high = max(band[1] for band in bands.values()) + r.poly_endcap
    for column in gate_nets:
        builder.box("GatPoly", edges[column], low, edges[column + 1], high)

    # Diffusion contacts and their straps
    strap = max(r.metal1_width, r.cont_size)
    straps = {}
    for kind, strip in spec.strips.items():
        bottom, top = bands[kind]
        for column in range(0, len(strip.nets), 2):
            if not contacted[(kind, column)]:
                continue
            net = strip.nets[column]
            first, last = builder.contacts(centre[column], bottom + r.cont_active_enclosure,
                                           top - r.cont_active_enclosure)
            low_end, high_end = first - r.metal1_cont_endcap, last + r.metal1_cont_endcap
            if net == "VSS" and kind == "nmos":
                low_end = 0
            if net == "VDD" and kind == "pmos":
                high_end = builder.height
            if net in ("VDD", "VSS") and not (low_end == 0 or high_end == builder.height):
                raise DrawError(f"{spec.path}: {net} diffusion in the {kind} band cannot reach its rail")
            half = strap / 2
            box = builder.box("Metal1", centre[column] - half, low_end, centre[column] + half, high_end)
            straps[(kind, column)] = (first + last) / 2
            builder.pins.append((net, box))

    # Gate contacts: a poly pad between the bands, a Metal1 strip one contact wide
    pad = snap_up(r.cont_size + 2 * r.cont_poly_enclosure, r.grid)
    strip = max(r.metal1_width, r.cont_size)
    length = snap_up(max(r.cont_size + 2 * r.metal1_cont_endcap, r.metal1_area / strip), 2 * r.grid)
    for gate in spec.gates:
        column = gate.column
        y = snap(gate.track * t.track, r.grid)
        if gate.side == "left" and column + 1 < len(centre):
            x = centre[column + 1] - strap / 2 - r.metal1_space - strip / 2
        elif gate.side == "right" and column >= 1:
            x = centre[column - 1] + strap / 2 + r.metal1_space + strip / 2
        else:
            x = centre[column]
        x = round(x, 6)
        poly = (round(x - pad / 2, 6), round(y - pad / 2, 6), round(x + pad / 2, 6), round(y + pad / 2, 6))
        if poly[2] < edges[column] or poly[0] > edges[column + 1]:
            raise DrawError(f"{spec.path}: gate pad of column {column} misses its gate")
        for kind, (bottom, top) in bands.items():
            if y - r.cont_size / 2 < top + r.poly_cont_active_space and y + r.cont_size / 2 > bottom - r.poly_cont_active_space:
                raise DrawError(f"{spec.path}: gate contact of column {column} lies too near the {kind} band")
        builder.box("GatPoly", *poly)
        half = r.cont_size / 2
        builder.box("Cont", x - half, y - half, x + half, y + half)
        box = builder.box("Metal1", round(x - strip / 2, 6), round(y - length / 2, 6),
                          round(x + strip / 2, 6), round(y + length / 2, 6))
        builder.pins.append((gate_nets[column], box))

    # Wires between straps
    for wire in spec.wires:
        points = []
        for column, where in wire.path:
            if where in ("n", "p"):
                kind = "nmos" if where == "n" else "pmos"
                if (kind, column) not in straps:
                    raise DrawError(f"{spec.path}: wire of {wire.net} names no strap at {kind} column {column}")
                y = straps[(kind, column)]
            else:
                y = snap(float(where) * t.track, r.grid)
            points.append((centre[column], y))
        half = strap / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            box = (min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
            builder.box(wire.layer, *box)
            builder.pins.append((wire.net, box))

    # Signal labels, one per port, on its largest piece
    for port in spec.ports:
        if port in spec_reader.SUPPLIES:
            continue
        boxes = [box for net, box in builder.pins if net == port]
        if not boxes:
            raise DrawError(f"{spec.path}: port {port} has no metal")
        merged = db.Region()
        for box in boxes:
            merged.insert(builder.dbox(*box))
        merged.merge()
        biggest = max(merged.each(), key=lambda polygon: polygon.area())
        builder.region("Metal1.pin", merged)
        inner = db.Region(biggest).decompose_trapezoids_to_region()
        piece = max(inner.each(), key=lambda polygon: polygon.area()).bbox().to_dtype(DBU)
        text = db.DText(port, db.DTrans(piece.center().x, piece.center().y))
        text.size = 0.2
        builder.cell.shapes(builder.index("Metal1.text")).insert(text)


# ----------------------------------------------------------------------------
# Tap and fill
# ----------------------------------------------------------------------------
def draw_tap(builder, spec):
    r, t = builder.rules, builder.template
    if abs(builder.width - t.tap_width) > 1e-9:
        raise DrawError(f"{spec.path}: a tap is {t.tap_sites} sites wide")
    tie = snap_up(r.cont_size + 2 * r.cont_active_enclosure, r.grid)
    tie_height = snap_up(max(tie, r.active_area / tie), r.grid)

    # n+ tie in the PMOS well under the VNW rail, inside a pSD hole
    n_centre = snap((t.bar_left + t.bar_right) / 2, r.grid)
    n_tie = (n_centre - tie / 2, t.vnw_y - tie_height / 2, n_centre + tie / 2, t.vnw_y + tie_height / 2)
    grow = r.psd_ntie_space
    while (tie + 2 * grow) * (tie_height + 2 * grow) < r.psd_hole_area or tie + 2 * grow < r.psd_space:
        grow = round(grow + r.grid, 6)
    hole = (n_tie[0] - grow, n_tie[1] - grow, n_tie[2] + grow, n_tie[3] + grow)
    if hole[1] < t.nwell_bottom + r.nwell_ntie_enclosure or hole[3] > builder.height:
        raise DrawError(f"{spec.path}: the n+ tie does not fit the PMOS well")
    builder.frame(psd_holes=[hole])

    builder.box("NWell", t.bar_left, 0, t.bar_right, builder.height)

    # p+ tie at the foot of the NMOS band
    p_centre = (t.tie_left + t.tie_right) / 2
    p_tie = (t.tie_left, t.nmos_bottom, t.tie_right, round(t.nmos_bottom + tie_height, 6))
    enclose = r.psd_ptie_enclosure
    implant = (p_tie[0] - enclose, p_tie[1] - enclose, p_tie[2] + enclose, t.psd_bottom)
    if implant[2] - implant[0] < r.psd_width:
        grow = (r.psd_width - (implant[2] - implant[0])) / 2
        implant = (implant[0] - grow, implant[1], implant[2] + grow, implant[3])
    builder.box("pSD", *[snap(value, r.grid) for value in implant])

    for centre, box, rail_y in ((n_centre, n_tie, t.vnw_y), (p_centre, p_tie, t.vpw_y)):
        builder.box("Activ", *box)
        first, last = builder.contacts(centre, box[1] + r.cont_active_enclosure, box[3] - r.cont_active_enclosure)
        if last - first > r.cont_size + 1e-9:
            raise DrawError(f"{spec.path}: a tie holds more than its one contact")
        via = builder.via1(centre, rail_y)
        strap = snap_up(max(r.metal1_width, r.via1_size + 2 * r.metal1_via1_enclosure, r.cont_size), r.grid)
        bottom = min(first - r.metal1_cont_endcap, via[1] - r.metal1_via1_endcap)
        top = max(last + r.metal1_cont_endcap, via[3] + r.metal1_via1_endcap)
        height = max(top - bottom, r.metal1_area / strap)
        if top - bottom < height:
            top = bottom + height
        builder.box("Metal1", centre - strap / 2, snap(bottom, r.grid), centre + strap / 2, snap_up(top, r.grid))


def draw_fill(builder, spec):
    builder.frame()


DRAWERS = {"logic": draw_logic, "tap": draw_tap, "fill": draw_fill}


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------
def build(spec_path, out_dir, rules=None, template=None):
    rules = rules or rule_table.load()
    template = template or row_template.load(rules)
    spec = spec_reader.read(spec_path)
    builder = Builder(spec.name, round(spec.sites * template.site, 6), rules, template)
    DRAWERS[spec.kind](builder, spec)

    # Write beside the target and rename, so a failure leaves no partial GDS
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{spec.name}.gds"
    handle, scratch = tempfile.mkstemp(suffix=".gds", dir=out_dir)
    os.close(handle)
    try:
        builder.layout.write(scratch)
        os.replace(scratch, target)
    finally:
        if os.path.exists(scratch):
            os.unlink(scratch)
    return target
