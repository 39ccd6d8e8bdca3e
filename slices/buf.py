#!/usr/bin/env python3
import sys

from chmig.geometry.draw import Slice
from chmig.geometry.generator import run


def draw(table, template):
    cell = Slice(table, template, f"buf__{template['name']}")
    r = cell.rules
    edge = cell.edge_offsets()

    # nmos row: A_N and A pull the outputs low, the latch pair holds them
    x0 = max(edge["diff"], edge["poly_contact"])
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
    cell.met1_column(x_contact[1], y_n, y_p, [cell.track_y(2)])
    cell.met1_column(x_contact[3], y_n, y_p, [cell.track_y(0)])
    half = r.mcon // 2 + r.m1_mcon
    for x, net in ((x_contact[1], "Y"), (x_contact[3], "Y_N")):
        cell.pin_label("MET1", net, (x - half, cell.track_y(1) - half, x + half, cell.track_y(1) + half))

    # inputs on li, moved by a poly jog onto the free end columns
    for index_gate, index_contact, net in ((0, 0, "A_N"), (3, 4, "A")):
        contact = cell.poly_contact(x_gate[index_gate], 0, x_contact=x_contact[index_contact])
        cell.pin_label("LI", net, contact["li"])

    # sources to the VSS rail
    for x in x_contact[0::2]:
        cell.li_box(x - r.li_width // 2, 0, x + r.li_width // 2, y_n)

    cell.power_clock_tap(x_contact[2], y_p)

    cell.slice_ports(["A", "A_N"], ["Y", "Y_N"])

    cell.finish()
    return cell


if __name__ == "__main__":
    sys.exit(run(draw))
