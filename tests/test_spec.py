# ============================================================================
# tests/test_spec.py  Cell spec reader and layout build
# ============================================================================
import re

import klayout.db as db
import pytest

from olive import draw, rules, spec, template

CELLS = rules.ROOT / "cells"
CASES = rules.ROOT / "tests" / "cases" / "specs"


# ----------------------------------------------------------------------------
# Committed specs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["olive_inv_x1", "olive_nand2_x1", "olive_tap", "olive_fill_x1"])
def test_committed_spec_builds(name, table, row, tmp_path):
    cell = spec.read(CELLS / f"{name}.toml")
    assert cell.name == name

    target = draw.build(CELLS / f"{name}.toml", tmp_path, table, row)
    assert target == tmp_path / f"{name}.gds"
    assert sorted(tmp_path.iterdir()) == [target]
    layout = db.Layout()
    layout.read(str(target))
    assert [top.name for top in layout.top_cells()] == [name]


# ----------------------------------------------------------------------------
# Broken specs
# ----------------------------------------------------------------------------
# Line is where the offending text sits. A missing top-level key has no text
# of its own, so the reader points at line 1, and a table missing a key points
# at the table header.
BROKEN = [
    ("unknown_net_strip.toml", 11, "unknown net B"),
    ("unknown_net_gate.toml", 18, "unknown net B"),
    ("unknown_net_wire.toml", 24, "unknown net Z"),
    ("unknown_layer.toml", 25, "Metal9"),
    ("misspelt_layer.toml", 25, "Metl1"),
    ("unknown_device.toml", 10, "sg13_hv_nmos"),
    ("unknown_key.toml", 7, "unknown key height"),
    ("unknown_key_in_comment.toml", 7, "unknown key drive"),
    ("missing_key.toml", 1, "missing key sites"),
    ("nmos_unknown_key.toml", 12, "fingers"),
    ("nmos_missing_width.toml", 9, "w"),
    ("malformed.toml", 10, ""),
    ("nmos_bad_align.toml", 12, "align must be bottom or top"),
    ("pmos_odd_column.toml", 16, "column must be an even whole number"),
    ("nmos_width_count.toml", 10, "2 widths for 1 gate places"),
    ("break_at_diffusion.toml", 11, "at a gate place only"),
    ("gate_bad_side.toml", 21, "side must be left or right or centre"),
    ("gate_bad_along.toml", 22, "along must be x or y"),
    ("gate_bad_length.toml", 22, "length must be a positive number"),
    ("wire_bad_point.toml", 26, "where is n, p or a track number"),
    ("wire_one_point.toml", 26, "two points or more"),
    ("wire_bad_width.toml", 27, "width must be a positive number"),
    ("via_missing_at.toml", 28, "missing key at in [via]"),
    ("grow_bad_entry.toml", 8, "grow entries are [column, extra width in um]"),
]


@pytest.mark.parametrize("case, line, words", BROKEN)
def test_broken_spec_names_line(case, line, words):
    path = CASES / case
    with pytest.raises(spec.SpecError) as caught:
        spec.read(path)
    message = str(caught.value)
    found = re.match(rf"{re.escape(str(path))}:(\d+): (.+)", message)
    assert found, message
    assert int(found.group(1)) == line
    assert words in found.group(2)


@pytest.mark.parametrize("case", [case for case, _, _ in BROKEN])
def test_broken_spec_leaves_no_gds(case, table, row, tmp_path):
    out = tmp_path / "gds"
    out.mkdir()
    with pytest.raises(spec.SpecError):
        draw.build(CASES / case, out, table, row)
    assert list(out.iterdir()) == []


def test_strips_wider_than_sites(table, row, tmp_path):
    out = tmp_path / "gds"
    out.mkdir()
    with pytest.raises(draw.DrawError, match="does not fit 1 sites"):
        draw.build(CASES / "too_narrow.toml", out, table, row)
    assert list(out.iterdir()) == []
