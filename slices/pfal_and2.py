#!/usr/bin/env python3
import sys

from chmig.geometry.draw import Slice
from chmig.geometry.generator import run


def draw(table, template):
    cell = Slice(table, template, f"pfal_and2__{template['name']}")
    r = cell.rules
    edge = cell.edge_offsets()

    # the latch source on PC sits under the power-clock track, two contacts in
    x0 = cell.align_to_power_clock(2 * cell.contact_pitch, max(edge["diff"], edge["poly_contact"]))

    # one nmos row: a B_N tree device, the latch, the Y discharge pair, the A.B tree,
    # the A_N tree device and the Y_N discharge stack
    n = cell.strip("n", x0, [
        ("c", "PC"), ("g", "B_N"), ("c", "Y_N"), ("g", "Y"), ("c", "VSS"), ("g", "Y_N"), ("c", "Y"),
        ("g", "B_N"), ("c", "VSS"), ("g", "A_N"), ("c", "Y"),
        ("g", "B"), ("s",), ("g", "A"), ("c", "PC"),
        ("g", "A_N"), ("c", "Y_N"), ("g", "A"), ("s",), ("g", "B"), ("c", "VSS"),
    ])
    x_contact = [x for x, _ in n["contacts"]]
    x_gate = [x for x, _ in n["gates"]]
    x_pc = x_contact[2]

    # pmos latch over the latch contacts, source on PC
    p = cell.strip("p", x_contact[1], [("c", "Y_N"), ("g", "Y"), ("c", "PC"), ("g", "Y_N"), ("c", "Y")])
    for x in x_gate[1:3]:
        cell.gate_poly(x, n["span"][1], p["span"][0])
    y_n, y_p = n["y"], p["y"]

    # Y on track 0: the latch gate and the drains at both ends of the discharge pair
    cell.poly_contact(x_gate[1], 0)
    cell.li_track(0, x_gate[1], x_contact[5])
    for x in (x_contact[3], x_contact[5]):
        cell.li_riser(x, y_n, 0)

    # Y_N on track 2: the latch gate, the latch drain and the tree drain
    cell.poly_contact(x_gate[2], 2)
    cell.li_track(2, x_contact[1], x_contact[7])

    # outputs on met1 columns; Y starts at track 0 so that the PC strap passes under it
    cell.met1_column(x_contact[1], y_n, y_p, [y_n, cell.track_y(2), y_p])
    cell.met1_column(x_contact[3], cell.track_y(0), y_p)
    cell.met1_column(x_contact[7], y_n, cell.track_y(2), [y_n, cell.track_y(2)])
    cell.output_pin("Y_N", x_contact[1], cell.track_y(1), track=1)
    cell.output_pin("Y", x_contact[3], cell.track_y(1), track=3)

    # power clock: latch source under the track, tree sources by a met1 strap and an li track
    cell.power_clock_tap(x_pc, y_p)
    cell.met1_column(x_pc, y_n, y_p, [cell.track_y(1)])
    cell.met1_strap(y_n, x_pc, x_contact[6], [x_contact[6]])
    cell.li_riser(x_contact[0], y_n, 1)
    cell.li_track(1, x_contact[0], x_pc)

    # VSS sources to the rail
    for x in (x_pc, x_contact[4], x_contact[8]):
        cell.li_box(x - r.li_width // 2, 0, x + r.li_width // 2, y_n)

    # B_N over the latch on track 4, A_N on track 1
    # B_N crosses under PC on li, so its pin is a met1 pad right of the latch
    cell.poly_contact(x_gate[0], 4, x_contact=x_contact[0])
    cell.poly_contact(x_gate[3], 4)
    cell.li_track(4, x_contact[0], x_gate[3])
    cell.met1_input_pin("B_N", track=4, met2_track=4, x_from=x_gate[3])

    a_n = cell.poly_contact(x_gate[4], 1)
    cell.poly_contact(x_gate[7], 1)
    cell.li_track(1, x_gate[4], x_gate[7])
    cell.input_pin("A_N", a_n, track=4)

    # A by a poly bridge over the A_N gate between its two gates, B by a strap above it
    a = cell.poly_bridge([x_gate[6], x_gate[8]], 3, x_contact=x_gate[7])
    cell.input_pin("A", a, track=6)
    cell.poly_strap([x_gate[5], x_gate[9]], a["pad_top"] + r.poly_space)
    cell.input_pin("B", cell.poly_contact(x_gate[9], 0), track=9)

    cell.slice_ports(["A", "A_N", "B", "B_N"], ["Y", "Y_N"])

    cell.finish()
    return cell


if __name__ == "__main__":
    sys.exit(run(draw))
