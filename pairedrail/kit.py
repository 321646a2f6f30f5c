import os
from dataclasses import dataclass
from pathlib import Path

from .errors import PairedrailError

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    mos_lib: str  # section of cornerMOSlv.lib


CORNERS = {
    "tt": Corner("tt", "tt", 1.20, 25.0, "mos_tt"),
    "ss": Corner("ss", "ss", 1.08, 125.0, "mos_ss"),
}


def corner(name):
    if name not in CORNERS:
        raise PairedrailError(f"unknown corner '{name}' (known: {', '.join(CORNERS)})")
    return CORNERS[name]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PairedrailError("PDK_ROOT is not set")
    return Path(root)


def kit_dir(kit=KIT):
    path = pdk_root() / kit
    if not path.is_dir():
        raise PairedrailError(f"kit '{kit}' not found under {pdk_root()}")
    return path


def kit_file(*parts, kit=KIT):
    path = kit_dir(kit).joinpath(*parts)
    if not path.exists():
        raise PairedrailError(f"kit file missing: {path}")
    return path


def stdcell_lef(kit=KIT):
    return kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef", kit=kit)


def tech_lef(kit=KIT):
    return kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef", kit=kit)


def lyp(kit=KIT):
    return kit_file("libs.tech", "klayout", "tech", "sg13g2.lyp", kit=kit)


def mos_lib(kit=KIT):
    return kit_file("libs.tech", "ngspice", "models", "cornerMOSlv.lib", kit=kit)


def osdi_dir(kit=KIT):
    return kit_file("libs.tech", "ngspice", "osdi", kit=kit)
