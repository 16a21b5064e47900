"""CP-SAT placement: a column and an orientation for every finger."""

import math
from dataclasses import dataclass

from ortools.sat.python import cp_model

from . import rules as conflicts

SUPPLY_NETS = ("VGND", "VPWR")
BODY_NETS = ("VNB", "VPB")
RAIL_OF = {"n": "VGND", "p": "VPWR"}     # the supply whose rail borders each strip
SPAN = 2                 # lines a connection between two terminals may use beyond them
HINT_LIMIT = 5.0         # deterministic time units to complete the schematic order's placement
SEED = 1                 # CP-SAT seed of every solve


class PlacementError(Exception):
    pass


def crossing_supplies(terminals):
    """Supplies with a diffusion terminal in the strip away from their own rail, given
    (strip, net) pairs; such a terminal is routed across the channel to a contact that
    its rail already holds."""
    return sorted({net for strip, net in terminals if net in SUPPLY_NETS and net != RAIL_OF[strip]})


@dataclass(frozen=True)
class Finger:
    index: int
    device: str
    kind: str
    gate: str
    source: str
    drain: str
    width: int          # nm

    def sides(self, flip):
        return (self.drain, self.source) if flip else (self.source, self.drain)


def fingers(netlist, template):
    """Fold every device into fingers of equal width that fit its strip."""
    if not netlist.devices:
        raise PlacementError(f"{netlist.name}: no transistors to place")
    out = []
    for device in sorted(netlist.devices, key=lambda d: (d.kind, d.name)):
        if device.gate in SUPPLY_NETS:
            raise PlacementError(f"{netlist.name}: {device.name} has its gate on {device.gate}, and the router "
                                 "joins no gate pad to a rail")
        strip = template.n_strip if device.kind == "n" else template.p_strip
        room = strip[1] - strip[0]
        width = int(round(device.width * 1000))
        count = math.ceil(width / room)
        if width % count or (width // count) % 5:
            raise PlacementError(
                f"{netlist.name}: {device.name} of {device.width} um does not fold into "
                f"{count} equal fingers on the 5 nm grid")
        least = int(round(template.rules.devices["min_width"] * 1000))
        if width // count < least:
            raise PlacementError(f"{netlist.name}: {device.name} of {device.width} um folds into fingers of "
                                 f"{width // count} nm, under the device minimum of {least} nm")
        for _ in range(count):
            out.append(Finger(len(out), device.name, device.kind, device.gate, device.source,
                              device.drain, width // count))
    for net in crossing_supplies((f.kind, side) for f in out for side in (f.source, f.drain)):
        own = next(strip for strip, rail in RAIL_OF.items() if rail == net)
        if not any(f.kind == own and net in (f.source, f.drain) for f in out):
            raise PlacementError(f"{netlist.name}: {net} has a terminal away from its rail and no contact "
                                 "on the rail to join")
    return out


def require_pairs(finger_list, name=None):
    """Raises PlacementError when a gate net has not as many n fingers as p fingers."""
    counts = {}
    for f in finger_list:
        counts.setdefault(f.gate, {"n": 0, "p": 0})[f.kind] += 1
    unequal = sorted(net for net, strips in counts.items() if strips["n"] != strips["p"])
    if unequal:
        raise PlacementError((f"{name}: " if name else "") + f"gates {', '.join(unequal)} have unequal "
                             "numbers of n and p fingers, so the gates cannot be paired")


def schematic_order(devices, finger_list, gap=2):
    """A placement of paired gates that follows the schematic: every n finger, in the
    order of its device in the schematic, is paired with the first p finger of the same
    gate not yet taken, in the same order, and the pairs stand side by side in that
    order. Each pair is turned so that it shares its diffusion with the pair before it
    in both strips where a choice of turns allows (same net, same width), and gap empty
    columns separate the pairs that share none. Returns [(n finger, p finger, n flip, p flip, column)] and
    the number of columns; raises PlacementError when a gate has unequal fingers."""
    require_pairs(finger_list)
    rank = {device.name: number for number, device in enumerate(devices)}
    order = sorted(finger_list, key=lambda f: (rank[f.device], f.index))
    free = [f for f in order if f.kind == "p"]
    pairs = []
    for n in (f for f in order if f.kind == "n"):
        p = next(f for f in free if f.gate == n.gate)
        free.remove(p)
        pairs.append((n, p))
    turns = [(a, b) for a in (0, 1) for b in (0, 1)]

    def joins(before, after, turn_before, turn_after):
        return all(b.sides(x)[1] == a.sides(y)[0] and b.width == a.width
                   for b, a, x, y in zip(before, after, turn_before, turn_after))

    # fewest empty columns over the turns of every pair, the lower turn on a tie
    best = [{turn: (0, None) for turn in turns}]
    for k in range(1, len(pairs)):
        step = {}
        for turn in turns:
            step[turn] = min((best[-1][last][0] + (0 if joins(pairs[k - 1], pairs[k], last, turn) else 1), last)
                             for last in turns)
        best.append(step)
    turn = min(turns, key=lambda t: (best[-1][t][0], t)) if pairs else None
    chosen = []
    for k in range(len(pairs) - 1, -1, -1):
        chosen.append(turn)
        turn = best[k][turn][1]
    chosen.reverse()
    out, column = [], 0
    for k, ((n, p), (xn, xp)) in enumerate(zip(pairs, chosen)):
        if k and not joins(pairs[k - 1], pairs[k], chosen[k - 1], (xn, xp)):
            column += gap
        out.append((n, p, xn, xp, column))
        column += 1
    return out, column


class PlacementModel:
    def __init__(self, name, finger_list, template, max_sites=None, paired=False):
        self.name = name
        self.template = template
        self.fingers = finger_list
        self.paired = paired
        if paired:
            require_pairs(finger_list, name)
        self.model = cp_model.CpModel()
        sites = max_sites if max_sites is not None else template.max_sites
        by_strip = {s: [f for f in finger_list if f.kind == s] for s in ("n", "p")}
        longest = max(len(v) for v in by_strip.values()) if finger_list else 0
        self.columns = min(sites - 2, 3 * longest + 2)
        self.max_sites = sites
        if self.columns < 1:
            # no room for one column: an empty clause makes the model infeasible
            self.columns = 1
            self.model.AddBoolOr([])
        self._build(by_strip)

    def _build(self, by_strip):
        m, columns = self.model, self.columns
        self.at = {}
        for f in self.fingers:
            for c in range(columns):
                for flip in (0, 1):
                    self.at[f.index, c, flip] = m.NewBoolVar(f"at_{f.index}_{c}_{flip}")
            m.AddExactlyOne([self.at[f.index, c, x] for c in range(columns) for x in (0, 1)])

        nets = sorted({n for f in self.fingers for n in (f.gate, f.source, f.drain)})
        widths = sorted({f.width for f in self.fingers})
        self.occupied = {}
        left, right, gate, size = {}, {}, {}, {}
        for strip in ("n", "p"):
            group = by_strip[strip]
            for c in range(columns):
                here = [self.at[f.index, c, x] for f in group for x in (0, 1)]
                occ = m.NewBoolVar(f"occ_{strip}_{c}")
                m.Add(sum(here) == occ)
                self.occupied[strip, c] = occ
                for net in nets:
                    left[strip, c, net] = sum(self.at[f.index, c, x] for f in group for x in (0, 1)
                                              if f.sides(x)[0] == net)
                    right[strip, c, net] = sum(self.at[f.index, c, x] for f in group for x in (0, 1)
                                               if f.sides(x)[1] == net)
                    gate[strip, c, net] = sum(self.at[f.index, c, x] for f in group for x in (0, 1)
                                              if f.gate == net)
                for w in widths:
                    size[strip, c, w] = sum(self.at[f.index, c, x] for f in group for x in (0, 1)
                                            if f.width == w)

            # neighbours in a strip share their contact: same net, same width
            for c in range(columns - 1):
                a, b = self.occupied[strip, c], self.occupied[strip, c + 1]
                for net in nets:
                    m.Add(right[strip, c, net] - left[strip, c + 1, net] <= 1 - b)
                    m.Add(left[strip, c + 1, net] - right[strip, c, net] <= 1 - a)
                for w in widths:
                    m.Add(size[strip, c, w] - size[strip, c + 1, w] <= 1 - b)
                    m.Add(size[strip, c + 1, w] - size[strip, c, w] <= 1 - a)

        # gate contacts: one pad on a shared gate or a lone finger, both on a cut column
        self.pad = {}
        self.pad_variant = {}
        self.same = {}
        for c in range(columns):
            lower = self.pad[c, "lower"] = m.NewBoolVar(f"pad_{c}_lower")
            upper = self.pad[c, "upper"] = m.NewBoolVar(f"pad_{c}_upper")
            on, op = self.occupied["n", c], self.occupied["p", c]
            both = []
            for net in nets:
                b = m.NewBoolVar(f"both_{c}_{net}")
                m.Add(b <= gate["n", c, net])
                m.Add(b <= gate["p", c, net])
                m.Add(b >= gate["n", c, net] + gate["p", c, net] - 1)
                both.append(b)
            same = self.same[c] = m.NewBoolVar(f"same_{c}")
            m.Add(same == sum(both))
            cut = m.NewBoolVar(f"cut_{c}")
            m.Add(cut >= on + op - 1 - same)
            m.Add(cut <= on)
            m.Add(cut <= op)
            m.Add(cut + same <= 1)
            if self.paired:
                # every column holds one finger in each strip on one gate net
                m.Add(on == op)
                m.Add(same == on)
            m.Add(lower + upper == on + op - same)
            m.AddImplication(cut, lower)
            m.AddImplication(cut, upper)
            for row, present in (("lower", lower), ("upper", upper)):
                variants = []
                for variant in self.template.PAD_VARIANTS:
                    literal = m.NewBoolVar(f"pad_{c}_{row}_{variant}")
                    self.pad_variant[c, row, variant] = literal
                    variants.append(literal)
                m.Add(sum(variants) == present)

        self.rule_counts = {rule.__name__: rule(self) for rule in conflicts.PLACEMENT}

        # the first column is used, so that equal layouts are not shifted copies
        m.AddBoolOr([self.occupied["n", 0], self.occupied["p", 0]])

        used = []
        for c in range(columns):
            u = m.NewBoolVar(f"used_{c}")
            m.AddMaxEquality(u, [self.occupied["n", c], self.occupied["p", c]])
            used.append(u)
        self.width = m.NewIntVar(1, columns, "columns")
        for c in range(columns):
            m.Add(self.width >= c + 1).OnlyEnforceIf(used[c])

        breaks = []
        for strip in ("n", "p"):
            for c in range(columns):
                start = m.NewBoolVar(f"start_{strip}_{c}")
                if c == 0:
                    m.Add(start == self.occupied[strip, 0])
                else:
                    m.Add(start >= self.occupied[strip, c] - self.occupied[strip, c - 1])
                    m.Add(start <= self.occupied[strip, c])
                    m.Add(start <= 1 - self.occupied[strip, c - 1])
                breaks.append(start)

        # routing estimate: span of every signal net over the li1 lines
        spans = []
        self.span_of = {}
        lines = 2 * columns + 5
        for net in nets:
            if net in SUPPLY_NETS or net in BODY_NETS:
                continue
            low = m.NewIntVar(0, lines, f"low_{net}")
            high = m.NewIntVar(0, lines, f"high_{net}")
            self.span_of[net] = (low, high)
            m.Add(high >= low)
            for f in self.fingers:
                for c in range(columns):
                    for x in (0, 1):
                        places = []
                        if f.gate == net:
                            places.append(2 * c + 3)
                        if f.sides(x)[0] == net:
                            places.append(2 * c + 2)
                        if f.sides(x)[1] == net:
                            places.append(2 * c + 4)
                        for line in places:
                            m.Add(low <= line).OnlyEnforceIf(self.at[f.index, c, x])
                            m.Add(high >= line).OnlyEnforceIf(self.at[f.index, c, x])
            spans.append(high - low)

        self.crossings = self._crossings(nets, lines)

        tie = sum((f.index + 1) * c * self.at[f.index, c, x]
                  for f in self.fingers for c in range(columns) for x in (0, 1))
        tie_max = sum((f.index + 1) for f in self.fingers) * columns + 1
        span_max = (len(spans) + 1) * lines + 1
        break_max = 2 * columns + 1
        w_span = tie_max
        w_break = w_span * span_max
        w_width = w_break * break_max
        self.objective_weights = {"width": w_width, "breaks": w_break, "span": w_span, "tie": 1}
        self.breaks = sum(breaks)
        self.span = sum(spans)
        m.Minimize(w_width * self.width + w_break * self.breaks + w_span * self.span + tie)

    def _crossings(self, nets, lines):
        """A net with diffusion in both strips and no gate of its own crosses the channel
        in li1: through the lower contact row on a line that no gate pad of that row
        covers, along a free track, and through the upper row the same way. Each such
        net gets a free line in each row between its leftmost and rightmost contacts, or
        as far beyond them as a connection may run. A supply with a terminal in the strip
        away from its rail is such a net too, joined to a contact of its own rail.
        This is necessary for such a crossing, not sufficient: the router chooses the
        pad rows of straight gates again and may cross in met1 instead."""
        m, t = self.model, self.template
        crossing = [net for net in nets if net in self.span_of
                    and all(f.gate != net for f in self.fingers)
                    and {f.kind for f in self.fingers if net in (f.source, f.drain)} == {"n", "p"}]
        crossing += crossing_supplies((f.kind, net) for f in self.fingers for net in (f.source, f.drain))
        if not crossing:
            return []
        covers = {}
        for c in range(self.columns):
            for line in t.pad_lines(c):
                covers.setdefault(line, []).append(c)
        free = {}
        for row in ("lower", "upper"):
            for line in range(1, lines):
                literal = free[row, line] = m.NewBoolVar(f"free_{row}_{line}")
                pads = [self.pad[c, row] for c in covers.get(line, [])]
                for pad in pads:
                    m.AddImplication(literal, pad.Not())
        for net in crossing:
            # left[line]: a contact of the net at most SPAN lines to the right of this line or
            # anywhere to its left, which a connection between two contacts can reach; right likewise
            placed = {}
            for f in self.fingers:
                for c in range(self.columns):
                    for x in (0, 1):
                        side_left, side_right = f.sides(x)
                        for line, here in ((2 * c + 2, side_left), (2 * c + 4, side_right)):
                            if here == net:
                                placed.setdefault(line, []).append(self.at[f.index, c, x])
            left, right = {}, {}
            for line in range(0, lines + 1):
                left[line] = m.NewBoolVar(f"left_{net}_{line}")
                right[line] = m.NewBoolVar(f"right_{net}_{line}")
            for line in range(0, lines + 1):
                below = [left[line - 1]] if line > 0 else []
                above = [right[line + 1]] if line < lines else []
                m.AddBoolOr([left[line].Not()] + below + placed.get(line + SPAN, []))
                m.AddBoolOr([right[line].Not()] + above + placed.get(line - SPAN, []))
            for row in ("lower", "upper"):
                passes = []
                for line in range(1, lines):
                    literal = m.NewBoolVar(f"pass_{net}_{row}_{line}")
                    m.AddBoolAnd([free[row, line], left[line], right[line]]).OnlyEnforceIf(literal)
                    passes.append(literal)
                m.AddBoolOr(passes)
        return crossing

    def hint_schematic(self, devices, limit=HINT_LIMIT):
        """Hints every variable with the placement of schematic_order, when the cell pairs
        its gates and that placement fits and holds every constraint: the fingers are
        fixed there in a copy of the model, whose solution is the hint. Returns the
        placement's columns, or what kept it from being a hint."""
        if not self.paired:
            return "none: the gates are not paired"
        placed, used = schematic_order(devices, self.fingers, conflicts.diffusion_gap(self.template))
        if used > self.columns:
            return f"none: the schematic order needs {used} columns, over the {self.columns} of the model"
        where = {}
        for n, p, xn, xp, column in placed:
            where[n.index] = (column, xn)
            where[p.index] = (column, xp)
        fixed = self.model.Clone()
        fixed.ClearHints()
        for (index, column, flip), literal in sorted(self.at.items()):
            fixed.Add(fixed.GetBoolVarFromProtoIndex(literal.Index()) == int(where[index] == (column, flip)))
        engine = cp_model.CpSolver()
        engine.parameters.num_workers = 1
        engine.parameters.random_seed = SEED
        engine.parameters.max_deterministic_time = limit
        status = engine.StatusName(engine.Solve(fixed))
        if status not in ("OPTIMAL", "FEASIBLE"):
            return f"none: the schematic order in {used} columns is {status} in the model"
        self.model.ClearHints()
        for index in range(len(self.model.Proto().variables)):
            variable = self.model.GetIntVarFromProtoIndex(index)
            self.model.AddHint(variable, engine.Value(fixed.GetIntVarFromProtoIndex(index)))
        return used

    def exclude(self, placement):
        """Forbid one placement after its routing failed."""
        literals = [self.at[f["index"], f["column"], f["flip"]] for f in placement["fingers"]]
        self.model.AddBoolOr([lit.Not() for lit in literals])

    def result(self, solver):
        used = solver.Value(self.width)
        out = []
        for f in self.fingers:
            for c in range(self.columns):
                for x in (0, 1):
                    if solver.BooleanValue(self.at[f.index, c, x]):
                        left, right = f.sides(x)
                        out.append({"index": f.index, "device": f.device, "kind": f.kind,
                                    "gate": f.gate, "left": left, "right": right,
                                    "width": f.width, "column": c, "flip": x})
        return {"columns": used, "width": self.template.cell_width(used),
                "breaks": int(solver.Value(self.breaks)), "span": int(solver.Value(self.span)),
                "crossing_nets": list(self.crossings), "fingers": out}
