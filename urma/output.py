"""Written files"""

from __future__ import annotations

import contextlib
import os
from pathlib import Path
from typing import Callable, Iterable

# files this process has written whole, in order
WRITTEN: list[Path] = []
# outputs that a run of this process replaces, which remove_earlier was given
PLANNED: set[str] = set()


def partial_name(path: Path) -> Path:
    return path.with_name(f".{path.name}.partial")


def write_text(path: str | os.PathLike, text: str) -> Path:
    """Write a text file whole or not at all, so that a reader never sees half of it."""
    return write_whole(path, lambda partial: partial.write_text(text))


def write_whole(path: str | os.PathLike, write: Callable[[Path], object]) -> Path:
    """Let write fill a hidden file beside the path, then put it in place whole."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = partial_name(path)
    try:
        write(partial)
        os.replace(partial, path)
    except BaseException as error:
        with contextlib.suppress(OSError):
            partial.unlink(missing_ok=True)

        # name the file asked for, since the hidden partial file means nothing to the reader
        if isinstance(error, OSError):
            raise OSError(error.errno, error.strerror, str(path)) from error
        raise
    WRITTEN.append(path)
    return path


def remove_earlier(paths: Iterable[Path]) -> list[Path]:
    """Remove what a run will replace, so that a run which stops leaves nothing that looks current."""
    removed = []
    for path in paths:
        path = Path(path)
        PLANNED.add(os.path.abspath(path))
        partial_name(path).unlink(missing_ok=True)
        if path.is_file():
            path.unlink()
            removed.append(path)
    return removed


def outputs_written() -> list[Path]:
    """The planned outputs that this process has written so far."""
    return [path for path in WRITTEN if os.path.abspath(path) in PLANNED]
