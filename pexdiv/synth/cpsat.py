# ----------------------------------------------------------------------------
# cpsat.py: CP-SAT placer of the fingers of each row
# ----------------------------------------------------------------------------

import itertools
import math

from ortools.sat.python import cp_model

from pexdiv.synth import euler
from pexdiv.synth.fingers import SynthError
from pexdiv.synth.placement import Placed, Placement, check_complete

SEED          = 1
WORK_LIMIT    = 30.0     # deterministic seconds of CP-SAT work, each solve
HINT_LIMIT    = 1.0      # deterministic seconds to check the Euler hint
CROSSING      = 4        # nets that may cross one gate column
STRETCH       = 4        # sites past the Euler width the model may use
ROUTE_STRETCH = 2        # sites past the Euler width a routable placement may take


# ----------------------------------------------------------------------------
# Bounds of a row
# ----------------------------------------------------------------------------

def trails(fingers):
    # The least number of trails that cover a row's diffusion graph, nets
    # as vertices and fingers as edges: a strip is one trail, and a part
    # with 2k nets of odd degree needs k trails, one at least
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net
    degree = {}
    for finger in fingers:
        parent[root(finger.source)] = root(finger.drain)
        for net in (finger.source, finger.drain):
            degree[net] = degree.get(net, 0) + 1
    odd = {}
    for net, count in degree.items():
        odd[root(net)] = odd.get(root(net), 0) + count % 2
    return sum(max(1, count // 2) for count in odd.values())


def least_width(fingers, spacing, internal):
    # Strip ends, gates and the cheapest gaps that the least number of
    # strips allows; each net between two diffusion terminals of the row
    # may save one contact
    if not fingers:
        return 0
    strips = trails(fingers)
    shares = len(fingers) - strips
    terminals = [net for finger in fingers for net in (finger.source, finger.drain)]
    cheap = min(shares, sum(1 for net in internal if terminals.count(net) == 2))
    gates = sum(2 * spacing.half(finger) for finger in fingers)
    return (2 * spacing.edge + 2 * spacing.end() + gates + (strips - 1) * spacing.broken()
            + cheap * spacing.gate_space + (shares - cheap) * spacing.contacted())


def twins(fingers):
    # Fingers that any placement may swap: one row, one gate, the same
    # pair of diffusion nets and the same size
    groups = {}
    for finger in sorted(fingers, key=lambda item: item.name):
        key = (finger.row, finger.gate, frozenset((finger.source, finger.drain)), finger.width, finger.length)
        groups.setdefault(key, []).append(finger)
    return [group for group in groups.values() if len(group) > 1]


class Model:
    def __init__(self, cell, rows, fingers, spacing, internal, limit_sites, crossing=CROSSING, routable=None,
                 least_sites=1):
        self.cell, self.rows, self.fingers = cell, rows, fingers
        self.spacing, self.internal, self.crossing = spacing, internal, crossing
        self.routable, self.least_sites = routable, least_sites
        self.model = cp_model.CpModel()
        self.span = limit_sites * spacing.site
        self.names = []
        self.x, self.right, self.shares, self.steps = {}, {}, {}, {}
        self.arcs, self.gaps = {}, {}
        self.breaks = []
        self.solves = []          # (stage, deterministic s, status)
        self.hinted = "no hint"

    def named(self, name, expression, condition=None):
        # Every spacing rule is a constraint of its own name, so a fault
        # patch or a reader of the model finds it
        self.names.append(name)
        constraint = self.model.Add(expression)
        constraint.WithName(f"{name}_{len(self.names)}")
        if condition is not None:
            constraint.OnlyEnforceIf(condition)
        return constraint

    # ------------------------------------------------------------------
    # Rules
    # ------------------------------------------------------------------

    def contact_to_gate(self, before, after, condition):
        # Cnt.f on both sides of a contact in shared diffusion
        gap = self.spacing.half(before) + self.spacing.contacted() + self.spacing.half(after)
        self.named("Cnt.f", self.x[after] - self.x[before] >= int(gap), condition)

    def poly_space(self, before, after, condition):
        gap = self.spacing.half(before) + self.spacing.gate_space + self.spacing.half(after)
        self.named("Gat.b", self.x[after] - self.x[before] >= int(gap), condition)

    def diffusion_break(self, before, after, condition):
        gap = self.spacing.half(before) + self.spacing.broken() + self.spacing.half(after)
        self.named("Act.b", self.x[after] - self.x[before] >= int(gap), condition)

    def width_step(self, before, after, condition, contacted):
        # The step of Activ between neighbours of two widths keeps Gat.d
        # from the narrow gate's end cap, Act.c from the wide gate and, in
        # contacted diffusion, room for the contact and its Cnt.c beside it
        spacing = self.spacing
        if before not in self.steps:
            self.steps[before] = self.model.NewIntVar(0, self.span, f"step_{before.name}")
        step = self.steps[before]
        if spacing.width(before) < spacing.width(after):
            narrow, wide = step - self.x[before], self.x[after] - step
            narrow_half, wide_half = spacing.half(before), spacing.half(after)
        else:
            narrow, wide = self.x[after] - step, step - self.x[before]
            narrow_half, wide_half = spacing.half(after), spacing.half(before)
        self.named("step narrow gate", narrow >= narrow_half + spacing.step_narrow, condition)
        self.named("step wide gate", wide >= wide_half + spacing.step_wide, condition)
        if contacted:
            room = wide_half + spacing.contact_gap + spacing.contact + spacing.step_contact
            self.named("step contact", wide >= room, condition)

    def strip_ends(self, finger, first, last):
        # The strip lies inside the cell (end), and keeps the cell-edge
        # spacing of half Act.b and the PMOS row's pSD.c (edge)
        inside = int(self.spacing.half(finger) + self.spacing.end())
        reach = int(self.spacing.half(finger) + self.spacing.end() + self.spacing.edge)
        self.named("end", self.x[finger] >= inside, first)
        self.named("end", self.x[finger] + inside <= self.width, last)
        self.named("edge", self.x[finger] >= reach, first)
        self.named("edge", self.x[finger] + reach <= self.width, last)

    # ------------------------------------------------------------------
    # Rows
    # ------------------------------------------------------------------

    def build(self):
        model = self.model
        self.width = model.NewIntVar(0, self.span, "width")
        self.sites = model.NewIntVar(self.least_sites, self.span // self.spacing.site, "sites")
        model.Add(self.sites * self.spacing.site >= self.width)
        for finger in self.fingers:
            self.x[finger] = model.NewIntVar(0, self.span, f"x_{finger.name}")
            self.right[finger] = model.NewBoolVar(f"source_right_{finger.name}")
        for row in ("n", "p"):
            self.order(sorted((f for f in self.fingers if f.row == row), key=lambda f: f.name))
        self.align()
        self.bound_crossings()
        if self.routable is not None:
            self.facing()
            self.contact_room()
        self.cuts()
        self.symmetry()
        return self

    def order(self, fingers):
        model, arcs = self.model, []
        for number, finger in enumerate(fingers, 1):
            first = model.NewBoolVar(f"first_{finger.name}")
            last = model.NewBoolVar(f"last_{finger.name}")
            arcs += [(0, number, first), (number, 0, last)]
            self.arcs["first", finger], self.arcs[finger, "last"] = first, last
            self.strip_ends(finger, first, last)
        for (i, before), (j, after) in itertools.permutations(enumerate(fingers, 1), 2):
            follows = model.NewBoolVar(f"{after.name}_after_{before.name}")
            arcs.append((i, j, follows))
            self.arcs[before, after] = follows
            self.neighbours(before, after, follows)
        model.AddCircuit(arcs)

    def neighbours(self, before, after, follows):
        model = self.model
        share = model.NewBoolVar(f"share_{before.name}_{after.name}")
        model.AddImplication(share, follows)
        apart = model.NewBoolVar(f"apart_{before.name}_{after.name}")
        model.Add(apart == 1).OnlyEnforceIf([follows, share.Not()])
        model.AddImplication(apart, follows)
        model.AddImplication(apart, share.Not())
        self.breaks.append(apart)
        self.shares[before, after] = share
        self.diffusion_break(before, after, apart)
        touches = []
        for left_right, right_right in itertools.product((False, True), repeat=2):
            touching = before.nets(left_right)[1]
            states = [self.right[before] if left_right else self.right[before].Not(),
                      self.right[after] if right_right else self.right[after].Not()]
            if touching != after.nets(right_right)[0]:
                model.AddBoolOr([share.Not(), states[0].Not(), states[1].Not()])
                continue
            condition = model.NewBoolVar(f"touch_{before.name}_{after.name}_{int(left_right)}{int(right_right)}")
            model.AddBoolAnd([share, *states]).OnlyEnforceIf(condition)
            model.AddBoolOr([share.Not(), states[0].Not(), states[1].Not(), condition])
            contacted = touching not in self.internal
            self.poly_space(before, after, condition)
            if contacted:
                self.contact_to_gate(before, after, condition)
            if self.spacing.stepped(before, after):
                self.width_step(before, after, condition, contacted)
            touches.append((condition, self.spacing.shared(before, after, contacted), touching))
        self.gaps[before, after] = (apart, touches)

    def align(self):
        # Gates on one net face each other across the channel where they can;
        # the last solve picks the most such pairs among the placements that
        # keep the proven width and the packed order
        self.pairs, mates = [], {}
        for top in (f for f in self.fingers if f.row == "p"):
            for bottom in (f for f in self.fingers if f.row == "n" and f.gate == top.gate):
                pair = self.model.NewBoolVar(f"align_{bottom.name}_{top.name}")
                self.model.Add(self.x[top] == self.x[bottom]).OnlyEnforceIf(pair)
                self.pairs.append(pair)
                for finger in (top, bottom):
                    mates.setdefault(finger, []).append(pair)
        for pairs in mates.values():
            if len(pairs) > 1:
                self.model.AddAtMostOne(pairs)

    # ------------------------------------------------------------------
    # Cuts and symmetry
    # ------------------------------------------------------------------
    # Each cut is implied by the rules above; it only tells the solver's
    # bound what the order of a row already costs.

    def cuts(self):
        spacing, bound = self.spacing, 0
        for row in ("n", "p"):
            fingers = [f for f in self.fingers if f.row == row]
            if not fingers:
                continue
            fixed = 2 * spacing.edge + 2 * spacing.end() + sum(2 * spacing.half(f) for f in fingers)
            gaps, apart = [], []
            for (before, after), (broken, touches) in self.gaps.items():
                if before.row != row:
                    continue
                apart.append(broken)
                gaps.append(spacing.broken() * broken)
                gaps += [gap * condition for condition, gap, _ in touches]
            self.named("row width", self.width >= fixed + sum(gaps))
            self.named("odd nets", sum(apart) >= trails(fingers) - 1)
            bound = max(bound, least_width(fingers, spacing, self.internal))
        self.least = math.ceil(bound / spacing.site)
        self.named("odd nets", self.sites >= self.least)

    def symmetry(self):
        # Twin fingers keep their name order from left to right, and the
        # cell its orientation: a mirrored placement keeps every rule, so
        # of the first two fingers of a row without a twin, the second
        # lies left of the first
        for group in twins(self.fingers):
            for before, after in zip(group, group[1:]):
                self.named("symmetry", self.x[before] + 1 <= self.x[after])
        twinned = {finger for group in twins(self.fingers) for finger in group}
        single = sorted((f for f in self.fingers if f not in twinned), key=lambda f: (f.row, f.name))
        pair = next(((a, b) for a, b in zip(single, single[1:]) if a.row == b.row), None)
        self.mirror = pair
        if pair is not None:
            self.named("symmetry", self.x[pair[1]] <= self.x[pair[0]])

    # ------------------------------------------------------------------
    # Room for the router
    # ------------------------------------------------------------------

    def pad_reach(self, finger):
        # Poly contact centre to the centre of a gate of another net
        return self.spacing.pad // 2 + self.spacing.gate_space + self.spacing.half(finger)

    def apart(self, name, first, second, distance, condition=None):
        # |second - first| >= distance, on one side or the other
        side = self.model.NewBoolVar(f"side_{len(self.names)}")
        for sign, state in ((1, side), (-1, side.Not())):
            self.named(name, sign * (second - first) >= distance,
                       [state] + ([condition] if condition is not None else []))

    def facing(self):
        # A gate faces across the channel a gate of its own net or none
        # within a poly contact's reach, so each keeps the channel
        for bottom in (f for f in self.fingers if f.row == "n"):
            for top in (f for f in self.fingers if f.row == "p" and f.gate != bottom.gate):
                reach = max(self.pad_reach(bottom), self.pad_reach(top))
                left, right = self.left_of(bottom, top), self.left_of(top, bottom)
                self.model.AddBoolOr([left, right])
                self.named("facing", self.x[top] - self.x[bottom] >= reach, left)
                self.named("facing", self.x[bottom] - self.x[top] >= reach, right)

    def contact_room(self):
        # Each net that a gate carries to Metal1 keeps one gate with room
        # for a poly contact in the channel, at the gate or a shift aside
        shift, centres = self.spacing.pad_shift, {}
        for net in sorted(self.routable):
            centre = self.model.NewIntVar(-shift, self.span + shift, f"pad_{net}")
            offset = self.model.NewIntVar(-shift, shift, f"offset_{net}")
            self.model.AddAllowedAssignments([offset], [(-shift,), (0,), (shift,)])
            chosen = []
            for gate in (f for f in self.fingers if f.gate == net):
                pick = self.model.NewBoolVar(f"contact_{net}_{gate.name}")
                self.model.Add(centre == self.x[gate] + offset).OnlyEnforceIf(pick)
                for other in self.fingers:
                    if other.gate != net:
                        self.apart("pad reach", centre, self.x[other], self.pad_reach(other), pick)
                chosen.append(pick)
            self.model.AddExactlyOne(chosen)
            centres[net] = centre
        self.pads = centres

        # pads of two nets keep Gat.b between them
        gap = self.spacing.pad + self.spacing.gate_space
        for (_, first), (_, second) in itertools.combinations(sorted(centres.items()), 2):
            self.apart("pad space", first, second, gap)

    def bound_crossings(self):
        # Nets whose span covers a gate column, other than that gate's own,
        # may number no more than the tracks that can carry them. A net
        # covers a column where one of its terminals lies left of it and
        # one right; each such order is a literal of its own, which the
        # search learns from better than from the span's ends
        model, spans, nets = self.model, {}, {}
        for net in sorted({n for f in self.fingers for n in (f.gate, f.source, f.drain)} - {"VDD", "VSS"}):
            touching = [f for f in self.fingers if net in (f.gate, f.source, f.drain)]
            if len(touching) < 2:
                continue
            low = model.NewIntVar(0, self.span, f"low_{net}")
            high = model.NewIntVar(0, self.span, f"high_{net}")
            model.AddMinEquality(low, [self.x[f] for f in touching])
            model.AddMaxEquality(high, [self.x[f] for f in touching])
            spans[net], nets[net] = (low, high), touching
        self.spans, self.before = spans, {}
        for finger in self.fingers:
            crossing = []
            for net, touching in nets.items():
                if finger in touching:
                    continue
                inside = model.NewBoolVar(f"cross_{net}_{finger.name}")
                left, right = model.NewBoolVar(""), model.NewBoolVar("")
                for terminal in touching:
                    model.AddImplication(self.left_of(terminal, finger), left)
                    model.AddImplication(self.left_of(finger, terminal), right)
                model.AddBoolOr([left.Not(), right.Not(), inside])
                crossing.append(inside)
            self.named("crossing", sum(crossing) <= self.crossing)

    def left_of(self, first, second):
        # x[first] < x[second]; two fingers of one row never share an x
        if (first, second) not in self.before:
            for a, b in ((first, second), (second, first)):
                literal = self.model.NewBoolVar(f"left_{a.name}_{b.name}")
                self.model.Add(self.x[a] < self.x[b]).OnlyEnforceIf(literal)
                self.model.Add(self.x[a] >= self.x[b]).OnlyEnforceIf(literal.Not())
                self.before[a, b] = literal
            pair = [self.before[first, second], self.before[second, first]]
            if first.row == second.row:
                self.model.AddExactlyOne(pair)
            else:
                self.model.AddAtMostOne(pair)
        return self.before[first, second]

    # ------------------------------------------------------------------
    # Solving
    # ------------------------------------------------------------------
    # Three solves, each proven within its own limit: the least sites, which
    # stops once the bound proves them; in those sites the fewest breaks,
    # then the least raw width; at that width the best alignment.

    def solver(self, limit, **parameters):
        # The one thread takes CP-SAT's strategies in turns, its large
        # neighbourhood search among them, still deterministically: a
        # single strategy finds the first placement that keeps the crossing
        # bound late or early as the model changes by a constraint
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.interleave_search = True
        solver.parameters.random_seed = SEED
        solver.parameters.max_deterministic_time = limit
        for name, value in parameters.items():
            setattr(solver.parameters, name, value)
        return solver

    def hint(self, placement):
        # The Euler placement, turned to the model's symmetry, is a hint
        # only when the model accepts it with every variable it fixes
        placed = self.canonical(placement)
        if placed is None:
            self.hinted = "no hint: the Euler placement lies outside the model's span"
            return
        model = self.model
        model.ClearHints()
        for item in placed:
            model.AddHint(self.x[item.finger], item.x)
            model.AddHint(self.right[item.finger], item.source_right)
        model.Minimize(self.sites)
        solver = self.solver(HINT_LIMIT, fix_variables_to_their_hinted_value=True)
        status = solver.Solve(model)
        self.solves.append(("hint check", solver.deterministic_time, solver.StatusName(status)))
        model.ClearHints()
        if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            self.hinted = f"no hint: the Euler placement breaks a rule of the model ({solver.StatusName(status)})"
            return
        for index in range(len(model.Proto().variables)):
            variable = model.GetIntVarFromProtoIndex(index)
            model.AddHint(variable, solver.Value(variable))
        self.hinted = f"Euler hint of {solver.Value(self.sites)} sites"

    def canonical(self, placement):
        # The placed fingers, mirrored where the mirror pair asks and twins
        # renamed into name order from left to right
        items = list(placement.placed)
        if placement.width > self.span:
            return None
        if self.mirror is not None:
            where = {item.finger: item.x for item in items}
            if where[self.mirror[1]] > where[self.mirror[0]]:
                items = [Placed(item.finger, placement.width - item.x, not item.source_right) for item in items]
        for group in twins(self.fingers):
            held = sorted((item for item in items if item.finger in group), key=lambda item: item.x)
            for finger, item in zip(group, held):
                items[items.index(item)] = Placed(finger, item.x, item.source_right)
        return items

    def solve(self, limit=WORK_LIMIT):
        model = self.model

        # least sites, and meanwhile the fewest breaks and least raw width
        # it finds; the solve stops once the bound proves the sites
        rest = len(self.breaks) * (self.span + 1) + self.span
        weight = 2 * rest + 1
        packed = sum(self.breaks) * (self.span + 1) + self.width
        model.Minimize(self.sites * weight + packed)
        solver = self.solver(limit, absolute_gap_limit=rest)
        self.run(solver, "width", limit)
        sites = solver.Value(self.sites)
        if solver.BestObjectiveBound() <= (sites - 1) * weight + rest:
            raise SynthError(f"{self.cell}: CP-SAT placement (width) stopped at {sites} sites without proving them")
        model.Add(self.sites == sites)

        # fewest breaks, then least raw width, in those sites
        self.rehint(solver)
        model.Minimize(packed)
        solver = self.solver(limit)
        self.run(solver, "packing", limit)
        model.Add(packed == round(solver.ObjectiveValue()))
        if self.routable is None:
            self.keep_order(solver)

        # alignment; a plain placement keeps the packed order, as it is
        # only reported, while a routable one may take any order of that
        # width for gates that face each other and short nets
        self.rehint(solver)
        model.Maximize(self.second())
        solver = self.solver(limit)
        status = self.run(solver, "alignment", limit)
        return solver, status, self.work

    def rehint(self, solver):
        self.model.ClearHints()
        for finger in self.fingers:
            self.model.AddHint(self.x[finger], solver.Value(self.x[finger]))

    def keep_order(self, solver):
        for literal in list(self.arcs.values()) + list(self.right.values()):
            self.model.Add(literal == solver.Value(literal))

    def second(self):
        if self.routable is None:
            return sum(self.pairs)
        # An aligned pair outweighs every shared signal node, and one such
        # node every length: a rail at a strip's end reaches its rail
        # directly, while a signal node that two gates share needs one
        # contact rather than two joined in Metal1
        length = []
        for net, (low, high) in sorted(self.spans.items()):
            if net in self.pads:
                low_pad = self.model.NewIntVar(-self.span, self.span * 2, f"low_pad_{net}")
                high_pad = self.model.NewIntVar(-self.span, self.span * 2, f"high_pad_{net}")
                self.model.AddMinEquality(low_pad, [low, self.pads[net]])
                self.model.AddMaxEquality(high_pad, [high, self.pads[net]])
                low, high = low_pad, high_pad
            length.append(high - low)
        signal = [condition for _, touches in self.gaps.values() for condition, _, net in touches
                  if net not in ("VDD", "VSS")]
        node = 3 * self.span * (len(length) + 1)
        pair = node * (len(signal) + 1)
        return sum(self.pairs) * pair + sum(signal) * node - sum(length)

    def run(self, solver, stage, limit):
        status = solver.Solve(self.model)
        self.solves.append((stage, solver.deterministic_time, solver.StatusName(status)))
        if status == cp_model.OPTIMAL:
            return status
        if status == cp_model.INFEASIBLE:
            raise SynthError(f"{self.cell}: CP-SAT placement ({stage}) is infeasible")
        if status == cp_model.MODEL_INVALID:
            raise SynthError(f"{self.cell}: CP-SAT placement ({stage}) model is invalid: "
                             f"{self.model.Validate()}")
        raise SynthError(f"{self.cell}: CP-SAT placement ({stage}) reached its work limit of "
                         f"{limit:g} deterministic seconds without proving a result "
                         f"({solver.StatusName(status)})")

    @property
    def work(self):
        return sum(seconds for _, seconds, _ in self.solves)

    def placement(self, solver):
        placed = [Placed(f, solver.Value(self.x[f]), bool(solver.Value(self.right[f]))) for f in self.fingers]
        strips = []
        for row in ("n", "p"):
            ordered = sorted((item for item in placed if item.finger.row == row), key=lambda item: item.x)
            start = None
            for number, item in enumerate(ordered):
                reach = self.spacing.half(item.finger) + self.spacing.end()
                if start is None:
                    start = item.x - reach
                nxt = ordered[number + 1] if number + 1 < len(ordered) else None
                if nxt is None or not solver.Value(self.shares[item.finger, nxt.finger]):
                    strips.append((row, int(start), int(item.x + reach)))
                    start = None
        aligned = sum(solver.Value(pair) for pair in self.pairs)
        notes = [f"{aligned} aligned gate pairs", f"{self.least} sites at least by the odd-net bound",
                 self.hinted]
        notes += [f"{stage}: {seconds:.3f} deterministic s, {status}" for stage, seconds, status in self.solves]
        return Placement(self.cell, self.rows, placed, strips, solver.Value(self.sites), solver.Value(self.width),
                         sum(solver.Value(b) for b in self.breaks), "cpsat", f"{self.work:.3f} deterministic s",
                         notes, spacing=self.spacing, solves=list(self.solves))


def contacted_gates(schematic):
    # Gate nets that reach Metal1: those with a diffusion terminal or a pin
    diffusion = {net for device in schematic.devices.values() for net in (device.source, device.drain)}
    gates = {device.gate for device in schematic.devices.values()}
    return {net for net in gates if net in diffusion or net in schematic.ports} - {"VDD", "VSS"}


def place(cell, rows, fingers, spacing, internal, limit_sites, limit=WORK_LIMIT, crossing=CROSSING,
          routable=None, least_sites=1):
    model = Model(cell, rows, fingers, spacing, internal, limit_sites, crossing, routable, least_sites).build()
    model.hint(euler.place(cell, rows, fingers, spacing, internal))
    solver, _, _ = model.solve(limit)
    return check_complete(model.placement(solver), fingers)
