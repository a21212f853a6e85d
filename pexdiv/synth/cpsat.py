# ----------------------------------------------------------------------------
# cpsat.py: CP-SAT placer of the fingers of each row
# ----------------------------------------------------------------------------

import itertools

from ortools.sat.python import cp_model

from pexdiv.synth.fingers import SynthError
from pexdiv.synth.placement import Placed, Placement, check_complete

SEED          = 1
WORK_LIMIT    = 20.0     # deterministic seconds of CP-SAT work
CROSSING      = 4        # nets that may cross one gate column
STRETCH       = 4        # sites past the Euler width the model may use
ROUTE_STRETCH = 2        # sites past the Euler width a routable placement may take

# Lexicographic weights: a site outweighs every break, a break every step
SITE_WEIGHT  = 10 ** 8
BREAK_WEIGHT = 10 ** 5


class Model:
    def __init__(self, cell, rows, fingers, spacing, internal, limit_sites, crossing=CROSSING, routable=None,
                 least_sites=1):
        self.cell, self.rows, self.fingers = cell, rows, fingers
        self.spacing, self.internal, self.crossing = spacing, internal, crossing
        self.routable, self.least_sites = routable, least_sites
        self.model = cp_model.CpModel()
        self.span = limit_sites * spacing.site
        self.names = []
        self.x, self.right, self.shares = {}, {}, {}
        self.breaks = []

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
        return self

    def order(self, fingers):
        model, arcs = self.model, []
        for number, finger in enumerate(fingers, 1):
            first = model.NewBoolVar(f"first_{finger.name}")
            last = model.NewBoolVar(f"last_{finger.name}")
            arcs += [(0, number, first), (number, 0, last)]
            self.strip_ends(finger, first, last)
        for (i, before), (j, after) in itertools.permutations(enumerate(fingers, 1), 2):
            follows = model.NewBoolVar(f"{after.name}_after_{before.name}")
            arcs.append((i, j, follows))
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
            self.poly_space(before, after, condition)
            if touching not in self.internal:
                self.contact_to_gate(before, after, condition)

    def align(self):
        # Gates on one net face each other across the channel where they can;
        # the second solve picks the most such pairs among optimal placements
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
                self.apart("facing", self.x[bottom], self.x[top], reach)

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
        # may number no more than the tracks that can carry them
        model, spans = self.model, {}
        for net in sorted({n for f in self.fingers for n in (f.gate, f.source, f.drain)} - {"VDD", "VSS"}):
            touching = [f for f in self.fingers if net in (f.gate, f.source, f.drain)]
            if len(touching) < 2:
                continue
            low = model.NewIntVar(0, self.span, f"low_{net}")
            high = model.NewIntVar(0, self.span, f"high_{net}")
            model.AddMinEquality(low, [self.x[f] for f in touching])
            model.AddMaxEquality(high, [self.x[f] for f in touching])
            spans[net] = (low, high)
        self.spans = spans
        for finger in self.fingers:
            crossing = []
            for net, (low, high) in spans.items():
                if net in (finger.gate, finger.source, finger.drain):
                    continue
                inside = model.NewBoolVar(f"cross_{net}_{finger.name}")
                above, below = model.NewBoolVar(""), model.NewBoolVar("")
                model.Add(self.x[finger] > low).OnlyEnforceIf(above)
                model.Add(self.x[finger] <= low).OnlyEnforceIf(above.Not())
                model.Add(self.x[finger] < high).OnlyEnforceIf(below)
                model.Add(self.x[finger] >= high).OnlyEnforceIf(below.Not())
                model.AddBoolAnd([above, below]).OnlyEnforceIf(inside)
                model.AddBoolOr([above.Not(), below.Not(), inside])
                crossing.append(inside)
            self.named("crossing", sum(crossing) <= self.crossing)

    # ------------------------------------------------------------------
    # Solving
    # ------------------------------------------------------------------

    def objective(self):
        return self.sites * SITE_WEIGHT + sum(self.breaks) * BREAK_WEIGHT + self.width

    def solve(self, limit=WORK_LIMIT):
        solver = cp_model.CpSolver()
        solver.parameters.num_workers = 1
        solver.parameters.random_seed = SEED
        solver.parameters.max_deterministic_time = limit
        self.model.Minimize(self.objective())
        status = self.run(solver, "width", limit)
        best = round(solver.ObjectiveValue())
        first = solver.deterministic_time
        self.model.Add(self.objective() == best)
        self.model.Maximize(self.second())
        for finger in self.fingers:
            self.model.AddHint(self.x[finger], solver.Value(self.x[finger]))
        self.run(solver, "alignment", limit)
        return solver, status, first + solver.deterministic_time

    def second(self):
        if self.routable is None:
            return sum(self.pairs)
        # Nets drawn short, pads among their own terminals; an aligned pair
        # outweighs every length
        length = []
        for net, (low, high) in sorted(self.spans.items()):
            if net in self.pads:
                low_pad = self.model.NewIntVar(-self.span, self.span * 2, f"low_pad_{net}")
                high_pad = self.model.NewIntVar(-self.span, self.span * 2, f"high_pad_{net}")
                self.model.AddMinEquality(low_pad, [low, self.pads[net]])
                self.model.AddMaxEquality(high_pad, [high, self.pads[net]])
                low, high = low_pad, high_pad
            length.append(high - low)
        return sum(self.pairs) * 3 * self.span * (len(length) + 1) - sum(length)

    def run(self, solver, stage, limit):
        status = solver.Solve(self.model)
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

    def placement(self, solver, work):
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
        return Placement(self.cell, self.rows, placed, strips, solver.Value(self.sites), solver.Value(self.width),
                         sum(solver.Value(b) for b in self.breaks), "cpsat",
                         f"{work:.3f} deterministic s", [f"{aligned} aligned gate pairs"])


def contacted_gates(schematic):
    # Gate nets that reach Metal1: those with a diffusion terminal or a pin
    diffusion = {net for device in schematic.devices.values() for net in (device.source, device.drain)}
    gates = {device.gate for device in schematic.devices.values()}
    return {net for net in gates if net in diffusion or net in schematic.ports} - {"VDD", "VSS"}


def place(cell, rows, fingers, spacing, internal, limit_sites, limit=WORK_LIMIT, crossing=CROSSING,
          routable=None, least_sites=1):
    model = Model(cell, rows, fingers, spacing, internal, limit_sites, crossing, routable, least_sites).build()
    solver, _, work = model.solve(limit)
    return check_complete(model.placement(solver, work), fingers)
