#!/usr/bin/env python3
import importlib.util
import sys
from pathlib import Path

import klayout.db as kdb

from chmig.geometry.generator import run

# the buf slice with one more li wire on input A: along routing track 1, from a riser on
# A's pin leftwards to wire_from nm right of the power-clock track's right edge (negative:
# that far under the track)
GAP = 5
BUF = Path(__file__).resolve().parents[3] / "slices" / "buf.py"


def draw(table, template, wire_from=GAP):
    spec = importlib.util.spec_from_file_location("near_band_buf", BUF)
    buf = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(buf)
    cell = buf.draw(table, template)

    # A's pin: the li piece under its label
    label = next(shape.text for shape in cell.cell.shapes(cell.layer("LITXT")).each(kdb.Shapes.STexts)
                 if shape.text.string == "A")
    pin = next(polygon.bbox() for polygon in cell.region("LIPIN").each()
               if polygon.bbox().contains(kdb.Point(label.x, label.y)))

    # the wire that ends next to the power-clock track
    low, high = cell.row.track(1)
    band_right = cell.pc_track_x + cell.pc_track_width // 2
    cell.li_box(band_right + wire_from, low, pin.right, high)
    cell.li_box(pin.left, pin.bottom, pin.right, high)
    return cell


if __name__ == "__main__":
    sys.exit(run(draw))
