"""Written files"""

from __future__ import annotations

import os
from pathlib import Path
from typing import Iterable

# files this process has written whole, in order
WRITTEN: list[Path] = []


def partial_name(path: Path) -> Path:
    return path.with_name(f".{path.name}.partial")


def write_text(path: str | os.PathLike, text: str) -> Path:
    """Write a file whole or not at all, so that a reader never sees half of it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = partial_name(path)
    try:
        partial.write_text(text)
        os.replace(partial, path)
    except BaseException:
        partial.unlink(missing_ok=True)
        raise
    WRITTEN.append(path)
    return path


def remove_earlier(paths: Iterable[Path]) -> list[Path]:
    """Remove what a run will replace, so that a run which stops leaves nothing that looks current."""
    removed = []
    for path in paths:
        path = Path(path)
        partial_name(path).unlink(missing_ok=True)
        if path.is_file():
            path.unlink()
            removed.append(path)
    return removed
