"""CP-SAT routing on the li1 and met1 grid of one placed cell."""

from dataclasses import dataclass

from ortools.sat.python import cp_model

from . import rules as conflicts
from .geometry import relation
from .place import SUPPLY_NETS, BODY_NETS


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
        for net in self.pins:
            if net not in self.nets:
                raise RoutingError(f"{name}: pin {net} has no device terminal")
        self._shapes()
        self._variables()
        self.rule_counts = {rule.__name__: rule(self) for rule in conflicts.ROUTING}
        self._links()
        self._flows()
        self._objective()

    # drawn li1 that the routing must respect
    def _shapes(self):
        t, m = self.template, self.model
        self.fixed = []
        self.terminals = []          # (net, [shapes])
        for (strip, line), (net, width) in contact_stacks(self.placement, t).items():
            supply = net in SUPPLY_NETS
            shape = Shape(t.contact_li1(strip, width, line, supply), net, "contact")
            if net in self.nets:
                shape.terminal = len(self.terminals)
                self.terminals.append((net, [shape]))
            self.fixed.append(shape)
        for net, rect in sorted(t.li1_rails(self.width).items()):
            self.fixed.append(Shape(rect, net, "rail"))

        gates = gate_columns(self.placement)
        options, required = pad_options(gates)
        self.pad = {}
        for column in range(self.columns):
            for row in ("lower", "upper"):
                self.pad[column, row] = m.NewBoolVar(f"pad_{column}_{row}")
                if (column, row) not in options:
                    m.Add(self.pad[column, row] == 0)
        for column, sides in gates.items():
            lower, upper = self.pad[column, "lower"], self.pad[column, "upper"]
            if (column, "lower") in required:
                m.Add(lower == 1)
                m.Add(upper == 1)
            else:
                m.AddExactlyOne([lower, upper])
        pad_shapes = {}
        for (column, row), net in sorted(options.items()):
            shape = Shape(t.pad_li1(t.gate_line(column), row), net, "pad",
                          present=self.pad[column, row], column=column, row=row)
            for other in self.fixed:
                kind = relation(shape.rect, other.rect, t.li_s, t.li_w)
                if kind == "apart":
                    continue
                if kind == "clash" or other.net != net:
                    m.Add(self.pad[column, row] == 0)
            pad_shapes[column, row] = shape
        for column in gates:
            lower, upper = pad_shapes[column, "lower"], pad_shapes[column, "upper"]
            if (column, "lower") in required:
                groups = [[lower], [upper]]
            else:
                groups = [[lower, upper]]
            for group in groups:
                if group[0].net in self.nets:
                    index = len(self.terminals)
                    for shape in group:
                        shape.terminal = index
                    self.terminals.append((group[0].net, group))
            self.fixed += [lower, upper]

    def _variables(self):
        m = self.model
        self.use, self.busy = {}, {}
        self.m1, self.m1_busy = {}, {}
        self.via, self.via_busy = {}, {}
        self.vertical, self.m1_edge = {}, {}
        for node in self.nodes:
            for net in self.nets:
                self.use[node, net] = m.NewBoolVar(f"li_{node[0]}_{node[1]}_{net}")
                self.m1[node, net] = m.NewBoolVar(f"m1_{node[0]}_{node[1]}_{net}")
                self.via[node, net] = m.NewBoolVar(f"via_{node[0]}_{node[1]}_{net}")
                m.AddImplication(self.via[node, net], self.use[node, net])
                m.AddImplication(self.via[node, net], self.m1[node, net])
            for label, table, busy in (("li", self.use, self.busy), ("m1", self.m1, self.m1_busy),
                                       ("via", self.via, self.via_busy)):
                busy[node] = m.NewBoolVar(f"busy_{label}_{node[0]}_{node[1]}")
                m.Add(sum(table[node, net] for net in self.nets) == busy[node])
        tracks = self.template.tracks
        self.m1_edges_at = {node: [] for node in self.nodes}
        for (line, track) in self.nodes:
            up = (line, track + 1)
            if track + 1 in tracks and up in self.node_set:
                for net in self.nets:
                    v = self.vertical[(line, track), net] = m.NewBoolVar(f"v_{line}_{track}_{net}")
                    m.AddImplication(v, self.use[(line, track), net])
                    m.AddImplication(v, self.use[up, net])
            right = (line + 1, track)
            if right in self.node_set:
                self.m1_edges_at[(line, track)].append((line, track))
                self.m1_edges_at[right].append((line, track))
                for net in self.nets:
                    e = self.m1_edge[(line, track), net] = m.NewBoolVar(f"m1e_{line}_{track}_{net}")
                    m.AddImplication(e, self.m1[(line, track), net])
                    m.AddImplication(e, self.m1[right, net])
        for node in self.nodes:
            for net in self.nets:
                edges = [self.m1_edge[e, net] for e in self.m1_edges_at[node]]
                m.AddBoolOr([self.m1[node, net].Not(), self.via[node, net]] + edges)

    def _links(self):
        """Connections that a net may use, each with the literal that makes it real."""
        m, t = self.model, self.template
        self.links = {net: [] for net in self.nets}
        for (line, track) in self.nodes:
            right = (line + 1, track)
            for net in self.nets:
                if ((line, track), net) in self.vertical:
                    self.links[net].append((("li", (line, track)), ("li", (line, track + 1)),
                                            self.vertical[(line, track), net]))
                if right in self.node_set:
                    both = m.NewBoolVar(f"h_{line}_{track}_{net}")
                    m.AddBoolAnd([self.use[(line, track), net], self.use[right, net]]).OnlyEnforceIf(both)
                    m.AddBoolOr([self.use[(line, track), net].Not(), self.use[right, net].Not()]).OnlyEnforceIf(both.Not())
                    self.links[net].append((("li", (line, track)), ("li", right), both))
                    self.links[net].append((("m1", (line, track)), ("m1", right),
                                            self.m1_edge[(line, track), net]))
                self.links[net].append((("li", (line, track)), ("m1", (line, track)),
                                        self.via[(line, track), net]))
        for index, (net, shapes) in enumerate(self.terminals):
            for shape in shapes:
                for node in self.nodes:
                    kind = relation(shape.rect, t.node(*node), t.li_s, t.li_w)
                    if kind not in ("joined", "fill"):
                        continue
                    if shape.present is None:
                        literal = self.use[node, net]
                    else:
                        literal = m.NewBoolVar(f"att_{index}_{node[0]}_{node[1]}_{shape.row}")
                        m.AddBoolAnd([self.use[node, net], shape.present]).OnlyEnforceIf(literal)
                        m.AddBoolOr([self.use[node, net].Not(), shape.present.Not()]).OnlyEnforceIf(literal.Not())
                    self.links[net].append((("t", index), ("li", node), literal))

    def _flows(self):
        """Single-commodity flow from each net's first terminal to its other terminals.

        Only terminals and chosen access points ask for flow, which keeps the capacities
        small; a used node that carries no flow costs wire and is never chosen.
        """
        m = self.model
        self.flow_vars = 0
        self.demand = {net: {} for net in self.nets}
        for net in self.nets:
            owned = [i for i, (n, _) in enumerate(self.terminals) if n == net]
            if not owned:
                raise RoutingError(f"{self.name}: net {net} has no terminal")
            demand = self.demand[net]
            for i in owned[1:]:
                demand[("t", i)] = 1
        self._access_vars()
        for net in self.nets:
            owned = [i for i, (n, _) in enumerate(self.terminals) if n == net]
            demand = self.demand[net]
            capacity = len(owned) - 1 + self.pins.get(net, 0) * 0 + sum(
                1 for key in demand if key[0] == "li")
            capacity = max(capacity, 1)
            keys = {("t", i) for i in owned} | {("li", n) for n in self.nodes} | {("m1", n) for n in self.nodes}
            inflow = {key: [] for key in keys}
            outflow = {key: [] for key in keys}
            for a, b, literal in self.links[net]:
                for head, tail in ((a, b), (b, a)):
                    f = m.NewIntVar(0, capacity, f"f_{net}_{len(outflow[head])}_{head[0]}{head[1]}")
                    m.Add(f <= capacity * literal)
                    outflow[head].append(f)
                    inflow[tail].append(f)
                    self.flow_vars += 1
            root = ("t", owned[0])
            m.Add(sum(outflow[root]) - sum(inflow[root]) == sum(demand.values()))
            for key in sorted(keys - {root}):
                m.Add(sum(inflow[key]) - sum(outflow[key]) == demand.get(key, 0))
            # a used node joins the tree: it takes flow or sits beside a terminal it merges with
            for node in self.nodes:
                touching = [f for f in inflow[("li", node)]]
                m.Add(sum(touching) >= 1).OnlyEnforceIf(self.use[node, net])

    def _access_vars(self):
        """Pin access: mcon landings on distinct met1 tracks, clear of every cell met1."""
        m, t = self.model, self.template
        rails = list(t.rails(self.width).values())
        self.access = {}
        self.access_tracks = {}
        for net, need in self.pins.items():
            per_track = {}
            for node in self.nodes:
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
                    if other != node and relation(landing, t.met1_landing(*other), t.m1_s, t.m1_w) != "apart":
                        m.AddImplication(a, self.via_busy[other].Not())
                per_track.setdefault(node[1], []).append(a)
            reached = []
            for track, points in sorted(per_track.items()):
                r = self.access_tracks[net, track] = m.NewBoolVar(f"trk_{net}_{track}")
                m.AddBoolOr([r.Not()] + points)
                reached.append(r)
            m.Add(sum(reached) >= need)
            # one access point a track at most, and each asks the flow for a unit
            for track, points in sorted(per_track.items()):
                m.AddAtMostOne(points)
            for node in self.nodes:
                if (node, net) in self.access:
                    self.demand[net][("li", node)] = self.access[node, net]

    def _objective(self):
        cost = []
        tie = []
        for node in self.nodes:
            for net in self.nets:
                cost.append(2 * self.use[node, net] + 6 * self.via[node, net] + 2 * self.m1[node, net])
                tie.append(node[0] * self.use[node, net])
        for literal in self.vertical.values():
            cost.append(literal)
        for literal in self.m1_edge.values():
            cost.append(8 * literal)
        scale = len(self.lines) * len(self.nodes) * max(len(self.nets), 1) + 1
        self.cost = sum(cost)
        self.model.Minimize(scale * self.cost + sum(tie))

    def result(self, solver):
        value = solver.BooleanValue
        out = {"pads": [], "li1": {}, "vertical": {}, "met1": {}, "mcon": {}, "access": {}}
        for (column, row), literal in sorted(self.pad.items()):
            if value(literal):
                shape = next(s for s in self.fixed if s.kind == "pad" and s.column == column and s.row == row)
                out["pads"].append({"column": column, "row": row, "net": shape.net})
        for net in self.nets:
            out["li1"][net] = [list(n) for n in self.nodes if value(self.use[n, net])]
            out["vertical"][net] = [list(n) for n in self.nodes
                                    if (n, net) in self.vertical and value(self.vertical[n, net])]
            out["met1"][net] = [list(n) for n in self.nodes
                                if (n, net) in self.m1_edge and value(self.m1_edge[n, net])]
            out["mcon"][net] = [list(n) for n in self.nodes if value(self.via[n, net])]
        for (node, net), literal in sorted(self.access.items()):
            if value(literal):
                out["access"].setdefault(net, []).append(list(node))
        out["cost"] = int(solver.Value(self.cost))
        return out
