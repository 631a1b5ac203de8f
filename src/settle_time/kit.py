"""The IHP sg13g2 kit: paths, the corner table and the header of the shipped Liberty.

Only the header of a shipped Liberty is read (units, thresholds, operating conditions and
the index grids of the table templates); no value of any shipped table is taken from it.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from . import units

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    """A kit file or a corner that the kit does not have."""


@dataclass(frozen=True)
class Corner:
    name: str
    models: str          # section of cornerMOSlv.lib
    vdd: float           # V
    temp: float          # C
    shipped: str | None  # name of the shipped Liberty of the same conditions


# From cornerMOSlv, at the voltage and temperature of the shipped Liberty of the same name;
# these equal the locked signoff corners (signoff/settle_time.limits.toml).
CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 25.0, "sg13g2_stdcell_typ_1p20V_25C"),
    "ss": Corner("ss", "mos_ss", 1.08, 125.0, "sg13g2_stdcell_slow_1p08V_125C"),
    "ff": Corner("ff", "mos_ff", 1.32, -40.0, "sg13g2_stdcell_fast_1p32V_m40C"),
}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    return Path(root)


def kit_dir() -> Path:
    return pdk_root() / KIT


def _must(path: Path, what: str) -> Path:
    if not path.is_file():
        raise KitError(f"kit file missing: {what} {path}")
    return path


def cdl_path() -> Path:
    return _must(kit_dir() / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl", "standard-cell CDL")


def lef_path() -> Path:
    return _must(kit_dir() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef", "standard-cell LEF")


def spiceinit_path() -> Path:
    return _must(kit_dir() / "libs.tech/ngspice/.spiceinit", "ngspice .spiceinit")


def models_path() -> Path:
    return _must(kit_dir() / "libs.tech/ngspice/models/cornerMOSlv.lib", "MOS corner library")


def shipped_liberty_path(corner: Corner) -> Path:
    if corner.shipped is None:
        raise KitError(f"corner {corner.name} has no shipped Liberty")
    return _must(kit_dir() / f"libs.ref/sg13g2_stdcell/lib/{corner.shipped}.lib",
                 f"shipped Liberty of corner {corner.name}")


def corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r}: the kit table has {', '.join(CORNERS)}") from None


def spice_env() -> dict:
    """Environment of every ngspice run: the kit's .spiceinit reads $PDK_ROOT/$PDK."""
    env = dict(os.environ)
    env["PDK"] = KIT
    env["PDK_ROOT"] = str(pdk_root())
    return env


def header_text(corner: Corner) -> str:
    """The models, temperature and supply of a corner, as the decks include them."""
    return (f"* settle_time corner {corner.name}\n"
            f".lib {models_path()} {corner.models}\n"
            f".temp {corner.temp:g}\n"
            f".param vdd={corner.vdd:g}\n")


def header_file(corner: Corner, root: Path = Path("build/headers")) -> Path:
    """The corner's header, written once to root/CORNER.sp (rewritten only if it changed)."""
    root.mkdir(parents=True, exist_ok=True)
    path = root / f"{corner.name}.sp"
    text = header_text(corner)
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


@dataclass
class LibertyHeader:
    """What the project takes from a shipped Liberty: its header only."""
    name: str
    attributes: dict = field(default_factory=dict)   # simple attributes, as text
    units: dict = field(default_factory=dict)        # capacitive_load_unit etc, as written
    operating_conditions: dict = field(default_factory=dict)
    templates: dict = field(default_factory=dict)    # name -> {variable_i, index_i (list of float)}
    time_unit_s: float = 1e-9
    cap_unit_f: float = 1e-12

    def threshold(self, kind: str) -> float:
        """A threshold as a fraction of the swing: kind as in Liberty, e.g. input_threshold_pct_rise."""
        return float(self.attributes[kind]) / 100.0

    def index(self, template: str, i: int) -> list[float]:
        try:
            return self.templates[template][f"index_{i}"]
        except KeyError:
            raise KitError(f"shipped Liberty {self.name} has no template {template} index_{i}") from None


def _text(value) -> str:
    s = str(value)
    return s[1:-1] if len(s) >= 2 and s[0] == s[-1] == '"' else s


def time_unit_s(text: str) -> float | None:
    """A Liberty time_unit ("1ns") in seconds, or None where it cannot be read."""
    text = _text(text).strip()
    if not text.lower().endswith("s"):
        return None
    try:
        return units.parse(text, "s")
    except units.UnitError:
        return None


def cap_unit_f(value) -> float:
    """A Liberty capacitive_load_unit (1, pf) in farads."""
    try:
        # a scale letter and f (ff, pf): a bare f would read as femto in SPICE's style
        if len(str(value[1])) != 2 or not str(value[1]).lower().endswith("f"):
            raise ValueError(value[1])
        return units.parse(f"{float(value[0])!r}{value[1]}", "f")
    except (TypeError, IndexError, ValueError):
        raise KitError(f"unreadable capacitive_load_unit {value!r}") from None


@lru_cache(maxsize=None)
def liberty_header(corner_name: str) -> LibertyHeader:
    """Parse the header (everything before the first cell group) of a corner's shipped Liberty."""
    from liberty.parser import parse_liberty

    c = corner(corner_name)
    path = shipped_liberty_path(c)
    text = path.read_text()
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    if not m:
        raise KitError(f"shipped Liberty {path} has no cell group")
    lib = parse_liberty(text[:m.start()] + "\n}\n")
    hdr = LibertyHeader(name=str(lib.args[0]))
    for attr in lib.attributes:
        hdr.attributes[attr.name] = attr.value
    for key in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
                "leakage_power_unit", "capacitive_load_unit"):
        if key not in hdr.attributes:
            raise KitError(f"shipped Liberty {path} lacks {key}")
    tu = time_unit_s(hdr.attributes["time_unit"])
    if tu is None:
        raise KitError(f"shipped Liberty {path}: unreadable time_unit {hdr.attributes['time_unit']!r}")
    hdr.time_unit_s = tu
    hdr.cap_unit_f = cap_unit_f(hdr.attributes["capacitive_load_unit"])
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                "slew_upper_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
        if key not in hdr.attributes:
            raise KitError(f"shipped Liberty {path} lacks {key}")
    ocs = lib.get_groups("operating_conditions")
    if not ocs:
        raise KitError(f"shipped Liberty {path} has no operating_conditions")
    oc = ocs[0]
    hdr.operating_conditions = {"name": str(oc.args[0]),
                                **{a.name: a.value for a in oc.attributes}}
    for kind in ("lu_table_template",):
        for g in lib.get_groups(kind):
            t = {a.name: a.value for a in g.attributes}
            for k in list(t):
                if k.startswith("index_"):
                    t[k] = [float(x) for x in _text(t[k][0]).split(",")]
            hdr.templates[str(g.args[0])] = t
    return hdr


def cell_area(cell: str) -> float:
    """Cell area in um^2 from the kit's LEF SIZE."""
    text = lef_path().read_text()
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        raise KitError(f"cell {cell} is not in the kit's LEF")
    s = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", m.group(1))
    if not s:
        raise KitError(f"cell {cell} has no SIZE in the kit's LEF")
    return round(float(s.group(1)) * float(s.group(2)), 6)
