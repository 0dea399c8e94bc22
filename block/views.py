"""Which cell views the block flow reads: ours (udon_sc_hd) or the kit stand-ins used to debug the flow.

Kit files are read where they are ($PDK_ROOT, $FLOW_HOME); nothing is copied.
"""
from dataclasses import dataclass, field
from pathlib import Path

from udon_audit import kit
from udon_audit.errors import InputError

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
KIT_FILLS = [f"sky130_fd_sc_hd__fill_{n}" for n in (1, 2, 4, 8)]


@dataclass
class Views:
    standin: bool
    tech_lef: Path
    lefs: list            # cell LEFs (kit tap/fill first)
    libs: dict            # corner -> Liberty files
    gds: list             # cell GDS files (ours, then the kit's)
    spice: list           # cell netlists for the LVS reference
    lyt: Path             # KLayout tech with the DEF layer map
    lyp: Path             # layer colours for the picture
    fills: list = field(default_factory=lambda: list(KIT_FILLS))   # what the filler places
    missing: list = field(default_factory=list)
    standin_cells: set = field(default_factory=set)   # mixed mode: cells drawn by the kit stand-in

    def require(self):
        if self.missing:
            raise InputError("block: our cell views are missing: " + ", ".join(self.missing)
                             + " (build them first, or run with --standin)")
        return self


def _need(paths, what, missing):
    paths = sorted(paths)
    if not paths:
        missing.append(what)
    return paths


def macros(lefs) -> set:
    import re
    return {m for f in lefs for m in re.findall(r"^MACRO\s+(\S+)", Path(f).read_text(), re.M)}


def load(standin: bool = False, cells_build: Path = ROOT / "build" / "cells", mixed: bool = False) -> Views:
    """Our views (all required), the kit stand-ins, or mixed: ours where drawn (the LEF built beside the GDS),
    kit stand-ins for the rest, kit Liberty beside ours (debug only, never a sign-off)."""
    p = kit.platform_dir("sky130hd")
    kit_lib = kit.sc_hd() / "lib"
    common = dict(tech_lef=p / "lef" / "sky130_fd_sc_hd.tlef", lyt=p / "sky130hd.lyt", lyp=p / "sky130hd.lyp")
    kit_lef = p / "lef" / "sky130_fd_sc_hd_merged.lef"
    if standin:
        return Views(True, lefs=[kit_lef], gds=[kit.kit_gds()], spice=[kit.kit_spice()],
                     libs={c: [kit_lib / f"sky130_fd_sc_hd__{n}.lib"] for c, n in CORNERS.items()}, **common)
    missing = []
    lefs = _need((ROOT / "cells" / "views").glob("*.lef"), "cells/views/*.lef", missing)
    gds = _need(Path(cells_build).glob("*.gds"), f"{cells_build}/*.gds", missing)
    cdl = _need((ROOT / "cells" / "cdl").glob("*.cdl"), "cells/cdl/*.cdl", missing)
    libs = {c: _need((ROOT / "cells" / "views" / "lib").glob(f"*__{n}.lib"), f"Liberty {n}", missing)
            for c, n in CORNERS.items()}
    fills = sorted(m for m in macros(lefs) if "__fill_" in m)     # our fill cells, as the ORFS platform's
    v = Views(False, lefs=[kit_lef, *lefs], gds=[*gds, kit.kit_gds()], spice=[*cdl, kit.kit_spice()],
              libs=libs, missing=missing, fills=fills or list(KIT_FILLS), **common)
    if mixed:
        from .netlist import DESIGNS, LIB, masters
        ours = sorted(Path(cells_build).glob("*.lef")) or v.lefs[1:]   # the LEF built beside the GDS
        v.lefs = [kit_lef, *ours]
        v.standin_cells = {c for fn in DESIGNS.values() for c in masters(fn()) if LIB + c not in macros(ours)}
        v.fills = list(KIT_FILLS)
        v.libs = {c: [*v.libs[c], kit_lib / f"sky130_fd_sc_hd__{n}.lib"] for c, n in CORNERS.items()}
        v.missing = []
    return v
