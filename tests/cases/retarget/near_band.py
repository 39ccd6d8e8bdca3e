#!/usr/bin/env python3
import sys

from chmig.geometry.draw import Slice
from chmig.geometry.generator import run

# the buf slice with one more li wire on input A: along routing track 1, from the riser on
# A's pin leftwards to wire_from nm right of the power-clock track's right edge (negative:
# that far under the track)
GAP = 5


def draw(table, template, wire_from=GAP):
    cell = Slice(table, template, f"near_band__{template['name']}")
    r = cell.rules
    edge = cell.edge_offsets()

    x0 = cell.align_to_power_clock(2 * cell.contact_pitch, max(edge["diff"], edge["poly_contact"]))
    n = cell.strip("n", x0, [
        ("c", "VSS"), ("g", "A_N"), ("c", "Y"), ("g", "Y_N"), ("c", "VSS"),
        ("g", "Y"), ("c", "Y_N"), ("g", "A"), ("c", "VSS"),
    ])
    x_contact = [x for x, _ in n["contacts"]]
    x_gate = [x for x, _ in n["gates"]]

    p = cell.strip("p", x_contact[1], [("c", "Y"), ("g", "Y_N"), ("c", "PC"), ("g", "Y"), ("c", "Y_N")])
    for x in x_gate[1:3]:
        cell.gate_poly(x, n["span"][1], p["span"][0])

    cell.poly_contact(x_gate[1], 0)
    cell.li_track(0, x_gate[1], x_contact[3])
    cell.poly_contact(x_gate[2], 2)
    cell.li_track(2, x_contact[1], x_gate[2])

    y_n, y_p = n["y"], p["y"]
    cell.met1_column(x_contact[1], y_n, y_p, [y_n, cell.track_y(2), y_p])
    cell.met1_column(x_contact[3], y_n, y_p, [y_n, cell.track_y(0), y_p])
    cell.output_pin("Y", x_contact[1], cell.track_y(1), track=1)
    cell.output_pin("Y_N", x_contact[3], cell.track_y(1), track=3)

    cell.input_pin("A_N", cell.poly_contact(x_gate[0], 0, x_contact=x_contact[0]), track=0)
    pin = cell.input_pin("A", cell.poly_contact(x_gate[3], 0, x_contact=x_contact[4]), track=4)

    # the wire that ends next to the power-clock track
    low, high = cell.row.track(1)
    band_right = cell.pc_track_x + cell.pc_track_width // 2
    cell.li_box(band_right + wire_from, low, pin[2], high)
    cell.li_box(pin[0], pin[1], pin[2], high)

    for x in x_contact[0::2]:
        cell.li_box(x - r.li_width // 2, 0, x + r.li_width // 2, y_n)

    cell.power_clock_tap(x_contact[2], y_p)
    cell.slice_ports(["A", "A_N"], ["Y", "Y_N"])
    cell.finish()
    return cell


if __name__ == "__main__":
    sys.exit(run(draw))
