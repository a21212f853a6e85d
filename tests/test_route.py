# ----------------------------------------------------------------------------
# test_route.py: z3 router and the layout description it writes
# ----------------------------------------------------------------------------

import dataclasses
import functools
import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest
import z3

from pexdiv.layout import write_layout
from pexdiv.rules import load_rules
from pexdiv.spice import read_schematic
from pexdiv.synth import __main__ as synth
from pexdiv.synth import route
from pexdiv.synth.fingers import SynthError, fold, internal_nets
from pexdiv.synth.placement import from_description

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases" / "synth"
INVERTER = "case_inv_1"
CELL     = "pexdiv_tspc_div2_1"
RULES    = load_rules()


@functools.cache
def prepared(cell, folder):
    # the routable CP-SAT placement, as --route makes it
    schematic = read_schematic(cell, folder / f"{cell}.spice")
    fingers = fold(schematic, RULES.grid)
    solved, _ = synth.place_routable(cell, RULES, folder=folder)
    return schematic, fingers, internal_nets(schematic), solved


def router(cell=INVERTER, folder=CASES, limit=route.WORK_LIMIT):
    schematic, _, internal, solved = prepared(cell, folder)
    return route.Router(solved, schematic, RULES, internal, limit).build().pairs().candidates()


# ----------------------------------------------------------------------------
# A routed cell
# ----------------------------------------------------------------------------

def test_inverter_routes_every_net_once():
    routing = router().solve()
    nets = set(routing.nets.values())
    assert nets == {"A", "Y", "VDD", "VSS"}
    pins = sorted(net for r, net in routing.nets.items() if r.kind == "pin")
    assert pins == ["A", "Y"]


def test_inverter_description_draws_and_reads_back(tmp_path):
    schematic, fingers, _, solved = prepared(INVERTER, CASES)
    found = router()
    text = route.description(solved, found.solve(), RULES, "case_inv_1 routed")
    assert text.startswith("# case_inv_1 routed\n")
    path = tmp_path / "case_inv_1.toml"
    path.write_text(text)
    back = from_description(tomllib.loads(text), fingers, RULES)
    assert (back.sites, back.width) == (solved.sites, solved.width)

    # drawn by the layout writer
    gds = tmp_path / "case_inv_1.gds"
    write_layout(INVERTER, path, CASES / "case_inv_1.spice", gds, RULES)
    layout = db.Layout()
    layout.read(str(gds))
    texts = db.Texts(layout.top_cell().begin_shapes_rec(layout.layer(*RULES.layer("Metal1_text"))))
    assert sorted(text.string for text in texts.each()) == ["A", "VDD", "VSS", "Y"]


def test_port_without_a_device_terminal_gets_a_pin_and_a_wire():
    routing = router("case_inv_spare_1").solve()
    kinds = sorted(r.kind for r, net in routing.nets.items() if net == "B" and not r.name.startswith("node"))
    assert kinds == ["pin", "wire"]


def test_no_metal2_inside_a_routed_cell():
    routing = router().solve()
    layers = {layer for r in routing.nets for layer, _ in r.shapes}
    assert layers <= {"Metal1", "GatPoly", "Cont", "Cont-Activ", "Cont-poly"}


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def clashing(limit=route.WORK_LIMIT):
    # Net Y is offered only A's trees, so every pick of the two clashes
    found = router(limit=limit)
    found.trees["Y"] = list(found.trees["A"])
    return found


def test_clashing_candidates_are_unsatisfiable():
    with pytest.raises(route.Unroutable) as raised:
        clashing().solve()
    message = str(raised.value)
    assert message.startswith("case_inv_1: z3 routing is unsatisfiable over 3 sites with 6 candidate trees "
                              "after 2 rounds (")
    assert f" of its rlimit of {route.WORK_LIMIT} used)" in message
    assert message.endswith("these nets cannot all be routed: A, Y")
    assert raised.value.nets == ("A", "Y")


def test_a_work_limit_too_small_is_undecided():
    with pytest.raises(route.Undecided, match=r"^case_inv_1: z3 routing is undecided after its work limit of 1 "
                                              r"\(rlimit\) over 3 sites: canceled"):
        router(limit=1).solve()


def measured_checks():
    # z3's first check in a process costs more, so the use is taken once
    # it repeats
    uses = []
    while len(uses) < 2 or uses[-1] != uses[-2]:
        with pytest.raises(route.Unroutable) as raised:
            clashing().solve()
        uses.append(raised.value.work.checks)
        assert len(uses) < 5
    return uses[-1]


def test_the_core_is_minimised_within_the_same_rlimit():
    # the first check and one check a label of the core, all on one limit
    checks = measured_checks()
    assert len(checks) == 3
    with pytest.raises(route.Unroutable) as raised:
        clashing(sum(checks)).solve()
    assert raised.value.work.rlimit == sum(checks)
    with pytest.raises(route.Undecided, match=f"undecided after its work limit of {sum(checks) - 1} "):
        clashing(sum(checks) - 1).solve()


def test_rlimit_is_counted_a_try_not_a_process():
    first, second = measured_checks(), measured_checks()
    assert first == second
    routing = router().solve()
    assert routing.work.rlimit == sum(routing.work.checks) > 0


def test_rails_stay_out_of_the_core():
    # VDD takes VSS's trees: the rails alone clash and the core names no net
    found = router()
    found.trees["VDD"] = list(found.trees["VSS"])
    with pytest.raises(route.Unroutable) as raised:
        found.solve()
    assert str(raised.value).endswith("these nets cannot all be routed: VDD and VSS alone")
    assert raised.value.nets == ()


class WholeCore:
    # A z3 solver whose first core names every assumption
    def __init__(self, solver):
        self.solver, self.first = solver, True

    def unsat_core(self):
        if self.first:
            self.first = False
            return self.assumed
        return self.solver.unsat_core()

    def check(self, *assumptions):
        self.assumed = list(assumptions)
        return self.solver.check(*assumptions)

    def __getattr__(self, name):
        return getattr(self.solver, name)


def test_labels_that_the_core_does_not_need_are_dropped():
    found = router()
    x, y = z3.Bools("x y")
    labels = [z3.Bool(f"net {net}") for net in ("A", "B", "VDD", "Y")]
    solver = WholeCore(z3.Solver())
    for label, fact in zip(labels, (x, y, y, z3.Not(x))):
        solver.solver.add(z3.Implies(label, fact))
    assert found.check(solver, labels) == z3.unsat
    assert [str(label) for label in found.least_core(solver, labels)] == ["net A", "net Y"]
    assert len(found.work.checks) == 4


def test_too_few_rounds_fail_the_cell(monkeypatch):
    monkeypatch.setattr(route.Router, "ROUNDS", 0)
    with pytest.raises(route.Unroutable, match="case_inv_1: routing finds no legal tree for net .* within its "
                                               "limit of 0 negotiation rounds") as raised:
        router()
    assert set(raised.value.nets) == {"A", "Y", "VDD", "VSS"}


@pytest.mark.parametrize("failure", [route.Unroutable, route.Undecided])
def test_failed_route_writes_no_layout(monkeypatch, tmp_path, capsys, failure):
    def refuse(self):
        arguments = (("A",), route.Work()) if failure is route.Unroutable else (route.Work(),)
        raise failure(f"case_inv_1: z3 routing is {failure.__name__}", *arguments)
    monkeypatch.setattr(synth, "BUILD", tmp_path)
    monkeypatch.setattr(route.Router, "solve", refuse)
    stale = tmp_path / INVERTER / "layout.toml"
    stale.parent.mkdir()
    stale.write_text("# an older layout\n")
    assert synth.main([INVERTER, "--route", "--schematics", str(CASES)]) == 1
    assert f"z3 routing is {failure.__name__}" in capsys.readouterr().err
    assert not stale.exists()


def test_routed_cell_writes_its_layout(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(synth, "BUILD", tmp_path)
    assert synth.main([INVERTER, "--route", "--schematics", str(CASES)]) == 0
    text = (tmp_path / INVERTER / "layout.toml").read_text()
    assert text.startswith("# case_inv_1: routable CP-SAT placement (")
    assert " deterministic s) routed by pexdiv/synth/route.py; " in text.splitlines()[0]
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("synth: try 1 of 5, least width, 3 sites: routed; 2 rounds, 6 candidate trees, ")
    assert printed[1].startswith("synth: case_inv_1 work: CP-SAT 0.000 deterministic s, z3 ")
    assert printed[1].endswith(" rlimit over 1 tries")
    assert printed[2].startswith("synth: case_inv_1 routed in 3 sites")


# ----------------------------------------------------------------------------
# Fingers of several widths in a row
# ----------------------------------------------------------------------------
# case_pair_2 shares the contacted node Z between MP1, 0.84 um wide, and
# MP2, 0.3 um wide, and MP2 ends its strip on Y.

def span(rows, finger):
    # The contract with the placer: NMOS from the row bottom up, PMOS from
    # the row top down, in grid steps
    bottom, top = (RULES.to_grid(rows[finger.row][edge]) for edge in ("bottom", "top"))
    width = RULES.to_grid(finger.width)
    return (bottom, bottom + width) if finger.row == "n" else (top - width, top)


def test_contacts_lie_within_the_narrower_fingers_span():
    found = router("case_pair_2")
    rows, enclosure = found.placement.rows, RULES.to_grid(RULES["Cnt.c"])
    checked = set()
    for cut in (r for r in found.resources if r.kind == "cut"):
        region = next(area for area in found.region_list if found.nodes[("region", area.row, area.start)] in cut.ends)

        # the fingers whose gates bound the region
        near = [item.finger for item in found.placement.row(region.row)
                if RULES.to_grid(item.finger.length) / 2 in (item.x - region.end, region.start - item.x)]
        low = max(span(rows, finger)[0] for finger in near) + enclosure
        high = min(span(rows, finger)[1] for finger in near) - enclosure
        rect = cut.shapes[0][1]
        assert low <= rect[1] and rect[3] <= high, (cut.name, low, high)
        checked.add((region.net, len(near), min(RULES.to_grid(finger.width) for finger in near)))

    # shared between MP1 and MP2, and at MP2's strip end
    assert ("Z", 2, RULES.to_grid(0.3)) in checked and ("Y", 1, RULES.to_grid(0.3)) in checked


def test_each_gate_and_strip_piece_spans_its_own_finger():
    found = router("case_pair_2")
    endcap = RULES.to_grid(RULES["Gat.c"])
    for (x, row), (item, rect) in found.gates.items():
        low, high = span(found.placement.rows, item.finger)
        assert (rect[1], rect[3]) == (low - endcap, high + endcap)
    activ = sorted((rect[3] - rect[1]) for layer, rect, _ in found.fixed_shapes
                   if layer == "Activ" and 0 < rect[1] and rect[3] < found.height)
    assert RULES.to_grid(0.3) in activ and RULES.to_grid(0.84) in activ


# ----------------------------------------------------------------------------
# Second negotiation
# ----------------------------------------------------------------------------

def test_the_second_negotiation_runs_only_where_the_plain_one_does_not_route(monkeypatch):
    schematic, _, internal, solved = prepared(INVERTER, CASES)
    found, routing = route.route(solved, schematic, RULES, internal)
    assert (found.loosened, routing.work.loosened) == (False, 0)
    assert not any(r in found.turned_pads for r in routing.nets)
    assert all(r not in found.usable_by_net[net] for net in found.net_list for r in found.turned_pads)

    plain, tried = route.Router.solve, []

    def first_fails(self):
        tried.append(self.loosened)
        if len(tried) == 1:
            raise route.Unroutable("case_inv_1: planted", ["A"], self.work)
        return plain(self)
    monkeypatch.setattr(route.Router, "solve", first_fails)
    found, routing = route.route(solved, schematic, RULES, internal)
    assert tried == [False, True]
    assert routing.work.loosened > 0 and any(r in found.usable_by_net["Y"] for r in found.turned_pads)
    assert str(routing.work).startswith(f"{routing.work.rounds} rounds and {routing.work.loosened} loosened, ")


def test_a_long_gate_reaches_the_channel_as_wide_as_itself_once_loosened():
    # MP4 of the first cell is 0.22 um long and faces no gate of its net
    found = router(CELL, ROOT / "schematic")
    x = next(item.x for item in found.placement.placed if item.finger.name == "MP4")
    wide = [r for r in found.wide_stubs if r.name == f"poly {x} p gate to channel wide"]
    assert len(wide) == 1 and found.wide_stubs == set(wide)
    left, _, right, _ = wide[0].shapes[0][1]
    assert right - left == RULES.to_grid(0.22)
    assert all(wide[0] not in usable for usable in found.usable_by_net.values())
    found.loosened = True
    assert wide[0] in found.usable("Y")


def test_a_gap_left_in_its_own_net_is_mended_by_the_piece_that_fills_it():
    # a poly contact under MP4 reached from its lane, not from its gate, is
    # too near the gate's end; only the stub as wide as the gate fills the gap
    found = router(CELL, ROOT / "schematic")
    x = next(item.x for item in found.placement.placed if item.finger.name == "MP4")
    contact = next(r for r in found.resources if r.name == f"poly contact {x},{found.channel}")
    gate = found.nodes[("gate", x, "p")]
    chosen = {contact, gate, *contact.ends}

    def gaps(held):
        return [(a.name, b.name) for a in held for b, layer, gap in found.near.get(a, ())
                if b in held and found.breaks(layer, gap, (a, b), held)]
    assert gaps(chosen)
    filled = found.mend(chosen, set(found.resources))
    assert [r.name for r in filled] == [f"poly {x} p gate to channel wide"]
    assert gaps(chosen | set(filled)) == []
    assert found.mend(chosen, set(found.resources) - found.wide_stubs) == []


def test_a_turned_pad_keeps_the_next_contact_level_free():
    # in the PMOS row the levels lie 0.355 um apart: a plain pad comes M1.b
    # short of a wire one level on, a turned one does not
    found = router(CELL, ROOT / "schematic")
    low, middle = found.contact_levels["p"][:2]
    column = next(r.place[1] for r in found.resources if r.kind == "cut" and r.place[2] == middle)
    pads = {r.place[3]: r for r in found.resources if r.kind == "cut" and r.place[1:3] == (column, middle)}
    wires = [r for r in found.resources if r.kind == "wire" and r.name.startswith("M1 ")
             and r.name.endswith(f" at {low}") and r.place[1][0] <= column <= r.place[2][0]]
    assert wires and set(pads) == {"x", "y"}
    near = {way: {other for other, layer, _ in found.near.get(pad, ()) if layer == "Metal1"}
            for way, pad in pads.items()}
    assert all(wire in near["y"] and wire not in near["x"] for wire in wires)


def test_a_turned_pad_is_written_and_drawn_across(tmp_path):
    schematic, fingers, _, solved = prepared(INVERTER, CASES)
    found = router()
    routing = found.solve()
    turned = {}
    for r, net in routing.nets.items():
        if r.kind == "cut":
            r = next(other for other in found.turned_pads if other.place[:3] == r.place[:3])
        turned[r] = net
    text = route.description(solved, route.Routing(found.resources, turned, routing.work), RULES, "turned")
    contacts = [entry for entry in tomllib.loads(text)["contact"] if entry["on"] == "Activ"]
    assert contacts and all(entry["endcap"] == "x" for entry in contacts)

    # the writer draws the pad across, Metal1 M1.c1 past the cut left and right
    path = tmp_path / "turned.toml"
    path.write_text(text)
    gds = tmp_path / "turned.gds"
    write_layout(INVERTER, path, CASES / f"{INVERTER}.spice", gds, RULES)
    layout = db.Layout()
    layout.read(str(gds))
    metal = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*RULES.layer("Metal1"))))
    reach = RULES["Cnt.a"] / 2 + RULES["M1.c1"]
    for entry in contacts:
        for y in entry["y"]:
            pad = db.DBox(entry["x"] - reach, y - RULES["Cnt.a"] / 2, entry["x"] + reach, y + RULES["Cnt.a"] / 2)
            assert (db.Region(db.Box.from_dbox(pad * (1 / layout.dbu))) - metal).is_empty()


# ----------------------------------------------------------------------------
# The first cell
# ----------------------------------------------------------------------------

def test_first_cell_routes_on_its_routable_placement(tmp_path):
    schematic, fingers, _, solved = prepared(CELL, ROOT / "schematic")
    assert solved.sites == 9
    routing = router(CELL, ROOT / "schematic").solve()
    assert set(routing.nets.values()) == {"CLK", "Q", "S", "X", "Y", "VDD", "VSS"}
    pins = sorted(net for r, net in routing.nets.items() if r.kind == "pin")
    assert pins == ["CLK", "Q"]

    # drawn by the layout writer
    path = tmp_path / f"{CELL}.toml"
    path.write_text(route.description(solved, routing, RULES, f"{CELL} routed"))
    write_layout(CELL, path, ROOT / "schematic" / f"{CELL}.spice", tmp_path / f"{CELL}.gds", RULES)


def test_metal1_crosses_diffusion_of_another_net_clear_of_its_contacts():
    _, router, routing, _ = synth.place_and_route(CELL, RULES)
    rows = {row: (RULES.to_grid(bounds["bottom"]), RULES.to_grid(bounds["top"]))
            for row, bounds in router.placement.rows.items()}
    space = RULES.to_grid(RULES["M1.b"])
    crossing = 0
    for wire, net in routing.nets.items():
        layer, rect = wire.shapes[0] if wire.shapes else (None, None)
        if wire.kind != "wire" or layer != "Metal1":
            continue
        for row, other, start, end, _ in router.region_list:
            low, high = rows[row]
            if other == net or other in router.internal or not (start < rect[2] and rect[0] < end
                                                                 and low < rect[3] and rect[1] < high):
                continue
            crossing += 1
            pads = [shape for cut, held in routing.nets.items() if held == other and cut.kind == "cut"
                    for name, shape in cut.shapes if name == "Metal1"]
            assert all(route.distance(rect, pad) >= space for pad in pads)
    assert crossing > 0


def test_first_cell_routes_on_its_hand_placement_once_loosened(tmp_path):
    # A listed miss before the second negotiation: the plain one does not
    # settle, and z3 finds no legal pick among the trees it saw
    schematic, fingers, internal, _ = prepared(CELL, ROOT / "schematic")
    description = tomllib.loads((ROOT / "tests" / "cases" / "layout" / f"{CELL}.toml").read_text())
    placement = from_description(description, fingers, RULES)
    plain = route.Router(placement, schematic, RULES, internal).build().pairs().candidates()
    with pytest.raises(route.Unroutable, match="unsatisfiable over 10 sites"):
        plain.solve()
    _, routing = route.route(placement, schematic, RULES, internal)
    assert routing.work.loosened > 0

    # drawn by the layout writer
    path = tmp_path / f"{CELL}.toml"
    path.write_text(route.description(placement, routing, RULES, f"{CELL} routed on its hand placement"))
    write_layout(CELL, path, ROOT / "schematic" / f"{CELL}.spice", tmp_path / f"{CELL}.gds", RULES)


# ----------------------------------------------------------------------------
# Description
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("right, widths", [(160, ["0.3"]), (161, ["0.3", "0.3"])])
def test_poly_piece_of_odd_width_is_written_on_the_grid(right, widths):
    _, _, _, solved = prepared(INVERTER, CASES)
    piece = route.Resource("piece", "wire", [], place=("box", (100, 324, right, 376)))
    text = route.description(solved, route.Routing([piece], {piece: "A"}, "test"), RULES, "piece")
    wires = tomllib.loads(text)["wire"]
    assert [str(wire["width"]) for wire in wires] == widths
    for wire in wires:
        for x, y in wire["path"]:
            assert RULES.on_grid(x) and RULES.on_grid(y)
    # together the pieces cover the whole box
    edges = [(wire["path"][0][0] - wire["width"] / 2, wire["path"][0][0] + wire["width"] / 2) for wire in wires]
    assert min(left for left, _ in edges) == pytest.approx(0.5)
    assert max(high for _, high in edges) == pytest.approx(right * RULES.grid)


# ----------------------------------------------------------------------------
# Designer's hints and the width search
# ----------------------------------------------------------------------------

def hint_file(tmp_path, text, cell=INVERTER):
    (tmp_path / f"{cell}.toml").write_text(text)
    return tmp_path


def test_a_cell_without_hints_takes_the_defaults(tmp_path):
    schematic = read_schematic(INVERTER, CASES / f"{INVERTER}.spice")
    assert synth.hints(INVERTER, schematic, tmp_path) == {"stretch": 2, "pins": []}


@pytest.mark.parametrize("text, message", [
    ('cell = "case_inv_1"\nsites = 4\n', "gives sites, which the synthesiser does not take"),
    ('cell = "case_inv_2"\n', "names cell 'case_inv_2'"),
    ('cell = "case_inv_1"\nstretch = -1\n', "stretch = -1, not a whole number"),
    ('cell = "case_inv_1"\nstretch = true\n', "stretch = True, not a whole number"),
    ('cell = "case_inv_1"\npins = ["A"]\n', "not an order of the ports A, Y"),
    ('cell = "case_inv_1"\npins = ["A", "Y", "Y"]\n', "not an order of the ports A, Y"),
    ('cell = "case_inv_1"\npins = \n', "cannot read"),
])
def test_garbled_hints_fail(tmp_path, text, message):
    schematic = read_schematic(INVERTER, CASES / f"{INVERTER}.spice")
    with pytest.raises(SynthError, match=message):
        synth.hints(INVERTER, schematic, hint_file(tmp_path, text))


@pytest.mark.parametrize("order, first", [(["A", "Y"], "least width"),
                                          (["Y", "A"], "least width, mirrored for the pin order")])
def test_pins_follow_the_given_order(tmp_path, order, first):
    # Y's drain lies right of the gate as placed
    folder = hint_file(tmp_path, f'cell = "case_inv_1"\npins = {order}\n'.replace("'", '"'))
    _, router, routing, record = synth.place_and_route(INVERTER, RULES, folder=CASES, hint_folder=folder)
    where = {net: router.pin_x(frozenset([r])) for r, net in routing.nets.items() if r.kind == "pin"}
    assert where[order[0]] < where[order[1]]
    assert record.tries[0].kind == first


def test_joined_gates_of_two_lengths_join_as_wide_as_the_longer():
    found = router("case_inv_long_1")
    joint = [r for r in found.resources if r.name.endswith("gate to gate")]
    assert len(joint) == 1
    layer, rect = joint[0].shapes[0]
    assert (layer, rect[2] - rect[0]) == ("GatPoly", RULES.to_grid(0.22))
    routing = found.solve()
    assert routing.nets[joint[0]] == "A"


# ----------------------------------------------------------------------------
# Routing tries
# ----------------------------------------------------------------------------

FOLDED = "case_fold_1"
SITE   = RULES.to_grid(RULES.template["site_width"])


class Tries:
    # route.route in place: fails each try as told, else routes for real
    def __init__(self, monkeypatch, outcomes=()):
        self.outcomes, self.seen, self.real = list(outcomes), [], route.route
        monkeypatch.setattr(route, "route", self)

    def __call__(self, placement, *arguments, core=(), **keywords):
        self.seen.append((placement.sites, sorted(item.x for item in placement.placed), core))
        outcome = self.outcomes.pop(0) if self.outcomes else None
        message = f"{placement.cell}: try {len(self.seen)} at {placement.sites} sites"
        if outcome == "unroutable":
            raise route.Unroutable(message, ["Y"], route.Work(rounds=40, trees=3, rlimit=7))
        if outcome == "undecided":
            raise route.Undecided(message, route.Work(rlimit=11))
        return self.real(placement, *arguments, core=core, **keywords)


def tried(cell, folder, stretch):
    hint_file(folder, f'cell = "{cell}"\nstretch = {stretch}\n', cell)
    record = synth.Record(cell)
    try:
        found = synth.place_and_route(cell, RULES, folder=CASES, hint_folder=folder, record=record)
    except SynthError as error:
        return record, error
    return record, found


def test_tries_come_least_width_right_side_then_columns(monkeypatch, tmp_path):
    stub = Tries(monkeypatch, ["unroutable"] * synth.TRIES)
    record, error = tried(FOLDED, tmp_path, 4)
    assert [item.kind.split(" at ")[0] for item in record.tries] == \
        ["least width", "right side one site wider"] + ["free column"] * 3
    assert [sites for sites, _, _ in stub.seen] == [4, 5, 5, 6, 7]

    # the right side keeps every finger; each column moves the fingers right of its cut by a site
    least = stub.seen[0][1]
    assert stub.seen[1][1] == least
    for (_, before, _), (_, after, _) in zip(stub.seen[2:], stub.seen[3:]):
        assert sorted(b - a for a, b in zip(before, after)) in ([0, 0, SITE, SITE], [SITE] * 4, [0] * 4)
    assert stub.seen[2][1] != least

    # each try after the first regrows the last try's core
    assert [core for _, _, core in stub.seen] == [()] + [("Y",)] * 4
    assert isinstance(error, SynthError)


def test_an_unroutable_try_moves_on(monkeypatch, tmp_path):
    stub = Tries(monkeypatch, ["unroutable", "unroutable"])
    record, (placement, _, routing, _) = tried(FOLDED, tmp_path, 4)
    assert [item.outcome for item in record.tries] == ["not routed", "not routed", "routed"]
    assert placement.sites == stub.seen[2][0] == 5
    assert record.tries[0].message == "case_fold_1: try 1 at 4 sites"
    assert record.rlimit == 14 + routing.work.rlimit


def test_an_undecided_try_fails_the_cell_at_once(monkeypatch, tmp_path):
    stub = Tries(monkeypatch, ["unroutable", "undecided", "unroutable"])
    record, error = tried(FOLDED, tmp_path, 4)
    assert isinstance(error, route.Undecided)
    assert str(error) == "case_fold_1: try 2 at 5 sites"
    assert len(stub.seen) == 2
    assert [item.outcome for item in record.tries] == ["not routed", "undecided"]
    assert record.rlimit == 18


def test_the_last_try_fails_the_cell(monkeypatch, tmp_path):
    Tries(monkeypatch, ["unroutable"] * synth.TRIES)
    record, error = tried(FOLDED, tmp_path, 4)
    assert str(error).startswith("case_fold_1: no routing in 5 tries within 4 sites past the Euler width of 4; ")
    assert str(error).endswith("try 5, the last made, fails: case_fold_1: try 5 at 7 sites")
    assert [item.message for item in record.tries] == [f"case_fold_1: try {number} at {sites} sites"
                                                       for number, sites in enumerate([4, 5, 5, 6, 7], 1)]


@pytest.mark.parametrize("stretch, made", [(3, 5), (2, 4), (1, 3), (0, 1)])
def test_tries_are_a_fixed_count_within_the_stretch(monkeypatch, tmp_path, stretch, made):
    # a try at the stretch is made, and one a site past it is not
    stub = Tries(monkeypatch, ["unroutable"] * synth.TRIES)
    record, error = tried(FOLDED, tmp_path, stretch)
    assert len(record.tries) == synth.TRIES
    assert len(stub.seen) == made
    passed = [item for item in record.tries if item.outcome == "past the stretch"]
    assert all(item.sites == 4 + stretch + 1 or item.sites > 4 + stretch for item in passed)
    assert all(item.sites <= 4 + stretch for item in record.tries if item.outcome == "not routed")
    assert "the last made, fails:" in str(error)


def test_core_nets_are_regrown_a_fixed_count_of_rounds():
    schematic, _, internal, solved = prepared(INVERTER, CASES)
    plain = route.Router(solved, schematic, RULES, internal).build().pairs().candidates()
    again = route.Router(solved, schematic, RULES, internal, core=["Y"]).build().pairs().candidates()
    assert (plain.work.regrown, again.work.regrown) == (0, route.Router.REGROW)
    assert again.work.rounds == plain.work.rounds
    def named(found):
        return {frozenset(r.name for r in tree) for tree in found.trees["Y"]}
    assert named(plain) <= named(again)
    assert str(again.work).startswith(f"{plain.work.rounds} rounds and {route.Router.REGROW} regrown, ")


def test_the_cell_prints_every_try_and_its_work(monkeypatch, tmp_path, capsys):
    Tries(monkeypatch, ["unroutable"])
    monkeypatch.setattr(synth, "BUILD", tmp_path / "build")
    hint_file(tmp_path, 'cell = "case_fold_1"\nstretch = 4\n', FOLDED)
    assert synth.main([FOLDED, "--route", "--schematics", str(CASES), "--hints", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == ("synth: try 1 of 5, least width, 4 sites: not routed; 40 rounds, 3 candidate trees, "
                          "7 rlimit; case_fold_1: try 1 at 4 sites")
    assert printed[1].startswith("synth: try 2 of 5, right side one site wider, 5 sites: routed; ")
    assert printed[2].startswith("synth: case_fold_1 work: CP-SAT 0.000 deterministic s, z3 ")
    assert printed[2].endswith(" rlimit over 2 tries")


def test_a_cell_that_does_not_place_prints_no_placement_work(monkeypatch, tmp_path, capsys):
    def refuse(cell, *arguments, **keywords):
        raise SynthError(f"{cell}: CP-SAT placement (width) reached its work limit")
    monkeypatch.setattr(synth, "BUILD", tmp_path)
    monkeypatch.setattr(synth, "place_routable", refuse)
    assert synth.main([INVERTER, "--route", "--schematics", str(CASES)]) == 1
    printed = capsys.readouterr()
    assert printed.out == "synth: case_inv_1 work: CP-SAT no placement, z3 0 rlimit over 0 tries\n"
    assert printed.err == "synth: case_inv_1: CP-SAT placement (width) reached its work limit\n"


# ----------------------------------------------------------------------------
# Room for the next try
# ----------------------------------------------------------------------------

def first_cell():
    schematic, _, internal, solved = prepared(CELL, ROOT / "schematic")
    return schematic, internal, solved


def test_a_free_column_goes_where_the_core_crosses_most():
    _, internal, solved = first_cell()
    spans = route.spans(solved, internal)
    for net in ("CLK", "S", "X", "Y"):
        cut, core, every = route.cuts(solved, RULES, internal, [net])[0]
        assert core == 1 and spans[net][0] < cut < spans[net][1]
        assert every == max(found for _, crossing, found in route.cuts(solved, RULES, internal, [net])
                            if crossing == 1)


@pytest.mark.parametrize("core", [["CLK", "Q", "S", "X", "Y"], [], ["Q"]])
def test_a_core_of_every_net_or_none_takes_the_densest_cut(core):
    # Q joins one column, so it crosses no cut
    _, internal, solved = first_cell()
    ranked = route.cuts(solved, RULES, internal, core)
    densest = max(every for _, _, every in ranked)
    assert ranked[0][2] == densest
    middle = [abs(2 * cut - solved.width) for cut, _, every in ranked if every == densest]
    assert abs(2 * ranked[0][0] - solved.width) == min(middle)


def moved(solved, name, steps):
    return dataclasses.replace(solved, placed=[dataclasses.replace(item, x=item.x + steps)
                                               if item.finger.name == name else item for item in solved.placed])


@pytest.mark.parametrize("steps, joint", [(20, True), (70, True), (71, False)])
def test_gates_of_one_net_under_gat_b_apart_join_across_the_channel(steps, joint):
    # MN3 (0.13 um) and MP3 (0.22 um) carry CLK; 71 steps leave Gat.b between their edges
    schematic, internal, solved = first_cell()
    placement = moved(solved, "MP3", steps)
    found = route.Router(placement, schematic, RULES, internal).build()
    x_n = next(item.x for item in placement.placed if item.finger.name == "MN3")
    assert any(r.name == f"poly {x_n} to {x_n + steps} gate to gate" for r in found.resources) == joint

    # and no free column parts them
    parting = [cut for cut, _, _ in route.cuts(placement, RULES, internal, []) if x_n < cut < x_n + steps]
    assert bool(parting) != joint


def test_every_free_column_keeps_every_rule_and_adds_a_site():
    schematic, internal, solved = first_cell()
    assert synth.faults(solved, schematic, RULES) == []
    for cut, _, _ in route.cuts(solved, RULES, internal, []):
        wider = route.opened(solved, int(cut), SITE, SITE)
        assert synth.faults(wider, schematic, RULES) == []
        assert (wider.sites, wider.width) == (solved.sites + 1, solved.width + SITE)


def test_a_column_that_closes_room_adds_faults():
    # 40 steps taken out at a cut instead of a site put in
    schematic, internal, solved = first_cell()
    squeezed = route.opened(solved, int(route.cuts(solved, RULES, internal, [])[0][0]), -40, SITE)
    added = synth.added_faults(squeezed, solved, schematic, RULES)
    assert added and all(fault in synth.faults(squeezed, schematic, RULES) for fault in added)


def test_a_fault_that_the_placer_left_stays_and_adds_nothing():
    # strips moved onto the left side, as the placer_spacing fault leaves them
    schematic, internal, solved = first_cell()
    low = min(left for _, left, _ in solved.strips)
    broken = route.opened(solved, 0, -low, SITE)
    assert any("from the cell edge" in fault for fault in synth.faults(broken, schematic, RULES))
    cut = route.cuts(broken, RULES, internal, ["S"])[0][0]
    assert 0 < cut < broken.width
    assert synth.added_faults(route.opened(broken, int(cut), SITE, SITE), broken, schematic, RULES) == []


def test_a_try_whose_every_column_breaks_a_rule_is_not_made(monkeypatch, tmp_path):
    stub = Tries(monkeypatch, ["unroutable"] * synth.TRIES)
    monkeypatch.setattr(synth, "added_faults", lambda changed, *arguments: ["a planted fault"])
    record, error = tried(FOLDED, tmp_path, 4)
    assert len(stub.seen) == 2
    assert [item.outcome for item in record.tries] == ["not routed"] * 2 + ["not made"] * 3
    assert record.tries[2].message == "no free column keeps every rule: " + "; ".join(["a planted fault"] * 3)
    assert str(error).endswith("try 2, the last made, fails: case_fold_1: try 2 at 5 sites")


def test_the_mirror_image_keeps_every_rule_and_turns_the_pin_order():
    schematic, internal, solved = first_cell()
    flipped = route.mirrored(solved)
    assert synth.faults(flipped, schematic, RULES) == []
    assert route.disorder(solved, internal, ["CLK", "Q"]) == route.disorder(flipped, internal, ["Q", "CLK"]) == 0
    assert route.disorder(flipped, internal, ["CLK", "Q"]) == 1
    assert route.mirrored(flipped).placed == solved.placed


def test_first_cell_routes_on_its_first_try_in_nine_sites():
    record = synth.Record(CELL)
    placement, router, routing, _ = synth.place_and_route(CELL, RULES, record=record)
    assert (placement.sites, len(record.tries), record.tries[0].kind) == (9, 1, "least width")
    where = {net: router.pin_x(frozenset([r])) for r, net in routing.nets.items() if r.kind == "pin"}
    assert where["CLK"] < where["Q"]


# ----------------------------------------------------------------------------
# Trial cases of the central cells' size
# ----------------------------------------------------------------------------
# Each is placed and routed as python -m pexdiv.synth CASE --route does, with
# its hints in tests/cases/synth. A case that does not route is a listed miss.
# case_tgms_div2r_1 and both prescalers stop before routing, where the
# routable placement reaches its CP-SAT limit; tests/test_synth.py lists
# those misses.


def routed_case(cell):
    record = synth.Record(cell)
    placement, _, _, _ = synth.place_and_route(cell, RULES, folder=CASES, hint_folder=CASES, record=record)
    return placement, record


@pytest.mark.parametrize("cell, sites, outcomes", [
    ("case_pair_1", 4, ["routed"]),
    ("case_pair_2", 6, ["not routed", "routed"]),
])
def test_trial_case_routes(cell, sites, outcomes):
    placement, record = routed_case(cell)
    assert placement.sites == sites
    assert [item.outcome for item in record.tries] == outcomes


def miss(cell, message, reason):
    return pytest.param(cell, message, marks=pytest.mark.xfail(strict=True, raises=SynthError, reason=reason))


@pytest.mark.parametrize("cell, message", [
    miss("case_tspc_div2r_1",
         "case_tspc_div2r_1: no routing in 5 tries within 3 sites past the Euler width of 11; try 5, the last made, "
         "fails: case_tspc_div2r_1: z3 routing is unsatisfiable over 14 sites with .* these nets cannot all be "
         "routed: CLK, RESET_B, Y, pin order CLK RESET_B",
         "listed miss: with the pins in the order CLK, RESET_B, Q none of the five tries, 11 to 14 sites, "
         "routes; z3 finds every pick unsatisfiable, the first four cores naming RESET_B, X and Y and the "
         "last CLK, RESET_B, Y and the order of CLK and RESET_B. Without a pin order the same tries route "
         "at 13 sites on the fourth, and the mirrored placement fails with the order as well, so the order "
         "of CLK and RESET_B is what the negotiation does not meet"),
])
def test_trial_case_misses(cell, message):
    # the listed failure and no other
    try:
        routed_case(cell)
    except SynthError as error:
        assert re.fullmatch(message, str(error)), str(error)
        raise
