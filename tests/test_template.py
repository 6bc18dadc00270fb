# ============================================================================
# tests/test_template.py  Row template against the rule table and kit DRC
# ============================================================================
import dataclasses
import tomllib

import klayout.db as db
import pytest

from olive import draw, kitdrc, layers, rows, rules, spec, template


@pytest.fixture(scope="module")
def choices():
    return tomllib.loads(template.TEMPLATE.read_text())


@pytest.fixture(scope="module")
def built(tmp_path_factory, table, row):
    folder = tmp_path_factory.mktemp("gds")
    for name in spec.drawn():
        draw.build(spec.CELLS / f"{name}.toml", folder, table, row)
    return folder


# ----------------------------------------------------------------------------
# Numbers recomputed from their rows
# ----------------------------------------------------------------------------
def test_vertical_bands(table, row):
    assert row.site == 0.48 and row.track == 0.42
    assert row.height == pytest.approx(12 * 0.42) == pytest.approx(5.04)
    assert row.strip_top == pytest.approx(max(table.nwell_width, table.iso_ring_width)) == pytest.approx(0.62)
    assert row.nmos_bottom == pytest.approx(max(table.iso_nbulay_enclosure, row.strip_top + table.iso_nwell_space))
    assert row.nmos_bottom == pytest.approx(1.24)
    assert row.nmos_top == pytest.approx(2.24)
    assert row.nwell_bottom == pytest.approx(row.nmos_top + table.iso_nwell_space) == pytest.approx(2.63)
    assert row.psd_bottom == pytest.approx(2.63)
    assert row.psd_bottom - row.nmos_top >= table.psd_nactive_space
    assert row.psd_bottom - row.nmos_top >= table.psd_ngate_space
    assert row.pmos_bottom == pytest.approx(row.nwell_bottom + table.nwell_pactive_enclosure) == pytest.approx(2.94)
    assert row.pmos_top == pytest.approx(4.44)
    assert (row.vpw_y, row.vnw_y) == (pytest.approx(0.84), pytest.approx(4.20))


def test_tap_and_margins(table, row):
    assert row.side_margin == pytest.approx(table.active_space / 2) == pytest.approx(0.105)
    assert row.bar_left == pytest.approx(table.nwell_space / 2) == pytest.approx(0.31)
    assert row.bar_right == pytest.approx(0.93)
    assert 2 * row.bar_left >= table.nwell_space
    assert row.side_margin + row.bar_left >= table.iso_nwell_space
    assert (row.tie_left, row.tie_right) == (pytest.approx(1.32), pytest.approx(1.62))
    assert row.tap_width + row.bar_left - row.tie_right >= table.iso_nwell_space
    assert row.tap_sites == 4 and row.tap_width == pytest.approx(1.92)
    assert row.tap_pitch_sites == 42 and row.tap_pitch == pytest.approx(20.16)
    assert row.farthest_nmos == pytest.approx(18.46)
    assert row.farthest_nmos <= table.tie_reach


def test_nbulay_enclosure_of_nmos_band(table, row):
    # nBuLay runs from the VSS edge, so the band's foot is its enclosure
    assert row.nmos_bottom >= table.iso_nbulay_enclosure


# ----------------------------------------------------------------------------
# Choices just past their limits
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("key, value, words", [
    ("rail_width", 0.155, "M1.a"),
    ("bias_rail_width", 0.285, "Via1"),
    ("pmos_band", 1.795, "PMOS band"),
])
def test_choice_past_limit(table, choices, key, value, words):
    changed = dict(choices, **{key: value})
    with pytest.raises(rules.RuleError, match=words):
        template.derive(table, changed, 0.48, 0.42)


def test_choice_at_limit(table, choices):
    template.derive(table, dict(choices, rail_width=0.16, bias_rail_width=0.29, pmos_band=1.79), 0.48, 0.42)


def test_bar_inset_too_small(table, choices):
    narrow = rules.Rules([dict(entry, value=0.56) if entry["name"] == "nwell_space" else entry
                          for entry in table.rows])
    with pytest.raises(rules.RuleError, match="nmosi.c"):
        template.derive(narrow, choices, 0.48, 0.42)


# ----------------------------------------------------------------------------
# Drawn cells follow the template
# ----------------------------------------------------------------------------
def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*layers.lookup(name))))


@pytest.mark.parametrize("name", spec.drawn())
def test_drawn_bands(built, row, name):
    layout = db.Layout()
    layout.read(str(built / f"{name}.gds"))
    cell = layout.cell(name)
    boundary = cell.dbbox_per_layer(layout.layer(*layers.lookup("prBoundary.boundary")))
    nbulay = region(cell, "nBuLay")
    assert (db.Region(boundary.to_itype(layers.DBU)) - nbulay).is_empty()

    active = region(cell, "Activ")
    for polygon in active.each():
        box = polygon.bbox().to_dtype(layers.DBU)
        assert box.left >= row.side_margin - 1e-9 and box.right <= boundary.right - row.side_margin + 1e-9
        inside_nmos = row.nmos_bottom - 1e-9 <= box.bottom and box.top <= row.nmos_top + 1e-9
        inside_pmos = row.pmos_bottom - 1e-9 <= box.bottom and box.top <= row.pmos_top + 1e-9
        under_rail = name == "olive_tap" and box.bottom >= row.nwell_bottom
        assert inside_nmos or inside_pmos or under_rail, f"{name}: Activ {box} lies outside the bands"

    strip = region(cell, "NWell") & db.Region(db.DBox(0, 0, boundary.right, row.strip_top).to_itype(layers.DBU))
    assert strip.area() == round(boundary.right * row.strip_top / 1e-6)


def test_tap_bar_and_tie(built, row):
    layout = db.Layout()
    layout.read(str(built / "olive_tap.gds"))
    cell = layout.cell("olive_tap")
    bar = db.DBox(row.bar_left, 0, row.bar_right, row.height).to_itype(layers.DBU)
    assert (db.Region(bar) - region(cell, "NWell")).is_empty()
    ties = [polygon.bbox().to_dtype(layers.DBU) for polygon in region(cell, "Activ").each()]
    assert any(abs(box.left - row.tie_left) < 1e-9 and abs(box.right - row.tie_right) < 1e-9 for box in ties)
    contacts = region(cell, "Cont") & db.Region(db.DBox(row.tie_left, 0, row.tie_right, row.nwell_bottom).to_itype(layers.DBU))
    assert contacts.count() == 1


# ----------------------------------------------------------------------------
# Probe rows in the kit's DRC
# ----------------------------------------------------------------------------
PROBE_ROW = [("olive_tap", "R0"), ("olive_inv_x1", "R0"), ("olive_inv_x1", "MY"), ("olive_fill_x1", "R0"),
             ("olive_tap", "R0"), ("olive_tap", "R0"), ("olive_inv_x1", "R0"), ("olive_tap", "MY"),
             ("olive_tap", "R0"), ("olive_inv_x1", "R0"), ("olive_tap", "MY")]


def test_probe_rows_clean(built, row, tmp_path):
    gds = rows.place_rows(built, [PROBE_ROW, PROBE_ROW, PROBE_ROW], "probe_rows", tmp_path / "probe_rows.gds", row)
    markers = kitdrc.run(gds, tmp_path / "drc", top="probe_rows")
    assert markers == [], f"{len(markers)} markers, first {markers[:5]}"
