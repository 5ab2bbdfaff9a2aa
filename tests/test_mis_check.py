"""Skew-deck check command tests"""

import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from processes import running_in, stop_when_running

ROOT = Path(__file__).resolve().parent.parent
PROG = "python -m urma.mis"
# the complex library of 12ed1df cut to sg13g2_a21oi_1
CASE_LIBRARY = ROOT / "tests" / "cases" / "mis" / "urma_complex_tt_1p20V_27C.lib"


def check(*words, env_changes=None, env_unset=()):
    environment = dict(os.environ)
    environment.update(env_changes or {})
    for name in env_unset:
        environment.pop(name, None)
    print(f"running {PROG} {' '.join(words)}")
    result = subprocess.run([sys.executable, "-m", "urma.mis", *words], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def one_line_refusal(result):
    assert result.returncode == 2
    assert result.stderr.startswith(f"{PROG}: ")
    assert result.stderr.count("\n") == 1 and "Traceback" not in result.stderr
    assert result.stdout == ""


def with_library(build: Path) -> Path:
    """A build folder that holds the complex library of the case at tt_1p20V_27C."""
    folder = build / "lib" / "tt_1p20V_27C"
    folder.mkdir(parents=True)
    shutil.copy(CASE_LIBRARY, folder / CASE_LIBRARY.name)
    return folder / CASE_LIBRARY.name


# arguments

@pytest.mark.parametrize("words, says", [
    (["--cells", "nokit"], "nokit is not a cell of this project's libraries"),
    (["--cells", "sg13g2_a21oi_1", "sg13g2_a21oi_1"], "cell sg13g2_a21oi_1 is named more than once"),
    (["--corner", "nokit"], "invalid choice: 'nokit'"),
    (["--jobs", "0"], "must be at least 1, not 0"),
    (["--jobs", "two"], "'two' is not a whole number"),
])
def test_a_bad_argument_is_refused_in_one_line_before_anything_runs(tmp_path, words, says):
    build = tmp_path / "build"
    result = check("--check", "--build", str(build), *words)
    one_line_refusal(result)
    assert says in result.stderr
    assert not build.exists()


def test_the_check_flag_is_required():
    result = check("--cells", "sg13g2_a21oi_1")
    one_line_refusal(result)
    assert "the following arguments are required: --check" in result.stderr


def test_a_build_folder_that_is_a_file_is_refused(tmp_path):
    build = tmp_path / "build"
    build.write_text("not a folder\n")
    result = check("--check", "--build", str(build))
    one_line_refusal(result)
    assert result.stderr == f"{PROG}: --build {build} is a file, not a folder\n"
    assert build.read_text() == "not a folder\n"


def test_a_build_folder_under_a_file_is_refused(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder\n")
    result = check("--check", "--build", str(blocker / "build"))
    one_line_refusal(result)
    assert f"{blocker} is a file, not a folder" in result.stderr


@pytest.mark.parametrize("value, says", [(None, "PDK_ROOT is not set"), ("", "PDK_ROOT is set but empty"),
                                         ("nokit", "nokit")])
def test_an_unset_empty_or_wrong_pdk_root_is_refused_in_one_line(tmp_path, value, says):
    build = tmp_path / "build"
    with_library(build)
    if value is None:
        result = check("--check", "--build", str(build), "--cells", "sg13g2_a21oi_1", env_unset=("PDK_ROOT",))
    else:
        value = str(tmp_path / value) if value else value
        result = check("--check", "--build", str(build), "--cells", "sg13g2_a21oi_1", env_changes={"PDK_ROOT": value})
    one_line_refusal(result)
    assert says in result.stderr
    assert not (build / "check").exists()


def test_a_missing_ngspice_is_refused(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    result = check("--check", "--build", str(tmp_path / "build"), env_changes={"PATH": str(folder)})
    one_line_refusal(result)
    assert "ngspice is not on PATH" in result.stderr


# libraries

def test_a_missing_library_fails_the_cell_and_says_what_makes_it(tmp_path):
    build = tmp_path / "build"
    result = check("--check", "--build", str(build), "--cells", "sg13g2_a21oi_1", "--jobs", "1")
    library = build / "lib" / "tt_1p20V_27C" / "urma_complex_tt_1p20V_27C.lib"
    assert result.returncode == 1
    assert result.stdout == f"skew decks of sg13g2_a21oi_1: FAILED (no library {library})\n"
    assert result.stderr == (f"{PROG}: no library {library}: run `urma nominal --corner tt_1p20V_27C "
                             f"--build {build}` first\n")
    assert not build.exists()


def test_each_missing_library_is_named_once(tmp_path):
    build = tmp_path / "build"
    result = check("--check", "--build", str(build), "--corner", "tt_1p20V_125C",
                   "--cells", "sg13g2_a21oi_1", "sg13g2_o21ai_1", "n2_a21oi_1")
    assert result.returncode == 1
    assert result.stdout.count(": FAILED (no library ") == 3
    lines = result.stderr.splitlines()
    assert len(lines) == 2 and "Traceback" not in result.stderr
    assert "urma_complex_tt_1p20V_125C.lib" in lines[0] and "urma_nand2_tt_1p20V_125C.lib" in lines[1]
    assert all("run `urma nominal --corner tt_1p20V_125C" in line for line in lines)


def test_the_default_build_folder_names_the_make_target(tmp_path, monkeypatch):
    from urma import cli

    monkeypatch.setattr(cli, "ROOT", tmp_path)
    problem = cli.missing_library(tmp_path / "build", "tt_1p20V_27C", "nand2")
    print(problem)
    assert problem == (f"no library {tmp_path / 'build' / 'lib' / 'tt_1p20V_27C' / 'urma_nand2_tt_1p20V_27C.lib'}: "
                       "run `urma nominal --corner tt_1p20V_27C` first, or `make libraries` for the cells of the "
                       "CI sample")


def test_a_garbled_library_fails_the_cell_without_a_traceback(tmp_path):
    build = tmp_path / "build"
    with_library(build).write_text("library (urma_complex_tt_1p20V_27C) {\n  cell (sg13g2_a21oi_1 {\n")
    result = check("--check", "--build", str(build), "--cells", "sg13g2_a21oi_1", "--jobs", "1")
    assert result.returncode == 1
    assert result.stdout.startswith("skew decks of sg13g2_a21oi_1: FAILED (")
    assert "Traceback" not in result.stderr


def test_a_cell_with_its_library_passes(tmp_path):
    build = tmp_path / "build"
    with_library(build)
    result = check("--check", "--build", str(build), "--cells", "sg13g2_a21oi_1", "--jobs", "2")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("skew decks of sg13g2_a21oi_1: PASSED (stack order of ")
    assert result.stderr == ""


# stops

@pytest.mark.parametrize("number", [signal.SIGINT, signal.SIGTERM])
def test_a_stop_ends_the_ngspice_runs_in_one_line(tmp_path, number):
    build = tmp_path / "build"
    with_library(build)
    print(f"starting the check of sg13g2_a21oi_1, to stop it with {signal.Signals(number).name}")
    process = subprocess.Popen([sys.executable, "-m", "urma.mis", "--check", "--cells", "sg13g2_a21oi_1",
                                "--jobs", "2", "--build", str(build)], cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True)

    # stop it once ngspice runs in the check folder
    stdout, stderr = stop_when_running(process, build / "check", number, 3000)
    assert stderr == (f"{PROG}: stopped by {signal.Signals(number).name}, its tool runs ended; "
                      "no library or report of this run written\n")
    assert "PASSED" not in stdout
    assert not running_in(build)
