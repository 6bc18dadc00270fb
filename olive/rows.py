# ============================================================================
# olive/rows.py  Probe rows of placed cells for DRC runs
# ============================================================================
from pathlib import Path

import klayout.db as db

from olive import layers, units


def place_rows(cells_dir, rows, top_name, out_path, template):
    """rows: list of lists of (cell, 'R0' or 'MY'); row k is N when k is even, FS when odd."""
    layout = db.Layout()
    layout.dbu = units.DBU
    top = layout.create_cell(top_name)
    loaded = {}
    for number, row in enumerate(rows):
        x = 0.0
        flipped = number % 2 == 1
        base = (number + 1) * template.height if flipped else number * template.height
        for name, orientation in row:
            if name not in loaded:
                source = db.Layout()
                source.read(str(Path(cells_dir) / f"{name}.gds"))
                cell = layout.create_cell(name)
                cell.copy_tree(source.cell(name))
                loaded[name] = cell
            cell = loaded[name]
            sites = round(_width(cell) / template.site)
            width = sites * template.site
            mirror_y = orientation == "MY"
            # R0: as drawn; MY: mirrored about the y axis (FN in an N row)
            if not flipped:
                trans = db.DTrans(db.DTrans.M90 if mirror_y else db.DTrans.R0, db.DVector(x + (width if mirror_y else 0), base))
            else:
                trans = db.DTrans(db.DTrans.R180 if mirror_y else db.DTrans.M0, db.DVector(x + (width if mirror_y else 0), base))
            top.insert(db.DCellInstArray(cell.cell_index(), trans))
            x += width
    layout.write(str(out_path))
    return out_path


def _width(cell):
    layout = cell.layout()
    boundary = layout.find_layer(*layers.lookup("prBoundary.boundary"))
    if boundary is None:
        raise ValueError(f"{cell.name} has no prBoundary")
    return cell.dbbox_per_layer(boundary).width()
