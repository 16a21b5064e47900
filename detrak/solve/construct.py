"""Constructive first routing on the routing model's own grid graph.

The router reads the model built by RouteModel: its nodes, windows, terminals and their
attachments, its links, its connections (each net's terminal chain and access points,
with the vertices each connection may use) and its conflict table. The pads of all gate
columns are chosen together before each round. Nets are routed one at a time in a fixed
order, each connection by a shortest path with integer costs. A conflict with another
net is allowed at a price; after each round every place still in conflict gets dearer,
and the nets in conflict are routed again while the others stay (negotiated
congestion). The result is a complete assignment of the model's variables, to be
checked and given to CP-SAT as a hint.
"""

import heapq
from dataclasses import dataclass, field
from itertools import product

from .route import WIRE

ROUNDS = 150
HARD = 10 ** 15
PRESENT, HISTORY = 4, 3
CAP = 10 ** 7


class ConstructError(Exception):
    pass


@dataclass
class Routing:
    paths: dict = field(default_factory=dict)        # (net, connection number) -> [vertex]
    pads: dict = field(default_factory=dict)         # (column, row) -> variant
    sinks: dict = field(default_factory=dict)        # (net, sink index) -> node
    rounds: int = 0
    conflicts: int = 0                               # conflicts left after the last round
    cost: int = 0


def net_order(model):
    """Nets by the lines their terminals span, narrowest first, then by name."""
    def span(net):
        xs = [s.rect.x0 for n, shapes in model.terminals if n == net for s in shapes]
        xs += [s.rect.x1 for n, shapes in model.terminals if n == net for s in shapes]
        return max(xs) - min(xs)
    return sorted(model.nets, key=lambda net: (span(net), net))


class Router:
    def __init__(self, model, rounds=ROUNDS):
        self.model = model
        self.rounds = rounds
        self.failure = ""
        table = model.table
        self.li_pairs, self.m1_pairs, self.via_pairs = {}, {}, {}
        self.landing, self.landed = {}, {}
        self.fixed = {}
        self.pad_pairs = {}
        self.pad_off = set()
        self.pad_nodes = {}
        self.access_met1, self.access_mcon = {}, {}
        for name in sorted(table):
            for entry in table[name]:
                self._read(entry)
        self.pad_at = {}
        for key, pairs in self.pad_nodes.items():
            for node, owner in pairs:
                self.pad_at.setdefault(node, []).append((key, owner))
        self.cleared = {}
        for point, others in self.access_met1.items():
            for other in others:
                self.cleared.setdefault(("m1", other), []).append(point)
        for point, others in self.access_mcon.items():
            for other in others:
                self.cleared.setdefault(("via", other), []).append(point)

    def _read(self, entry):
        kind = entry[0]
        if kind in ("li1", "met1", "vias"):
            pairs = {"li1": self.li_pairs, "met1": self.m1_pairs, "vias": self.via_pairs}[kind]
            pairs.setdefault(entry[1], []).append(entry[2])
            pairs.setdefault(entry[2], []).append(entry[1])
        elif kind == "landing":
            self.landing.setdefault(entry[1], []).append(entry[2])
            self.landed.setdefault(entry[2], []).append(entry[1])
        elif kind == "fixed":
            _, node, net, pad = entry
            if pad is None:
                self.fixed.setdefault(node, []).append(net)
            else:
                self.pad_nodes.setdefault(pad, []).append((node, net))
        elif kind == "pads":
            self.pad_pairs.setdefault(entry[1], []).append(entry[2])
            self.pad_pairs.setdefault(entry[2], []).append(entry[1])
        elif kind == "pad_off":
            self.pad_off.add(entry[1])
        elif kind == "access_met1":
            self.access_met1.setdefault(entry[1], []).append(entry[2])
        elif kind == "access_mcon":
            self.access_mcon.setdefault(entry[1], []).append(entry[2])
        elif kind == "area":
            pass
        else:
            raise ConstructError(f"unknown conflict entry {entry!r}")

    # occupancy of one round

    def _reset(self):
        self.li = {}            # node -> {net: count}
        self.m1 = {}
        self.vias = {}
        self.pads = {}          # (column, row) -> variant
        self.pad_net = {}       # (column, row, variant) -> net
        self.access = {}        # node -> nets whose access point it is

    def _owners(self, table, node, net):
        return [other for other in table.get(node, {}) if other != net]

    def _present(self, shape):
        """Whether a terminal shape is drawn: a contact always, a pad when chosen."""
        return shape.present is None or self.pads.get((shape.column, shape.row)) == shape.variant

    def _li_price(self, node, net):
        for owner in self.fixed.get(node, []):
            if owner is None or owner != net:
                return HARD
        price = 0 if net in self.li.get(node, {}) else WIRE["li1"]
        clash = len(self._owners(self.li, node, net))
        for other in self.li_pairs.get(node, []):
            clash += len(self._owners(self.li, other, net))
        for key, owner in self.pad_at.get(node, []):
            if self.pads.get(key[:2]) == key[2] and owner != net:
                clash += 1
        return price + self.present * clash + self.history.get(("li", node), 0)

    def _m1_price(self, node, net):
        price = 0 if net in self.m1.get(node, {}) else WIRE["met1"]
        clash = len(self._owners(self.m1, node, net))
        for other in self.m1_pairs.get(node, []):
            clash += len(self._owners(self.m1, other, net))
        for via in self.landed.get(node, []):
            clash += len(self._owners(self.vias, via, net))
        clash += sum(1 for point in self.cleared.get(("m1", node), []) if point in self.access)
        return price + self.present * clash + self.history.get(("m1", node), 0)

    def _via_price(self, node, net):
        price = 0 if net in self.vias.get(node, {}) else WIRE["mcon"]
        clash = len(self._owners(self.vias, node, net))
        for other in self.via_pairs.get(node, []):
            clash += len(self.vias.get(other, {}))
        for other in self.landing.get(node, []):
            clash += len(self._owners(self.m1, other, net))
        clash += sum(1 for point in self.cleared.get(("via", node), []) if point in self.access and point != node)
        return price + self.present * clash + self.history.get(("via", node), 0)

    def _sink_price(self, node, net):
        clash = sum(len(self.m1.get(other, {})) for other in self.access_met1.get(node, []))
        clash += sum(len(self.vias.get(other, {})) for other in self.access_mcon.get(node, []) if other != node)
        return self.present * clash + self.history.get(("access", node), 0)

    def _step(self, net, here, vertex, other):
        """Price of moving from vertex to other on a link of the net, or None."""
        if other not in here:
            return None
        kind, node = other
        if kind == "li":
            price = self._li_price(node, net)
            if vertex[0] == "li":
                price += WIRE["li1_vertical"] if vertex[1][0] == node[0] else 0
            else:
                price += self._via_price(node, net)
            return price
        if kind == "m1":
            price = self._m1_price(node, net)
            if vertex[0] == "li":
                price += self._via_price(node, net)
            else:
                price += WIRE["met1_edge"]
            return price
        return None

    # one connection

    def _connect(self, net, first, last, sink, here, graph, claimed):
        """Cheapest path of one connection, [vertex], and its price. It starts and ends
        on contacts or on the pads that are present."""
        model = self.model
        start = {}
        for node, shape in model.attachments.get(first, []):
            if not self._present(shape) or ("li", node) not in here:
                continue
            price = self._li_price(node, net)
            if price < HARD and (("li", node) not in start or price < start[("li", node)]):
                start[("li", node)] = price
        ends = {}
        if last is not None:
            for node, shape in model.attachments.get(last, []):
                if self._present(shape) and ("li", node) in here:
                    ends[("li", node)] = 0
        else:
            tracks = {node[1] for (name, index), node in claimed.items() if name == net and index != sink}
            for node in model.sinks[net, sink]:
                if ("li", node) in here and node[1] not in tracks:
                    ends[("li", node)] = self._sink_price(node, net)
        if not start or not ends:
            return None
        best = {}
        heap = []
        for vertex, price in sorted(start.items()):
            best[vertex] = (price, None)
            heapq.heappush(heap, (price, vertex))
        done = None
        while heap:
            price, vertex = heapq.heappop(heap)
            if price > best[vertex][0]:
                continue
            if vertex in ends and (done is None or price + ends[vertex] < done[0]):
                done = (price + ends[vertex], vertex)
            if done is not None and price >= done[0]:
                break
            for other in graph.get(vertex, ()):
                step = self._step(net, here, vertex, other)
                if step is None or step >= HARD:
                    continue
                total = price + step
                if other not in best or total < best[other][0]:
                    best[other] = (total, vertex)
                    heapq.heappush(heap, (total, other))
        if done is None:
            return None
        path = []
        vertex = done[1]
        while vertex is not None:
            path.append(vertex)
            vertex = best[vertex][1]
        path.reverse()
        return path, done[0]

    def _claim(self, net, path):
        for kind, node in path:
            table = self.li if kind == "li" else self.m1
            users = table.setdefault(node, {})
            users[net] = users.get(net, 0) + 1
        for a, b in zip(path, path[1:]):
            if a[1] == b[1] and a[0] != b[0]:
                users = self.vias.setdefault(a[1], {})
                users[net] = users.get(net, 0) + 1

    def _choose_pads(self):
        """Pads of every gate column, chosen together: the cheapest choice over the
        columns that keeps every pad conflict of the table, priced by the history of the
        pads and their nodes and by the li1 of other nets near them."""
        model = self.model
        by_column = {}
        for (column, row), net in sorted(model.pad_options.items()):
            by_column.setdefault(column, []).append((row, net))
        layers = []
        for column in sorted(by_column):
            rows = by_column[column]
            if all((column, row) in model.pad_required for row, _ in rows):
                shapes = [[(column, row, variant) for variant in model.template.PAD_VARIANTS] for row, _ in rows]
                options = list(product(*shapes))
            else:
                options = [((column, row, variant),) for row, _ in rows for variant in model.template.PAD_VARIANTS]
            priced = []
            for option in options:
                if any(key in self.pad_off for key in option):
                    continue
                if any(b in self.pad_pairs.get(a, []) for a in option for b in option if a < b):
                    continue
                priced.append((sum(self._pad_price(key) for key in option), option))
            if not priced:
                return False
            layers.append(priced)
        best = [(price, [option]) for price, option in layers[0]] if layers else []
        for layer in layers[1:]:
            step = []
            for price, option in layer:
                reach = [(total + price, chosen) for total, chosen in best
                         if not any(b in self.pad_pairs.get(a, []) for a in chosen[-1] for b in option)]
                if reach:
                    total, chosen = min(reach, key=lambda item: item[0])
                    step.append((total, chosen + [option]))
            if not step:
                return False
            best = step
        self.pads = {}
        self.pad_net = {}
        if best:
            for option in min(best, key=lambda item: item[0])[1]:
                for key in option:
                    self.pads[key[:2]] = key[2]
                    self.pad_net[key] = model.pad_options[key[:2]]
        return True

    def _pad_price(self, key):
        net = self.model.pad_options[key[:2]]
        price = self.history.get(("pad", key), 0)
        for node, owner in self.pad_nodes.get(key, []):
            users = [user for user in self.li.get(node, {}) if owner is None or user != owner]
            price += self.present * len(users) + self.history.get(("li", node), 0)
        return price

    # rounds

    def _graphs(self):
        graphs = {}
        for net in self.model.nets:
            graph = {}
            for a, b, literal in self.model.links[net]:
                if literal is self.model.false or a[0] == "t" or b[0] == "t":
                    continue
                graph.setdefault(a, []).append(b)
                graph.setdefault(b, []).append(a)
            graphs[net] = {vertex: sorted(others) for vertex, others in graph.items()}
        return graphs

    def route(self):
        model = self.model
        graphs = self._graphs()
        order = net_order(model)
        self.history = {}
        self._reset()
        self.claims = {net: [] for net in order}       # (connection number, path, price)
        self.sinks = {}
        pending = list(order)
        routing = None
        for number in range(self.rounds):
            self.present = min(PRESENT * (1 + number), CAP)
            before = dict(self.pads)
            if not self._choose_pads():
                self.failure = "no choice of pads keeps every pad conflict"
                return None
            if self.pads != before:
                pending = list(order)
            # each net is taken up and routed again while every other net stays in place
            for net in pending:
                self._unclaim(net)
                if not self._route_net(net, graphs[net]):
                    self.failure = f"a connection of {net} found no path"
                    return None
            places, nets = self._conflicts()
            routing = self._result(number + 1, len(places))
            if not places or number + 1 == self.rounds:
                return routing
            for place in places:
                self.history[place] = self.history.get(place, 0) + max(HISTORY, self.present // 2)
            # only the nets in conflict are routed again, in the same order
            pending = [net for net in order if net in nets]
        return routing

    def _route_net(self, net, graph):
        for index, (first, last, sink, here) in enumerate(self.model.plan[net]):
            found = self._connect(net, first, last, sink, here, graph, self.sinks)
            if found is None:
                return False
            path, cost = found
            self._claim(net, path)
            if sink is not None:
                self.sinks[net, sink] = path[-1][1]
                self.access.setdefault(path[-1][1], set()).add(net)
            full = [("t", first)] + path + ([("t", last)] if last is not None else [])
            self.claims[net].append((index, full, cost))
        return True

    def _unclaim(self, net):
        for _, full, _ in self.claims[net]:
            path = [vertex for vertex in full if vertex[0] != "t"]
            for kind, node in path:
                table = self.li if kind == "li" else self.m1
                self._drop(table, node, net)
            for a, b in zip(path, path[1:]):
                if a[1] == b[1] and a[0] != b[0]:
                    self._drop(self.vias, a[1], net)
        self.claims[net] = []
        for key in [key for key in self.sinks if key[0] == net]:
            node = self.sinks.pop(key)
            self.access[node].discard(net)
            if not self.access[node]:
                del self.access[node]

    @staticmethod
    def _drop(table, node, net):
        users = table[node]
        users[net] -= 1
        if not users[net]:
            del users[net]
        if not users:
            del table[node]

    def _result(self, rounds, conflicts):
        routing = Routing(rounds=rounds, conflicts=conflicts, pads=dict(self.pads), sinks=dict(self.sinks))
        for net, claims in self.claims.items():
            for index, full, cost in claims:
                routing.paths[net, index] = full
                routing.cost += cost
        return routing

    def _conflicts(self):
        """Places of the current routing that break a conflict of the table, and the
        nets that take part."""
        places, nets = set(), set()

        def mark(place, *groups):
            places.add(place)
            for group in groups:
                nets.update(group)

        for table, pairs, kind in ((self.li, self.li_pairs, "li"), (self.m1, self.m1_pairs, "m1")):
            for node, users in table.items():
                if len(users) > 1:
                    mark((kind, node), users)
                for other in pairs.get(node, []):
                    if table.get(other) and len(set(users) | set(table[other])) > 1:
                        mark((kind, node), users, table[other])
        for node, users in self.vias.items():
            if len(users) > 1:
                mark(("via", node), users)
            for other in self.via_pairs.get(node, []):
                if self.vias.get(other):
                    mark(("via", node), users, self.vias[other])
            for other in self.landing.get(node, []):
                if set(self.m1.get(other, {})) - set(users):
                    mark(("via", node), users, self.m1[other])
                    mark(("m1", other))
        # pads chosen together keep every pad conflict, so only their li1 is looked at
        for (column, row), variant in self.pads.items():
            key = (column, row, variant)
            owner = [self.pad_net[key]]
            for node, net in self.pad_nodes.get(key, []):
                users = set(self.li.get(node, {}))
                if users and (net is None or users != {net}):
                    mark(("li", node), users, owner)
        for point, owners in self.access.items():
            if len(owners) > 1:
                mark(("access", point), owners)
            for other in self.access_met1.get(point, []):
                if self.m1.get(other):
                    mark(("m1", other), self.m1[other], owners)
                    mark(("access", point))
            for other in self.access_mcon.get(point, []):
                if other != point and self.vias.get(other):
                    mark(("via", other), self.vias[other], owners)
                    mark(("access", point))
        return sorted(places), nets


# the model's variables

def assignment(model, routing):
    """Values of every variable of the routing model for a routing without conflicts."""
    values = {model.false: 0}
    li = {net: set() for net in model.nets}
    m1 = {net: set() for net in model.nets}
    vias = {net: set() for net in model.nets}
    vertical = {net: set() for net in model.nets}
    m1_edges = {net: set() for net in model.nets}
    for (net, _), path in routing.paths.items():
        for a, b in zip(path, path[1:]):
            if a[0] == "li":
                li[net].add(a[1])
            if b[0] == "li":
                li[net].add(b[1])
            if a[0] == "m1":
                m1[net].add(a[1])
            if b[0] == "m1":
                m1[net].add(b[1])
            if {a[0], b[0]} == {"li", "m1"}:
                vias[net].add(a[1])
            elif a[0] == b[0] == "li" and a[1][0] == b[1][0]:
                vertical[net].add(min(a[1], b[1]))
            elif a[0] == b[0] == "m1":
                m1_edges[net].add((min(a[1], b[1]), a[1][0] == b[1][0]))

    for (column, row, variant), literal in model.pad_variant.items():
        values[literal] = int(routing.pads.get((column, row)) == variant)
    for (column, row), literal in model.pad.items():
        values[literal] = int((column, row) in routing.pads)
    for node in model.nodes:
        for net in model.nets:
            for table, drawn in ((model.use, li), (model.m1, m1), (model.via, vias)):
                literal = table[node, net]
                if literal is not model.false:
                    values[literal] = int(node in drawn[net])
        for busy, drawn in ((model.busy, li), (model.m1_busy, m1), (model.via_busy, vias)):
            values[busy[node]] = int(any(node in drawn[net] for net in model.nets))
    for (node, net), literal in model.vertical.items():
        if literal is not model.false:
            values[literal] = int(node in vertical[net])
    for (node, net), literal in model.m1_vertical.items():
        if literal is not model.false:
            values[literal] = int((node, True) in m1_edges[net])
    for (node, net), literal in model.m1_edge.items():
        if literal is not model.false:
            values[literal] = int((node, False) in m1_edges[net])
    for literal, parts in model.reified:
        values[literal] = int(all(values[part] for part in parts))
    sinks = {(net, index): node for (net, index), node in routing.sinks.items()}
    for (node, net), literal in model.access.items():
        values[literal] = int(any(sinks.get((net, index)) == node for index in range(model.pins.get(net, 0))))
    for (net, index), choice in model.sinks.items():
        for node, literal in choice.items():
            values[literal] = int(sinks.get((net, index)) == node)
    for net in model.nets:
        for number, ((first, last, sink, here), taken) in enumerate(zip(model.plan[net], model.connections[net])):
            path = routing.paths[net, number]
            on = set(path)
            steps = {frozenset(pair) for pair in zip(path, path[1:])}
            for vertex, literal in here.items():
                values[literal] = int(vertex in on)
            for a, b, arc in taken:
                pair = frozenset((a, b))
                # a terminal meets a node through one arc, of the pad that is present
                values[arc] = int(pair in steps and values[model.arc_literal[arc.Index()]] == 1)
                if values[arc]:
                    steps.discard(pair)
    return values


def wire_cost(model, value):
    """The objective's wire cost of an assignment, value(literal) -> 0 or 1."""
    cost = 0
    for node in model.nodes:
        for net in model.nets:
            if node not in model.window[net]:
                continue
            cost += (WIRE["li1"] * value(model.use[node, net]) + WIRE["mcon"] * value(model.via[node, net])
                     + WIRE["met1"] * value(model.m1[node, net]))
    for literal in model.vertical.values():
        if literal is not model.false:
            cost += WIRE["li1_vertical"] * value(literal)
    for literal in list(model.m1_edge.values()) + list(model.m1_vertical.values()):
        if literal is not model.false:
            cost += WIRE["met1_edge"] * value(literal)
    return cost
