# ----------------------------------------------------------------------------
# rules.py: the rule table and the values derived from it
# ----------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RULE_TABLE = ROOT / "tech" / "sg13g2_rules.toml"

TEMPLATE_KEYS = (
    "site_width", "row_height", "rail_width", "nwell_bottom", "nwell_top",
    "nwell_overhang", "psd_bottom", "psd_top", "psd_overhang", "tie_psd_bottom",
    "tie_psd_top", "tie_activ_half", "tie_cont_offset", "tie_cont_pitch",
    "metal1_pitch", "metal1_offset", "metal2_pitch", "metal2_offset", "grid",
)

LAYER_NAMES = (
    "Activ", "GatPoly", "Cont", "Metal1", "Metal1_pin", "Metal1_text",
    "pSD", "NWell", "prBoundary",
)

RULE_NAMES = (
    "Act.a", "Act.b", "Act.c", "Act.d", "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1", "Cnt.g2",
    "M1.a", "M1.b", "M1.c", "M1.c1", "M1.d", "NW.c", "NW.d", "NW.e",
    "pSD.c", "pSD.d", "pSD.i", "pSD.j", "V1.a", "V1.c", "V1.c1",
)


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Rule table
# ----------------------------------------------------------------------------

class Rules:
    def __init__(self, table, source="rule table"):
        self.source = source
        try:
            self.layers = {name: tuple(table["layers"][name]) for name in LAYER_NAMES}
            self.template = {key: float(table["template"][key]) for key in TEMPLATE_KEYS}
            self.rules = {name: float(table["rules"][name]) for name in RULE_NAMES}
        except KeyError as missing:
            raise RuleError(f"{source}: missing entry {missing}") from None
        except (TypeError, ValueError) as error:
            raise RuleError(f"{source}: unreadable value ({error})") from None
        for name, pair in self.layers.items():
            if len(pair) != 2 or not all(isinstance(v, int) and not isinstance(v, bool) for v in pair):
                raise RuleError(f"{source}: layer {name} is not [layer, datatype]")

    def layer(self, name):
        if name not in self.layers:
            raise RuleError(f"{self.source}: no layer named {name}")
        return self.layers[name]

    def rule(self, name):
        if name not in self.rules:
            raise RuleError(f"{self.source}: no rule named {name}")
        return self.rules[name]

    def __getitem__(self, name):
        return self.rule(name)

    # grid
    @property
    def grid(self):
        return self.template["grid"]

    def to_grid(self, value):
        return round(value / self.grid)

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    def on_grid(self, value):
        steps = value / self.grid
        return math.isclose(steps, round(steps), abs_tol=1e-6)

    # derived values
    @property
    def contacted_gate_pitch(self):
        return self.snap(self["Gat.a"] + 2 * self["Cnt.f"] + self["Cnt.a"])

    @property
    def diffusion_break_pitch(self):
        return self.snap(self["Cnt.a"] + 2 * self["Cnt.c"] + self["Act.b"])

    @property
    def poly_pad(self):
        return self.snap(self["Cnt.a"] + 2 * self["Cnt.d"])

    @property
    def contact_to_activ_edge(self):
        return self.snap(self["Cnt.a"] / 2 + self["Cnt.c"])

    @property
    def via1_landing(self):
        # Via1 on Metal1 needs the plain enclosure on two sides and the endcap on the other two
        short = self["V1.a"] + 2 * self["V1.c"]
        long = self["V1.a"] + 2 * self["V1.c1"]
        return self.snap(short), self.snap(long)

    def sites(self, width):
        count = width / self.template["site_width"]
        if not math.isclose(count, round(count), abs_tol=1e-6):
            raise RuleError(f"width {width} um is not a whole number of sites")
        return round(count)

    def metal2_tracks(self, left, right):
        pitch, offset = self.template["metal2_pitch"], self.template["metal2_offset"]
        first = math.ceil((left - offset) / pitch - 1e-9)
        last = math.floor((right - offset) / pitch + 1e-9)
        return [self.snap(offset + k * pitch) for k in range(first, last + 1)]


def load_rules(path=RULE_TABLE):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"rule table {path} is missing; run `make rules`")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RuleError(f"rule table {path} is not valid TOML: {error}") from None
    return Rules(table, source=str(path))
