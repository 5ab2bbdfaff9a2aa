"""Processes of a test run"""

import os
from pathlib import Path


def running_in(folder: Path) -> list[int]:
    """Processes whose working folder lies inside a folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            where = Path(os.readlink(entry / "cwd"))
        except OSError:
            continue
        if where == folder or folder in where.parents:
            found.append(int(entry.name))
    return found
