# ----------------------------------------------------------------------------
# route.py: z3 router of Metal1 and GatPoly over a placed cell
# ----------------------------------------------------------------------------
# Routing resources lie on a grid of columns (gate centres, contact centres,
# Metal2 tracks and the free stretches between strips) and levels (contact
# rows, the channel track and a poly lane beside each tie). The rules of the
# rule table become pairs of resources that may not carry two different
# nets, or one net without filling the gap between them.

import dataclasses
import heapq
import math
from dataclasses import dataclass, field
from typing import NamedTuple

import z3

from pexdiv.synth.fingers import Spacing, SynthError

SEED         = 1
WORK_LIMIT   = 50_000_000      # z3 rlimit of one try, over all its checks
PIN_LENGTH   = 0.29            # Via1 landing along, with V1.c1 on both ends
RAILS        = ("VDD", "VSS")


@dataclass(eq=False)
class Resource:
    name:   str
    kind:   str                 # node, wire, cut, poly contact, pin
    shapes: list                # (layer, (left, bottom, right, top)) in grid steps
    ends:   tuple = ()          # the nodes an edge joins
    fixed:  str = None          # the net of a fixed node
    allowed: set = None         # nets it may carry (None: any)
    place:  tuple = ()          # what the writer needs: layer, points or box


@dataclass
class Work:
    rounds:   int  = 0
    regrown:  int  = 0          # rounds more for the last try's core nets
    loosened: int  = 0          # rounds of the second negotiation
    trees:    int  = 0
    rlimit:   int  = 0          # z3 rlimit used, summed over the checks
    checks:   list = field(default_factory=list)

    @property
    def all_rounds(self):
        more = [f"{count} {what}" for count, what in ((self.regrown, "regrown"), (self.loosened, "loosened")) if count]
        return f"{self.rounds} rounds" + "".join(f" and {text}" for text in more)

    def __str__(self):
        return f"{self.all_rounds}, {self.trees} candidate trees, {self.rlimit} rlimit"


class Region(NamedTuple):
    row:    str
    net:    str
    start:  int
    end:    int
    window: tuple


@dataclass
class Routing:
    resources: list
    nets:      dict             # resource -> net name
    work:      Work


class Unroutable(SynthError):
    # No routing on this placement; nets names the ones to make room for
    def __init__(self, message, nets, work):
        super().__init__(message)
        self.nets, self.work = tuple(nets), work


class Undecided(SynthError):
    def __init__(self, message, work):
        super().__init__(message)
        self.work = work


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def distance(a, b):
    # Euclidean distance between two rectangles; 0 where they touch or overlap
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return math.hypot(dx, dy)


def overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


class Router:
    def __init__(self, placement, schematic, rules, internal, limit=WORK_LIMIT, pins=(), core=()):
        self.placement, self.schematic, self.rules = placement, schematic, rules
        self.internal, self.limit, self.pin_order = internal, limit, list(pins)
        self.core, self.work = tuple(core), Work()
        self.step = rules.grid
        self.width = placement.sites * rules.to_grid(rules.template["site_width"])
        self.height = rules.to_grid(rules.template["row_height"])
        self.resources, self.nodes = [], {}
        self.turned_pads, self.wide_stubs, self.loosened = set(), set(), False
        self.fixed_shapes = []      # (layer, rect, net or None)
        self.space = {"Metal1": self.grid("M1.b"), "GatPoly": self.grid("Gat.b"), "Cont": self.grid("Cnt.b")}
        self.half_m1 = self.grid("M1.a") // 2
        self.half_poly = self.grid("Gat.a") // 2
        self.cut = self.grid("Cnt.a") // 2

    def grid(self, name):
        return self.rules.to_grid(self.rules[name])

    def steps(self, um):
        return self.rules.to_grid(um)

    # ------------------------------------------------------------------
    # Levels and columns
    # ------------------------------------------------------------------

    def levels(self):
        rows = self.placement.rows
        reach = self.rules.to_grid(self.rules.contact_to_activ_edge)
        pitch = self.grid("Cnt.a") + self.grid("Cnt.b")
        self.contact_levels = {}
        for row in ("n", "p"):
            low = self.steps(rows[row]["bottom"]) + reach
            high = self.steps(rows[row]["top"]) - reach
            count = max(1, (high - low) // pitch + 1)
            self.contact_levels[row] = [low] if count == 1 else \
                [low + round((high - low) * k / (count - 1)) for k in range(count)]
        pad = self.cut + self.grid("M1.c1")
        # the channel track keeps M1.b from the NMOS contact pads below it
        self.channel = self.contact_levels["n"][-1] + pad + self.space["Metal1"] + self.half_m1
        tie = self.steps(self.rules.template["tie_activ_half"])
        clearance = self.grid("Gat.d")
        self.lane_low = tie + clearance + self.half_poly
        self.lane_high = self.height - tie - clearance - self.half_poly
        self.m1_levels = self.contact_levels["n"] + [self.channel] + self.contact_levels["p"]

    def regions(self):
        # Diffusion between gates, and at strip ends, with its net and the
        # placer's window for the cuts of its contacts
        windows = self.placement.windows()
        found = []
        for row, left, right in self.placement.strips:
            fingers = self.placement.inside(row, left, right)
            edges = [left]
            nets = [fingers[0].nets[0]]
            for item in fingers:
                half = self.rules.to_grid(item.finger.length) / 2
                edges += [item.x - half, item.x + half]
                nets.append(item.nets[1])
            edges.append(right)
            for number, net in enumerate(nets):
                start, end = edges[2 * number], edges[2 * number + 1]
                window = next(w for w in windows if (w.row, w.net) == (row, net) and start <= w.left <= end)
                found.append(Region(row, net, start, end, window))
        self.region_list = found
        return found

    def columns(self):
        found = set()
        shift = Spacing(self.rules).pad_shift
        for item in self.placement.placed:
            found.update((item.x - shift, item.x, item.x + shift))
        for region in self.regions():
            if region.net not in self.internal:
                found.update(self.contact_columns(region))
            else:
                # Metal1 may cross diffusion that needs no contact
                found.add(self.snap_centre(region.start, region.end))
        pitch = self.steps(self.rules.template["metal2_pitch"])
        edge = self.steps(PIN_LENGTH) // 2
        for track in range(pitch, self.width, pitch):
            if edge <= track <= self.width - edge:
                found.add(track)
        for row in ("n", "p"):
            strips = sorted((left, right) for name, left, right in self.placement.strips if name == row)
            gaps = [(0, strips[0][0])] + [(a[1], b[0]) for a, b in zip(strips, strips[1:])] + \
                   [(strips[-1][1], self.width)]
            for start, end in gaps:
                if end - start >= 2 * (self.grid("Gat.d") + self.half_poly):
                    found.add(self.snap_centre(start, end))
        self.column_list = sorted(found)
        return self.column_list

    def snap_centre(self, start, end):
        return int((start + end) // 2)

    def contact_columns(self, region):
        # Every place a cut fits in the window, a few steps apart
        low, high = int(region.window.left + self.cut), int(region.window.right - self.cut)
        if high < low:
            return []
        step = max(1, self.grid("Cnt.a") // 2)
        return sorted({low, high, self.snap_centre(low, high)} | set(range(low, high, step)))

    def region_levels(self, region):
        # The contact levels inside the narrower finger's span
        low, high = region.window.bottom + self.cut, region.window.top - self.cut
        return [level for level in self.contact_levels[region.row] if low <= level <= high]

    # ------------------------------------------------------------------
    # Resources
    # ------------------------------------------------------------------

    def node(self, key, fixed=None):
        if key not in self.nodes:
            resource = Resource(f"node {key}", "node", [], fixed=fixed)
            self.nodes[key] = resource
            self.resources.append(resource)
        return self.nodes[key]

    def add(self, name, kind, shapes, ends, place=(), allowed=None):
        resource = Resource(name, kind, shapes, tuple(ends), allowed=allowed, place=place)
        self.resources.append(resource)
        return resource

    def m1_rect(self, a, b):
        (x1, y1), (x2, y2) = sorted([a, b])
        h = self.half_m1
        return (x1 - h, y1 - h, x2 + h, y2 + h)

    def poly_rect(self, a, b):
        (x1, y1), (x2, y2) = sorted([a, b])
        h = self.half_poly
        return (x1 - h, y1 - h, x2 + h, y2 + h)

    def build(self):
        self.levels()
        columns = self.columns()
        rows = self.placement.rows
        endcap = self.grid("Gat.c")

        # fixed shapes: gates over their own finger's width, diffusion in
        # pieces as the strip steps, rails and ties
        self.gates, self.fixed_nodes, self.fixed_drawn = {}, {}, []
        spacing = self.placement.spacing
        for item in self.placement.placed:
            half = self.rules.to_grid(item.finger.length) / 2
            low, high = self.placement.span(item.finger.row, spacing.width(item.finger))
            rect = (item.x - half, low - endcap, item.x + half, high + endcap)
            self.fixed_shapes.append(("GatPoly", rect, item.finger.gate))
            self.gates[item.x, item.finger.row] = (item, rect)
            key = ("gate", item.x, item.finger.row)
            self.fixed_nodes[key] = self.node(key, item.finger.gate)
            self.fixed_drawn.append(("GatPoly", rect, key))
        for row, left, right in self.placement.strips:
            for start, end, width in self.placement.outline(row, left, right):
                low, high = self.placement.span(row, width)
                self.fixed_shapes.append(("Activ", (start, low, end, high), None))
        rail = self.steps(self.rules.template["rail_width"]) // 2
        tie = self.steps(self.rules.template["tie_activ_half"])
        self.fixed_shapes += [("Metal1", (0, -rail, self.width, rail), "VSS"),
                              ("Metal1", (0, self.height - rail, self.width, self.height + rail), "VDD"),
                              ("Activ", (0, -tie, self.width, tie), None),
                              ("Activ", (0, self.height - tie, self.width, self.height + tie), None)]

        # Metal1 along each level and up each column
        for level in self.m1_levels:
            for a, b in zip(columns, columns[1:]):
                self.add(f"M1 {a}-{b} at {level}", "wire", [("Metal1", self.m1_rect((a, level), (b, level)))],
                         [self.node(("M1", a, level)), self.node(("M1", b, level))],
                         ("Metal1", (a, level), (b, level)))
        vss, vdd = self.node(("rail", "VSS"), "VSS"), self.node(("rail", "VDD"), "VDD")
        self.fixed_nodes[("rail", "VSS")], self.fixed_nodes[("rail", "VDD")] = vss, vdd
        self.fixed_drawn += [("Metal1", rect, ("rail", net)) for layer, rect, net in self.fixed_shapes
                             if layer == "Metal1"]
        for column in columns:
            for a, b in zip(self.m1_levels, self.m1_levels[1:]):
                self.add(f"M1 {column} {a}-{b}", "wire", [("Metal1", self.m1_rect((column, a), (column, b)))],
                         [self.node(("M1", column, a)), self.node(("M1", column, b))],
                         ("Metal1", (column, a), (column, b)))
            low, high = self.m1_levels[0], self.m1_levels[-1]
            self.add(f"M1 {column} to VSS", "wire", [("Metal1", self.m1_rect((column, 0), (column, low)))],
                     [vss, self.node(("M1", column, low))], ("Metal1", (column, 0), (column, low)), {"VSS"})
            self.add(f"M1 {column} to VDD", "wire", [("Metal1", self.m1_rect((column, high), (column, self.height)))],
                     [vdd, self.node(("M1", column, high))], ("Metal1", (column, high), (column, self.height)), {"VDD"})

        # GatPoly along the lanes and the channel
        poly_levels = (self.lane_low, self.channel, self.lane_high)
        for level in poly_levels:
            for a, b in zip(columns, columns[1:]):
                self.add(f"poly {a}-{b} at {level}", "wire", [("GatPoly", self.poly_rect((a, level), (b, level)))],
                         [self.node(("poly", a, level)), self.node(("poly", b, level))],
                         ("GatPoly", (a, level), (b, level)))

        # GatPoly up each column: into a gate, or past a row with no Activ there
        for column in columns:
            self.poly_column(column, rows, endcap)

        # Gates of one net a little apart across the channel join in one
        # wide piece, which leaves no notch between them
        for (x_n, row_n), (bottom, rect_n) in self.gates.items():
            for (x_p, row_p), (top, rect_p) in self.gates.items():
                if (row_n, row_p) != ("n", "p") or not joined(bottom, top, self.rules):
                    continue
                rect = (min(rect_n[0], rect_p[0]), rect_n[3], max(rect_n[2], rect_p[2]), rect_p[1])
                self.add(f"poly {x_n} to {x_p} gate to gate", "wire", [("GatPoly", rect)],
                         [self.nodes[("gate", x_n, "n")], self.nodes[("gate", x_p, "p")], self.node(("poly", x_n, self.channel))],
                         ("box", rect))

        # diffusion contacts
        cap = self.cut + self.grid("M1.c1")
        for area in self.region_list:
            net = area.net
            if net in self.internal:
                continue
            region = self.node(("region", area.row, area.start), net)
            for centre, level in ((c, l) for c in self.contact_columns(area) for l in self.region_levels(area)):
                cut = (centre - self.cut, level - self.cut, centre + self.cut, level + self.cut)
                for endcap, pad in (("y", (centre - self.cut, level - cap, centre + self.cut, level + cap)),
                                    ("x", (centre - cap, level - self.cut, centre + cap, level + self.cut))):
                    found = self.add(f"cut {net} {centre},{level}" + " turned" * (endcap == "x"), "cut",
                                     [("Cont", cut), ("Metal1", pad), ("Cont-Activ", cut)],
                                     [region, self.node(("M1", centre, level))], ("Activ", centre, level, endcap),
                                     {net})
                    if endcap == "x":
                        self.turned_pads.add(found)

        # poly contacts wherever poly meets a Metal1 level
        pad = self.rules.to_grid(self.rules.poly_pad) // 2
        for column in columns:
            for y in self.m1_levels:
                if ("poly", column, y) not in self.nodes:
                    continue
                shapes = [("GatPoly", (column - pad, y - pad, column + pad, y + pad)),
                          ("Cont", (column - self.cut, y - self.cut, column + self.cut, y + self.cut)),
                          ("Cont-poly", (column - self.cut, y - self.cut, column + self.cut, y + self.cut)),
                          ("Metal1", (column - self.cut - self.grid("M1.c1"), y - self.cut,
                                      column + self.cut + self.grid("M1.c1"), y + self.cut))]
                self.add(f"poly contact {column},{y}", "poly contact", shapes,
                         [self.node(("poly", column, y)), self.node(("M1", column, y))], ("GatPoly", column, y))

        # pins where a Metal2 track crosses a Metal1 level
        pitch = self.steps(self.rules.template["metal2_pitch"])
        ports = [port for port in self.schematic.ports if port not in ("VDD", "VSS")]
        # The Via1 landing lies either way; each box alone meets M1.d
        short, long = (self.rules.to_grid(value) for value in self.rules.via1_landing)
        area = self.rules.to_grid(self.rules["M1.d"] ** 0.5) ** 2
        shapes = {"along": (long, max(short, -(-area // long))), "across": (short, max(long, -(-area // short)))}
        for column in columns:
            if column % pitch:
                continue
            for y in self.m1_levels:
                for way, (wide, tall) in shapes.items():
                    wide += wide % 2
                    tall += tall % 2
                    box = (column - wide // 2, y - tall // 2, column + wide // 2, y + tall // 2)
                    self.add(f"pin {column},{y} {way}", "pin", [("Metal1", box)], [self.node(("M1", column, y))],
                             ("pin", box), set(ports))
        return self

    def poly_column(self, column, rows, endcap):
        gates = {row: self.gates.get((column, row)) for row in ("n", "p")}
        low, mid, high = self.lane_low, self.channel, self.lane_high
        nodes = {}
        for row, lane in (("n", low), ("p", high)):
            gate = gates[row]
            if gate:
                item, rect = gate
                nodes[row] = self.node(("gate", column, row), item.finger.gate)
                inner = rect[1] if row == "n" else rect[3]
                self.add(f"poly {column} lane to {row} gate", "wire",
                         [("GatPoly", self.poly_rect((column, lane), (column, inner)))],
                         [self.node(("poly", column, lane)), nodes[row]], ("GatPoly", (column, lane), (column, inner)))
            else:
                # past a row with no Activ at this column, in steps at each
                # contact level, where a poly contact may sit
                stops = sorted([lane, mid] + self.contact_levels[row])
                for a, b in zip(stops, stops[1:]):
                    self.add(f"poly {column} across {row} {a}-{b}", "wire",
                             [("GatPoly", self.poly_rect((column, a), (column, b)))],
                             [self.node(("poly", column, a)), self.node(("poly", column, b))],
                             ("GatPoly", (column, a), (column, b)))
        both = gates["n"] and gates["p"]
        if both and gates["n"][0].finger.gate == gates["p"][0].finger.gate:
            # Two gates of one net join across the whole channel; a stub from
            # each would leave a notch between them
            # The joint is as wide as the wider gate, because one as narrow
            # as the shorter gate leaves a notch beside a poly contact
            rect_n, rect_p = gates["n"][1], gates["p"][1]
            rect = (min(rect_n[0], rect_p[0]), rect_n[3], max(rect_n[2], rect_p[2]), rect_p[1])
            self.add(f"poly {column} gate to gate", "wire", [("GatPoly", rect)],
                     [nodes["n"], nodes["p"], self.node(("poly", column, mid))], ("box", rect))
            return
        for row in ("n", "p"):
            if gates[row]:
                rect = gates[row][1]
                edge = rect[3] if row == "n" else rect[1]
                self.add(f"poly {column} {row} gate to channel", "wire",
                         [("GatPoly", self.poly_rect((column, edge), (column, mid)))],
                         [nodes[row], self.node(("poly", column, mid))], ("GatPoly", (column, edge), (column, mid)))
                if rect[2] - rect[0] > 2 * self.half_poly:
                    # as wide as a long gate, so that a poly contact under it
                    # leaves no notch
                    box = (rect[0], edge, rect[2], mid + self.half_poly) if row == "n" else \
                          (rect[0], mid - self.half_poly, rect[2], edge)
                    self.wide_stubs.add(self.add(f"poly {column} {row} gate to channel wide", "wire",
                                                 [("GatPoly", box)], [nodes[row], self.node(("poly", column, mid))],
                                                 ("box", box)))

    # ------------------------------------------------------------------
    # Pairs of shapes under a spacing rule
    # ------------------------------------------------------------------

    def pairs(self):
        shaped = [(r, layer, rect) for r in self.resources for layer, rect in r.shapes]
        shaped += [(self.fixed_nodes[key], layer, rect) for layer, rect, key in self.fixed_drawn]
        self.near = {}              # resource -> [(other, layer, gap)]
        by_layer = {}
        for item in shaped:
            by_layer.setdefault(item[1], []).append(item)
        for layer, items in by_layer.items():
            if layer not in self.space:
                continue
            rule = self.space[layer]
            items.sort(key=lambda item: item[2][0])
            for i, (a, _, ra) in enumerate(items):
                for b, _, rb in items[i + 1:]:
                    if rb[0] - ra[2] >= rule:
                        break
                    if a is b or (a.fixed and b.fixed):
                        continue
                    gap = distance(ra, rb)
                    if gap >= rule or (layer == "Cont" and ra == rb):
                        continue
                    self.near.setdefault(a, []).append((b, layer, gap))
                    self.near.setdefault(b, []).append((a, layer, gap))
        self.blocked = {}
        for r, layer, rect in shaped:
            if r.fixed:
                continue
            for fixed_layer, fixed, net in self.fixed_shapes:
                gap = distance(rect, fixed)
                if layer == "GatPoly" and fixed_layer == "Activ" and gap < self.grid("Gat.d"):
                    self.blocked.setdefault(r, f"poly {gap} from Activ")
                elif layer == "Cont-Activ" and fixed_layer == "GatPoly" and gap < self.grid("Cnt.f"):
                    self.blocked.setdefault(r, f"contact {gap} from a gate")
                elif layer == "Cont-poly" and fixed_layer == "Activ" and gap < self.grid("Cnt.e"):
                    self.blocked.setdefault(r, f"poly contact {gap} from Activ")
        self.incident = {r: [] for r in self.resources}
        for r in self.resources:
            for end in r.ends:
                self.incident[end].append(r)
        return self

    # ------------------------------------------------------------------
    # Candidate trees
    # ------------------------------------------------------------------
    # Each net grows as one tree, Prim's way: from its rail or first
    # terminal, the cheapest path to the nearest terminal not yet joined,
    # then to a pin. Rounds of negotiation raise the price of what the
    # other nets hold and of what lies too near it, so the nets move apart.
    # Every legal tree seen becomes a candidate, and z3 picks one tree a
    # net so that no two picks break a rule between them.

    ROUNDS   = 40               # negotiation rounds, counted
    REGROW   = 10               # rounds more for the last try's core nets
    PRESENT  = 400
    HISTORY  = 400
    RAISED   = 4                # history price of the regrown rounds, times HISTORY
    NOTCH    = 4000             # own shape too near the tree
    REPAIRS  = 8                # tries of one path that breaks a rule

    def terminals(self, net):
        return [r for r in self.resources if r.fixed == net]

    def usable(self, net):
        found = set()
        for r in self.resources:
            if r.fixed or r in self.blocked or (not self.loosened and (r in self.turned_pads or r in self.wide_stubs)):
                continue
            if r.allowed is not None and net not in r.allowed:
                continue
            if any(other.fixed and other.fixed != net for other, _, _ in self.near.get(r, ())):
                continue
            if any(end.fixed and end.fixed != net for end in r.ends):
                continue
            found.add(r)
        return found | set(self.terminals(net))

    def cost(self, r):
        # Metal1 along a contact row is dear, because it closes that row
        if r.kind == "wire":
            layer, rect = r.shapes[0]
            length = max(rect[2] - rect[0], rect[3] - rect[1])
            weight = 1
            if layer == "Metal1" and rect[3] - rect[1] == 2 * self.half_m1 \
                    and (rect[1] + rect[3]) // 2 != self.channel:
                weight = 3
            return 10 + weight * length
        return {"cut": 40, "poly contact": 120, "pin": 0, "node": 0}[r.kind]

    def shortest(self, sources, targets, usable, penalty):
        best, before, queue, order = {}, {}, [], 0
        for r in sorted(sources, key=lambda r: r.name):
            best[r] = 0
            queue.append((0, order, r))
            order += 1
        heapq.heapify(queue)
        while queue:
            cost, _, r = heapq.heappop(queue)
            if cost > best.get(r, math.inf):
                continue
            if r in targets:
                path = [r]
                while path[-1] in before:
                    path.append(before[path[-1]])
                return path
            for n in self.incident[r] + list(r.ends):
                if n not in usable or n in sources or (n.fixed and n not in targets):
                    continue
                step = cost + self.cost(n) + penalty.get(n, 0)
                if step < best.get(n, math.inf):
                    best[n], before[n] = step, r
                    order += 1
                    heapq.heappush(queue, (step, order, n))
        return None

    def grow(self, net, usable, penalty):
        terminals = self.terminals(net)
        rails = [r for r in terminals if r.name.startswith("node ('rail'")]
        if rails:
            tree = set(rails)
        elif terminals:
            tree = {min(terminals, key=lambda r: (self.where(r), r.name))}
        else:
            tree = set()
        own = dict(penalty)
        left = set(terminals) - tree
        pins = {r for r in usable if r.kind == "pin"}
        wanted = net in self.schematic.ports and net not in ("VDD", "VSS")
        while left or wanted:
            wanted = wanted and bool(left)
            for _ in range(self.REPAIRS):
                if left:
                    path = self.shortest(tree, left, usable, own)
                elif tree:
                    path = self.shortest(tree, pins, usable, own)
                else:
                    path = self.lone_pin(pins, usable, own)
                if path is None:
                    return None
                bad = self.breaking(tree | set(path), set(path) - tree)
                if not bad:
                    break
                for r in bad:
                    own[r] = own.get(r, 0) + self.NOTCH
            if bad and self.loosened:
                path += self.mend(tree | set(path), usable)
            tree.update(path)
            left -= set(path)
            for r in path:
                for other, layer, gap in self.near.get(r, ()):
                    if other not in tree and (gap > 0 or layer == "Cont"):
                        own[other] = own.get(other, 0) + self.NOTCH
        return frozenset(tree)

    def mend(self, chosen, usable):
        # Pieces that fill a gap the tree leaves within its own net, each
        # joined at both ends to what the tree holds
        found, chosen = [], set(chosen)
        for _ in range(self.REPAIRS):
            gaps = [(a, b, layer) for a in sorted(chosen, key=lambda r: r.name)
                    for b, layer, gap in self.near.get(a, ())
                    if b in chosen and layer != "Cont" and self.breaks(layer, gap, (a, b), chosen)]
            if not gaps:
                break
            a, b, layer = gaps[0]
            rect_a = next(rect for name, rect in self.drawn(a) if name == layer)
            rect_b = next(rect for name, rect in self.drawn(b) if name == layer)
            hole = between(rect_a, rect_b)
            fills = [r for r in sorted(usable, key=lambda r: r.name)
                     if r.kind == "wire" and r not in chosen and all(end in chosen for end in r.ends)
                     and covered(hole, [rect for name, rect in r.shapes if name == layer])]
            if not fills:
                break
            found.append(fills[0])
            chosen.add(fills[0])
        return found

    def lone_pin(self, pins, usable, penalty):
        # A port with no device terminal: the cheapest pin with a wire beside it
        found = []
        for pin in sorted(pins, key=lambda r: r.name):
            pad = pin.ends[0]
            for wire in (w for w in self.incident[pad] if w.kind == "wire" and w in usable):
                path = [pin, pad, wire] + [end for end in wire.ends if end is not pad]
                found.append((sum(self.cost(r) + penalty.get(r, 0) for r in path), len(found), path))
        return min(found)[2] if found else None

    def candidates(self):
        self.net_list = self.nets_in_order()
        self.trees = {net: [] for net in self.net_list}
        self.negotiate("rounds")
        return self.settle()

    def loosen(self):
        # A second negotiation, where the plain one does not route: diffusion
        # contacts may also take their Metal1 pad across, endcaps left and
        # right, which keeps the contact levels on either side free; a long
        # gate may reach the channel as wide as itself; and a path that leaves
        # a gap in its own net takes the piece that fills it
        self.loosened = True
        self.negotiate("loosened")
        return self.settle()

    def negotiate(self, stage):
        # stage: the field of Work that counts these rounds
        self.usable_by_net = {net: self.usable(net) for net in self.net_list}
        history, holding = {}, {}
        rounds = self.ROUNDS
        for round_number in range(1, self.ROUNDS + 1):
            setattr(self.work, stage, round_number)
            for net in self.net_list:
                self.reroute(net, holding, history, round_number)
            crowded = self.crowded(holding)
            ordered = all(self.pin_x(holding[net]) not in self.out_of_order_x(net, holding)
                          for net in self.pin_order)
            if not crowded and ordered and all(self.valid(tree) for tree in holding.values()):
                rounds = round_number
                break
            for r in crowded:
                history[r] = history.get(r, 0) + self.HISTORY * round_number
        setattr(self.work, stage, rounds)

        # The last try's core nets look further at a raised history price,
        # while the other nets hold their trees
        core = [net for net in self.net_list if net in self.core]
        if core:
            for number in range(rounds + 1, rounds + self.REGROW + 1):
                for net in core:
                    self.reroute(net, holding, history, number)
                for r in self.crowded(holding):
                    history[r] = history.get(r, 0) + self.HISTORY * self.RAISED * number
            self.work.regrown += self.REGROW
        self.holding = holding

    def settle(self):
        self.work.trees = sum(len(trees) for trees in self.trees.values())
        bare = [net for net in self.net_list if not self.trees[net]]
        if bare:
            raise Unroutable(f"{self.placement.cell}: routing finds no legal tree for net {', '.join(bare)} "
                             f"within its limit of {self.ROUNDS} negotiation rounds over "
                             f"{self.placement.sites} sites", bare, self.work)
        return self

    def reroute(self, net, holding, history, round_number):
        usable = self.usable_by_net[net]
        penalty, taken = dict(history), set()
        for other, tree in holding.items():
            if other == net:
                continue
            for r in tree:
                if r.fixed:
                    continue
                for hit in [r] + [n for n, _, _ in self.near.get(r, ())]:
                    penalty[hit] = penalty.get(hit, 0) + self.PRESENT * round_number
                    taken.add(hit)
        for pin in self.out_of_order(net, holding, usable):
            penalty[pin] = penalty.get(pin, 0) + self.PRESENT * round_number
            taken.add(pin)

        # A way around what the others hold comes first; only where there is
        # none does the net crowd them at a price
        tree = self.grow(net, usable - taken, penalty) if taken else None
        if tree is None or not self.valid(tree):
            tree = self.grow(net, usable, penalty)
        if tree is None:
            raise Unroutable(f"{self.placement.cell}: routing finds no way to join net {net} "
                             f"over {self.placement.sites} sites", [net], self.work)
        holding[net] = tree
        if tree not in self.trees[net] and self.valid(tree):
            self.trees[net].append(tree)

    def out_of_order_x(self, net, holding):
        # The pin columns that the held pins of the other ordered nets leave out
        if net not in self.pin_order:
            return Outside(-math.inf, math.inf)
        place = self.pin_order.index(net)
        before = [self.pin_x(holding[other]) for other in self.pin_order[:place] if other in holding]
        after = [self.pin_x(holding[other]) for other in self.pin_order[place + 1:] if other in holding]
        low, high = max(before, default=-math.inf), min(after, default=math.inf)
        return Outside(low, high)

    def out_of_order(self, net, holding, usable):
        outside = self.out_of_order_x(net, holding)
        return [r for r in usable if r.kind == "pin" and (r.place[1][0] + r.place[1][2]) / 2 in outside]

    def crowded(self, holding):
        found = set()
        for net, tree in holding.items():
            for r in tree:
                if r.fixed:
                    continue
                if any(other != net and (r in held or any(n in held for n, _, _ in self.near.get(r, ())))
                       for other, held in holding.items()):
                    found.add(r)
        return found

    def breaking(self, chosen, fresh):
        # What a new path puts too near the tree or itself
        found = set()
        for r in fresh:
            for other, layer, gap in self.near.get(r, ()):
                if other in chosen and self.breaks(layer, gap, (r, other), chosen):
                    found.update({r, other} & fresh)
            if r.kind in ("cut", "poly contact") and not self.padded(r, chosen):
                found.add(r)
        return found

    def padded(self, contact, chosen):
        pad = next(end for end in contact.ends if end.name.startswith("node ('M1'"))
        return any(w in chosen for w in self.incident[pad] if w.kind in ("wire", "pin"))

    def valid(self, chosen):
        # No rule broken inside one tree, and every pad has a wire
        for r in chosen:
            for other, layer, gap in self.near.get(r, ()):
                if other in chosen and self.breaks(layer, gap, (r, other), chosen):
                    return False
            if r.kind in ("cut", "poly contact") and not self.padded(r, chosen):
                return False
        return True

    def breaks(self, layer, gap, pair, chosen):
        # Contacts too close always break Cnt.b; two shapes of one net too
        # close break a space or notch rule unless the net fills the gap
        if layer == "Cont":
            return True
        if gap == 0:
            return False
        a, b = pair
        rect_a = next(rect for name, rect in self.drawn(a) if name == layer)
        rect_b = next(rect for name, rect in self.drawn(b) if name == layer)
        hole = between(rect_a, rect_b)
        cover = [rect for r in chosen for name, rect in self.drawn(r) if name == layer and overlap(rect, hole)]
        return not covered(hole, cover)

    def drawn(self, resource):
        if resource.fixed:
            return [(layer, rect) for layer, rect, key in self.fixed_drawn if self.fixed_nodes[key] is resource]
        return resource.shapes

    def where(self, resource):
        key = next(key for key, node in self.nodes.items() if node is resource)
        return key[2] if key[0] == "region" else key[1]

    def nets_in_order(self):
        counts = {}
        for r in self.resources:
            if r.fixed:
                counts[r.fixed] = counts.get(r.fixed, 0) + 1
        for port in self.schematic.ports:
            counts.setdefault(port, 0)
        return sorted(counts, key=lambda net: (-counts[net], net))

    # ------------------------------------------------------------------
    # Selection
    # ------------------------------------------------------------------

    def pin_x(self, tree):
        found = [(r.place[1][0] + r.place[1][2]) / 2 for r in tree if r.kind == "pin"]
        return found[0] if found else None

    def footprint(self, tree, index, near_bits):
        used = near = 0
        for r in tree:
            if not r.fixed:
                used |= 1 << index[r]
                near |= near_bits[r]
        return used, near

    def solve(self):
        index = {r: k for k, r in enumerate(self.resources)}
        near_bits = {}
        for r in self.resources:
            bits = 0
            for other, _, _ in self.near.get(r, ()):
                bits |= 1 << index[other]
            near_bits[r] = bits
        solver = z3.Solver()
        solver.set("random_seed", SEED)
        labels, flat = [], []
        for net in self.net_list:
            choice = [z3.Bool(f"{net} tree {k}") for k in range(len(self.trees[net]))]
            labels.append(z3.Bool(f"net {net}"))
            solver.add(z3.Implies(labels[-1], z3.PbEq([(c, 1) for c in choice], 1)))
            flat += [(net, tree, var, self.footprint(tree, index, near_bits))
                     for tree, var in zip(self.trees[net], choice)]
        for i, (net_a, _, var_a, (used_a, near_a)) in enumerate(flat):
            for net_b, _, var_b, (used_b, near_b) in flat[i + 1:]:
                if net_a != net_b and (used_a & (used_b | near_b) or used_b & near_a):
                    solver.add(z3.Not(z3.And(var_a, var_b)))

        # pins left to right in the order given, each on a track of its own
        where = {id(tree): self.pin_x(tree) for _, tree, _, _ in flat}
        for left, right in zip(self.pin_order, self.pin_order[1:]):
            order = z3.Bool(f"pins {left} before {right}")
            for _, tree_a, var_a, _ in (item for item in flat if item[0] == left):
                for _, tree_b, var_b, _ in (item for item in flat if item[0] == right):
                    if where[id(tree_a)] >= where[id(tree_b)]:
                        solver.add(z3.Implies(order, z3.Not(z3.And(var_a, var_b))))
            labels.append(z3.Bool(f"net pin order {left} {right}"))
            solver.add(z3.Implies(labels[-1], order))

        if self.check(solver, labels) == z3.unsat:
            core = self.least_core(solver, labels)
            named = ", ".join(str(label)[4:] for label in core) or "VDD and VSS alone"
            raise Unroutable(f"{self.placement.cell}: z3 routing is unsatisfiable over {self.placement.sites} sites "
                             f"with {self.work.trees} candidate trees after {self.work.all_rounds} "
                             f"({self.work.rlimit} of its rlimit of {self.limit} used); these nets cannot all "
                             f"be routed: {named}", core_nets(core), self.work)
        model = solver.model()
        taken = {}
        for net, tree, var, _ in flat:
            if z3.is_true(model.eval(var)):
                taken.update({r: net for r in tree if not r.fixed})
        return Routing(self.resources, taken, self.work)

    def check(self, solver, assumptions):
        # Every check of a try draws on one rlimit, and z3 counts its rlimit
        # across the process, so a check's use is the difference
        left = self.limit - self.work.rlimit
        result, reason = z3.unknown, "no rlimit left for this check"
        if left > 0:
            solver.set("rlimit", left)
            before = rlimit_count(solver)
            result = solver.check(*assumptions)
            used = rlimit_count(solver) - before
            self.work.rlimit += used
            self.work.checks.append(used)
            reason = solver.reason_unknown()
        if result == z3.unknown:
            raise Undecided(f"{self.placement.cell}: z3 routing is undecided after its work limit of {self.limit} "
                            f"(rlimit) over {self.placement.sites} sites: {reason}", self.work)
        return result

    def least_core(self, solver, labels):
        # Each label in turn is dropped while the rest stays unsatisfiable.
        # VDD and VSS stay assumed and out of the core, because every cut of
        # the cell crosses them
        rails = [label for label in labels if str(label) in {f"net {net}" for net in RAILS}]
        by_name = {str(label): label for label in labels}
        found = {str(label) for label in solver.unsat_core()}
        core = [name for name in sorted(by_name) if name in found and name[4:] not in RAILS]
        for name in list(core):
            if name not in core:
                continue
            rest = [other for other in core if other != name]
            if self.check(solver, rails + [by_name[other] for other in rest]) == z3.unsat:
                found = {str(label) for label in solver.unsat_core()}
                core = [other for other in rest if other in found]
        return [by_name[name] for name in core]


def joined(bottom, top, rules):
    # Gates of one net on either side of the channel, apart in x but less
    # than Gat.b apart edge to edge, which one poly piece joins
    gap = abs(bottom.x - top.x) - (rules.to_grid(bottom.finger.length) + rules.to_grid(top.finger.length)) / 2
    return bottom.finger.gate == top.finger.gate and bottom.x != top.x and gap < rules.to_grid(rules["Gat.b"])


def rlimit_count(solver):
    statistics = solver.statistics()
    for key in statistics.keys():
        if key == "rlimit count":
            return statistics.get_key_value(key)
    raise SynthError("z3 gives no rlimit count in its statistics")


def core_nets(core):
    # The nets of a core; a pin order names both of its nets
    found = []
    for label in core:
        words = str(label).split()
        for net in (words[3:] if words[1:3] == ["pin", "order"] else words[1:]):
            if net not in found:
                found.append(net)
    return found


@dataclass
class Outside:
    # Columns at or left of low, or at or right of high
    low:  float
    high: float

    def __contains__(self, x):
        return x is not None and (x <= self.low or x >= self.high)


def between(a, b):
    # The rectangle that separates two rectangles
    def span(low_a, high_a, low_b, high_b):
        if high_a <= low_b:
            return high_a, low_b
        if high_b <= low_a:
            return high_b, low_a
        return max(low_a, low_b), min(high_a, high_b)
    left, right = span(a[0], a[2], b[0], b[2])
    bottom, top = span(a[1], a[3], b[1], b[3])
    return (left, bottom, right, top)


def covered(hole, rects):
    pieces = [hole]
    for rect in rects:
        remaining = []
        for piece in pieces:
            remaining += subtract(piece, rect)
        pieces = remaining
        if not pieces:
            return True
    return not pieces


def subtract(piece, rect):
    if not overlap(piece, rect):
        return [piece]
    left, bottom, right, top = piece
    found = []
    if rect[0] > left:
        found.append((left, bottom, rect[0], top))
    if rect[2] < right:
        found.append((rect[2], bottom, right, top))
    middle = (max(left, rect[0]), min(right, rect[2]))
    if rect[1] > bottom:
        found.append((middle[0], bottom, middle[1], rect[1]))
    if rect[3] < top:
        found.append((middle[0], rect[3], middle[1], top))
    return [item for item in found if item[0] < item[2] and item[1] < item[3]]


def simple(path):
    # A walk that comes back over itself loses the loop
    found, seen = [], {}
    for r in path:
        if r in seen:
            del found[seen[r] + 1:]
            seen = {item: k for k, item in enumerate(found)}
            continue
        seen[r] = len(found)
        found.append(r)
    return found


def route(placement, schematic, rules, internal, limit=WORK_LIMIT, pins=(), core=()):
    # The second negotiation runs only where the plain one does not route,
    # so a cell that routes without it keeps its routing
    router = Router(placement, schematic, rules, internal, limit, pins, core).build().pairs()
    try:
        return router, router.candidates().solve()
    except Unroutable:
        return router, router.loosen().solve()


# ----------------------------------------------------------------------------
# Room for the next try
# ----------------------------------------------------------------------------
# A try that does not route names the nets of its core. The next try opens
# one free column at a cut between two gate columns: every finger right of
# the cut moves right by the column, and a strip across the cut grows by it,
# so no spacing shrinks and the rows keep their order.

def spans(placement, internal):
    # Each routed net from its leftmost to its rightmost terminal: gates at
    # their centres, diffusion midway to the next gate or the strip's end
    found = {}
    for row, left, right in placement.strips:
        items = [item for item in placement.row(row) if left < item.x < right]
        edges = [left] + [item.x for item in items] + [right]
        for number, item in enumerate(items):
            found.setdefault(item.finger.gate, []).append(item.x)
            found.setdefault(item.nets[0], []).append((edges[number] + item.x) / 2)
        found.setdefault(items[-1].nets[1], []).append((items[-1].x + right) / 2)
    return {net: (min(xs), max(xs)) for net, xs in found.items() if net not in internal and net not in RAILS}


def cuts(placement, rules, internal, nets):
    # Cuts between gate columns and at both sides, those that most of nets
    # cross first, then the densest, then the nearest the middle. A core
    # whose nets cross no cut, or that names none, leaves the densest cut
    # first. No cut parts two gates that the router joins across the channel
    ranges = spans(placement, internal)
    wanted = [net for net in nets if net in ranges]
    joints = [(min(a.x, b.x), max(a.x, b.x)) for a in placement.row("n") for b in placement.row("p")
              if joined(a, b, rules)]

    def crossing(names, cut):
        return sum(1 for net in names if ranges[net][0] < cut < ranges[net][1])
    columns = sorted({item.x for item in placement.placed})
    sides = [0, placement.width]
    found = [cut for cut in ((a + b) / 2 for a, b in zip(columns, columns[1:]))
             if not any(low < cut < high for low, high in joints)] + sides
    ranked = sorted((-crossing(wanted, cut), -crossing(ranges, cut), abs(2 * cut - placement.width), cut)
                    for cut in found)
    return [(cut, -core, -every) for core, every, _, cut in ranked]


def disorder(placement, internal, pins):
    # Neighbours in the pin order whose nets lie the other way round, each
    # net taken at the middle of its terminals
    middle = {net: sum(span) / 2 for net, span in spans(placement, internal).items()}
    return sum(1 for left, right in zip(pins, pins[1:])
               if left in middle and right in middle and middle[left] > middle[right])


def mirrored(placement):
    # Left for right within the same strips' extent, so every spacing and
    # the width stay
    low = min(left for _, left, _ in placement.strips)
    high = max(right for _, _, right in placement.strips)
    placed = [dataclasses.replace(item, x=low + high - item.x, source_right=not item.source_right)
              for item in placement.placed]
    strips = sorted((row, low + high - right, low + high - left) for row, left, right in placement.strips)
    return dataclasses.replace(placement, placed=placed, strips=strips)


def opened(placement, cut, room, site):
    placed = [dataclasses.replace(item, x=item.x + room) if item.x > cut else item for item in placement.placed]
    strips = []
    for row, left, right in placement.strips:
        inside = [item.x for item in placement.row(row) if left < item.x < right]
        strips.append((row, left + room * (inside[0] > cut), right + room * (inside[-1] > cut)))
    width = placement.width + room
    return dataclasses.replace(placement, placed=placed, strips=strips, width=width,
                               sites=max(placement.sites, math.ceil(width / site)))


# ----------------------------------------------------------------------------
# Description
# ----------------------------------------------------------------------------
# The routing joins the placement's tables as the layout writer reads them.
# A wire runs past each end of its segment by half its width, so segments
# that meet at a node overlap there.

def description(placement, routing, rules, title):
    from pexdiv.synth.placement import to_toml
    step = rules.grid
    half = {"Metal1": rules["M1.a"] / 2, "GatPoly": rules["Gat.a"] / 2}
    text = to_toml(placement, step, title)
    lines = []
    cuts = {}
    for r, net in sorted(routing.nets.items(), key=lambda item: (item[1], item[0].name)):
        kind, place = r.kind, r.place
        if kind == "wire" and place[0] in half:
            (x1, y1), (x2, y2) = sorted([place[1], place[2]])
            reach = half[place[0]]
            a = [round(x1 * step - (reach if x1 != x2 else 0), 6), round(y1 * step - (reach if y1 != y2 else 0), 6)]
            b = [round(x2 * step + (reach if x1 != x2 else 0), 6), round(y2 * step + (reach if y1 != y2 else 0), 6)]
            lines += ["", "[[wire]]", f'net   = "{net}"', f'layer = "{place[0]}"', f"path  = [{a}, {b}]"]
        elif kind == "wire":
            # A piece an odd number of steps wide has its centre off the
            # grid, so it is written as two pieces one step narrower
            left, bottom, right, top = (round(value) for value in place[1])
            pieces = [(left, right)] if (right - left) % 2 == 0 else [(left, right - 1), (left + 1, right)]
            for low, high in pieces:
                centre = round((low + high) // 2 * step, 6)
                lines += ["", "[[wire]]", f'net   = "{net}"', 'layer = "GatPoly"',
                          f"path  = [[{centre}, {round(bottom * step, 6)}], [{centre}, {round(top * step, 6)}]]",
                          f"width = {round((high - low) * step, 6)}"]
        elif kind == "cut":
            cuts.setdefault((net, place[1], place[3]), []).append(place[2])
        elif kind == "poly contact":
            lines += ["", "[[contact]]", f'net    = "{net}"', 'on     = "GatPoly"',
                      f"x      = {round(place[1] * step, 6)}", f"y      = [{round(place[2] * step, 6)}]", 'endcap = "x"']
        elif kind == "pin":
            box = [round(value * step, 6) for value in place[1]]
            lines += ["", "[[pin]]", f'net = "{net}"', f"box = {box}"]
    for (net, x, endcap), ys in sorted(cuts.items()):
        lines += ["", "[[contact]]", f'net    = "{net}"', 'on     = "Activ"', f"x      = {round(x * step, 6)}",
                  f"y      = {[round(y * step, 6) for y in sorted(ys)]}"]
        if endcap == "x":
            lines.append('endcap = "x"')
    return text + "\n".join(lines) + "\n"
