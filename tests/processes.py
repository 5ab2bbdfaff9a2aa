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


def stop_when_running(process, folder: Path, number: int, polls: int) -> tuple[str, str]:
    """Send a signal once a tool runs inside the folder, and return what the process printed."""
    import time

    for _ in range(polls):
        if running_in(folder) or process.poll() is not None:
            break
        time.sleep(0.01)
    assert running_in(folder), "no ngspice run started"
    process.send_signal(number)
    stdout, stderr = process.communicate(timeout=120)
    print(stdout, stderr)
    assert process.returncode == 128 + number
    return stdout, stderr
