import json
import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from chmig.rules.table import RuleError

GRID = 5


class DrawError(Exception):
    pass


def snap_up(value):
    return -(-value // GRID) * GRID


TEMPLATE_KEYS = {
    "name": None, "pitch_um": None, "bit_direction": None, "rule_set": None,
    "power_clock": ("layer", "offset_um", "width_um"),
    "rails": ("layer", "width_um"),
    "slice": ("width_grid_um",),
}


def load_template(path):
    path = Path(path)
    if not path.is_file():
        raise DrawError(f"{path}: no template")
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DrawError(f"{path}: not a template: {error}") from None
    for key, inner in TEMPLATE_KEYS.items():
        if key not in data:
            raise DrawError(f"{path}: template has no '{key}'")
        for name in inner or ():
            if not isinstance(data[key], dict) or name not in data[key]:
                raise DrawError(f"{path}: template has no '{key}.{name}'")
    return data


def nm(value_um):
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % GRID:
        raise DrawError(f"{value_um} um is not on the {GRID} nm grid")
    return value


class Rules:
    """Values the drawing needs, each looked up by rule name and layer types."""

    def __init__(self, table):
        self.table = table
        r = table.rule
        nfet, pfet = table.nfet, table.pfet
        device = table.data["device"]

        self.gate_length = device["poly.1a"]
        self.nfet_width = device["diff/tap.2"]["nfet"]
        # pfets are drawn at the plain transistor width, so no retarget ever grows them
        self.pfet_width = max(device["diff/tap.2"]["pfet"], r("diff/tap.2", "pfet", kind="fet_width"))

        self.licon = r("licon.1", "ndc")
        self.licon_space = r("licon.2", "ndc", "ndc")
        self.diff_licon = r("licon.5a", "ndc", "ndiff")
        self.diff_licon_end = r("licon.5c", "ndc", "ndiff")
        self.tap_licon_end = r("licon.7", "psc", "psd")
        self.licon_gate = max(r("licon.11", "ndc", nfet), r("licon.11", "pdc", pfet))
        self.poly_licon = r("licon.8", "pc", "poly")
        self.poly_licon_end = r("licon.8a", "pc", "poly")
        self.pc_diff = r("licon.14", "pc", "ndiff")
        self.pc_pdiff = r("licon.9 + psdm.5a", "pc", "pdiff")

        self.diff_width = r("diff/tap.1", "ndiff")
        self.diff_space = r("diff/tap.3", "ndiff", "pdiff")
        self.gate_tap = r("poly.6", "psd", "ndiff")
        self.pdiff_well = r("diff/tap.8", "pdiff", "nwell")
        self.ndiff_well = r("diff/tap.9", "ndiff", "nwell")
        self.ntap_well = r("diff/tap.10", "nsd", "nwell")
        self.ptap_well = r("diff/tap.11", "psd", "nwell")
        self.well_width = r("nwell.1", "nwell")
        self.well_space = r("nwell.2a", "nwell", "nwell")
        self.tap_area = r("psd.10b", "psd")

        self.poly_width = r("poly.1a", "poly")
        self.poly_space = r("poly.2", "poly", "poly")
        self.poly_field_diff = r("poly.4", "poly", "ndiff")
        self.poly_tap = r("poly.5", "poly", "psd")
        self.sd_length = r("poly.7", "ndiff", nfet)
        self.endcap = r("poly.8", "poly", nfet)

        self.li_width = r("li.1", "li")
        self.li_space = r("li.3", "li", "li")
        self.li_licon_end = r("li.5", "ndc", "li")
        self.li_area = r("li.6", "li")

        self.mcon = r("mcon.1", "mcon")
        self.mcon_space = r("mcon.2", "mcon", "mcon")
        self.m1_width = r("met1.1", "m1")
        self.m1_space = r("met1.2", "m1", "m1")
        self.m1_mcon = r("met1.4", "mcon", "m1")
        self.m1_mcon_end = r("met1.5", "mcon", "m1")
        self.m1_area = r("met1.6", "m1")

        via = table.contact("via1")
        self.via1 = r("via.1a", "via1")
        self.via1_space = r("via.2", "via1", "via1")
        self.m1_via1 = via.border
        self.m1_via1_end = r("via.5a", "via1", "m1")
        self.m2_via1 = via.border
        self.m2_via1_end = r("met2.5", "via1", "m2")
        self.m2_width = r("met2.1", "m2")
        self.m2_space = r("met2.2", "m2", "m2")
        self.m2_area = r("met2.6", "m2")

        self.implant_grow = table.grow["nsdm"]
        self.npc_grow = table.grow["npc"]
        bridge = table.data.get("bridge", {})
        if "npc" not in bridge:
            raise RuleError(f"{table.name}: rule table has no NPC bridge value (its width and spacing)")
        self.npc_space = bridge["npc"]


@dataclass
class Port:
    name: str
    direction: str
    use: str = "SIGNAL"


@dataclass
class Drawing:
    table: object
    template: dict
    name: str
    ports: list = field(default_factory=list)

    def __post_init__(self):
        self.rules = Rules(self.table)
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(self.name)
        self.layers = {}
        self.width = None
        self.height = nm(self.template["pitch_um"])

    def layer(self, cif_name):
        if cif_name not in self.layers:
            number, datatype = self.table.layer(cif_name)
            self.layers[cif_name] = self.layout.layer(number, datatype)
        return self.layers[cif_name]

    def box(self, cif_name, x0, y0, x1, y1):
        for value in (x0, y0, x1, y1):
            if int(value) != value or value % GRID:
                raise DrawError(f"{self.name}: {cif_name} box ({x0}, {y0}, {x1}, {y1}) is off the {GRID} nm grid")
        if x1 <= x0 or y1 <= y0:
            raise DrawError(f"{self.name}: empty {cif_name} box ({x0}, {y0}, {x1}, {y1})")
        self.cell.shapes(self.layer(cif_name)).insert(kdb.Box(int(x0), int(y0), int(x1), int(y1)))
        return (x0, y0, x1, y1)

    def centred(self, cif_name, x, y, width, height):
        return self.box(cif_name, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def label(self, cif_name, text, x, y):
        self.cell.shapes(self.layer(cif_name)).insert(kdb.Text(text, kdb.Trans(int(x), int(y))))

    def region(self, cif_name):
        return kdb.Region(self.cell.shapes(self.layer(cif_name)))

    def check_area(self, cif_name, minimum):
        for polygon in self.region(cif_name).merged().each():
            if polygon.area() < minimum:
                box = polygon.bbox()
                raise DrawError(
                    f"{self.name}: {cif_name} island at ({box.left}, {box.bottom}) has area "
                    f"{polygon.area() / 1e6:.6f} um2, below {minimum / 1e6:.6f} um2"
                )

    def port(self, name, direction, use="SIGNAL"):
        self.ports.append(Port(name, direction, use))

    def slice_ports(self, inputs, outputs):
        """Signal ports in order, then the power clock and the two supplies every slice has."""
        for name in inputs:
            self.port(name, "INPUT")
        for name in outputs:
            self.port(name, "OUTPUT")
        self.port("PC", "INPUT", "CLOCK")
        self.port("VDD", "INOUT", "POWER")
        self.port("VSS", "INOUT", "GROUND")

    def write(self, gds_path):
        gds_path = Path(gds_path)
        sidecar = gds_path.with_suffix(".json")
        remove_outputs(gds_path)
        gds_path.parent.mkdir(parents=True, exist_ok=True)

        self.check_area("MET1", self.rules.m1_area)
        self.check_area("LI", self.rules.li_area)

        # no timestamps, so the same drawing gives the same bytes
        options = kdb.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        temporary = gds_path.with_name(gds_path.stem + ".part.gds")
        ports = {
            "cell": self.name,
            "template": self.template["name"],
            "rule_set": self.table.name,
            "boundary_nm": [0, 0, self.width, self.height],
            "ports": [{"name": p.name, "direction": p.direction, "use": p.use} for p in self.ports],
        }
        temporary_sidecar = sidecar.with_name(sidecar.name + ".part")
        try:
            self.layout.write(str(temporary), options)
            temporary_sidecar.write_text(json.dumps(ports, indent=2) + "\n")
            os.replace(temporary_sidecar, sidecar)
            os.replace(temporary, gds_path)
        except BaseException:
            for leftover in (temporary, gds_path, sidecar):
                if leftover.is_file():
                    leftover.unlink()
            if temporary_sidecar.is_file():
                temporary_sidecar.unlink()
            raise


def remove_outputs(gds_path):
    gds_path = Path(gds_path)
    for stale in (gds_path, gds_path.with_suffix(".json")):
        if stale.is_file():
            stale.unlink()


class Row:
    """Heights shared by every slice of one template and table, so that slices abut."""

    def __init__(self, rules, template):
        r = rules
        height = nm(template["pitch_um"])
        rails = template["rails"]
        self.height = height
        self.rail_width = nm(rails["width_um"])
        self.tap_height = r.licon + 2 * r.diff_licon

        tap_gap = max(r.diff_space, r.gate_tap)
        # the p-tap keeps half the tap spacing from the edge, so taps of slices sharing VSS stay apart
        tap_inset = max(r.implant_grow, snap_up(r.diff_space // 2))
        self.ptap = (tap_inset, tap_inset + self.tap_height)
        self.ndiff = (self.ptap[1] + tap_gap, self.ptap[1] + tap_gap + r.nfet_width)

        self.ntap = (height - r.ntap_well - self.tap_height, height - r.ntap_well)
        self.pdiff = (self.ntap[0] - tap_gap - r.pfet_width, self.ntap[0] - tap_gap)
        self.well_bottom = self.pdiff[0] - r.pdiff_well

        track_pitch = r.licon + r.li_space
        first = self.ndiff[1] + r.pc_diff
        self.tracks = []
        while first + len(self.tracks) * track_pitch + r.licon + r.pc_pdiff <= self.pdiff[0]:
            bottom = first + len(self.tracks) * track_pitch
            self.tracks.append((bottom, bottom + r.licon))

        self.vss_rail = (0, self.rail_width)
        self.vdd_rail = (height - self.rail_width, height)
        self.psdm_low = snap_up((self.ptap[1] + self.ndiff[0]) // 2)
        self.psdm_high = snap_up((self.pdiff[1] + self.ntap[0]) // 2)

        problems = []
        if self.well_bottom - self.ndiff[1] < r.ndiff_well:
            problems.append(f"n-well {self.well_bottom - self.ndiff[1]} nm from ndiff (diff/tap.9 {r.ndiff_well})")
        if height - self.well_bottom < r.well_width:
            problems.append(f"n-well {height - self.well_bottom} nm wide (nwell.1 {r.well_width})")
        if not self.tracks:
            problems.append(f"no routing track fits between the nMOS and pMOS rows (licon.14 {r.pc_diff} nm, "
                            f"li.3 {r.li_space} nm, licon.9 + psdm.5a {r.pc_pdiff} nm)")
        if problems:
            raise DrawError(f"pitch {height / 1000:.3f} um: " + "; ".join(problems))

    def track(self, index):
        if index >= len(self.tracks):
            raise DrawError(f"pitch {self.height / 1000:.3f} um: routing track {index} does not fit, the pitch holds "
                            f"{len(self.tracks)} between licon.14 above the nMOS row and licon.9 + psdm.5a below "
                            "the pMOS row")
        return self.tracks[index]

    def centre(self, span):
        return (span[0] + span[1]) // 2


class Slice(Drawing):
    """A slice on a template's row: rails, taps, wells and implants, then devices and wiring."""

    def __post_init__(self):
        super().__post_init__()
        self.row = Row(self.rules, self.template)
        slice_template = self.template["slice"]
        self.width_grid = nm(slice_template["width_grid_um"])
        self.pc_track_x = nm(self.template["power_clock"]["offset_um"])
        self.pc_track_width = nm(self.template["power_clock"]["width_um"])
        self.pc_layer = self.template["power_clock"]["layer"].upper()
        self.margin = {
            "DIFF": snap_up(self.rules.diff_space // 2),
            "POLY": snap_up(self.rules.poly_space // 2),
            "LI": snap_up(self.rules.li_space // 2),
            "MET1": snap_up(self.rules.m1_space // 2),
            "NPC": snap_up(self.rules.npc_space // 2),
        }
        self.strips = {}
        self.npc_boxes = []

    # devices

    def strip(self, kind, x_first, items):
        """Draw one diffusion row from left to right.

        items: ("c", net) a contacted source or drain, ("g", net) a gate, ("s",) an
        uncontacted diffusion between two series gates.
        """
        r = self.rules
        span = self.row.ndiff if kind == "n" else self.row.pdiff
        y_centre = self.row.centre(span)
        contact_to_gate = r.licon // 2 + r.licon_gate + r.gate_length // 2
        # series gates sit far enough apart for a poly contact pad beside the other gate
        series_pitch = max(r.gate_length + max(r.poly_space, r.sd_length),
                           r.gate_length // 2 + r.poly_space + r.licon // 2 + r.poly_licon)

        x = x_first
        contacts, gates = [], []
        previous = None
        for item in items:
            if item[0] == "c":
                if previous == "g":
                    x += contact_to_gate
                contacts.append((x, item[1]))
            elif item[0] == "g":
                if previous == "c":
                    x += contact_to_gate
                elif previous == "s":
                    x += series_pitch
                gates.append((x, item[1]))
            elif item[0] == "s":
                if previous != "g":
                    raise DrawError(f"{self.name}: a series node must follow a gate")
            previous = item[0]

        if items[0][0] != "c" or items[-1][0] != "c":
            raise DrawError(f"{self.name}: a diffusion row must start and end with a contact")

        end = max(r.licon // 2 + r.diff_licon, r.sd_length - (contact_to_gate - r.gate_length // 2))
        left = contacts[0][0] - end
        right = contacts[-1][0] + end
        if left < self.diff_margin(span):
            raise DrawError(f"{self.name}: {kind} diffusion starts {left} nm from the slice edge, "
                            f"below {self.diff_margin(span)} nm")
        self.box("DIFF", left, span[0], right, span[1])

        for x_contact, _ in contacts:
            self.centred("CONT", x_contact, y_centre, r.licon, r.licon)
            self.centred("LI", x_contact, y_centre, r.licon, r.licon + 2 * r.li_licon_end)
        for x_gate, _ in gates:
            self.box("POLY", x_gate - r.gate_length // 2, span[0] - r.endcap, x_gate + r.gate_length // 2, span[1] + r.endcap)

        self.strips[kind] = {"contacts": contacts, "gates": gates, "y": y_centre, "span": span, "extent": (left, right)}
        return self.strips[kind]

    def gate_poly(self, x_gate, y0, y1):
        r = self.rules
        self.box("POLY", x_gate - r.gate_length // 2, y0, x_gate + r.gate_length // 2, y1)

    # poly contacts and local wiring

    def poly_contact(self, x_gate, track, x_contact=None):
        """Poly contact on a channel track, at the gate or moved sideways by a poly jog."""
        r = self.rules
        x_contact = x_gate if x_contact is None else x_contact
        y0, y1 = self.row.track(track)
        pad_y0, pad_y1 = y0 - r.poly_licon_end, y1 + r.poly_licon_end
        self.gate_poly(x_gate, self.row.ndiff[1], pad_y1)
        self.box("POLY", min(x_contact - r.licon // 2 - r.poly_licon, x_gate - r.gate_length // 2), pad_y0,
                 max(x_contact + r.licon // 2 + r.poly_licon, x_gate + r.gate_length // 2), pad_y1)
        self.box("CONT", x_contact - r.licon // 2, y0, x_contact + r.licon // 2, y1)
        li = self.box("LI", x_contact - r.licon // 2 - r.li_licon_end, y0, x_contact + r.licon // 2 + r.li_licon_end, y1)
        self.npc_boxes.append((x_contact - r.licon // 2 - r.npc_grow, y0 - r.npc_grow,
                               x_contact + r.licon // 2 + r.npc_grow, y1 + r.npc_grow))
        return {"x": x_contact, "y": (y0 + y1) // 2, "li": li}

    def li_track(self, track, x0, x1):
        r = self.rules
        y0, y1 = self.row.track(track)
        self.box("LI", min(x0, x1) - r.li_width // 2, y0, max(x0, x1) + r.li_width // 2, y1)

    def li_box(self, x0, y0, x1, y1):
        self.box("LI", x0, y0, x1, y1)

    def mcon(self, x, y):
        r = self.rules
        self.centred("MCON", x, y, r.mcon, r.mcon)

    def track_y(self, track):
        y0, y1 = self.row.track(track)
        return (y0 + y1) // 2

    def met1_column(self, x, y_low, y_high, via_points=()):
        """Vertical met1 joining contacts of one net, with an mcon at each point."""
        r = self.rules
        half = r.mcon // 2 + r.m1_mcon
        self.box("MET1", x - half, y_low - r.mcon // 2 - r.m1_mcon_end, x + half, y_high + r.mcon // 2 + r.m1_mcon_end)
        for y in {y_low, y_high, *via_points}:
            self.mcon(x, y)

    def pin_label(self, metal, net, box):
        self.box(metal + "PIN", *box)
        self.label(metal + "TXT", net, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)

    def power_clock_tap(self, x, y):
        """mcon, met1 pad, via1 and a met2 stub from (x, y) to the power-clock track."""
        r = self.rules
        self.mcon(x, y)
        half_x = max(r.via1 // 2 + r.m1_via1, r.mcon // 2 + r.m1_mcon)
        half_y = max(r.via1 // 2 + r.m1_via1_end, r.mcon // 2 + r.m1_mcon_end)
        area_x = half_x
        while (2 * area_x) * (2 * half_y) < r.m1_area:
            area_x += GRID
        self.box("MET1", x - area_x, y - half_y, x + area_x, y + half_y)
        self.centred("VIA1", x, y, r.via1, r.via1)
        stub_half = r.via1 // 2 + r.m2_via1
        if x != self.pc_track_x:
            x0 = min(x - r.via1 // 2 - r.m2_via1_end, self.pc_track_x)
            x1 = max(x + r.via1 // 2 + r.m2_via1_end, self.pc_track_x)
            self.box(self.pc_layer, x0, y - stub_half, x1, y + stub_half)
        return area_x

    # edges

    def edge_offsets(self):
        """Least distance from the slice edge to the centre of an end contact, per kind of shape."""
        r = self.rules
        contact_to_gate = r.licon // 2 + r.licon_gate + r.gate_length // 2
        diff_end = max(r.licon // 2 + r.diff_licon, r.sd_length - (contact_to_gate - r.gate_length // 2))
        return {
            "diff": self.margin["DIFF"] + diff_end,
            "pdiff": max(self.margin["DIFF"], r.pdiff_well) + diff_end,
            "poly_contact": max(self.margin["NPC"] + r.licon // 2 + r.npc_grow,
                                self.margin["POLY"] + r.licon // 2 + r.poly_licon,
                                self.margin["LI"] + r.licon // 2 + r.li_licon_end),
        }

    def diff_margin(self, span):
        # pdiff sits in the n-well band, which ends at the slice edge, so diff/tap.8 applies there
        if span[0] >= self.row.well_bottom:
            return max(self.margin["DIFF"], self.rules.pdiff_well)
        return self.margin["DIFF"]

    def content_right(self):
        right = 0
        for name, margin in self.margin.items():
            if name == "NPC":
                boxes = [kdb.Box(*box) for box in self.npc_boxes]
            else:
                boxes = [shape.bbox() for shape in self.cell.shapes(self.layer(name)).each()]
            for box in boxes:
                if name == "DIFF":
                    margin = self.diff_margin((box.bottom, box.top))
                right = max(right, box.right + margin)
        return right

    # template parts

    def finish(self):
        """Boundary, rails, taps, wells, implants, NPC and the power-clock track."""
        r = self.rules
        row = self.row
        width = max(self.content_right(), self.pc_track_x + self.pc_track_width // 2 + snap_up(r.m2_space // 2))
        width = -(-width // self.width_grid) * self.width_grid
        self.width = width
        height = row.height

        self.box("BOUND", 0, 0, width, height)
        if self.table.name == "min_sc":
            self.box("STDCELL", 0, 0, width, height)

        # rails
        li_low = max(row.vss_rail[1], row.ptap[1] - r.diff_licon)
        li_high = min(row.vdd_rail[0], row.ntap[0] + r.diff_licon)
        for net, rail, li in (("VSS", row.vss_rail, (0, li_low)), ("VDD", row.vdd_rail, (li_high, height))):
            self.box("MET1", 0, rail[0], width, rail[1])
            self.box("LI", 0, li[0], width, li[1])
            y = (rail[0] + rail[1]) // 2
            x = snap_up(r.mcon_space // 2) + r.mcon // 2
            while x + r.mcon // 2 + snap_up(r.mcon_space // 2) <= width:
                self.mcon(x, y)
                x += r.mcon + r.mcon_space
            self.pin_label("MET1", net, (0, rail[0], width, rail[1]))

        # taps
        ptap_inset = snap_up(r.diff_space // 2)
        ntap_inset = max(snap_up(r.diff_space // 2), r.ntap_well)
        for layer_name, span, inset in (("TAP", row.ptap, ptap_inset), ("TAP", row.ntap, ntap_inset)):
            x0, x1 = inset, width - inset
            self.box(layer_name, x0, span[0], x1, span[1])
            y = (span[0] + span[1]) // 2
            x = x0 + r.tap_licon_end + r.licon // 2
            while x + r.licon // 2 + r.tap_licon_end <= x1:
                self.centred("CONT", x, y, r.licon, r.licon)
                x += r.licon + r.licon_space

        # wells and implants
        self.box("NWELL", 0, row.well_bottom, width, height)
        self.box("PSDM", 0, 0, width, row.psdm_low)
        self.box("NSDM", 0, row.psdm_low, width, row.ndiff[1] + r.implant_grow)
        self.box("PSDM", 0, row.pdiff[0] - r.implant_grow, width, row.psdm_high)
        self.box("NSDM", 0, row.psdm_high, width, height)

        # nitride poly cut, with gaps below its spacing closed
        if self.npc_boxes:
            npc = kdb.Region()
            for box in self.npc_boxes:
                npc.insert(kdb.Box(*box))
            half = snap_up(self.rules.npc_space // 2)
            npc = npc.sized(half).sized(-half).merged()
            narrow = npc.width_check(self.rules.npc_space)
            if not narrow.is_empty():
                edge = next(iter(narrow.each())).first
                raise DrawError(f"{self.name}: NPC narrower than {self.rules.npc_space} nm near ({edge.p1.x}, {edge.p1.y}), "
                                "move the poly contacts apart")
            self.cell.shapes(self.layer("NPC")).insert(npc)

        # power clock
        half = self.pc_track_width // 2
        self.box(self.pc_layer, self.pc_track_x - half, 0, self.pc_track_x + half, height)
        self.pin_label(self.pc_layer, "PC", (self.pc_track_x - half, 0, self.pc_track_x + half, height))
