"""ngspice decks and runs"""

from __future__ import annotations

import math
import os
import re
import shutil
import string
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Iterable, Sequence

from urma.kit import KIT

DECKS = Path(__file__).resolve().parent.parent / "decks"

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S*)\s*$")
TROUBLE = re.compile(r"error|warning|failed|fatal|abort|singular|too small", re.IGNORECASE)


class SpiceError(Exception):
    pass


@dataclass
class Job:
    name: str
    deck: str
    folder: Path
    expect: Sequence[str]
    spiceinit: Path
    result: dict[str, float] = field(default_factory=dict)
    seconds: float = 0.0


def render(template: str | Path, values: dict[str, object]) -> str:
    path = Path(template)
    if not path.is_absolute():
        path = DECKS / path
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"deck template {path.name}: {error.strerror}") from error
    try:
        return string.Template(text).substitute({key: str(value) for key, value in values.items()})
    except (KeyError, ValueError) as error:
        raise SpiceError(f"deck template {path.name}: no value for {error}") from error


def parse_values(text: str, expect: Iterable[str], job: str = "deck") -> dict[str, float]:
    values: dict[str, float] = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name, raw = match.groups()
        try:
            number = float(raw)
        except ValueError:
            raise SpiceError(f"{job}: {name} has no numeric value ({raw!r})") from None
        if not math.isfinite(number):
            raise SpiceError(f"{job}: {name} is {raw}")
        if name in values:
            raise SpiceError(f"{job}: {name} printed twice")
        values[name] = number
    missing = [name for name in expect if name not in values]
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise SpiceError(f"{job}: {len(missing)} values missing ({shown})")
    return values


def check_output(stdout: str, stderr: str, job: str = "deck") -> None:
    for stream in (stderr, stdout):
        for line in stream.splitlines():
            if TROUBLE.search(line) and not VALUE_LINE.match(line):
                raise SpiceError(f"{job}: ngspice said: {line.strip()}")


def run(job: Job) -> Job:
    job.folder.mkdir(parents=True, exist_ok=True)
    for old in job.folder.iterdir():
        if old.is_file():
            old.unlink()
    shutil.copyfile(job.spiceinit, job.folder / ".spiceinit")
    (job.folder / "deck.sp").write_text(job.deck)

    # pin the kit and one thread, whatever the caller's environment holds
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    start = time.perf_counter()
    process = subprocess.run(
        ["ngspice", "-b", "deck.sp"],
        cwd=job.folder,
        env=environment,
        capture_output=True,
        text=True,
        stdin=subprocess.DEVNULL,
    )
    job.seconds = time.perf_counter() - start
    (job.folder / "ngspice.log").write_text(process.stdout + "\n" + process.stderr)

    if process.returncode != 0:
        raise SpiceError(f"{job.name}: ngspice exit {process.returncode} (see {job.folder / 'ngspice.log'})")
    check_output(process.stdout, process.stderr, job.name)
    job.result = parse_values(process.stdout, job.expect, job.name)
    return job


def run_all(jobs: Sequence[Job], workers: int, progress: Callable[[Job], None] | None = None) -> list[Job]:
    if workers < 1:
        raise SpiceError(f"--jobs must be at least 1, not {workers}")
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise SpiceError("two jobs share a name")

    done: list[Job] = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for finished in pool.map(run, jobs):
            done.append(finished)
            if progress:
                progress(finished)
    return done
