"""ngspice decks and runs"""

from __future__ import annotations

import math
import os
import re
import shutil
import string
import subprocess
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Iterable, Sequence

from urma.kit import KIT

DECKS = Path(__file__).resolve().parent.parent / "decks"

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S*)\s*$")
TROUBLE = re.compile(r"error|warning|failed|fatal|abort|singular|too small", re.IGNORECASE)


class SpiceError(Exception):
    pass


class Stopped(Exception):
    """The run was asked to stop, so no further tool run may start."""

    def __init__(self, message: str, signal: int | None = None):
        super().__init__(message)
        self.signal = signal


# tool processes of this run, so that a stop can end them
_children: set[subprocess.Popen] = set()
_children_lock = threading.Lock()
_stopping = threading.Event()


@dataclass
class Finished:
    """A tool run that ended, with the processor time that the kernel charged to it."""
    args: Sequence[str]
    returncode: int
    stdout: str
    stderr: str
    cpu_seconds: float
    # the largest resident set of the process that was read while it ran, in kB; 0 if none was read
    peak_kb: int = 0


def _read_all(stream, into: list[str]) -> None:
    into.append(stream.read())
    stream.close()


def _watch_memory(pid: int, done: threading.Event, peak: list[int], every: float = 0.2) -> None:
    """Read the process's own high-water mark of resident memory until it ends.

    The kernel's rusage of a child counts the memory of the forked parent before the exec, so it cannot give
    the tool's own figure."""
    path = f"/proc/{pid}/status"
    while not done.is_set():
        try:
            with open(path) as status:
                for line in status:
                    if line.startswith("VmHWM:"):
                        peak[0] = max(peak[0], int(line.split()[1]))
        except (OSError, ValueError, IndexError):
            pass
        done.wait(every)


def run_process(command: Sequence[str], cwd: Path, env: dict[str, str], merge_output: bool = False,
                timeout: float | None = None) -> Finished:
    """Run one tool to its end, unless the run is stopped first."""
    with _children_lock:
        if _stopping.is_set():
            raise Stopped(f"{command[0]} not started, the run is stopping")
        process = subprocess.Popen(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT if merge_output else subprocess.PIPE, text=True)
        _children.add(process)
    watched, peak = threading.Event(), [0]
    try:
        # read both streams to their ends, then reap the process here so that its own usage is known
        stdout: list[str] = []
        stderr: list[str] = []
        readers = [threading.Thread(target=_read_all, args=(process.stdout, stdout), daemon=True)]
        if not merge_output:
            readers.append(threading.Thread(target=_read_all, args=(process.stderr, stderr), daemon=True))
        for reader in readers:
            reader.start()
        watcher = threading.Thread(target=_watch_memory, args=(process.pid, watched, peak), daemon=True)
        watcher.start()
        deadline = None if timeout is None else time.monotonic() + timeout
        for reader in readers:
            reader.join(None if deadline is None else max(0.0, deadline - time.monotonic()))
        if any(reader.is_alive() for reader in readers):
            process.kill()
            for reader in readers:
                reader.join()
            process.wait()
            raise subprocess.TimeoutExpired(command, timeout, output="".join(stdout))

        # stop reading the memory before the reap, so that a reused process number is never read
        watched.set()
        watcher.join()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except ChildProcessError:
            # only a stop reaps a process before this thread does
            if _stopping.is_set():
                raise Stopped(f"{command[0]} ended by the stop") from None
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
    except BaseException:
        # a stop raised in this thread must not leave the tool running
        if process.returncode is None:
            process.kill()
            process.wait()
        raise
    finally:
        with _children_lock:
            _children.discard(process)
        watched.set()
    if _stopping.is_set():
        raise Stopped(f"{command[0]} ended by the stop")
    return Finished(command, process.returncode, "".join(stdout), "".join(stderr),
                    usage.ru_utime + usage.ru_stime, peak[0])


def stop_children() -> int:
    """End every tool process of this run and refuse new ones; return how many were running."""
    with _children_lock:
        _stopping.set()
        running = [process for process in _children if process.poll() is None]
        for process in running:
            process.kill()
    for process in running:
        process.wait()
    return len(running)


def clock_text(seconds: float) -> str:
    seconds = int(round(seconds))
    if seconds < 60:
        return f"{seconds} s"
    return f"{seconds // 60} min {seconds % 60:02d} s"


class Progress:
    """Decks and points done of all, elapsed time and an estimate of what is left."""

    def __init__(self, label: str, decks: int, points: int, say: Callable[[str], None], every: float = 5.0,
                 clock: Callable[[], float] = time.monotonic, scope: str = "", unit: str = "points"):
        if decks < 1 or points < 1:
            raise ValueError(f"{label}: nothing to run ({decks} decks, {points} {unit})")
        self.label = label
        # what the estimate of the time left covers, when it is not the whole run
        self.scope = scope
        self.unit = unit
        self.decks = decks
        self.points = points
        self.say = say
        self.every = every
        self.clock = clock
        self.start = clock()
        self.last = self.start
        self.decks_done = 0
        self.points_done = 0

    def line(self) -> str:
        elapsed = self.clock() - self.start
        text = (f"{self.label}: {self.decks_done} of {self.decks} decks, {self.points_done} of {self.points} "
                f"{self.unit}, {clock_text(elapsed)} elapsed")
        if self.points_done == self.points:
            return text + ", done"
        if self.points_done:
            left = elapsed * (self.points - self.points_done) / self.points_done
            return text + f", about {clock_text(left)} left{self.scope}"
        return text

    def deck_done(self, points: int) -> None:
        self.decks_done += 1
        self.points_done += points
        if self.decks_done > self.decks or self.points_done > self.points:
            raise ValueError(f"{self.label}: more done than planned")

        # a line a deck, but never more often than every few seconds, and always the last one
        now = self.clock()
        if self.decks_done == self.decks or now - self.last >= self.every:
            self.last = now
            self.say(self.line())


@dataclass
class Job:
    name: str
    deck: str
    folder: Path
    expect: Sequence[str]
    spiceinit: Path
    result: dict[str, float] = field(default_factory=dict)
    seconds: float = 0.0
    cpu_seconds: float = 0.0
    peak_kb: int = 0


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
    try:
        process = run_process(["ngspice", "-b", "deck.sp"], job.folder, environment)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    job.seconds = time.perf_counter() - start
    job.cpu_seconds = process.cpu_seconds
    job.peak_kb = process.peak_kb
    (job.folder / "ngspice.log").write_text(process.stdout + "\n" + process.stderr)

    if process.returncode != 0:
        raise SpiceError(f"{job.name}: ngspice exit {process.returncode} (see {job.folder / 'ngspice.log'})")
    check_output(process.stdout, process.stderr, job.name)
    job.result = parse_values(process.stdout, job.expect, job.name)
    return job


def run_all(jobs: Sequence[Job], workers: int, progress: Callable[[Job], None] | None = None) -> list[Job]:
    """Run the jobs on a pool of workers and return them in their own order."""
    if workers < 1:
        raise SpiceError(f"--jobs must be at least 1, not {workers}")
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise SpiceError("two jobs share a name")

    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        pending = {pool.submit(run, job) for job in jobs}
        while pending:
            finished, pending = wait(pending, return_when=FIRST_COMPLETED)
            for future in finished:
                job = future.result()
                if progress:
                    progress(job)
    except BaseException as error:
        # a failed deck or a stop ends the runs still going, so nothing waits for them
        stop_children()
        pool.shutdown(wait=True, cancel_futures=True)
        if isinstance(error, Exception) and not isinstance(error, Stopped):
            _stopping.clear()
        raise
    pool.shutdown(wait=True)
    return list(jobs)
