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


NUMBER = (int, float)

# every key a template may hold; a table is a dict of its keys
TEMPLATE_KEYS = {
    "name": str,
    "pitch_um": NUMBER,
    "bit_direction": str,
    "rule_set": str,
    "power_clock": {"layer": str, "offset_um": NUMBER, "width_um": NUMBER},
    "rails": {"layer": str, "width_um": NUMBER, "vss": str, "vdd": str},
    "slice": {"width_grid_um": NUMBER},
    "routing": {"met2_pitch_um": NUMBER, "met2_offset_um": NUMBER},
}
OPTIONAL_KEYS = {"stacks": dict}
CHOICES = {
    "power_clock.layer": ("met2", "met3"),
    "rails.layer": ("met1",),
    "rails.vss": ("bottom",),
    "rails.vdd": ("top",),
    "rule_set": ("min_sc", "min", "relaxed"),
    "bit_direction": ("y",),
}
REFUSED = {
    "bit_direction": {
        "x": "bits stacked along x need the pitch fitter's rotation, which is not built yet",
    },
}


def template_error(path, key, text):
    return DrawError(f"{path}: template key '{key}' {text}")


def check_value(path, key, value, kind):
    if kind is NUMBER:
        if isinstance(value, bool) or not isinstance(value, NUMBER):
            raise template_error(path, key, f"must be a number, not {value!r}")
        try:
            value_nm = nm(value)
        except DrawError as error:
            raise template_error(path, key, str(error)) from None
        if value_nm <= 0:
            raise template_error(path, key, f"must be positive, not {value}")
        return
    if not isinstance(value, kind):
        raise template_error(path, key, f"must be a {kind.__name__}, not {value!r}")
    if key in REFUSED and value in REFUSED[key]:
        raise template_error(path, key, f"= {value!r} is refused: {REFUSED[key][value]}")
    if key in CHOICES and value not in CHOICES[key]:
        choices = ", ".join(repr(choice) for choice in CHOICES[key])
        raise template_error(path, key, f"= {value!r} is not drawn (drawn: {choices})")


def load_template(path):
    path = Path(path)
    if not path.is_file():
        raise DrawError(f"{path}: no template")
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DrawError(f"{path}: not a template: {error}") from None

    for key in data:
        if key not in TEMPLATE_KEYS and key not in OPTIONAL_KEYS:
            raise template_error(path, key, "is unknown")
    for key, kind in TEMPLATE_KEYS.items():
        if key not in data:
            raise DrawError(f"{path}: template has no '{key}'")
        if isinstance(kind, dict):
            table = data[key]
            if not isinstance(table, dict):
                raise template_error(path, key, "must be a table")
            for name in table:
                if name not in kind:
                    raise template_error(path, f"{key}.{name}", "is unknown")
            for name, inner in kind.items():
                if name not in table:
                    raise DrawError(f"{path}: template has no '{key}.{name}'")
                check_value(path, f"{key}.{name}", table[name], inner)
        else:
            check_value(path, key, data[key], kind)

    # mirrored slices keep the met2 grid only when it is symmetric about a grid cell
    routing = data["routing"]
    pitch, offset = nm(routing["met2_pitch_um"]), nm(routing["met2_offset_um"])
    if 2 * offset != pitch:
        raise template_error(path, "routing.met2_offset_um",
                             f"must be half of routing.met2_pitch_um ({pitch / 2000:g} um), so that a mirrored "
                             "slice keeps its tracks on the grid")
    width_grid = nm(data["slice"]["width_grid_um"])
    if width_grid % pitch:
        raise template_error(path, "slice.width_grid_um", f"must be a multiple of routing.met2_pitch_um ({pitch / 1000:g} um)")

    stacks = data.get("stacks", {})
    if not isinstance(stacks, dict):
        raise template_error(path, "stacks", "must be a table")
    for name, slices in stacks.items():
        if not isinstance(slices, list) or not slices or not all(isinstance(item, str) for item in slices):
            raise template_error(path, f"stacks.{name}", "must be a list of slice names")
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

        via2 = table.contact("via2")
        self.via2 = r("via2.1a", "v2")
        self.m2_via2 = via2.border
        self.m2_via2_end = r("via2.4a", "v2", "m2")
        self.m3_via2 = r("met3.4", "v2", "m3")
        self.m3_width = r("met3.1", "m3")
        self.m3_space = r("met3.2", "m3", "m3")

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
        remove_outputs(gds_path)

        self.check_area("MET1", self.rules.m1_area)
        self.check_area("LI", self.rules.li_area)

        write_layout(self.layout, gds_path, {
            "cell": self.name,
            "template": self.template["name"],
            "rule_set": self.table.name,
            "boundary_nm": [0, 0, self.width, self.height],
            "ports": [{"name": p.name, "direction": p.direction, "use": p.use} for p in self.ports],
        })


def write_layout(layout, gds_path, description):
    """GDS and its port file, each renamed into place only when both are written."""
    gds_path = Path(gds_path)
    sidecar = gds_path.with_suffix(".json")
    gds_path.parent.mkdir(parents=True, exist_ok=True)

    # no timestamps, so the same drawing gives the same bytes
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    temporary = gds_path.with_name(gds_path.stem + ".part.gds")
    temporary_sidecar = sidecar.with_name(sidecar.name + ".part")
    try:
        layout.write(str(temporary), options)
        temporary_sidecar.write_text(json.dumps(description, indent=2) + "\n")
        os.replace(temporary_sidecar, sidecar)
        os.replace(temporary, gds_path)
    except BaseException:
        for leftover in (temporary, temporary_sidecar, gds_path, sidecar):
            if leftover.is_file():
                leftover.unlink()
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

        # a track is li at least li.1 high with its poly contact cut centred in it
        self.track_overhang = max(0, snap_up((r.li_width - r.licon) // 2))
        self.track_height = r.licon + 2 * self.track_overhang
        track_pitch = self.track_height + r.li_space
        contact_li = r.licon // 2 + r.li_licon_end
        first_cut = max(self.ndiff[1] + r.pc_diff,
                        self.centre(self.ndiff) + contact_li + r.li_space + self.track_overhang)
        last_top = min(self.pdiff[0] - r.pc_pdiff,
                       self.centre(self.pdiff) - contact_li - r.li_space - self.track_overhang)
        self.tracks = []
        while True:
            cut = first_cut + len(self.tracks) * track_pitch
            if cut + r.licon > last_top:
                break
            self.tracks.append((cut - self.track_overhang, cut + r.licon + self.track_overhang))

        self.vss_rail = (0, self.rail_width)
        self.vdd_rail = (height - self.rail_width, height)
        self.li_low = max(self.vss_rail[1], self.ptap[1] - r.diff_licon)
        self.li_high = min(self.vdd_rail[0], self.ntap[0] + r.diff_licon)
        self.psdm_low = snap_up((self.ptap[1] + self.ndiff[0]) // 2)
        self.psdm_high = snap_up((self.pdiff[1] + self.ntap[0]) // 2)

        problems = []
        if self.well_bottom - self.ndiff[1] < r.ndiff_well:
            problems.append(f"n-well {self.well_bottom - self.ndiff[1]} nm from ndiff (diff/tap.9 {r.ndiff_well})")
        if height - self.well_bottom < r.well_width:
            problems.append(f"n-well {height - self.well_bottom} nm wide (nwell.1 {r.well_width})")
        if not self.tracks:
            problems.append(f"no routing track fits between the nMOS and pMOS rows (licon.14 {r.pc_diff} nm, "
                            f"li.1 {r.li_width} nm, li.3 {r.li_space} nm, licon.9 + psdm.5a {r.pc_pdiff} nm)")
        if problems:
            raise DrawError(f"pitch {height / 1000:.3f} um: " + "; ".join(problems))
        self.check_rails(r)

    def check_rails(self, r):
        """Rails must hold their mcon row and clear the met1 and li of the device rows."""
        least = max(r.m1_width, r.mcon + 2 * r.m1_mcon)
        if self.rail_width < least:
            raise DrawError(f"template key 'rails.width_um' = {self.rail_width / 1000:g} um is below "
                            f"{least / 1000:g} um, the mcon row's met1.4 enclosure (mcon.1 {r.mcon} nm, "
                            f"met1.4 {r.m1_mcon} nm) or met1.1 {r.m1_width} nm")

        # met1 pads and li over the row contacts reach this far from the row centre
        pad = max(r.mcon // 2 + r.m1_mcon_end, r.via1 // 2 + r.m1_via1_end)
        li_pad = r.licon // 2 + r.li_licon_end
        room = {
            "VSS met1": (self.centre(self.ndiff) - pad) - self.vss_rail[1],
            "VDD met1": self.vdd_rail[0] - (self.centre(self.pdiff) + pad),
            "VSS li": (self.centre(self.ndiff) - li_pad) - self.li_low,
            "VDD li": self.li_high - (self.centre(self.pdiff) + li_pad),
        }
        needed = {"VSS met1": (r.m1_space, "met1.2"), "VDD met1": (r.m1_space, "met1.2"),
                  "VSS li": (r.li_space, "li.3"), "VDD li": (r.li_space, "li.3")}
        for part, gap in room.items():
            spacing, rule = needed[part]
            if gap < spacing:
                raise DrawError(f"template key 'rails.width_um' = {self.rail_width / 1000:g} um leaves the {part} rail "
                                f"{gap} nm from the device row contacts, below {rule} {spacing} nm")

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
        r = self.rules
        self.row = Row(r, self.template)
        self.width_grid = nm(self.template["slice"]["width_grid_um"])
        self.margin = {
            "DIFF": snap_up(r.diff_space // 2),
            "POLY": snap_up(r.poly_space // 2),
            "LI": snap_up(r.li_space // 2),
            "MET1": snap_up(r.m1_space // 2),
            "MET2": snap_up(r.m2_space // 2),
        }
        self.strips = {}
        self.poly_contacts = 0
        # centre of a diffusion contact to the centre of the next one across a gate
        self.contact_pitch = 2 * (r.licon // 2 + r.licon_gate + r.gate_length // 2)

        # power-clock track
        track = self.template["power_clock"]
        self.pc_layer = track["layer"].upper()
        self.pc_track_x = nm(track["offset_um"])
        self.pc_track_width = nm(track["width_um"])
        least, space, rule = ((r.m2_width, r.m2_space, "met2") if self.pc_layer == "MET2"
                              else (r.m3_width, r.m3_space, "met3"))
        if self.pc_track_width < least:
            raise DrawError(f"template key 'power_clock.width_um' = {self.pc_track_width / 1000:g} um is below "
                            f"{rule}.1 {least} nm")
        if self.pc_track_width % (2 * GRID):
            raise DrawError(f"template key 'power_clock.width_um' = {self.pc_track_width / 1000:g} um puts the "
                            f"track edges off the {GRID} nm grid")
        inset = self.pc_track_x - self.pc_track_width // 2
        if inset < snap_up(space // 2):
            raise DrawError(f"template key 'power_clock.offset_um' = {self.pc_track_x / 1000:g} um puts the track "
                            f"{inset} nm from the slice edge, below half of {rule}.2 ({snap_up(space // 2)} nm)")
        self.margin[self.pc_layer] = snap_up(space // 2)

        # met2 tracks of the template
        routing = self.template["routing"]
        self.met2_pitch = nm(routing["met2_pitch_um"])
        self.met2_offset = nm(routing["met2_offset_um"])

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

        li_half = max(r.licon, r.li_width) // 2
        for x_contact, _ in contacts:
            self.centred("CONT", x_contact, y_centre, r.licon, r.licon)
            self.box("LI", x_contact - li_half, y_centre - r.licon // 2 - r.li_licon_end,
                     x_contact + li_half, y_centre + r.licon // 2 + r.li_licon_end)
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
        return self.poly_bridge([x_gate], track, x_gate if x_contact is None else x_contact)

    def poly_bridge(self, x_gates, track, x_contact):
        """One poly contact on a track for one or more gates of an input, the gates run up from
        the nMOS row into a pad of contact height that spans them and the contact."""
        r = self.rules
        y0, y1 = self.row.track(track)
        y_cut = (y0 + y1) // 2
        cut0, cut1 = y_cut - r.licon // 2, y_cut + r.licon // 2
        pad_y0, pad_y1 = cut0 - r.poly_licon_end, cut1 + r.poly_licon_end
        for x_gate in x_gates:
            self.gate_poly(x_gate, self.row.ndiff[1], pad_y1)
        left = min(min(x_gates) - r.gate_length // 2, x_contact - r.licon // 2 - r.poly_licon)
        right = max(max(x_gates) + r.gate_length // 2, x_contact + r.licon // 2 + r.poly_licon)
        self.box("POLY", left, pad_y0, right, pad_y1)
        self.box("CONT", x_contact - r.licon // 2, cut0, x_contact + r.licon // 2, cut1)
        li = self.box("LI", x_contact - r.licon // 2 - r.li_licon_end, y0, x_contact + r.licon // 2 + r.li_licon_end, y1)
        self.poly_contacts += 1
        return {"x": x_contact, "y": y_cut, "li": li, "pad_top": pad_y1}

    def poly_strap(self, x_gates, y_bottom):
        """Gates of one input joined by a poly strap of gate width above the channel."""
        r = self.rules
        top = y_bottom + r.poly_width
        for x_gate in x_gates:
            self.gate_poly(x_gate, self.row.ndiff[1], top)
        self.box("POLY", min(x_gates) - r.gate_length // 2, y_bottom, max(x_gates) + r.gate_length // 2, top)
        return top

    def li_track(self, track, x0, x1):
        r = self.rules
        y0, y1 = self.row.track(track)
        self.box("LI", min(x0, x1) - r.li_width // 2, y0, max(x0, x1) + r.li_width // 2, y1)

    def li_box(self, x0, y0, x1, y1):
        self.box("LI", x0, y0, x1, y1)

    def li_riser(self, x, y_from, track):
        """li from a row contact at (x, y_from) up or down to a track, joining the track's li."""
        r = self.rules
        y0, y1 = self.row.track(track)
        self.box("LI", x - r.li_width // 2, min(y_from, y0), x + r.li_width // 2, max(y_from, y1))

    def mcon(self, x, y):
        r = self.rules
        self.centred("MCON", x, y, r.mcon, r.mcon)

    def track_y(self, track):
        y0, y1 = self.row.track(track)
        return (y0 + y1) // 2

    def met1_column(self, x, y_low, y_high, mcons=None):
        """Vertical met1 of one net, with an mcon at each of the given heights (default: both ends)."""
        r = self.rules
        half = r.mcon // 2 + r.m1_mcon
        self.box("MET1", x - half, y_low - r.mcon // 2 - r.m1_mcon_end, x + half, y_high + r.mcon // 2 + r.m1_mcon_end)
        for y in sorted({y_low, y_high} if mcons is None else set(mcons)):
            if not y_low <= y <= y_high:
                raise DrawError(f"{self.name}: mcon at y {y} lies off the met1 column at x {x}")
            self.mcon(x, y)

    def met1_strap(self, y, x_low, x_high, mcons):
        """Horizontal met1 of one net at height y, with an mcon at each given x."""
        r = self.rules
        half = r.mcon // 2 + r.m1_mcon
        self.box("MET1", x_low - r.mcon // 2 - r.m1_mcon_end, y - half, x_high + r.mcon // 2 + r.m1_mcon_end, y + half)
        for x in sorted(set(mcons)):
            if not x_low <= x <= x_high:
                raise DrawError(f"{self.name}: mcon at x {x} lies off the met1 strap at y {y}")
            self.mcon(x, y)

    def met1_pad(self, x, y, half_x, half_y):
        """met1 pad centred on (x, y), lengthened along x until it meets the area rule."""
        while (2 * half_x) * (2 * half_y) < self.rules.m1_area:
            half_x += GRID
        return self.box("MET1", x - half_x, y - half_y, x + half_x, y + half_y)

    def pin_label(self, metal, net, box):
        self.box(metal + "PIN", *box)
        self.label(metal + "TXT", net, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)

    # pins on the met2 grid

    def met2_track(self, index):
        return self.met2_offset + index * self.met2_pitch

    def output_pin(self, net, x, y, track):
        """Pin on a met1 column at x, widened where needed so that a via1 centred on met2 track fits."""
        r = self.rules
        half = r.mcon // 2 + r.m1_mcon
        x_track = self.met2_track(track)
        box = (min(x - half, x_track - r.via1 // 2), y - half, max(x + half, x_track + r.via1 // 2), y + half)
        self.box("MET1", *box)
        self.pin_label("MET1", net, box)
        return box

    def input_pin(self, net, contact, track):
        """Pin on a poly contact's li, stretched along its track to hold an mcon centred on met2 track."""
        r = self.rules
        x_track = self.met2_track(track)
        x0, y0, x1, y1 = contact["li"]
        if y1 - y0 < r.mcon:
            raise DrawError(f"{self.name}: track li {y1 - y0} nm high cannot hold an mcon (mcon.1 {r.mcon} nm)")
        box = (min(x0, x_track - r.mcon // 2), y0, max(x1, x_track + r.mcon // 2), y1)
        if box != (x0, y0, x1, y1):
            self.box("LI", *box)
        self.pin_label("LI", net, box)
        return box

    def met1_input_pin(self, net, track, met2_track, x_from):
        """Pin on a met1 pad over an mcon on a routing track's li, centred on a met2 track,
        with the track's li carried on from x_from.

        Used where the input's li runs under the power-clock track, which no pin may do.
        """
        r = self.rules
        x = self.met2_track(met2_track)
        y = self.track_y(track)
        y0, y1 = self.row.track(track)
        half = max(r.mcon, r.li_width) // 2
        self.box("LI", min(x_from, x - half), y0, max(x_from, x + half), y1)
        self.mcon(x, y)
        box = self.met1_pad(x, y, max(r.mcon // 2 + r.m1_mcon_end, r.via1 // 2 + r.m1_via1), r.mcon // 2 + r.m1_mcon)
        self.pin_label("MET1", net, box)
        return box

    # power clock

    def align_to_power_clock(self, offset, least):
        """First contact x that puts the contact offset from it under the power-clock track."""
        x_first = self.pc_track_x - offset
        if x_first < least:
            raise DrawError(f"{self.name}: template key 'power_clock.offset_um' = {self.pc_track_x / 1000:g} um "
                            f"is too near the slice edge, the slice needs at least {(least + offset) / 1000:g} um")
        return x_first

    def power_clock_tap(self, x, y):
        """mcon, met1 pad and via1 at (x, y), joined to the power-clock track on met2 or through via2 on met3."""
        r = self.rules
        self.mcon(x, y)
        self.met1_pad(x, y, max(r.via1 // 2 + r.m1_via1, r.mcon // 2 + r.m1_mcon),
                      max(r.via1 // 2 + r.m1_via1_end, r.mcon // 2 + r.m1_mcon_end))
        self.centred("VIA1", x, y, r.via1, r.via1)

        # met2 pad over via1, and over via2 where the track is met3
        pad_x = r.via1 // 2 + r.m2_via1
        pad_y = r.via1 // 2 + r.m2_via1_end
        if self.pc_layer == "MET3":
            pad_x = max(pad_x, r.via2 // 2 + r.m2_via2)
            pad_y = max(pad_y, r.via2 // 2 + r.m2_via2_end)
        x0 = min(x - pad_x, self.pc_track_x - pad_x)
        x1 = max(x + pad_x, self.pc_track_x + pad_x)
        self.box("MET2", x0, y - pad_y, x1, y + pad_y)
        if self.pc_layer == "MET3":
            self.centred("VIA2", self.pc_track_x, y, r.via2, r.via2)
            half = r.via2 // 2 + r.m3_via2
            self.box("MET3", self.pc_track_x - half, y - half, self.pc_track_x + half, y + half)

    # edges

    def edge_offsets(self):
        """Least distance from the slice edge to the centre of an end contact, per kind of shape."""
        r = self.rules
        contact_to_gate = r.licon // 2 + r.licon_gate + r.gate_length // 2
        diff_end = max(r.licon // 2 + r.diff_licon, r.sd_length - (contact_to_gate - r.gate_length // 2))
        return {
            "diff": self.margin["DIFF"] + diff_end,
            "pdiff": max(self.margin["DIFF"], r.pdiff_well) + diff_end,
            "poly_contact": max(self.margin["POLY"] + r.licon // 2 + r.poly_licon,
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
            for shape in self.cell.shapes(self.layer(name)).each():
                box = shape.bbox()
                if name == "DIFF":
                    margin = self.diff_margin((box.bottom, box.top))
                right = max(right, box.right + margin)
        return right

    # template parts

    def finish(self, width=None, power_clock=True):
        """Boundary, rails, taps, wells, implants, NPC and the power-clock track.

        width: a fixed slice width (a filler, or a bit widened to its stack); by default the
        least width on the template's grid that holds the devices and the track.
        """
        r = self.rules
        row = self.row
        least = self.content_right()
        if power_clock:
            least = max(least, self.pc_track_x + self.pc_track_width // 2 + self.margin[self.pc_layer])
        least = max(least, self.width_grid)
        least = -(-least // self.width_grid) * self.width_grid
        if width is None:
            width = least
        elif width < least or width % self.width_grid:
            raise DrawError(f"{self.name}: width {width} nm is not a multiple of {self.width_grid} nm "
                            f"of at least {least} nm")
        self.width = width
        height = row.height

        self.box("BOUND", 0, 0, width, height)
        if self.table.name == "min_sc":
            self.box("STDCELL", 0, 0, width, height)

        # rails
        for net, rail, li in (("VSS", row.vss_rail, (0, row.li_low)), ("VDD", row.vdd_rail, (row.li_high, height))):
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

        # one nitride poly cut stripe over every track, so that stripes of abutting slices join
        if self.poly_contacts:
            first, last = row.tracks[0], row.tracks[-1]
            bottom = first[0] + row.track_overhang - r.npc_grow
            top = last[1] - row.track_overhang + r.npc_grow
            if top - bottom < r.npc_space:
                raise DrawError(f"{self.name}: NPC stripe {top - bottom} nm high, below {r.npc_space} nm")
            self.box("NPC", 0, bottom, width, top)

        # power clock
        if power_clock:
            half = self.pc_track_width // 2
            track = (self.pc_track_x - half, 0, self.pc_track_x + half, height)
            self.box(self.pc_layer, *track)
            self.pin_label(self.pc_layer, "PC", track)


class Filler(Slice):
    """Rails, taps, wells and implants of a given width, with no device and no power-clock track."""

    def __init__(self, table, template, name, width):
        super().__init__(table, template, name)
        self.port("VDD", "INOUT", "POWER")
        self.port("VSS", "INOUT", "GROUND")
        self.finish(width=width, power_clock=False)
