"""Where the kit, the platform and the EDA tools are on this machine.

Nothing here is copied from the kit: every path is read from $PDK_ROOT / $FLOW_HOME.
"""
import os
import shutil
from pathlib import Path

from .errors import ToolMissing


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise ToolMissing(f"required tool '{name}' is not on PATH")
    return path


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    pdk = os.environ.get("PDK", "sky130A")
    if not root or not (Path(root) / pdk).is_dir():
        raise ToolMissing(f"the SKY130 kit is not found: set PDK_ROOT (now {root!r}) so that $PDK_ROOT/{pdk} exists")
    return Path(root) / pdk


def flow_home() -> Path:
    fh = os.environ.get("FLOW_HOME")
    if not fh or not (Path(fh) / "platforms").is_dir():
        raise ToolMissing(f"OpenROAD-flow-scripts not found: set FLOW_HOME (now {fh!r})")
    return Path(fh)


def platform_dir(platform: str = "sky130hd") -> Path:
    p = flow_home() / "platforms" / platform
    if not p.is_dir():
        raise ToolMissing(f"platform '{platform}' not found under {flow_home()}/platforms")
    return p


def sc_hd() -> Path:
    """The kit's sky130_fd_sc_hd library folder (libs.ref)."""
    return pdk_root() / "libs.ref" / "sky130_fd_sc_hd"


def kit_gds() -> Path:
    return sc_hd() / "gds" / "sky130_fd_sc_hd.gds"


def kit_lef() -> Path:
    return sc_hd() / "lef" / "sky130_fd_sc_hd.lef"


def kit_tech_lef() -> Path:
    return sc_hd() / "techlef" / "sky130_fd_sc_hd__nom.tlef"


def kit_spice() -> Path:
    return sc_hd() / "spice" / "sky130_fd_sc_hd.spice"


def magicrc() -> Path:
    return pdk_root() / "libs.tech" / "magic" / f"{pdk_root().name}.magicrc"


def klayout_drc_deck() -> Path:
    return pdk_root() / "libs.tech" / "klayout" / "drc" / f"{pdk_root().name}_mr.drc"


def netgen_setup() -> Path:
    return pdk_root() / "libs.tech" / "netgen" / f"{pdk_root().name}_setup.tcl"


def spice_models() -> Path:
    """The one SPICE model file used for our cells and the kit's: the combined library."""
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def spinit() -> Path:
    return pdk_root() / "libs.tech" / "ngspice" / "spinit"
