"""Kit paths and corners."""

import os
from dataclasses import dataclass
from pathlib import Path

DEFAULT_KIT = "ihp-sg13g2"


class KitError(Exception):
    """The kit, or a file of it, is not where it should be."""


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    hbt: str
    vdd: float
    temp: float
    tm2_rsheet: float | None = None

    def libraries(self):
        """The .lib lines of this corner, in the kit's corner files."""
        return [
            ("cornerMOSlv.lib", self.mos),
            ("cornerRES.lib", self.res),
            ("cornerCAP.lib", self.cap),
            ("cornerHBT.lib", self.hbt),
        ]


# Locked corners of the specification and the four crossings of the plan. A test
# holds the first three to signoff/lna.limits.toml. A crossing's TopMetal2 sheet
# follows its passives.
CORNERS = {
    "tt": Corner("tt", "mos_tt", "res_typ", "cap_typ", "hbt_typ", 1.20, 27, 0.011),
    "slow": Corner("slow", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", 1.14, 85, 0.015),
    "fast": Corner("fast", "mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", 1.26, -40, 0.007),
    "ss_cold": Corner("ss_cold", "mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", 1.14, -40, 0.015),
    "ff_hot": Corner("ff_hot", "mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", 1.14, 85, 0.007),
    "ss_bcs": Corner("ss_bcs", "mos_ss", "res_bcs", "cap_bcs", "hbt_bcs", 1.14, 85, 0.007),
    "ff_wcs": Corner("ff_wcs", "mos_ff", "res_wcs", "cap_wcs", "hbt_wcs", 1.26, -40, 0.015),
}
SPEC_CORNERS = ("tt", "slow", "fast")
CROSSINGS = ("ss_cold", "ff_hot", "ss_bcs", "ff_wcs")

# the corners whose MOS library and temperature differ, one gm/ID table each
MOS_CORNERS = ("tt", "slow", "fast", "ss_cold", "ff_hot")


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name} (known: {', '.join(CORNERS)})") from None


def mos_corner(name):
    """The corner of MOS_CORNERS with the same MOS library and temperature as a corner."""
    wanted = corner(name)
    for candidate in MOS_CORNERS:
        if (CORNERS[candidate].mos, CORNERS[candidate].temp) == (wanted.mos, wanted.temp):
            return candidate
    raise KitError(f"no gm/ID table corner has the MOS library and temperature of {name}")


class Kit:
    """The files of one installed kit under $PDK_ROOT."""

    def __init__(self, name=DEFAULT_KIT, pdk_root=None):
        root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT", "")
        if not root:
            raise KitError("PDK_ROOT is not set")
        if not Path(root).is_dir():
            raise KitError(f"PDK_ROOT {root} is not a folder")
        self.name = name
        self.pdk_root = Path(root)
        self.root = self.pdk_root / name
        if not self.root.is_dir():
            raise KitError(f"kit {name} is not installed under {self.pdk_root}")

    def file(self, relative):
        path = self.root / relative
        if not path.exists():
            raise KitError(f"kit {self.name} has no {relative}")
        return path

    @property
    def tech_json(self):
        return self.file("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")

    @property
    def layer_properties(self):
        return self.file("libs.tech/klayout/tech/sg13g2.lyp")

    @property
    def xschemrc(self):
        return self.file("libs.tech/xschem/xschemrc")

    @property
    def spiceinit(self):
        return self.file("libs.tech/ngspice/.spiceinit")

    @property
    def ngspice_models(self):
        return self.file("libs.tech/ngspice/models")

    @property
    def magic_tech(self):
        return self.file("libs.tech/magic/ihp-sg13g2.tech")
