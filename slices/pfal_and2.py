#!/usr/bin/env python3
import sys

from chmig.geometry.draw import Slice
from chmig.geometry.generator import run


def draw(table, template):
    cell = Slice(table, template, f"pfal_and2__{template['name']}")
    r = cell.rules
    edge = cell.edge_offsets()
    pitch = r.licon + 2 * r.licon_gate + r.gate_length

    # the latch source on PC sits under the power-clock track, two contacts in
    x0 = cell.align_to_power_clock(2 * pitch, max(edge["diff"], edge["poly_contact"]))

    # one nmos row: B_N device, latch pair, then the A.B series tree and the A_N device
    n = cell.strip("n", x0, [
        ("c", "PC"), ("g", "B_N"), ("c", "Y_N"), ("g", "Y"), ("c", "VSS"), ("g", "Y_N"), ("c", "Y"),
        ("g", "B"), ("s",), ("g", "A"), ("c", "PC"), ("g", "A_N"), ("c", "Y_N"),
    ])
    x_contact = [x for x, _ in n["contacts"]]
    x_gate = [x for x, _ in n["gates"]]
    x_pc = x_contact[2]

    # pmos latch over the latch contacts, source on PC
    p = cell.strip("p", x_contact[1], [("c", "Y_N"), ("g", "Y"), ("c", "PC"), ("g", "Y_N"), ("c", "Y")])
    for x in x_gate[1:3]:
        cell.gate_poly(x, n["span"][1], p["span"][0])
    y_n, y_p = n["y"], p["y"]

    # cross-coupled gates: Y on track 0, Y_N on track 2 with the tree's Y_N drain
    cell.poly_contact(x_gate[1], 0)
    cell.li_track(0, x_gate[1], x_contact[3])
    cell.li_riser(x_contact[3], y_n, 0)
    cell.poly_contact(x_gate[2], 2)
    cell.li_track(2, x_contact[1], x_contact[5])
    cell.li_riser(x_contact[5], y_n, 2)

    # outputs on met1 columns; Y starts at track 0 so that the PC strap passes under it
    cell.met1_column(x_contact[1], y_n, y_p, [y_n, cell.track_y(2), y_p])
    cell.met1_column(x_contact[3], cell.track_y(0), y_p)
    cell.output_pin("Y_N", x_contact[1], cell.track_y(1), track=1)
    cell.output_pin("Y", x_contact[3], cell.track_y(1), track=3)

    # power clock: latch source under the track, tree sources by a met1 strap and an li track
    cell.power_clock_tap(x_pc, y_p)
    cell.met1_column(x_pc, y_n, y_p, [cell.track_y(1)])
    cell.met1_strap(y_n, x_pc, x_contact[4], [x_contact[4]])
    cell.li_riser(x_contact[0], y_n, 1)
    cell.li_track(1, x_contact[0], x_pc)

    # VSS source to the rail
    cell.li_box(x_pc - r.li_width // 2, 0, x_pc + r.li_width // 2, y_n)

    # inputs on li; B_N and B reach their contacts through poly jogs
    cell.input_pin("B_N", cell.poly_contact(x_gate[0], 3, x_contact=x_contact[0]), track=0)
    cell.input_pin("B", cell.poly_contact(x_gate[3], 3, x_contact=cell.met2_track(4)), track=4)
    cell.input_pin("A", cell.poly_contact(x_gate[4], 1), track=4)
    cell.input_pin("A_N", cell.poly_contact(x_gate[5], 3), track=5)

    cell.slice_ports(["A", "A_N", "B", "B_N"], ["Y", "Y_N"])

    cell.finish()
    return cell


if __name__ == "__main__":
    sys.exit(run(draw))
