"""Process corners"""

from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    models: str
    vdd: float
    temp: float
    kit_liberty: str
    # whether the kit ships tables at these conditions, so that sign-off compares ours with them
    kit_tables: bool


CORNERS = {
    "tt_1p20V_27C": Corner("tt_1p20V_27C", "tt", "mos_tt", 1.2, 27.0, "sg13g2_stdcell_typ_1p20V_25C", True),
    "tt_1p20V_125C": Corner("tt_1p20V_125C", "tt", "mos_tt", 1.2, 125.0, "sg13g2_stdcell_typ_1p20V_25C", False),
}
DEFAULT_CORNER = "tt_1p20V_27C"


def corner(name: str) -> Corner:
    try:
        return CORNERS[name]
    except KeyError:
        raise ValueError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}") from None
