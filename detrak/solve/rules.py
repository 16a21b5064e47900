"""Spacing conflicts of the solver model, one named function each.

Every conflict is derived from the shapes of the row template, so a changed rule value
in the rule table changes the constraints without a change here.
"""

from .geometry import relation


def table(ctx, name):
    """The entries of one named conflict in the model's conflict table, which the
    constructive router reads; a model without a table (placement) keeps none."""
    found = getattr(ctx, "table", None)
    if found is None:
        return []
    return found.setdefault(name, [])


def gate_pad_spacing(ctx):
    """poly.2: the two pads of a cut column, and pads of neighbouring columns in any row
    and variant. A pad next to the gate line of a neighbouring column is kept apart by
    the template itself, which the rule table checks when it is read."""
    t = ctx.template
    rows = ("lower", "upper")
    added = 0

    def apart(a, b):
        return relation(a, b, t.rule["poly.2"], t.rule["poly.1a"]) == "apart"

    def exclude(*keys):
        nonlocal added
        ctx.model.AddBoolOr([ctx.pad_variant[key].Not() for key in keys])
        entries.append(("pads",) + keys)
        added += 1

    entries = table(ctx, "gate_pad_spacing")
    for column in range(ctx.columns):
        line = t.gate_line(column)
        for a in t.PAD_VARIANTS:
            for b in t.PAD_VARIANTS:
                if not apart(t.pad_poly(line, "lower", a), t.pad_poly(line, "upper", b)):
                    exclude((column, "lower", a), (column, "upper", b))
        if column + 1 < ctx.columns:
            right = t.gate_line(column + 1)
            for row_a in rows:
                for row_b in rows:
                    for a in t.PAD_VARIANTS:
                        for b in t.PAD_VARIANTS:
                            if not apart(t.pad_poly(line, row_a, a), t.pad_poly(right, row_b, b)):
                                exclude((column, row_a, a), (column + 1, row_b, b))
    return added


def gate_pad_li1_spacing(ctx):
    """li.3: the li1 of pads of neighbouring columns in one row. The li1 over a pad runs
    along its row, so centred pads of neighbouring columns come too close, and only pads
    moved apart keep the spacing. Pads of one net are kept apart too, on the safe side."""
    t = ctx.template
    entries = table(ctx, "gate_pad_li1_spacing")
    added = 0
    for column in range(ctx.columns - 1):
        line, right = t.gate_line(column), t.gate_line(column + 1)
        for row in ("lower", "upper"):
            for a in t.PAD_VARIANTS:
                for b in t.PAD_VARIANTS:
                    if relation(t.pad_li1(line, row, a), t.pad_li1(right, row, b), t.li_s, t.li_w) != "apart":
                        ctx.model.AddBoolOr([ctx.pad_variant[column, row, a].Not(),
                                             ctx.pad_variant[column + 1, row, b].Not()])
                        entries.append(("pads", (column, row, a), (column + 1, row, b)))
                        added += 1
    return added


def diffusion_gap(template):
    """Empty columns that keep two diffusions of a strip difftap.3 apart: one, or two
    where one leaves them too close."""
    t = template
    edge = t.contact // 2 + t.rule["licon.5a"]
    # the contacts facing each other across one empty column are one site apart
    return 1 if t.site - 2 * edge >= t.rule["difftap.3"] else 2


def diffusion_spacing(ctx):
    """difftap.3: one empty column between two diffusions of a strip leaves them too close."""
    t = ctx.template
    added = 0
    if diffusion_gap(t) == 2:
        for strip in ("n", "p"):
            for column in range(ctx.columns - 2):
                ctx.model.AddBoolOr([ctx.occupied[strip, column].Not(),
                                     ctx.occupied[strip, column + 1],
                                     ctx.occupied[strip, column + 2].Not()])
                added += 1
    return added


def li1_neighbour_nodes(ctx):
    """li.3: grid nodes on neighbouring lines of one track carry the same net."""
    t = ctx.template
    entries = table(ctx, "li1_neighbour_nodes")
    added = 0
    for node in ctx.nodes:
        other = (node[0] + 1, node[1])
        if other not in ctx.node_set:
            continue
        if relation(t.node(*node), t.node(*other), t.li_s, t.li_w) == "apart":
            continue
        entries.append(("li1", node, other))
        for net in ctx.nets:
            ctx.model.AddBoolOr([ctx.use[node, net].Not(), ctx.busy[other].Not(), ctx.use[other, net]])
            added += 1
    return added


def li1_fixed_shapes(ctx):
    """li.3: a grid node next to a drawn li1 shape carries its net, and only where they merge."""
    t = ctx.template
    entries = table(ctx, "li1_fixed_shapes")
    added = 0
    for shape in ctx.fixed:
        for node in ctx.nodes:
            kind = relation(shape.rect, t.node(*node), t.li_s, t.li_w)
            if kind == "apart":
                continue
            guard = [] if shape.present is None else [shape.present.Not()]
            pad = None if shape.present is None else (shape.column, shape.row, shape.variant)
            if kind == "clash" or shape.net not in ctx.nets:
                ctx.model.AddBoolOr(guard + [ctx.busy[node].Not()])
                entries.append(("fixed", node, None, pad))
            else:
                ctx.model.AddBoolOr(guard + [ctx.busy[node].Not(), ctx.use[node, shape.net]])
                entries.append(("fixed", node, shape.net, pad))
            added += 1
    return added


def met1_neighbour_nodes(ctx):
    """m1.2: met1 on neighbouring lines of one track belongs to one net."""
    entries = table(ctx, "met1_neighbour_nodes")
    added = 0
    for node in ctx.nodes:
        other = (node[0] + 1, node[1])
        if other not in ctx.node_set:
            continue
        entries.append(("met1", node, other))
        for net in ctx.nets:
            ctx.model.AddBoolOr([ctx.m1[node, net].Not(), ctx.m1_busy[other].Not(), ctx.m1[other, net]])
            added += 1
    return added


def mcon_spacing(ctx):
    """ct.2, and m1.2 between landings on neighbouring tracks."""
    t = ctx.template
    entries = table(ctx, "mcon_spacing")
    added = 0
    for a in ctx.nodes:
        for b in ctx.nodes:
            if b <= a or abs(a[0] - b[0]) > 2 or abs(a[1] - b[1]) > 2:
                continue
            close = relation(t.mcon_rect(*a), t.mcon_rect(*b), t.rule["ct.2"], t.mcon) != "apart"
            if a[1] != b[1] and relation(t.met1_landing(*a), t.met1_landing(*b), t.m1_s, t.m1_w) != "apart":
                close = True
            if close:
                ctx.model.AddBoolOr([ctx.via_busy[a].Not(), ctx.via_busy[b].Not()])
                entries.append(("vias", a, b))
                added += 1
    return added


def met1_landing_spacing(ctx):
    """m1.2: an mcon landing next to met1 of another net on its own track."""
    t = ctx.template
    entries = table(ctx, "met1_landing_spacing")
    added = 0
    for node in ctx.nodes:
        line, track = node
        for other_line in (line - 1, line + 1):
            other = (other_line, track)
            if other not in ctx.node_set:
                continue
            wire = t.met1_wire(other_line, other_line, track)
            if relation(t.met1_landing(*node), wire, t.m1_s, t.m1_w) == "apart":
                continue
            entries.append(("landing", node, other))
            for net in ctx.nets:
                ctx.model.AddBoolOr([ctx.via[node, net].Not(), ctx.m1_busy[other].Not(), ctx.m1[other, net]])
                added += 1
    return added


def met1_area(ctx):
    """m1.6: met1 at an mcon runs on to the next line or track at least."""
    entries = table(ctx, "met1_area")
    added = 0
    for node in ctx.nodes:
        entries.append(("area", node))
        for net in ctx.nets:
            ctx.model.AddBoolOr([ctx.via[node, net].Not()] + ctx.m1_edges(node, net))
            added += 1
    return added


PLACEMENT = (gate_pad_spacing, gate_pad_li1_spacing, diffusion_spacing)

ROUTING = (gate_pad_spacing, gate_pad_li1_spacing, li1_neighbour_nodes, li1_fixed_shapes,
           met1_neighbour_nodes, mcon_spacing, met1_landing_spacing, met1_area)
