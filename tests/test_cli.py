"""Command line tests"""

import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from processes import running_in

ROOT = Path(__file__).resolve().parent.parent


def urma(*words, env_changes=None, cwd=ROOT):
    import os
    environment = dict(os.environ)
    environment.update(env_changes or {})
    return subprocess.run([sys.executable, "-m", "urma", *words], cwd=cwd, env=environment,
                          capture_output=True, text=True)


def test_missing_kit_gives_a_clear_error_and_writes_nothing(tmp_path):
    build = tmp_path / "build"
    result = urma("nominal", "--build", str(build), "--jobs", "1", env_changes={"PDK_ROOT": str(tmp_path / "nokit")})
    print(result.stderr)
    assert result.returncode == 2
    assert result.stderr.startswith("urma nominal: ")
    assert "Traceback" not in result.stderr
    assert not build.exists()


def test_garbled_kit_liberty_gives_a_clear_error_and_writes_nothing(tmp_path):
    from urma import kit

    # a copy of the kit layout whose typical Liberty is cut short in its header
    real = kit.kit_paths()
    fake = tmp_path / "pdk" / "ihp-sg13g2"
    for path in (real.spice, real.lef, real.verilog, real.spiceinit):
        target = fake / path.relative_to(real.root)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes(path.read_bytes())
    (fake / real.models.relative_to(real.root)).mkdir(parents=True, exist_ok=True)
    liberty = fake / real.liberty.relative_to(real.root)
    liberty.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_text(real.liberty.read_text()[:1500])

    build = tmp_path / "build"
    result = urma("nominal", "--build", str(build), "--jobs", "1", env_changes={"PDK_ROOT": str(tmp_path / "pdk")})
    print(result.stderr)
    assert result.returncode == 2
    assert "urma nominal: " in result.stderr and "Traceback" not in result.stderr
    assert not build.exists()


def test_unknown_corner_is_refused():
    result = urma("nominal", "--corner", "ff_9V_0C")
    assert result.returncode == 2
    assert "invalid choice" in result.stderr


def test_checks_without_built_libraries_fail_clearly(tmp_path):
    for command in ("loads", "paths"):
        result = urma(command, "--build", str(tmp_path / "build"), "--jobs", "1")
        print(result.stderr)
        assert result.returncode == 2
        assert result.stderr.startswith(f"urma {command}: ")
        assert "Traceback" not in result.stderr


def test_garbled_library_fails_the_effective_load_check(tmp_path):
    folder = tmp_path / "build" / "lib" / "tt_1p20V_27C"
    folder.mkdir(parents=True)
    (folder / "urma_complex_tt_1p20V_27C.lib").write_text("library (x) {\n  cell (a) {\n")
    result = urma("loads", "--build", str(tmp_path / "build"), "--jobs", "1")
    print(result.stderr)
    assert result.returncode == 2
    assert "cannot parse urma_complex_tt_1p20V_27C.lib" in result.stderr


def one_line_refusal(result, command):
    print(result.stderr)
    assert result.returncode == 2
    assert result.stderr.startswith(f"urma {command}: ")
    assert result.stderr.count("\n") == 1 and "Traceback" not in result.stderr


@pytest.mark.parametrize("words, says", [
    (["--cells", "sg13g2_nosuch_1"], "sg13g2_nosuch_1 is not a cell"),
    (["--cells", "sg13g2_nor2_1"], "sg13g2_nor2_1 is not a cell"),
    (["--cells", "sg13g2_inv_1", "sg13g2_inv_1"], "sg13g2_inv_1 is named more than once"),
    (["--corner", "tt_1p20V_27C", "--corner", "tt_1p20V_27C"], "tt_1p20V_27C is named more than once"),
    (["--corner", "nokit_tt"], "invalid choice"),
    (["--jobs", "0"], "must be at least 1, not 0"),
    (["--jobs", "two"], "not a whole number"),
])
def test_a_bad_argument_is_refused_in_one_line_and_nothing_is_written(tmp_path, words, says):
    build = tmp_path / "build"
    result = urma("nominal", "--build", str(build), *words)
    one_line_refusal(result, "nominal")
    assert says in result.stderr
    assert not build.exists()


def test_a_cell_outside_the_project_is_refused_by_the_netlist_command_too(tmp_path):
    result = urma("netlists", "--build", str(tmp_path / "build"), "--cells", "sg13g2_nor2_1")
    one_line_refusal(result, "netlists")
    assert not (tmp_path / "build").exists()


def test_an_option_a_command_does_not_use_is_refused(tmp_path):
    result = urma("downstream", "--build", str(tmp_path / "build"), "--jobs", "2")
    print(result.stderr)
    assert result.returncode == 2 and "unrecognized arguments: --jobs 2" in result.stderr


def tools_folder(tmp_path, *tools):
    """A PATH folder that holds only the named tools."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in tools:
        (folder / tool).symlink_to(shutil.which(tool))
    return str(folder)


@pytest.mark.parametrize("command, present, absent", [
    ("nominal", (), "ngspice"),
    ("loads", (), "ngspice"),
    ("paths", ("ngspice",), "sta"),
    ("downstream", ("sta",), "yosys"),
    ("downstream", ("yosys",), "sta"),
])
def test_a_missing_tool_is_refused_before_anything_is_written(tmp_path, command, present, absent):
    build = tmp_path / "build"
    result = urma(command, "--build", str(build), env_changes={"PATH": tools_folder(tmp_path, *present)})
    one_line_refusal(result, command)
    assert f"{absent} is not on PATH" in result.stderr
    assert not build.exists()


def test_help_lists_every_cell_and_corner():
    from urma.cells import LIBRARIES
    from urma.corners import CORNERS

    text = " ".join(urma("nominal", "--help").stdout.split())
    for name in [*CORNERS, *(cell for cells in LIBRARIES.values() for cell in cells)]:
        assert name in text


def test_downstream_without_libraries_fails_in_one_line(tmp_path):
    result = urma("downstream", "--build", str(tmp_path / "build"))
    one_line_refusal(result, "downstream")
    assert "no Liberty" in result.stderr


# stops

def earlier_outputs(build: Path) -> list[Path]:
    """Files of an earlier run that a new run replaces."""
    paths = [build / "lib" / "tt_1p20V_27C" / "urma_complex_tt_1p20V_27C.lib",
             build / "reports" / "nominal_tt_1p20V_27C.md"]
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("from an earlier run\n")
    return paths


@pytest.mark.parametrize("number", [signal.SIGTERM, signal.SIGINT])
def test_a_stop_ends_the_ngspice_runs_and_leaves_no_library(tmp_path, number):
    build = tmp_path / "build"
    earlier = earlier_outputs(build)
    process = subprocess.Popen([sys.executable, "-m", "urma", "nominal", "--cells", "sg13g2_inv_1", "--jobs", "2",
                                "--build", str(build)], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True)

    # wait for the first round's decks, then for ngspice itself
    for line in process.stdout:
        print(line, end="")
        if "simulating" in line:
            break
    for _ in range(500):
        if running_in(build / "work"):
            break
        time.sleep(0.01)
    assert running_in(build / "work"), "no ngspice run started"

    process.send_signal(number)
    stdout, stderr = process.communicate(timeout=120)
    print(stdout, stderr)
    assert process.returncode == 128 + number
    assert f"stopped by {signal.Signals(number).name}" in stderr and "Traceback" not in stderr
    assert not running_in(build)
    assert not [path for path in earlier if path.exists()]
    assert not list(build.rglob("*.lib")) and not list(build.rglob("*.md"))


def test_two_runs_on_different_workers_and_folders_write_the_same_bytes(tmp_path):
    runs = {jobs: tmp_path / f"build_{jobs}" for jobs in (1, 2)}
    processes = [subprocess.Popen([sys.executable, "-m", "urma", "nominal", "--cells", "sg13g2_inv_1",
                                   "--jobs", str(jobs), "--build", str(build)], cwd=ROOT, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True) for jobs, build in runs.items()]
    for process in processes:
        stdout, _ = process.communicate(timeout=600)
        print(stdout)
        assert process.returncode == 0

    written = [(build / "lib" / "tt_1p20V_27C" / "urma_complex_tt_1p20V_27C.lib").read_bytes()
               for build in runs.values()]
    assert written[0] == written[1]
    first = written[0].decode().splitlines()[0]
    print(first)
    assert "generated by `urma nominal --corner tt_1p20V_27C --cells sg13g2_inv_1` at commit " in first
    assert "--jobs" not in first and str(tmp_path) not in first


def test_a_build_folder_that_cannot_be_made_fails_in_one_line():
    result = urma("netlists", "--build", "/proc/urma", "--cells", "sg13g2_inv_1")
    one_line_refusal(result, "netlists")
    assert "cannot use /proc/urma" in result.stderr


def test_a_build_folder_that_is_a_file_is_refused(tmp_path):
    build = tmp_path / "build"
    build.write_text("not a folder\n")
    result = urma("nominal", "--build", str(build), "--cells", "sg13g2_inv_1")
    one_line_refusal(result, "nominal")
    assert "is a file, not a folder" in result.stderr
    assert build.read_text() == "not a folder\n"


def test_a_release_report_without_its_runs_fails_in_one_line(tmp_path):
    build = tmp_path / "build"
    result = urma("release-report", "--build", str(build))
    one_line_refusal(result, "release-report")
    assert "nominal_tt_1p20V_27C.md (run urma nominal at tt_1p20V_27C first)" in result.stderr

    # with the nominal report and library but no sign-off run, the reference table is missing
    (build / "reports").mkdir(parents=True)
    (build / "reports" / "nominal_tt_1p20V_27C.md").write_text("# Nominal characterisation at tt_1p20V_27C\n")
    (build / "lib" / "tt_1p20V_27C").mkdir(parents=True)
    library = ROOT / "tests" / "cases" / "loads" / "two_cells.lib"
    (build / "lib" / "tt_1p20V_27C" / "urma_complex_tt_1p20V_27C.lib").write_text(library.read_text())
    result = urma("release-report", "--build", str(build), "--signoff", str(tmp_path / "signoff"))
    one_line_refusal(result, "release-report")
    assert "cannot read sign-off's reference table" in result.stderr
    assert not (build / "reports" / "release_tt_1p20V_27C.md").exists()
