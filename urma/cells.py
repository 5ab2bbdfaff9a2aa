"""Cell pairs"""

from __future__ import annotations

# kit complex cell -> NAND2-only arrangement of the same function
PAIRS = {
    "sg13g2_a21oi_1": "n2_a21oi_1",
    "sg13g2_a21oi_2": "n2_a21oi_2",
    "sg13g2_o21ai_1": "n2_o21ai_1",
    "sg13g2_a22oi_1": "n2_a22oi_1",
    "sg13g2_a221oi_1": "n2_a221oi_1",
    "sg13g2_xor2_1": "n2_xor2_1",
    "sg13g2_buf_1": "n2_buf_1",
    "sg13g2_inv_1": "n2_inv_1",
    "sg13g2_nand2_1": "n2_nand2_1",
}
# the six pairs of the study; the base cells are there for mapping
STUDIED = {kit: arrangement for kit, arrangement in PAIRS.items()
           if kit not in ("sg13g2_buf_1", "sg13g2_inv_1", "sg13g2_nand2_1")}
COUNTERPART = {arrangement: kit for kit, arrangement in PAIRS.items()}

LIBRARIES = {
    "complex": list(PAIRS),
    "nand2": list(PAIRS.values()),
}


def library_of(cell: str) -> str:
    for library, cells in LIBRARIES.items():
        if cell in cells:
            return library
    raise ValueError(f"{cell} is in no library of this project")


def pair_name(kit: str) -> str:
    """A studied pair by its kit cell's name without the library prefix, such as a21oi_1."""
    return kit.removeprefix("sg13g2_")


def kit_cell(cell: str) -> str:
    """The kit cell whose Liberty function and pins a cell shares."""
    if cell in PAIRS:
        return cell
    if cell in COUNTERPART:
        return COUNTERPART[cell]
    raise ValueError(f"{cell} is in no library of this project")
