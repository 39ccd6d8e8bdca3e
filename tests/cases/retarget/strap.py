#!/usr/bin/env python3
import sys

from chmig.geometry.draw import Slice
from chmig.geometry.generator import run

# a slice with no signal port: rails, taps, wells and the power-clock track only


def draw(table, template):
    cell = Slice(table, template, f"strap__{template['name']}")
    cell.port("PC", "INPUT", "CLOCK")
    cell.port("VDD", "INOUT", "POWER")
    cell.port("VSS", "INOUT", "GROUND")
    cell.finish(width=2300)
    return cell


if __name__ == "__main__":
    sys.exit(run(draw))
