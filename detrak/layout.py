"""Layout of a solved cell as shapes on the kit's layers, and its GDS through gdstk."""

import datetime
from dataclasses import dataclass, field

import gdstk

from .solve.geometry import Rect, filler, relation

# a fixed library date, so that two builds of a cell give the same bytes
STAMP = datetime.datetime(1970, 1, 1)


@dataclass
class Layout:
    name: str
    width: int
    height: int
    shapes: dict = field(default_factory=dict)     # layer -> [(Rect, net)]
    labels: list = field(default_factory=list)     # (layer, text, x, y)
    pins: dict = field(default_factory=dict)       # port -> direction
    access: dict = field(default_factory=dict)     # port -> [(line, track)]

    def add(self, layer, rect, net=None):
        self.shapes.setdefault(layer, []).append((rect, net))

    def of(self, layer, net=None):
        return [r for r, n in self.shapes.get(layer, []) if net is None or n == net]


def _frame(layout, t, logic=True):
    """Wells, implants, rails, boundary: the parts that every cell of a row shares."""
    w, h = layout.width, layout.height
    side = t.nwell_top - h
    layout.add("nwell", Rect(-side, t.nwell_edge, w + side, t.nwell_top), "VPB")
    if logic:
        layout.add("nsdm", Rect(0, 0, w, t.nwell_edge))
        layout.add("psdm", Rect(0, t.psdm_edge, w, h))
    layout.add("lvtn", Rect(0, 0, w, t.nwell_edge))
    for net, rect in t.rails(w).items():
        layout.add("met1", rect, net)
    for net, rect in t.li1_rails(w).items():
        layout.add("li1", rect, net)
    half = t.mcon // 2
    x = t.rail_mcon_pitch // 2
    while x + half <= w:
        for net, y in (("VGND", 0), ("VPWR", h)):
            layout.add("mcon", Rect(x - half, y - half, x + half, y + half), net)
        x += t.rail_mcon_pitch
    layout.add("areaid_sc", Rect(0, 0, w, h))
    layout.add("prboundary", Rect(0, 0, w, h))


def _diffusion(layout, t, placement, contacts):
    """Diffusion runs, contacts and the li1 over them."""
    rule = t.rule
    end = t.contact // 2 + rule["licon.5a"]
    for strip in ("n", "p"):
        by_column = {f["column"]: f for f in placement["fingers"] if f["kind"] == strip}
        columns = sorted(by_column)
        runs = []
        for c in columns:
            if runs and runs[-1][-1] == c - 1:
                runs[-1].append(c)
            else:
                runs.append([c])
        for run in runs:
            width = by_column[run[0]]["width"]
            y0, y1 = t.diffusion_y(strip, width)
            x0 = t.line_x(t.contact_line(run[0], "left")) - end
            x1 = t.line_x(t.contact_line(run[-1], "right")) + end
            layout.add("diff", Rect(x0, y0, x1, y1), strip)
    for contact in contacts:
        strip, line, net, width = contact["strip"], contact["line"], contact["net"], contact["width"]
        x = t.line_x(line)
        for y0, y1 in t.contact_rows(strip, width):
            layout.add("licon1", Rect(x - t.contact // 2, y0, x + t.contact // 2, y1), net)
        layout.add("li1", t.contact_li1(strip, width, line, contact["rail"]), net)


def _gates(layout, t, placement, gate_list, pads):
    rule = t.rule
    gates = {gate["column"]: {strip: gate[strip] for strip in ("n", "p") if strip in gate} for gate in gate_list}
    widths = {(f["kind"], f["column"]): f["width"] for f in placement["fingers"]}
    rows = {}
    for pad in pads:
        rows.setdefault(pad["column"], {})[pad["row"]] = (pad["net"], pad.get("variant", "w"))
    for column, sides in gates.items():
        line = t.gate_line(column)
        x0, x1 = t.gate_poly(line)
        here = rows.get(column, {})
        pieces = []
        if "n" in sides:
            bottom = t.diffusion_y("n", widths["n", column])[0] - rule["poly.8"]
            if "p" in sides and sides["p"] == sides["n"]:
                top = t.diffusion_y("p", widths["p", column])[1] + rule["poly.8"]
                pieces.append((bottom, top, sides["n"]))
            else:
                row = "lower" if "lower" in here and here["lower"][0] == sides["n"] else "upper"
                pieces.append((bottom, t.pad_poly(line, row, here[row][1]).y1, sides["n"]))
        if "p" in sides and not ("n" in sides and sides["p"] == sides["n"]):
            top = t.diffusion_y("p", widths["p", column])[1] + rule["poly.8"]
            row = "upper" if "upper" in here and here["upper"][0] == sides["p"] else "lower"
            pieces.append((t.pad_poly(line, row, here[row][1]).y0, top, sides["p"]))
        for y0, y1, net in pieces:
            layout.add("poly", Rect(x0, y0, x1, y1), net)
        for row, (net, variant) in sorted(here.items()):
            layout.add("poly", t.pad_poly(line, row, variant), net)
            layout.add("licon1", t.pad_contact(line, row, variant), net)
            layout.add("li1", t.pad_li1(line, row, variant), net)
    if any(rows.values()):
        grow = rule["npc.enclosure"]
        layout.add("npc", Rect(0, t.lower_contact[0] - grow, layout.width, t.upper_contact[1] + grow))


def _routing(layout, t, routing):
    for net, nodes in routing["li1"].items():
        for node in nodes:
            layout.add("li1", t.node(*node), net)
        used = {tuple(n) for n in nodes}
        for line, track in sorted(used):
            if (line + 1, track) in used:
                a, b = t.node(line, track), t.node(line + 1, track)
                layout.add("li1", Rect(a.x0, a.y0, b.x1, b.y1), net)
    for net, edges in routing["vertical"].items():
        for line, track in edges:
            a, b = t.node(line, track), t.node(line, track + 1)
            layout.add("li1", Rect(a.x0, a.y0, b.x1, b.y1), net)
    for net, edges in routing["met1"].items():
        for line, track in edges:
            layout.add("met1", t.met1_wire(line, line + 1, track), net)
    for net, edges in routing.get("met1_vertical", {}).items():
        for line, track in edges:
            a, b = t.met1_wire(line, line, track), t.met1_wire(line, line, track + 1)
            layout.add("met1", Rect(a.x0, a.y0, b.x1, b.y1), net)
    for net, vias in routing["mcon"].items():
        for line, track in vias:
            layout.add("mcon", t.mcon_rect(line, track), net)
            layout.add("met1", t.met1_landing(line, track), net)


def _fill(layout, t, layer, spacing, width):
    """Close the gaps that same-net shapes leave closer than the spacing rule."""
    shapes = layout.shapes.get(layer, [])
    added = []
    for i, (a, net) in enumerate(shapes):
        if net is None:
            continue
        for b, other in shapes[i + 1:]:
            if other != net:
                continue
            kind = relation(a, b, spacing, width)
            if kind == "fill":
                added.append((filler(a, b), net))
            elif kind == "clash":
                raise ValueError(f"{layout.name}: {layer} shapes of {net} at {a} and {b} clash")
    for rect, net in added:
        layout.add(layer, rect, net)


def _holes(layout, layer, least):
    """Fill the holes that same-net shapes of a layer enclose, where no other net lies.
    The shapes are cut on the grid of their own edges; the cells of that grid that are
    empty and not reachable from the outside make up the holes, each a connected group.
    A hole in which another net's shape lies stays open when its area is at least least
    (nm^2; m1.7 for met1, a ring of a net around another), and fails below it."""
    shapes = layout.shapes.get(layer, [])
    for net in sorted({n for _, n in shapes if n is not None}):
        rects = [r for r, n in shapes if n == net]
        xs = sorted({v for r in rects for v in (r.x0, r.x1)})
        ys = sorted({v for r in rects for v in (r.y0, r.y1)})
        covered = set()
        for r in rects:
            for i in range(xs.index(r.x0), xs.index(r.x1)):
                for j in range(ys.index(r.y0), ys.index(r.y1)):
                    covered.add((i, j))
        width, height = len(xs) - 1, len(ys) - 1

        def group(seeds, seen):
            stack = list(seeds)
            seen.update(stack)
            found = list(stack)
            while stack:
                i, j = stack.pop()
                for a, b in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
                    if 0 <= a < width and 0 <= b < height and (a, b) not in covered and (a, b) not in seen:
                        seen.add((a, b))
                        stack.append((a, b))
                        found.append((a, b))
            return found

        outside = set()
        group([(i, j) for i in range(width) for j in range(height)
               if (i in (0, width - 1) or j in (0, height - 1)) and (i, j) not in covered], outside)
        seen = set(outside)
        for i in range(width):
            for j in range(height):
                if (i, j) in covered or (i, j) in seen:
                    continue
                cells = [Rect(xs[a], ys[b], xs[a + 1], ys[b + 1]) for a, b in group([(i, j)], seen)]
                inside = sorted({owner for cell in cells for other, owner in shapes
                                 if owner != net and other.x0 < cell.x1 and cell.x0 < other.x1
                                 and other.y0 < cell.y1 and cell.y0 < other.y1}, key=str)
                area = sum((cell.x1 - cell.x0) * (cell.y1 - cell.y0) for cell in cells)
                if inside and area >= least:
                    continue
                if inside:
                    raise ValueError(f"{layout.name}: {layer} of {inside[0]} lies in a hole of {net} "
                                     f"of {area} nm^2, under {least}")
                for cell in cells:
                    layout.add(layer, cell, net)


def _labels(layout, t, cell, access):
    for pin in cell.inputs + tuple(cell.outputs):
        points = access.get(pin) or []
        if points:
            line, track = points[0]
            x, y = t.line_x(line), t.track_ys[track]
        else:
            rect = layout.of("li1", pin)[0]
            x, y = (rect.x0 + rect.x1) // 2, (rect.y0 + rect.y1) // 2
        for rect in layout.of("li1", pin):
            layout.add("li1_pin", rect, pin)
        layout.labels.append(("li1_label", pin, x, y))
        layout.pins[pin] = "INPUT" if pin in cell.inputs else "OUTPUT"
    for net, rect in t.rails(layout.width).items():
        layout.add("met1_pin", rect, net)
        layout.labels.append(("met1_label", net, layout.width // 2, (rect.y0 + rect.y1) // 2))
        layout.pins[net] = "INOUT"
    if "VPB" in cell.supplies:
        layout.add("nwell_pin", Rect(0, t.nwell_edge, layout.width, t.nwell_top), "VPB")
        layout.labels.append(("nwell_label", "VPB", layout.width // 2, (t.p_strip[0] + t.p_strip[1]) // 2))
        layout.pins["VPB"] = "INOUT"
    if "VNB" in cell.supplies:
        layout.add("pwell_pin", Rect(0, 0, layout.width, t.nwell_edge), "VNB")
        layout.labels.append(("pwell_label", "VNB", layout.width // 2, (t.n_strip[0] + t.n_strip[1]) // 2))
        layout.pins["VNB"] = "INOUT"


def solved(report, template, cell):
    t = template
    placement, routing = report["placement"], report["routing"]
    layout = Layout(cell.name, placement["width"], t.height)
    _frame(layout, t)
    _diffusion(layout, t, placement, routing["contacts"])
    _gates(layout, t, placement, routing["gates"], routing["pads"])
    _routing(layout, t, routing)
    _fill(layout, t, "li1", t.li_s, t.li_w)
    _fill(layout, t, "met1", t.m1_s, t.m1_w)
    _holes(layout, "met1", round(t.rules.rule["m1.7"] * 1e6))
    layout.access = {net: [tuple(p) for p in points] for net, points in routing["access"].items()}
    _labels(layout, t, cell, layout.access)
    return layout


def fill(template, cell):
    """One site of wells, implants, lvtn and rails, continuous with any neighbour."""
    t = template
    layout = Layout(cell.name, t.site, t.height)
    _frame(layout, t)
    _labels(layout, t, cell, {})
    return layout


def tap(template, cell):
    """One site of n and p taps, tied to the rails through li1.

    The tap implants stop nsdm.1 short of the row edges, and the bands left there carry
    the implant of the logic cells. Every cell then shows the same implant along the row
    edges, so taps placed corner to corner in flipped rows leave no implant corners
    touching, and the bands are wide enough on their own.
    """
    t = template
    rule = t.rule
    layout = Layout(cell.name, t.site, t.height)
    _frame(layout, t, logic=False)
    edge = rule["nsdm.1"]
    layout.add("psdm", Rect(0, edge, t.site, t.tap_psdm_top))
    layout.add("nsdm", Rect(0, t.tap_nsdm_bottom, t.site, t.height - edge))
    layout.add("nsdm", Rect(0, 0, t.site, edge))
    layout.add("psdm", Rect(0, t.height - edge, t.site, t.height))
    x = t.site // 2
    half = t.contact // 2
    margin = rule["difftap.3"] // 2
    room = rule["licon.7"]
    inset = edge + rule["psdm.5a"]

    # p tap above the ground rail
    y0 = inset
    bottom_contact = y0 + room
    layout.add("tap", Rect(margin, y0, t.site - margin, bottom_contact + t.contact + room), "VGND")
    layout.add("licon1", Rect(x - half, bottom_contact, x + half, bottom_contact + t.contact), "VGND")
    layout.add("li1", Rect(x - t.li_w // 2, -t.li1_rail // 2, x + t.li_w // 2,
                           bottom_contact + t.contact + rule["li.5"]), "VGND")

    # n tap below the power rail
    y1 = t.height - inset
    top_contact = y1 - room
    layout.add("tap", Rect(margin, top_contact - t.contact - room, t.site - margin, y1), "VPWR")
    layout.add("licon1", Rect(x - half, top_contact - t.contact, x + half, top_contact), "VPWR")
    layout.add("li1", Rect(x - t.li_w // 2, top_contact - t.contact - rule["li.5"], x + t.li_w // 2,
                           t.height + t.li1_rail // 2), "VPWR")
    for net, rect in t.rails(layout.width).items():
        layout.add("met1_pin", rect, net)
        layout.labels.append(("met1_label", net, layout.width // 2, (rect.y0 + rect.y1) // 2))
        layout.pins[net] = "INOUT"
    return layout


def write_gds(layout, rules, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(layout.name)
    for layer, items in sorted(layout.shapes.items()):
        number, datatype = rules.gds(layer)
        for rect, _ in items:
            top.add(gdstk.rectangle((rect.x0 / 1000, rect.y0 / 1000), (rect.x1 / 1000, rect.y1 / 1000),
                                    layer=number, datatype=datatype))
    for layer, text, x, y in layout.labels:
        number, datatype = rules.gds(layer)
        top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=datatype))
    library.write_gds(str(path), timestamp=STAMP)
