import klayout.db as kdb

# the kit's conducting layers by layer-map key, from diffusion up to met3
CONDUCTORS = ("DIFF", "TAP", "POLY", "CONT", "LI", "MCON", "MET1", "VIA1", "MET2", "VIA2", "MET3")

# source and drain diffusion (SD) is DIFF not under POLY, so a gate separates its two sides;
# a gate (GATE, POLY over DIFF) belongs to its poly
CONNECTIONS = (
    ("SD", "CONT"), ("TAP", "CONT"), ("POLY", "CONT"), ("GATE", "POLY"), ("CONT", "LI"),
    ("LI", "MCON"), ("MCON", "MET1"), ("MET1", "VIA1"), ("VIA1", "MET2"),
    ("MET2", "VIA2"), ("VIA2", "MET3"),
)


class Nets:
    """Nets of a flat layout through the kit's connectivity.

    index maps a layer-map key to the layout's layer index, or None where the layout has
    no such layer.
    """

    def __init__(self, layout, top, index):
        self.netlist = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.dbu = layout.dbu
        self.layers = {}
        for key in CONDUCTORS:
            found = index(key)
            name = key.lower()
            self.layers[key] = self.netlist.make_layer(name) if found is None else self.netlist.make_layer(found, name)
        self.layers["SD"] = self.layers["DIFF"] - self.layers["POLY"]
        self.layers["GATE"] = self.layers["POLY"] & self.layers["DIFF"]
        self.netlist.register(self.layers["SD"], "sd")
        self.netlist.register(self.layers["GATE"], "gate")
        for key in ("SD", "GATE") + CONDUCTORS[1:]:
            self.netlist.connect(self.layers[key])
        for first, second in CONNECTIONS:
            self.netlist.connect(self.layers[first], self.layers[second])
        self.netlist.extract_netlist()

    def net(self, key, point):
        return self.netlist.probe_net(self.layers[key], point)

    def shapes(self, net, key):
        return self.netlist.shapes_of_net(net, self.layers[key], True)
