# ----------------------------------------------------------------------------
# test_route.py: z3 router and the layout description it writes
# ----------------------------------------------------------------------------

import functools
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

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

def test_clashing_candidates_are_unsatisfiable():
    # Net Y is offered only A's trees, so every pick of the two clashes
    found = router()
    found.trees["Y"] = list(found.trees["A"])
    with pytest.raises(SynthError) as raised:
        found.solve()
    message = str(raised.value)
    assert message.startswith("case_inv_1: z3 routing is unsatisfiable over")
    assert f"(rlimit {route.WORK_LIMIT})" in message
    assert message.endswith("these nets cannot all be routed: A, Y")


def test_a_work_limit_too_small_is_undecided():
    with pytest.raises(SynthError, match=r"^case_inv_1: z3 routing is undecided after its work limit of 1 \(rlimit\)"):
        router(limit=1).solve()


def test_too_few_rounds_fail_the_cell(monkeypatch):
    monkeypatch.setattr(route.Router, "ROUNDS", 0)
    with pytest.raises(SynthError, match="case_inv_1: routing finds no legal tree for net .* within its "
                                         "limit of 0 negotiation rounds"):
        router()


@pytest.mark.parametrize("failure", ["unsatisfiable", "undecided"])
def test_failed_route_writes_no_layout(monkeypatch, tmp_path, capsys, failure):
    def refuse(self):
        raise SynthError(f"case_inv_1: z3 routing is {failure}")
    monkeypatch.setattr(synth, "BUILD", tmp_path)
    monkeypatch.setattr(route.Router, "solve", refuse)
    stale = tmp_path / INVERTER / "layout.toml"
    stale.parent.mkdir()
    stale.write_text("# an older layout\n")
    assert synth.main([INVERTER, "--route", "--schematics", str(CASES)]) == 1
    assert f"z3 routing is {failure}" in capsys.readouterr().err
    assert not stale.exists()


def test_routed_cell_writes_its_layout(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(synth, "BUILD", tmp_path)
    assert synth.main([INVERTER, "--route", "--schematics", str(CASES)]) == 0
    text = (tmp_path / INVERTER / "layout.toml").read_text()
    assert text.startswith("# case_inv_1: routable CP-SAT placement (")
    assert " deterministic s) routed by pexdiv/synth/route.py; " in text.splitlines()[0]
    assert "synth: case_inv_1 routed in 3 sites" in capsys.readouterr().out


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


@pytest.mark.xfail(strict=True, raises=SynthError,
                   reason="listed miss: on the hand placement of layout/pexdiv_tspc_div2_1.toml the "
                          "negotiation does not settle in its 40 rounds, and z3 finds no legal pick "
                          "among the trees it saw; its gates MP2 and MN1, of two nets, face each other "
                          "0.31 um apart, closer than the routable placer allows")
def test_first_cell_routes_on_its_hand_placement():
    schematic, fingers, internal, _ = prepared(CELL, ROOT / "schematic")
    description = tomllib.loads((ROOT / "tests" / "cases" / "layout" / f"{CELL}.toml").read_text())
    placement = from_description(description, fingers, RULES)
    route.route(placement, schematic, RULES, internal)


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


@pytest.mark.parametrize("order", [["A", "Y"], ["Y", "A"]])
def test_pins_follow_the_given_order(tmp_path, order):
    folder = hint_file(tmp_path, f'cell = "case_inv_1"\npins = {order}\n'.replace("'", '"'))
    _, router, routing, _ = synth.place_and_route(INVERTER, RULES, folder=CASES, hint_folder=folder)
    where = {net: router.pin_x(frozenset([r])) for r, net in routing.nets.items() if r.kind == "pin"}
    assert where[order[0]] < where[order[1]]


def test_a_placement_that_does_not_route_is_tried_one_site_wider(monkeypatch, tmp_path):
    tried, real = [], route.route

    def first_fails(placement, *arguments, **keywords):
        tried.append(placement.sites)
        if len(tried) == 1:
            raise SynthError("case_inv_1: routing finds no way to join net A")
        return real(placement, *arguments, **keywords)
    monkeypatch.setattr(route, "route", first_fails)
    placement, _, _, failures = synth.place_and_route(INVERTER, RULES, folder=CASES, hint_folder=tmp_path)
    assert (tried, placement.sites) == ([3, 4], 4)
    assert failures == ["case_inv_1: routing finds no way to join net A"]


def test_no_route_within_the_stretch_fails_the_cell(monkeypatch, tmp_path):
    def never(placement, *arguments, **keywords):
        raise SynthError(f"case_inv_1: z3 routing is unsatisfiable over {placement.sites} sites")
    monkeypatch.setattr(route, "route", never)
    folder = hint_file(tmp_path, 'cell = "case_inv_1"\nstretch = 1\n')
    with pytest.raises(SynthError, match="no routable placement within 1 sites past the Euler width of 3; "
                                         ".* over 3 sites; .* over 4 sites$"):
        synth.place_and_route(INVERTER, RULES, folder=CASES, hint_folder=folder)


def test_joined_gates_of_two_lengths_join_as_wide_as_the_longer():
    found = router("case_inv_long_1")
    joint = [r for r in found.resources if r.name.endswith("gate to gate")]
    assert len(joint) == 1
    layer, rect = joint[0].shapes[0]
    assert (layer, rect[2] - rect[0]) == ("GatPoly", RULES.to_grid(0.22))
    routing = found.solve()
    assert routing.nets[joint[0]] == "A"
