"""The SG13G2 rule values Drokeep draws with: one row a rule, named as the kit's DRC deck prints it.

Every generated shape is derived from these rows (through template.py and layout/).  A test reads the
kit's own value for each row (sg13g2_tech_default.json, or the maximal deck where the value is
hard-coded there) and checks it equals ours; another draws each row at the value and one grid step
below and asks run_drc.py.

kind/layers tell the test how to draw the pair:
  width   (L,)      a rectangle of L whose narrow side is the value
  space   (L,)      two rectangles of L, the value apart
  space2  (L, M)    a rectangle of L the value away from one of M
  enc     (O, I)    I inside O with the value as margin on every side
  endcap  (O, I)    I inside O, margin 0 on two opposite sides... the endcap rule (value on the ends)
  ext     (O, I)    O extends past I by the value (gate end cap, drain/source extension)
  area    (L,)      a rectangle of L with the value as area
"""
from dataclasses import dataclass

GRID = 0.005  # um; the deck's 'grid' row (offgrid check)


@dataclass(frozen=True)
class Rule:
    name: str        # as printed by the deck: 'M1.b'
    value: float     # um or um^2
    key: str | None  # key in sg13g2_tech_default.json; None: hard-coded in sg13g2_maximal.drc
    kind: str
    layers: tuple

    @property
    def v(self) -> float:
        return self.value


_ROWS = [
    # Activ
    Rule("Act.a", 0.15, "Act_a", "width", ("Activ",)),
    Rule("Act.b", 0.21, "Act_b", "space", ("Activ",)),
    Rule("Act.c", 0.23, None, "ext", ("Activ", "GatPoly")),
    Rule("Act.d", 0.122, None, "area", ("Activ",)),
    # GatPoly
    Rule("Gat.a", 0.13, "Gat_a", "width", ("GatPoly",)),
    Rule("Gat.b", 0.18, "Gat_b", "space", ("GatPoly",)),
    Rule("Gat.c", 0.18, None, "ext", ("GatPoly", "Activ")),
    Rule("Gat.d", 0.07, "Gat_d", "space2", ("GatPoly", "Activ")),
    Rule("Gat.e", 0.09, None, "area", ("GatPoly",)),
    # Cont
    Rule("Cnt.a", 0.16, "Cnt_a", "width", ("Cont",)),
    Rule("Cnt.b", 0.18, "Cnt_b", "space", ("Cont",)),
    Rule("Cnt.c", 0.07, "Cnt_c", "enc", ("Activ", "Cont")),
    Rule("Cnt.d", 0.07, "Cnt_d", "enc", ("GatPoly", "Cont")),
    Rule("Cnt.e", 0.14, "Cnt_e", "space2", ("Cont", "Activ")),
    Rule("Cnt.f", 0.11, None, "space2", ("Cont", "GatPoly")),
    # Metal1
    Rule("M1.a", 0.16, "M1_a", "width", ("Metal1",)),
    Rule("M1.b", 0.18, "M1_b", "space", ("Metal1",)),
    Rule("M1.c1", 0.05, None, "endcap", ("Metal1", "Cont")),
    Rule("M1.d", 0.09, None, "area", ("Metal1",)),
    Rule("M1.e", 0.22, "M1_e", "space_wide", ("Metal1",)),   # beside a line wider than 0.3 run > 1.0
    # Via1 / Metal2
    Rule("V1.a", 0.19, "V1_a", "width", ("Via1",)),
    Rule("V1.b", 0.22, "V1_b", "space", ("Via1",)),
    Rule("V1.c1", 0.05, None, "endcap", ("Metal1", "Via1")),
    Rule("M2.a", 0.20, "Mn_a", "width", ("Metal2",)),
    Rule("M2.b", 0.21, "Mn_b", "space", ("Metal2",)),
    Rule("M2.c1", 0.05, None, "endcap", ("Metal2", "Via1")),
    Rule("M2.d", 0.144, None, "area", ("Metal2",)),
    # Via2 / Metal3
    Rule("V2.a", 0.19, "Vn_a", "width", ("Via2",)),
    Rule("V2.b", 0.22, "Vn_b", "space", ("Via2",)),
    Rule("V2.c1", 0.05, None, "endcap", ("Metal2", "Via2")),
    Rule("M3.a", 0.20, "Mn_a", "width", ("Metal3",)),
    Rule("M3.b", 0.21, "Mn_b", "space", ("Metal3",)),
    Rule("M3.c1", 0.05, None, "endcap", ("Metal3", "Via2")),
    Rule("M3.d", 0.144, None, "area", ("Metal3",)),
    # NWell
    Rule("NW.a", 0.62, "NW_a", "width", ("NWell",)),
    Rule("NW.b", 0.62, "NW_b", "space", ("NWell",)),
    Rule("NW.c", 0.31, "NW_c", "enc", ("NWell", "Activ+pSD")),
    Rule("NW.d", 0.31, "NW_d", "space2", ("NWell", "Activ")),
    Rule("NW.e", 0.24, "NW_e", "enc", ("NWell", "Activ")),
    Rule("NW.f", 0.24, "NW_f", "space2", ("NWell", "Activ+pSD")),
    # pSD
    Rule("pSD.a", 0.31, None, "width", ("pSD",)),
    Rule("pSD.b", 0.31, "pSD_b", "space", ("pSD",)),
    Rule("pSD.c", 0.18, "pSD_c", "enc", ("pSD", "Activ@NWell")),
    Rule("pSD.c1", 0.03, "pSD_c1", "enc", ("pSD", "Activ")),
    Rule("pSD.d", 0.18, "pSD_d", "space2", ("pSD", "Activ")),
    Rule("pSD.i", 0.30, "pSD_i", "enc", ("pSD", "pgate")),
    Rule("pSD.j", 0.30, "pSD_j", "space2", ("pSD", "ngate")),
    Rule("pSD.k", 0.25, None, "area", ("pSD",)),
    # Latch-up: a tie within this distance of every device (a maximum, not drawn as a pair)
    Rule("LU.a", 20.0, "LU_a", "max", ("Activ@NWell", "ntap")),
    Rule("LU.b", 20.0, "LU_b", "max", ("Activ", "ptap")),
]

RULES = {r.name: r for r in _ROWS}


def r(name: str) -> float:
    """Value of one rule; a KeyError names a rule the table does not hold."""
    return RULES[name].value


def on_grid(x: float) -> bool:
    return abs(round(x / GRID) * GRID - x) < 1e-9


def snap_up(x: float) -> float:
    """Round up to the manufacturing grid (never below a rule)."""
    import math
    return round(math.ceil(x / GRID - 1e-6) * GRID, 6)
