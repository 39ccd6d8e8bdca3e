#!/usr/bin/env python3
import sys

from chmig.geometry.draw import Slice
from chmig.geometry.generator import run


def draw(table, template):
    cell = Slice(table, template, f"pfal_and2__{template['name']}")
    r = cell.rules
    edge = cell.edge_offsets()

    # one nmos row: latch on the left, the A.B tree and the A_N|B_N pair on the right
    x0 = max(edge["diff"], edge["pdiff"], edge["poly_contact"])
    n = cell.strip("n", x0, [
        ("c", "Y_N"), ("g", "Y"), ("c", "VSS"), ("g", "Y_N"), ("c", "Y"),
        ("g", "B"), ("s",), ("g", "A"), ("c", "PC"),
        ("g", "A_N"), ("c", "Y_N"), ("g", "B_N"), ("c", "PC"),
    ])
    x_contact = [x for x, _ in n["contacts"]]
    x_gate = [x for x, _ in n["gates"]]

    # pmos latch over the first three contacts, sources on PC
    p = cell.strip("p", x_contact[0], [("c", "Y_N"), ("g", "Y"), ("c", "PC"), ("g", "Y_N"), ("c", "Y")])
    for x in x_gate[0:2]:
        cell.gate_poly(x, n["span"][1], p["span"][0])

    # cross-coupled gates
    cell.poly_contact(x_gate[1], 0)
    cell.li_track(0, x_contact[0], x_gate[1])
    cell.poly_contact(x_gate[0], 2)
    cell.li_track(2, x_gate[0], x_contact[2])

    # Y_N from the tree drain back to the latch column
    y_n, y_p = n["y"], p["y"]
    track0, track1 = cell.row.track(0), cell.row.track(1)
    cell.li_track(1, x_contact[0], x_contact[4])
    cell.li_box(x_contact[0] - r.li_width // 2, track0[0], x_contact[0] + r.li_width // 2, track1[1])
    cell.li_box(x_contact[4] - r.li_width // 2, y_n, x_contact[4] + r.li_width // 2, track1[1])

    # outputs on met1 columns
    cell.met1_column(x_contact[0], y_n, y_p, [cell.track_y(0)])
    cell.met1_column(x_contact[2], y_n, y_p, [cell.track_y(2)])
    half = r.mcon // 2 + r.m1_mcon
    for x, net in ((x_contact[0], "Y_N"), (x_contact[2], "Y")):
        cell.pin_label("MET1", net, (x - half, cell.track_y(1) - half, x + half, cell.track_y(1) + half))

    # inputs on li; B and B_N reach their contacts through poly jogs
    x_b = x_contact[2] + r.licon // 2 + r.li_space + r.licon // 2 + r.li_licon_end
    inputs = (
        ("A", cell.poly_contact(x_gate[3], 0)),
        ("B", cell.poly_contact(x_gate[2], 2, x_contact=x_b)),
        ("A_N", cell.poly_contact(x_gate[4], 2)),
        ("B_N", cell.poly_contact(x_gate[5], 0, x_contact=x_contact[5])),
    )
    for net, contact in inputs:
        cell.pin_label("LI", net, contact["li"])

    # VSS source to the rail
    x = x_contact[1]
    cell.li_box(x - r.li_width // 2, 0, x + r.li_width // 2, y_n)

    # power clock to the latch sources and both tree sources
    cell.power_clock_tap(x_contact[1], y_p)
    cell.power_clock_tap(x_contact[3], y_n)
    cell.power_clock_tap(x_contact[5], y_n)

    cell.slice_ports(["A", "A_N", "B", "B_N"], ["Y", "Y_N"])

    cell.finish()
    return cell


if __name__ == "__main__":
    sys.exit(run(draw))
