"""CP-SAT routing on the li1 and met1 grid of one placed cell."""

from dataclasses import dataclass

from ortools.sat.python import cp_model

from . import rules as conflicts
from .geometry import relation
from .place import BODY_NETS, RAIL_OF, SPAN, SUPPLY_NETS, crossing_supplies


WINDOW = 3               # lines a net may use beyond its terminals on each side
# wire cost of the objective, which the constructive router prices alike
WIRE = {"li1": 2, "mcon": 6, "met1": 2, "li1_vertical": 1, "met1_edge": 8}


class RoutingError(Exception):
    pass


@dataclass
class Shape:
    rect: object
    net: str
    kind: str
    terminal: int = -1
    present: object = None       # literal of an optional gate pad
    column: int = -1
    row: str = ""
    variant: str = ""


def contact_stacks(placement, template):
    """Diffusion contacts of a placement: (strip, line) -> (net, width)."""
    stacks = {}
    for f in placement["fingers"]:
        for side, net in (("left", f["left"]), ("right", f["right"])):
            line = template.contact_line(f["column"], side)
            key = (f["kind"], line)
            if key in stacks and stacks[key] != (net, f["width"]):
                raise RoutingError(f"contact on line {line} claimed by {stacks[key]} and {(net, f['width'])}")
            stacks[key] = (net, f["width"])
    return dict(sorted(stacks.items()))


def gate_columns(placement):
    """column -> {'n': gate net, 'p': gate net} for every column with a finger."""
    gates = {}
    for f in placement["fingers"]:
        gates.setdefault(f["column"], {})[f["kind"]] = f["gate"]
    return dict(sorted(gates.items()))


def pad_options(gates):
    """(column, row) -> net of each possible gate pad, and the pads that must be present."""
    options, required = {}, []
    for column, sides in gates.items():
        n, p = sides.get("n"), sides.get("p")
        if n is not None and p is not None and n != p:
            options[column, "lower"] = n
            options[column, "upper"] = p
            required += [(column, "lower"), (column, "upper")]
        else:
            net = n if n is not None else p
            options[column, "lower"] = net
            options[column, "upper"] = net
    return options, required


class RouteModel:
    def __init__(self, name, placement, template, pins):
        self.name = name
        self.template = template
        self.placement = placement
        self.model = cp_model.CpModel()
        self.columns = max(placement["columns"], 1)
        self.width = placement["width"]
        self.pins = dict(sorted(pins.items()))
        t = template
        self.lines = t.lines(self.width)
        self.nodes = [(line, track) for line in self.lines for track in t.tracks]
        self.node_set = set(self.nodes)

        fingers = placement["fingers"]
        self.nets = sorted({n for f in fingers for n in (f["gate"], f["left"], f["right"])}
                           - set(SUPPLY_NETS) - set(BODY_NETS))
        self.supplies = crossing_supplies((f["kind"], net) for f in fingers for net in (f["left"], f["right"]))
        self.nets = sorted(self.nets + self.supplies)
        for net in self.pins:
            if net not in self.nets:
                raise RoutingError(f"{name}: pin {net} has no device terminal")
        self.table = {}              # conflict entries by rule, read by the constructive router
        self.ranges = {}             # constraint indices that each step and rule added
        self.reified = []            # (literal, [literals]) where the literal is their AND
        self._section("shapes", self._shapes)
        self._windows()
        self._section("variables", self._variables)
        self.rule_counts = {}
        for rule in conflicts.ROUTING:
            self.rule_counts[rule.__name__] = self._section(rule.__name__, rule, self)
            if rule.__name__ not in self.table:
                raise RoutingError(f"{name}: the conflict {rule.__name__} wrote nothing into the conflict table, "
                                   "so the constructive router could not price it")
        self._section("links", self._links)
        self._section("access", self._access)
        self._section("connections", self._connections)
        self._objective()

    def _section(self, name, step, *args):
        first = len(self.model.Proto().constraints)
        result = step(*args)
        self.ranges.setdefault(name, []).append((first, len(self.model.Proto().constraints)))
        return result

    # drawn li1 that the routing must respect
    def _shapes(self):
        t, m = self.template, self.model
        self.fixed = []
        self.terminals = []          # (net, [shapes])
        # a crossing supply joins any one contact of its own rail: those are one terminal
        on_rail = {net: [] for net in self.supplies}
        for (strip, line), (net, width) in contact_stacks(self.placement, t).items():
            rail = net == RAIL_OF[strip]
            shape = Shape(t.contact_li1(strip, width, line, rail), net, "contact")
            if rail and net in on_rail:
                on_rail[net].append(shape)
            elif net in self.nets:
                shape.terminal = len(self.terminals)
                self.terminals.append((net, [shape]))
            self.fixed.append(shape)
        for net, shapes in on_rail.items():
            if not shapes:
                raise RoutingError(f"{self.name}: {net} has a terminal away from its rail and no contact "
                                   "on the rail to join")
            for shape in shapes:
                shape.terminal = len(self.terminals)
            self.terminals.append((net, shapes))
        for net, rect in sorted(t.li1_rails(self.width).items()):
            self.fixed.append(Shape(rect, net, "rail"))

        gates = gate_columns(self.placement)
        options, required = pad_options(gates)
        self.pad_options, self.pad_required = options, required
        self.pad = {}
        self.pad_variant = {}
        for column in range(self.columns):
            for row in ("lower", "upper"):
                present = self.pad[column, row] = m.NewBoolVar(f"pad_{column}_{row}")
                variants = []
                for variant in t.PAD_VARIANTS:
                    literal = m.NewBoolVar(f"pad_{column}_{row}_{variant}")
                    self.pad_variant[column, row, variant] = literal
                    variants.append(literal)
                m.Add(sum(variants) == present)
                if (column, row) not in options:
                    m.Add(present == 0)
        for column, sides in gates.items():
            lower, upper = self.pad[column, "lower"], self.pad[column, "upper"]
            if (column, "lower") in required:
                m.Add(lower == 1)
                m.Add(upper == 1)
            else:
                m.AddExactlyOne([lower, upper])
        pad_shapes = {}
        for (column, row), net in sorted(options.items()):
            shapes = []
            for variant in t.PAD_VARIANTS:
                literal = self.pad_variant[column, row, variant]
                shape = Shape(t.pad_li1(t.gate_line(column), row, variant), net, "pad",
                              present=literal, column=column, row=row, variant=variant)
                for other in self.fixed:
                    kind = relation(shape.rect, other.rect, t.li_s, t.li_w)
                    if kind == "apart":
                        continue
                    if kind == "clash" or other.net != net:
                        m.Add(literal == 0)
                        self.table.setdefault("pad_shapes", []).append(("pad_off", (column, row, variant)))
                shapes.append(shape)
            pad_shapes[column, row] = shapes
        for column in gates:
            lower, upper = pad_shapes[column, "lower"], pad_shapes[column, "upper"]
            if (column, "lower") in required:
                groups = [lower, upper]
            else:
                groups = [lower + upper]
            for group in groups:
                if group[0].net in self.nets:
                    index = len(self.terminals)
                    for shape in group:
                        shape.terminal = index
                    self.terminals.append((group[0].net, group))
            self.fixed += lower + upper

    def _windows(self):
        """Lines that each net may use: its terminals' span and WINDOW lines on each side."""
        t = self.template
        self.window = {}
        for net in self.nets:
            xs = [x for n, shapes in self.terminals if n == net for s in shapes for x in (s.rect.x0, s.rect.x1)]
            if not xs:
                raise RoutingError(f"{self.name}: net {net} has no terminal")
            low = min(xs) // t.pitch - WINDOW
            high = -(-max(xs) // t.pitch) + WINDOW
            self.window[net] = {node for node in self.nodes if low <= node[0] <= high}

    def _variables(self):
        m = self.model
        self.false = m.NewBoolVar("outside")
        m.Add(self.false == 0)
        self.use, self.busy = {}, {}
        self.m1, self.m1_busy = {}, {}
        self.via, self.via_busy = {}, {}
        self.vertical, self.m1_edge, self.m1_vertical = {}, {}, {}
        for node in self.nodes:
            for net in self.nets:
                if node not in self.window[net]:
                    for table in (self.use, self.m1, self.via):
                        table[node, net] = self.false
                    continue
                self.use[node, net] = m.NewBoolVar(f"li_{node[0]}_{node[1]}_{net}")
                self.m1[node, net] = m.NewBoolVar(f"m1_{node[0]}_{node[1]}_{net}")
                self.via[node, net] = m.NewBoolVar(f"via_{node[0]}_{node[1]}_{net}")
                m.AddImplication(self.via[node, net], self.use[node, net])
                m.AddImplication(self.via[node, net], self.m1[node, net])
            for label, table, busy in (("li", self.use, self.busy), ("m1", self.m1, self.m1_busy),
                                       ("via", self.via, self.via_busy)):
                busy[node] = m.NewBoolVar(f"busy_{label}_{node[0]}_{node[1]}")
                m.Add(sum(table[node, net] for net in self.nets) == busy[node])

        def edge(table, key, net, ends, label):
            if not all(end in self.window[net] for end in ends):
                table[key, net] = self.false
                return
            literal = table[key, net] = m.NewBoolVar(f"{label}_{key[0]}_{key[1]}_{net}")
            for end in ends:
                m.AddImplication(literal, (self.use if label == "v" else self.m1)[end, net])

        tracks = self.template.tracks
        self.m1_edges_at = {node: [] for node in self.nodes}
        for (line, track) in self.nodes:
            up = (line, track + 1)
            if track + 1 in tracks and up in self.node_set:
                self.m1_edges_at[(line, track)].append(("v", (line, track)))
                self.m1_edges_at[up].append(("v", (line, track)))
                for net in self.nets:
                    edge(self.vertical, (line, track), net, ((line, track), up), "v")
                    edge(self.m1_vertical, (line, track), net, ((line, track), up), "m1v")
            right = (line + 1, track)
            if right in self.node_set:
                self.m1_edges_at[(line, track)].append(("h", (line, track)))
                self.m1_edges_at[right].append(("h", (line, track)))
                for net in self.nets:
                    edge(self.m1_edge, (line, track), net, ((line, track), right), "m1e")
        for node in self.nodes:
            for net in self.nets:
                if node in self.window[net]:
                    m.AddBoolOr([self.m1[node, net].Not(), self.via[node, net]] + self.m1_edges(node, net))

    def m1_edges(self, node, net):
        """met1 edges of a net that meet a node, along the track and across it."""
        found = []
        for kind, edge in self.m1_edges_at[node]:
            table = self.m1_edge if kind == "h" else self.m1_vertical
            if table[edge, net] is not self.false:
                found.append(table[edge, net])
        return found

    def _links(self):
        """Connections that a net may use, each with the literal that makes it real."""
        m, t = self.model, self.template
        self.links = {net: [] for net in self.nets}
        for (line, track) in self.nodes:
            right = (line + 1, track)
            for net in self.nets:
                if (line, track) not in self.window[net]:
                    continue
                if ((line, track), net) in self.vertical and self.vertical[(line, track), net] is not self.false:
                    self.links[net].append((("li", (line, track)), ("li", (line, track + 1)),
                                            self.vertical[(line, track), net]))
                    self.links[net].append((("m1", (line, track)), ("m1", (line, track + 1)),
                                            self.m1_vertical[(line, track), net]))
                if right in self.window[net]:
                    both = m.NewBoolVar(f"h_{line}_{track}_{net}")
                    m.AddBoolAnd([self.use[(line, track), net], self.use[right, net]]).OnlyEnforceIf(both)
                    m.AddBoolOr([self.use[(line, track), net].Not(), self.use[right, net].Not()]).OnlyEnforceIf(both.Not())
                    self.reified.append((both, [self.use[(line, track), net], self.use[right, net]]))
                    self.links[net].append((("li", (line, track)), ("li", right), both))
                    self.links[net].append((("m1", (line, track)), ("m1", right),
                                            self.m1_edge[(line, track), net]))
                self.links[net].append((("li", (line, track)), ("m1", (line, track)),
                                        self.via[(line, track), net]))
        self.attachments = {}        # terminal -> [(node, shape)]
        for index, (net, shapes) in enumerate(self.terminals):
            for shape in shapes:
                for node in sorted(self.window[net]):
                    kind = relation(shape.rect, t.node(*node), t.li_s, t.li_w)
                    if kind not in ("joined", "fill"):
                        continue
                    if shape.present is None:
                        literal = self.use[node, net]
                    else:
                        literal = m.NewBoolVar(f"att_{index}_{node[0]}_{node[1]}_{shape.row}")
                        m.AddBoolAnd([self.use[node, net], shape.present]).OnlyEnforceIf(literal)
                        m.AddBoolOr([self.use[node, net].Not(), shape.present.Not()]).OnlyEnforceIf(literal.Not())
                        self.reified.append((literal, [self.use[node, net], shape.present]))
                    self.links[net].append((("t", index), ("li", node), literal))
                    self.attachments.setdefault(index, []).append((node, shape))

    def _access(self):
        """Pin access: mcon landings on distinct met1 tracks, clear of every cell met1.

        Each access point a pin needs is the end of a connection from its net's first
        terminal, and two never share a track.
        """
        m, t = self.model, self.template
        rails = list(t.rails(self.width).values())
        self.access = {}
        self.sinks = {}
        clearance = self.table.setdefault("access_clearance", [])
        for net, need in self.pins.items():
            candidates = []
            for node in sorted(self.window[net]):
                landing = t.met1_landing(*node)
                if any(relation(landing, rail, t.m1_s, t.m1_w) != "apart" for rail in rails):
                    continue
                a = self.access[node, net] = m.NewBoolVar(f"acc_{node[0]}_{node[1]}_{net}")
                m.AddImplication(a, self.use[node, net])
                for other in self.nodes:
                    if abs(other[0] - node[0]) > 2 or abs(other[1] - node[1]) > 1:
                        continue
                    wire = t.met1_wire(other[0], other[0], other[1])
                    if relation(landing, wire, t.m1_s, t.m1_w) != "apart":
                        m.AddImplication(a, self.m1_busy[other].Not())
                        clearance.append(("access_met1", node, other))
                    if other != node and relation(landing, t.met1_landing(*other), t.m1_s, t.m1_w) != "apart":
                        m.AddImplication(a, self.via_busy[other].Not())
                        clearance.append(("access_mcon", node, other))
                candidates.append(node)
            if not candidates:
                # another placement may leave room: an empty clause
                m.AddBoolOr([])
            if need > len({node[1] for node in candidates}):
                # more access points than tracks to hold them: an empty clause
                m.AddBoolOr([])
            for index in range(need):
                sink = {node: m.NewBoolVar(f"sink_{net}_{index}_{node[0]}_{node[1]}") for node in candidates}
                m.AddExactlyOne(list(sink.values()))
                for node, literal in sink.items():
                    m.AddImplication(literal, self.access[node, net])
                self.sinks[net, index] = sink
            for track in sorted({node[1] for node in candidates}):
                m.AddAtMostOne([self.sinks[net, index][node] for index in range(need)
                                for node in candidates if node[1] == track])
            for node in candidates:
                m.AddBoolOr([self.access[node, net].Not()]
                            + [self.sinks[net, index][node] for index in range(need)])

    def _connections(self):
        """Connectivity as paths. Each net's terminals, taken in order of their left
        edge, are joined by a chain of two-ended connections, and each access point by
        a connection from the net's first terminal. A connection is a path: its two
        ends have one incident arc and every other vertex on it has two. Connections of
        one net share drawn shapes freely, and every drawn node of a net lies on one of
        its connections. Cycles apart from a path satisfy the degrees; result() drops
        them, and the objective prices them. A connection between two terminals keeps
        to their span and SPAN lines on each side.
        """
        m = self.model
        self.connections = {}
        self.plan = {}               # net -> [(first, last, sink index, vertices of the connection)]
        self.arc_literal = {}        # arc variable index -> the link literal it implies
        for net in self.nets:
            owned = [i for i, (n, _) in enumerate(self.terminals) if n == net]
            owned.sort(key=lambda i: (min(s.rect.x0 for s in self.terminals[i][1]), i))
            pairs = [(owned[k], owned[k + 1], None) for k in range(len(owned) - 1)]
            pairs += [(owned[0], None, index) for index in range(self.pins.get(net, 0))]
            vertices = sorted({("t", i) for i in owned} | {("li", n) for n in self.window[net]}
                              | {("m1", n) for n in self.window[net]})
            arcs = [(a, b, literal) for a, b, literal in self.links[net] if literal is not self.false]
            on_path = {v: [] for v in vertices}
            self.connections[net] = []
            self.plan[net] = []
            for number, (first, last, sink_index) in enumerate(pairs):
                label = f"{net}_c{number}"
                here = {}
                span = None
                if last is not None:
                    xs = [x for i in (first, last) for s in self.terminals[i][1] for x in (s.rect.x0, s.rect.x1)]
                    span = (min(xs) // self.template.pitch - SPAN, -(-max(xs) // self.template.pitch) + SPAN)
                start = ("t", first)
                for v in vertices:
                    if v[0] == "t" and v[1] not in (first, last):
                        continue
                    if span and v[0] != "t" and not span[0] <= v[1][0] <= span[1]:
                        continue
                    here[v] = m.NewBoolVar(f"u_{label}_{v[0]}_{v[1]}")
                    on_path[v].append(here[v])
                incident = {v: [] for v in here}
                taken = []
                for a, b, literal in arcs:
                    if a not in here or b not in here:
                        continue
                    arc = m.NewBoolVar(f"e_{label}_{len(taken)}")
                    m.AddImplication(arc, literal)
                    self.arc_literal[arc.Index()] = literal
                    m.AddImplication(arc, here[a])
                    m.AddImplication(arc, here[b])
                    incident[a].append(arc)
                    incident[b].append(arc)
                    taken.append((a, b, arc))
                sinks = self.sinks[net, sink_index] if sink_index is not None else {}
                for v, literal in here.items():
                    if v == start or v == ("t", last):
                        m.Add(literal == 1)
                        m.Add(sum(incident[v]) == 1)
                    elif v[0] == "li" and v[1] in sinks:
                        m.AddImplication(sinks[v[1]], literal)
                        m.Add(sum(incident[v]) + sinks[v[1]] == 2 * literal)
                    else:
                        m.Add(sum(incident[v]) == 2 * literal)
                self.connections[net].append(taken)
                self.plan[net].append((first, last, sink_index, here))
            # nothing drawn of a net lies off its connections
            for node in sorted(self.window[net]):
                m.AddBoolOr([self.use[node, net].Not()] + on_path[("li", node)])
                m.AddBoolOr([self.m1[node, net].Not()] + on_path[("m1", node)])

    def _objective(self):
        cost = []
        tie = []
        for node in self.nodes:
            for net in self.nets:
                if node not in self.window[net]:
                    continue
                cost.append(WIRE["li1"] * self.use[node, net] + WIRE["mcon"] * self.via[node, net]
                            + WIRE["met1"] * self.m1[node, net])
                tie.append(node[0] * self.use[node, net])
        for literal in self.vertical.values():
            if literal is not self.false:
                cost.append(WIRE["li1_vertical"] * literal)
        for literal in list(self.m1_edge.values()) + list(self.m1_vertical.values()):
            if literal is not self.false:
                cost.append(WIRE["met1_edge"] * literal)
        scale = len(self.lines) * len(self.nodes) * max(len(self.nets), 1) + 1
        self.cost = sum(cost)
        self.objective = scale * self.cost + sum(tie)
        self.model.Minimize(self.objective)

    def result(self, solver):
        value = solver.BooleanValue
        out = {"pads": [], "li1": {}, "vertical": {}, "met1": {}, "met1_vertical": {}, "mcon": {}, "access": {}}
        for (column, row, variant), literal in sorted(self.pad_variant.items()):
            if value(literal):
                shape = next(s for s in self.fixed if s.kind == "pad" and s.column == column
                             and s.row == row and s.variant == variant)
                out["pads"].append({"column": column, "row": row, "variant": variant, "net": shape.net})
        dropped = 0
        for net in self.nets:
            kept = self.reached(solver, net)
            li = {n for n in self.nodes if value(self.use[n, net])}
            m1 = {n for n in self.nodes if value(self.m1[n, net])}
            dropped += len(li - kept["li"]) + len(m1 - kept["m1"])
            li &= kept["li"]
            m1 &= kept["m1"]
            out["li1"][net] = [list(n) for n in self.nodes if n in li]
            out["vertical"][net] = [list(n) for n in self.nodes
                                    if (n, net) in self.vertical and value(self.vertical[n, net])
                                    and n in li and (n[0], n[1] + 1) in li]
            out["met1"][net] = [list(n) for n in self.nodes
                                if (n, net) in self.m1_edge and value(self.m1_edge[n, net])
                                and n in m1 and (n[0] + 1, n[1]) in m1]
            out["met1_vertical"][net] = [list(n) for n in self.nodes
                                         if (n, net) in self.m1_vertical and value(self.m1_vertical[n, net])
                                         and n in m1 and (n[0], n[1] + 1) in m1]
            out["mcon"][net] = [list(n) for n in self.nodes if value(self.via[n, net]) and n in li and n in m1]
        out["dropped_nodes"] = dropped
        out["contacts"] = [{"strip": strip, "line": line, "net": net, "width": width, "rail": net == RAIL_OF[strip]}
                           for (strip, line), (net, width) in contact_stacks(self.placement, self.template).items()]
        out["gates"] = [{"column": column, **sides} for column, sides in gate_columns(self.placement).items()]
        for (node, net), literal in sorted(self.access.items()):
            if value(literal):
                out["access"].setdefault(net, []).append(list(node))
        out["cost"] = int(solver.Value(self.cost))
        return out

    def reached(self, solver, net):
        """Vertices of a net on its connections' paths, walked from each path's start;
        a cycle that a connection closes apart from its path is left out."""
        value = solver.BooleanValue
        kept = {"li": set(), "m1": set(), "t": set()}
        owned = [i for i, (n, _) in enumerate(self.terminals) if n == net]
        for taken in self.connections[net]:
            chosen = [(a, b) for a, b, arc in taken if value(arc)]
            neighbours = {}
            for a, b in chosen:
                neighbours.setdefault(a, []).append(b)
                neighbours.setdefault(b, []).append(a)
            starts = [v for v in neighbours if v[0] == "t" and v[1] in owned]
            seen, stack = set(starts), list(starts)
            while stack:
                v = stack.pop()
                for w in neighbours.get(v, []):
                    if w not in seen:
                        seen.add(w)
                        stack.append(w)
            for kind, key in seen:
                kept[kind].add(key)
        return kept
