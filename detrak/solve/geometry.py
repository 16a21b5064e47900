"""Row template in integer nanometres, shared by the solver, the layout and LEF writers."""

from dataclasses import dataclass

from .. import rules as rule_table


def nm(value):
    return int(round(value * 1000))


@dataclass(frozen=True, order=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def gap(self, other):
        """Separation along x and y; negative values are overlaps."""
        gx = max(self.x0, other.x0) - min(self.x1, other.x1)
        gy = max(self.y0, other.y0) - min(self.y1, other.y1)
        return gx, gy

    def touches(self, other):
        gx, gy = self.gap(other)
        return gx <= 0 and gy <= 0 and (gx < 0 or gy < 0)

    def inside(self, other):
        return (other.x0 <= self.x0 and self.x1 <= other.x1
                and other.y0 <= self.y0 and self.y1 <= other.y1)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0


def relation(a, b, spacing, width):
    """How two shapes on one layer stand: 'apart', 'joined', 'fill' or 'clash'.

    'fill' means that the same net may close the gap with a rectangle of at least the
    layer width; 'clash' means that even the same net breaks the spacing rule.
    """
    gx, gy = a.gap(b)
    if gx >= spacing or gy >= spacing:
        return "apart"
    if gx <= 0 and gy <= 0:
        if gx < 0 or gy < 0:
            return "joined"
        return "clash"
    if gx <= 0 and -gx >= width:
        return "fill"
    if gy <= 0 and -gy >= width:
        return "fill"
    return "clash"


def filler(a, b):
    """Rectangle that closes the gap between two same-net shapes in relation 'fill'."""
    gx, gy = a.gap(b)
    if gx <= 0:
        x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
        y0, y1 = min(a.y1, b.y1), max(a.y0, b.y0)
        return Rect(x0, min(y0, y1), x1, max(y0, y1))
    y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
    x0, x1 = min(a.x1, b.x1), max(a.x0, b.x0)
    return Rect(min(x0, x1), y0, max(x0, x1), y1)


class Template:
    """Positions of the row template, derived once from the rule table."""

    def __init__(self, rules=None):
        self.rules = rules or rule_table.load()
        r = self.rules
        self.rule = {key: nm(value) for key, value in r.rule.items()}
        self.site = nm(r.site_width)
        self.height = nm(r.height)
        self.pitch = nm(r.line_pitch)
        self.track_ys = [nm(y) for y in r.track_ys]
        self.tracks = list(r.usable_tracks)
        self.n_strip = tuple(nm(v) for v in r.n_strip)
        self.p_strip = tuple(nm(v) for v in r.p_strip)
        self.nwell_edge = nm(r.nwell_edge)
        self.nwell_top = self.height + nm(r.nwell_overhang)
        self.psdm_edge = nm(r.psdm_edge)
        self.tap_psdm_top = nm(r.tap_psdm_top)
        self.tap_nsdm_bottom = nm(r.tap_nsdm_bottom)
        self.lower_contact = tuple(nm(v) for v in r.lower_contact)
        self.upper_contact = tuple(nm(v) for v in r.upper_contact)
        self.row_tracks = {"lower": r.lower_track, "upper": r.upper_track}
        self.channel_tracks = list(r.channel_tracks)
        self.met1_rail = nm(r.met1_rail)
        self.li1_rail = nm(r.li1_rail)
        self.rail_mcon_pitch = nm(r.rail_mcon_pitch)
        self.max_sites = r.max_solve_sites
        self.stack_contacts = r.stack_contacts
        rule = self.rule
        self.li_w, self.li_s = rule["li.1"], rule["li.3"]
        self.m1_w, self.m1_s = rule["m1.1"], rule["m1.2"]
        self.contact = rule["licon.1"]
        self.mcon = rule["ct.1"]
        # contact strips stop one li1 space short of the rails
        self.n_li_floor = self.li1_rail // 2 + self.li_s
        self.p_li_ceiling = self.height - self.li1_rail // 2 - self.li_s

    # grid
    def line_x(self, line):
        return line * self.pitch

    def node(self, line, track):
        x, y, half = self.line_x(line), self.track_ys[track], self.li_w // 2
        return Rect(x - half, y - half, x + half, y + half)

    def lines(self, width):
        return list(range(1, width // self.pitch))

    # columns: gate of column c on line 2c + 3, contacts on lines 2c + 2 and 2c + 4
    @staticmethod
    def gate_line(column):
        return 2 * column + 3

    @staticmethod
    def contact_line(column, side):
        return 2 * column + (2 if side == "left" else 4)

    def cell_width(self, columns):
        return (columns + 2) * self.site

    # diffusion contacts
    def contact_rows(self, strip, width):
        """Contact y ranges for a finger of the given width."""
        rule, size = self.rule, self.contact
        enclosure = rule["licon.5c"]
        out = []
        if strip == "n":
            bottom = self.n_strip[0]
            top = bottom + width
            y = max(bottom + enclosure, self.n_li_floor + rule["li.5"])
            while y + size <= top - enclosure and len(out) < self.stack_contacts:
                out.append((y, y + size))
                y += size + rule["licon.2"]
        else:
            top = self.p_strip[1]
            bottom = top - width
            y = min(top - enclosure, self.p_li_ceiling - rule["li.5"])
            while y - size >= bottom + enclosure and len(out) < self.stack_contacts:
                out.append((y - size, y))
                y -= size + rule["licon.2"]
            out.reverse()
        return out

    def diffusion_y(self, strip, width):
        if strip == "n":
            return (self.n_strip[0], self.n_strip[0] + width)
        return (self.p_strip[1] - width, self.p_strip[1])

    def contact_li1(self, strip, width, line, supply):
        """li1 over a diffusion contact stack; a supply stack runs into its rail."""
        rows = self.contact_rows(strip, width)
        if not rows:
            raise ValueError(f"no contact fits a {strip} finger of {width} nm")
        x = self.line_x(line)
        half = self.li_w // 2
        enclosure = self.rule["li.5"]
        low, high = rows[0][0] - enclosure, rows[-1][1] + enclosure
        # reach whole grid nodes where the contact stack already covers most of them
        for track in self.tracks:
            y = self.track_ys[track]
            node_low, node_high = y - half, y + half
            if node_low < high and node_high > low:
                low, high = min(low, node_low), max(high, node_high)
        if strip == "n":
            low = -self.li1_rail // 2 if supply else max(low, self.n_li_floor)
        else:
            high = self.height + self.li1_rail // 2 if supply else min(high, self.p_li_ceiling)
        return Rect(x - half, low, x + half, high)

    # gate contacts: a pad is wide (licon.8a across the gate line) or tall (licon.8a
    # along it); a tall pad sits on its line or moves by pad_offset to either side, so
    # that pads of neighbouring columns can share a row (poly.2)
    PAD_VARIANTS = ("w", "t", "tl", "tr")

    @property
    def pad_offset(self):
        tall_half = self.contact // 2 + self.rule["licon.8"]
        need = self.rule["poly.2"] - (self.site - 2 * tall_half)
        return max(0, -(-need // 5) * 5)

    def pad_dx(self, variant):
        return {"w": 0, "t": 0, "tl": -self.pad_offset, "tr": self.pad_offset}[variant]

    def pad_poly(self, line, row, variant="w"):
        y0, y1 = self.lower_contact if row == "lower" else self.upper_contact
        x = self.line_x(line) + self.pad_dx(variant)
        across, along = self.rule["licon.8a"], self.rule["licon.8"]
        if variant != "w":
            across, along = along, across
        half_x = self.contact // 2 + across
        return Rect(x - half_x, y0 - along, x + half_x, y1 + along)

    def pad_contact(self, line, row, variant="w"):
        y0, y1 = self.lower_contact if row == "lower" else self.upper_contact
        x = self.line_x(line) + self.pad_dx(variant)
        return Rect(x - self.contact // 2, y0, x + self.contact // 2, y1)

    def pad_li1(self, line, row, variant="w"):
        """li1 over a gate contact, extended by li.5 along the row so that it stays on its
        own track; over a moved contact it also covers its gate line's width, so that li1
        on the line joins it without a narrow neck."""
        shape = self.pad_contact(line, row, variant).grown(self.rule["li.5"], 0)
        centred = self.pad_contact(line, row, "w")
        return Rect(min(shape.x0, centred.x0), shape.y0, max(shape.x1, centred.x1), shape.y1)

    def pad_lines(self, column):
        """li1 lines on which a pad of the column covers grid nodes of its row's track."""
        line = self.gate_line(column)
        return [other for other in (line - 1, line, line + 1)
                if any(relation(self.pad_li1(line, "lower", v), self.node(other, self.row_tracks["lower"]),
                                self.li_s, self.li_w) != "apart" for v in self.PAD_VARIANTS)]

    def gate_poly(self, line):
        half = self.rule["poly.1a"] // 2
        x = self.line_x(line)
        return x - half, x + half

    # met1
    def met1_landing(self, line, track):
        """met1 around an mcon: m1.4 on the long sides, m1.5 on the ends, along the track."""
        x, y = self.line_x(line), self.track_ys[track]
        half_x = self.mcon // 2 + self.rule["m1.5"]
        half_y = self.mcon // 2 + self.rule["m1.4"]
        return Rect(x - half_x, y - half_y, x + half_x, y + half_y)

    def met1_wire(self, line_a, line_b, track):
        y, half = self.track_ys[track], self.m1_w // 2
        return Rect(self.line_x(line_a) - half, y - half, self.line_x(line_b) + half, y + half)

    def mcon_rect(self, line, track):
        x, y, half = self.line_x(line), self.track_ys[track], self.mcon // 2
        return Rect(x - half, y - half, x + half, y + half)

    def rails(self, width):
        half = self.met1_rail // 2
        return {"VGND": Rect(0, -half, width, half),
                "VPWR": Rect(0, self.height - half, width, self.height + half)}

    def li1_rails(self, width):
        half = self.li1_rail // 2
        return {"VGND": Rect(0, -half, width, half),
                "VPWR": Rect(0, self.height - half, width, self.height + half)}
