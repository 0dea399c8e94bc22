"""The relaxed rule table for `udon-audit yield`, with kit values read from PDKMaster at run time.

udon_audit/relaxed_rules.tsv states which rules the yield report checks and the margin added to
each; its kit_um column is compared with the c4m-pdk-sky130 PDKMaster technology on every run
(a mismatch is an InputError), so no kit number lives only in our files.

Rule ids (PDKMaster primitive names):
    L.width / L.space          min_width / min_space of primitive L
    V.enc.L                    smaller value of via V's minimum enclosure by layer L
    V.space.gate               min_contactgate_space of the MOSFET gates contacted by V
    A.space.B                  a plain Spacing(A, B) primitive
Layers: difftap (diff + tap), poly, li, m1, licon, mcon; gate = poly over difftap.
"""
import csv
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .errors import InputError

TABLE = Path(__file__).with_name("relaxed_rules.tsv")
COLUMNS = ["rule", "layers", "kind", "kit_um", "margin_um", "relaxed_um"]
KINDS = {"width", "space", "enclosure"}
GRID_UM = 0.005


@dataclass(frozen=True)
class Rule:
    rule: str
    layers: tuple      # width/space: (L,) or (A, B); enclosure: (outer, inner)
    kind: str
    kit_um: float
    margin_um: float

    @property
    def relaxed_um(self):
        return round(self.kit_um + self.margin_um, 4)


@dataclass(frozen=True)
class CutRules:
    """A via's cut size, cut spacing, (min, directional) enclosures by each layer it sits in, the
    spacings a cut on a given bottom keeps to other layers, and the spacing of the layer above it, from
    the kit's Magic deck (magic_rules)."""
    name: str
    width: float
    space: float
    enclosure: dict    # "diff", "tap", "poly", "li", "m1" -> (on every side, on two opposite sides)
    away: dict         # bottom kind -> {CellLayers layer name: spacing um}
    top_space: float   # li1 (licon) or met1 (mcon) spacing


@lru_cache(maxsize=1)
def tech():
    """PDKMaster's sky130 technology: the module c4m.pdk.sky130.pdkmaster alone, loaded from its file, where
    the package is not imported yet (its __init__ builds the IO cell library on import: 5.2 s of the 5.6 s
    the import took; this way 0.07 s). The package, imported later, takes this same module."""
    import importlib.util
    import sys
    name = "c4m.pdk.sky130.pdkmaster"
    try:
        if name not in sys.modules and "c4m.pdk.sky130" not in sys.modules:
            pkg = importlib.util.find_spec("c4m.pdk.sky130")
            spec = pkg and importlib.util.spec_from_file_location(
                name, Path(pkg.submodule_search_locations[0]) / "pdkmaster.py")
            if spec:
                mod = importlib.util.module_from_spec(spec)
                sys.modules[name] = mod
                try:
                    spec.loader.exec_module(mod)
                except BaseException:
                    del sys.modules[name]
                    raise
        from c4m.pdk.sky130.pdkmaster import tech as t
    except ImportError as e:
        raise InputError(f"c4m-pdk-sky130 (PDKMaster) is not installed: {e}; run `make venv`") from None
    return t


def _prim(name):
    try:
        return tech().primitives[name]
    except Exception:
        raise InputError(f"PDKMaster sky130 has no primitive '{name}'") from None


def _enclosure(via, layer):
    v = _prim(via)
    pairs = [*zip(v.bottom, v.min_bottom_enclosure), *zip(v.top, v.min_top_enclosure)]
    for lay, enc in pairs:
        if lay.name == layer:
            return enc
    raise InputError(f"PDKMaster via '{via}' has no enclosure by '{layer}'")


def _spacing(a, b):
    from pdkmaster.technology import primitive as prm
    for s in tech().primitives.__iter_type__(prm.Spacing):
        n1 = {p.name for p in s.primitives1}
        n2 = {p.name for p in (s.primitives2 or ())}
        if (n1, n2) in (({a}, {b}), ({b}, {a})):
            return s.min_space
    raise InputError(f"PDKMaster sky130 has no Spacing({a}, {b})")


def _gate_space(via):
    from pdkmaster.technology import primitive as prm
    vals = {g.min_contactgate_space for g in tech().primitives.__iter_type__(prm.MOSFETGate)
            if g.contact is not None and g.contact.name == via}
    if not vals:
        raise InputError(f"PDKMaster sky130 has no MOSFET gate contacted by '{via}'")
    return max(vals)


def kit_value(rule: str) -> float:
    """The kit value of a rule id, read from PDKMaster."""
    parts = rule.split(".")
    if len(parts) == 2 and parts[1] in ("width", "space"):
        v = getattr(_prim(parts[0]), f"min_{parts[1]}", None)
    elif len(parts) == 3 and parts[1] == "enc":
        v = _enclosure(parts[0], parts[2]).min()
    elif len(parts) == 3 and parts[1] == "space" and parts[2] == "gate":
        v = _gate_space(parts[0])
    elif len(parts) == 3 and parts[1] == "space":
        v = _spacing(parts[0], parts[2])
    else:
        raise InputError(f"{TABLE.name}: unknown rule id '{rule}'")
    if v is None:
        raise InputError(f"PDKMaster gives no value for rule '{rule}'")
    return round(float(v), 4)


def cut_rules(via: str) -> CutRules:
    """Cut rules as the kit's Magic sign-off deck states them (a second cut placed by them is DRC clean,
    and the position of any cut that passes that deck is found to fit). The cut width is checked
    against PDKMaster, so the two sources cannot drift apart unnoticed."""
    from .magic_rules import value
    if via == "licon":
        r = CutRules("licon", value("licon.1", "N-diffusion contact width"),
                     value("licon.2", "Diffusion contact spacing"),
                     {"diff": (value("licon.5a", "N-diffusion overlap"), value("licon.5c", "N-diffusion overlap")),
                      "tap": (0.0, value("licon.7", "N-tap overlap")),
                      "poly": (value("licon.8", "poly overlap"), value("licon.8a", "poly overlap")),
                      "li": (0.0, value("li.5", "diffusion contact"))},
                     {"diff": {"gate_other": value("licon.11", "contact to gate <"),
                               "gate_sc": value("licon.11", "standard cell gate")},
                      "tap": {"diff": value("licon.5b", "N-tap contact and butting")},
                      "poly": {"difftap": value("licon.14"), "pdiff": value("licon.9 + psdm.5a")}},
                     value("li.3"))
    elif via == "mcon":
        r = CutRules("mcon", value("mcon.1"), value("mcon.2"),
                     {"li": (0.0, 0.0), "m1": (value("met1.4"), value("met1.5"))}, {"li": {}}, value("met1.2"))
    else:
        raise InputError(f"no cut rules for via '{via}'")
    if abs(r.width - float(_prim(via).width)) > 1e-9:
        raise InputError(f"{via} width: Magic deck {r.width} um, PDKMaster {_prim(via).width} um")
    return r


def load_rules(path: Path = TABLE, margin_um: float | None = None) -> list[Rule]:
    """Read the committed table, check every kit value against PDKMaster; --margin-um overrides margins."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"relaxed rule table not found: {path}")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    rows = list(csv.reader(lines, delimiter="\t"))
    if not rows or rows[0] != COLUMNS:
        raise InputError(f"{path}: header must be {' '.join(COLUMNS)}")
    if margin_um is not None and not (0 <= margin_um <= 1):
        raise InputError(f"--margin-um must be between 0 and 1 um, not {margin_um}")
    rules = []
    for n, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise InputError(f"{path}: row {n}: expected {len(COLUMNS)} tab-separated columns")
        rule, layers, kind, kit_s, margin_s, relaxed_s = row
        try:
            kit_um, margin, relaxed = float(kit_s), float(margin_s), float(relaxed_s)
        except ValueError:
            raise InputError(f"{path}: row {n}: kit_um, margin_um, relaxed_um must be numbers") from None
        if kind not in KINDS:
            raise InputError(f"{path}: row {n}: kind '{kind}' not one of {sorted(KINDS)}")
        actual = kit_value(rule)
        if abs(actual - kit_um) > 1e-6:
            raise InputError(f"{path}: rule {rule}: table says kit {kit_um} um, PDKMaster says {actual} um")
        if abs(kit_um + margin - relaxed) > 1e-6:
            raise InputError(f"{path}: rule {rule}: relaxed {relaxed} != kit {kit_um} + margin {margin}")
        m = margin if margin_um is None else margin_um
        if abs(m / GRID_UM - round(m / GRID_UM)) > 1e-6:
            raise InputError(f"{path}: rule {rule}: margin {m} um is not on the {GRID_UM} um grid")
        rules.append(Rule(rule, tuple(layers.split(",")), kind, kit_um, m))
    return rules


def format_table(rules) -> str:
    out = ["\t".join(COLUMNS)]
    for r in rules:
        out.append(f"{r.rule}\t{','.join(r.layers)}\t{r.kind}\t{r.kit_um:g}\t{r.margin_um:g}\t{r.relaxed_um:g}")
    return "\n".join(out) + "\n"
