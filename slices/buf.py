#!/usr/bin/env python3
import sys

from chmig.geometry.draw import Slice
from chmig.geometry.generator import run


def draw(table, template):
    cell = Slice(table, template, f"buf__{template['name']}")
    r = cell.rules
    edge = cell.edge_offsets()

    # the latch source on PC sits under the power-clock track, two contacts in
    x0 = cell.align_to_power_clock(2 * cell.contact_pitch, max(edge["diff"], edge["poly_contact"]))

    # nmos row: A_N and A pull the outputs low, the latch pair holds them
    n = cell.strip("n", x0, [
        ("c", "VSS"), ("g", "A_N"), ("c", "Y"), ("g", "Y_N"), ("c", "VSS"),
        ("g", "Y"), ("c", "Y_N"), ("g", "A"), ("c", "VSS"),
    ])
    x_contact = [x for x, _ in n["contacts"]]
    x_gate = [x for x, _ in n["gates"]]

    # pmos latch over the middle contacts, sources on PC
    p = cell.strip("p", x_contact[1], [("c", "Y"), ("g", "Y_N"), ("c", "PC"), ("g", "Y"), ("c", "Y_N")])
    for x in x_gate[1:3]:
        cell.gate_poly(x, n["span"][1], p["span"][0])

    # cross-coupled gates, two tracks apart so that their poly pads keep poly.2
    cell.poly_contact(x_gate[1], 0)
    cell.li_track(0, x_gate[1], x_contact[3])
    cell.poly_contact(x_gate[2], 2)
    cell.li_track(2, x_contact[1], x_gate[2])

    # outputs on met1 columns
    y_n, y_p = n["y"], p["y"]
    cell.met1_column(x_contact[1], y_n, y_p, [y_n, cell.track_y(2), y_p])
    cell.met1_column(x_contact[3], y_n, y_p, [y_n, cell.track_y(0), y_p])
    cell.output_pin("Y", x_contact[1], cell.track_y(1), track=1)
    cell.output_pin("Y_N", x_contact[3], cell.track_y(1), track=3)

    # inputs on li, moved by a poly jog onto the free end columns
    cell.input_pin("A_N", cell.poly_contact(x_gate[0], 0, x_contact=x_contact[0]), track=0)
    cell.input_pin("A", cell.poly_contact(x_gate[3], 0, x_contact=x_contact[4]), track=4)

    # sources to the VSS rail
    for x in x_contact[0::2]:
        cell.li_box(x - r.li_width // 2, 0, x + r.li_width // 2, y_n)

    cell.power_clock_tap(x_contact[2], y_p)

    cell.slice_ports(["A", "A_N"], ["Y", "Y_N"])

    cell.finish()
    return cell


if __name__ == "__main__":
    sys.exit(run(draw))
