"""Command line tests"""

import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from processes import running_in, stop_when_running

ROOT = Path(__file__).resolve().parent.parent


def urma(*words, env_changes=None, env_unset=(), cwd=ROOT):
    environment = dict(os.environ)
    environment.update(env_changes or {})
    for name in env_unset:
        environment.pop(name, None)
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


@pytest.mark.parametrize("command", ["nominal", "netlists"])
@pytest.mark.parametrize("value, says", [(None, "PDK_ROOT is not set"), ("", "PDK_ROOT is set but empty")])
def test_an_unset_or_empty_pdk_root_is_named_and_nothing_is_written(tmp_path, command, value, says):
    build = tmp_path / "build"
    if value is None:
        result = urma(command, "--build", str(build), "--cells", "sg13g2_inv_1", env_unset=("PDK_ROOT",))
    else:
        result = urma(command, "--build", str(build), "--cells", "sg13g2_inv_1", env_changes={"PDK_ROOT": value})
    one_line_refusal(result, command)
    assert result.stderr == f"urma {command}: {says}, so the kit cannot be found\n"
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
    result = urma("paths", "--build", str(tmp_path / "build"), "--jobs", "1")
    print(result.stderr)
    assert result.returncode == 2
    assert result.stderr.startswith("urma paths: ")
    assert "Traceback" not in result.stderr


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


@pytest.mark.parametrize("cores, expected", [({5, 6}, 2), ({3}, 1), (set(range(64)), 64)])
def test_the_worker_count_defaults_to_the_cores_this_process_may_use(monkeypatch, cores, expected):
    from urma import cli

    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(cores))
    for command in ("nominal", "paths"):
        assert cli.parser().parse_args([command]).jobs == expected


def test_the_worker_count_falls_back_to_the_core_count_without_affinity(monkeypatch):
    from urma import cli

    monkeypatch.delattr(os, "sched_getaffinity")
    assert cli.parser().parse_args(["nominal"]).jobs == (os.cpu_count() or 1)


def test_help_gives_the_worker_count_of_a_pinned_process():
    # pinned to one core, as `taskset -c N` pins it
    one = min(os.sched_getaffinity(0))
    result = subprocess.run([sys.executable, "-m", "urma", "nominal", "--help"], cwd=ROOT, capture_output=True,
                            text=True, preexec_fn=lambda: os.sched_setaffinity(0, {one}))
    text = " ".join(result.stdout.split())
    assert result.returncode == 0
    assert "(default: the number of cores that this process may use, which taskset or a container can narrow; " \
           "1 here)" in text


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
    stdout, stderr = stop_when_running(process, build / "work", number, 500)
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


def test_a_build_folder_in_a_place_that_cannot_be_written_is_refused_before_anything_runs(tmp_path):
    # root may write almost anywhere, but not in /proc/sys
    assert not os.access("/proc/sys", os.W_OK | os.X_OK), "this case needs a folder that the user cannot write in"
    result = urma("netlists", "--build", "/proc/sys/urma/build", "--cells", "sg13g2_inv_1")
    one_line_refusal(result, "netlists")
    assert result.stderr == ("urma netlists: cannot use /proc/sys/urma/build as the build folder: it does not exist, "
                             "and this user cannot write in /proc/sys, the nearest folder above it that exists\n")
    assert not os.path.lexists("/proc/sys/urma")


def refuse_access(monkeypatch, folder, bits):
    """Make os.access say no to the given bits of one folder, as it does to a user without those rights."""
    real = os.access

    def access(path, mode, *rest, **options):
        if os.path.abspath(path) == str(folder) and mode & bits:
            return False
        return real(path, mode, *rest, **options)

    monkeypatch.setattr(os, "access", access)


def refusal_in_process(capsys, words):
    from urma import cli

    with pytest.raises(SystemExit) as stopped:
        cli.main(words)
    error = capsys.readouterr().err
    assert stopped.value.code == 2
    assert error.count("\n") == 1
    return error


@pytest.mark.parametrize("bits", [os.W_OK, os.X_OK], ids=["not writable", "not searchable"])
@pytest.mark.parametrize("depth", [0, 1, 3])
def test_a_build_folder_that_cannot_be_made_is_refused_before_anything_is_written(tmp_path, monkeypatch, capsys,
                                                                                 bits, depth):
    # the nearest folder that exists, depth levels above the build folder, lacks one right
    place = tmp_path / "place"
    place.mkdir()
    build = place.joinpath(*(["sub"] * (depth - 1)), "build") if depth else place
    refuse_access(monkeypatch, place, bits)
    error = refusal_in_process(capsys, ["nominal", "--build", str(build), "--cells", "sg13g2_inv_1"])
    if depth:
        assert error == (f"urma nominal: cannot use {build} as the build folder: it does not exist, and this user "
                         f"cannot write in {place}, the nearest folder above it that exists\n")
    else:
        assert error == f"urma nominal: cannot use {build} as the build folder: this user cannot write in it\n"
    assert not list(place.iterdir())


def test_a_build_folder_that_can_be_made_is_accepted_and_not_made_by_the_check(tmp_path, monkeypatch):
    from urma import cli

    # only a folder beside the path lacks the right, so the check passes and creates nothing
    (tmp_path / "beside").mkdir()
    refuse_access(monkeypatch, tmp_path / "beside", os.W_OK | os.X_OK)
    build = tmp_path / "new" / "build"
    top = cli.parser()
    arguments = top.parse_args(["netlists", "--build", str(build)])
    cli.check_arguments(top, arguments)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["beside"]


def test_a_build_folder_under_a_file_is_refused(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder\n")
    result = urma("nominal", "--build", str(blocker / "sub" / "build"), "--cells", "sg13g2_inv_1")
    one_line_refusal(result, "nominal")
    assert result.stderr == (f"urma nominal: cannot use {blocker / 'sub' / 'build'} as the build folder: "
                             f"{blocker} is a file, not a folder\n")
    assert blocker.read_text() == "not a folder\n" and sorted(tmp_path.iterdir()) == [blocker]


def test_a_build_folder_that_is_a_file_is_refused(tmp_path):
    build = tmp_path / "build"
    build.write_text("not a folder\n")
    result = urma("nominal", "--build", str(build), "--cells", "sg13g2_inv_1")
    one_line_refusal(result, "nominal")
    assert "is a file, not a folder" in result.stderr
    assert build.read_text() == "not a folder\n"


NETLISTS_FROM = """\
import sys
from pathlib import Path
import urma.cli as cli
cli.ROOT = Path(sys.argv[1])
sys.exit(cli.main(sys.argv[2:]))
"""


def test_a_garbled_arrangement_line_is_named_by_the_netlist_command_and_nothing_is_written(tmp_path):
    # `urma netlists` reads cells/ under ROOT, so a copy of the project's cells with one line garbled stands in
    root = tmp_path / "root"
    shutil.copytree(ROOT / "cells", root / "cells")
    garbled = ROOT / "tests" / "cases" / "netlist" / "garbled_swapped_subckt.spice"
    shutil.copy(garbled, root / "cells" / "n2_a21oi_1.spice")
    build = tmp_path / "build"
    result = subprocess.run([sys.executable, "-c", NETLISTS_FROM, str(root), "netlists", "--build", str(build)],
                            cwd=ROOT, capture_output=True, text=True)
    one_line_refusal(result, "netlists")
    assert result.stderr == (f"urma netlists: {root / 'cells' / 'n2_a21oi_1.spice'}:5: the last word of the line, "
                             "a12_n, names no subckt defined in the file or the kit (it is a net of n2_a21oi_1, so a "
                             "word may be missing or swapped): XNO y_n sg13g2_nand2_1 b1_n VDD VSS a12_n\n")
    assert not build.exists()

    # the same copy, mended, builds every netlist
    shutil.copy(ROOT / "cells" / "n2_a21oi_1.spice", root / "cells" / "n2_a21oi_1.spice")
    result = subprocess.run([sys.executable, "-c", NETLISTS_FROM, str(root), "netlists", "--build", str(build)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (build / "netlists" / "n2_a21oi_1.spice").is_file()


def test_a_release_report_without_its_runs_fails_in_one_line(tmp_path):
    build = tmp_path / "build"
    result = urma("release-report", "--build", str(build))
    one_line_refusal(result, "release-report")
    assert "nominal_tt_1p20V_27C.md (run urma nominal at tt_1p20V_27C first)" in result.stderr

    # with the nominal report and library but no sign-off run, sign-off's report is missing
    (build / "reports").mkdir(parents=True)
    (build / "reports" / "nominal_tt_1p20V_27C.md").write_text("# Nominal characterisation at tt_1p20V_27C\n")
    (build / "lib" / "tt_1p20V_27C").mkdir(parents=True)
    library = ROOT / "tests" / "cases" / "loads" / "two_cells.lib"
    (build / "lib" / "tt_1p20V_27C" / "urma_complex_tt_1p20V_27C.lib").write_text(library.read_text())
    result = urma("release-report", "--build", str(build), "--signoff", str(tmp_path / "signoff"))
    one_line_refusal(result, "release-report")
    assert "cannot read sign-off's report" in result.stderr
    assert not (build / "reports" / "release_tt_1p20V_27C.md").exists()


@pytest.mark.parametrize("words, says", [
    (["--pairs", "nor2_1"], "invalid choice"),
    (["--pairs", "a21oi_1", "a21oi_1"], "pair a21oi_1 is named more than once"),
    (["--jobs", "0"], "must be at least 1, not 0"),
])
def test_a_bad_comparison_argument_is_refused_in_one_line(tmp_path, words, says):
    build = tmp_path / "build"
    result = urma("compare", "--build", str(build), "--out", str(tmp_path / "comparison.md"), *words)
    one_line_refusal(result, "compare")
    assert says in result.stderr
    assert not build.exists()


def test_a_comparison_without_ngspice_is_refused(tmp_path):
    result = urma("compare", "--build", str(tmp_path / "build"), env_changes={"PATH": tools_folder(tmp_path)})
    one_line_refusal(result, "compare")
    assert "ngspice is not on PATH" in result.stderr


def test_histograms_without_a_sign_off_run_fail_in_one_line(tmp_path):
    build = tmp_path / "build"
    result = urma("histograms", "--build", str(build), "--signoff", str(tmp_path / "signoff"))
    one_line_refusal(result, "histograms")
    assert "cannot read sign-off's report" in result.stderr
    assert not (build / "reports" / "histograms.md").exists()


def test_derates_without_fits_fail_in_one_line_and_write_nothing(tmp_path):
    build = tmp_path / "build"
    result = urma("derate", "--build", str(build), "--pairs", "a21oi_1", "--jobs", "1")
    one_line_refusal(result, "derate")
    assert "run urma mis first" in result.stderr
    assert not (build / "sdc").exists() and not (build / "reports" / "mis_derates.md").exists()


@pytest.mark.parametrize("words, says", [
    (["--pairs", "nokit_1"], "invalid choice"), (["--pairs", "a21oi_1", "a21oi_1"], "named more than once"),
    (["--jobs", "0"], "must be at least 1, not 0"), (["--corner", "nokit_tt"], "invalid choice"),
])
def test_a_bad_derate_argument_is_refused_in_one_line(tmp_path, words, says):
    result = urma("derate", "--build", str(tmp_path / "build"), *words)
    one_line_refusal(result, "derate")
    assert says in result.stderr


# defaults that follow --build

@pytest.mark.parametrize("command, option, inside", [
    ("compare", "out", ("reports", "comparison.md")),
    ("histograms", "signoff", ("signoff", "urma")),
    ("release-report", "signoff", ("signoff", "urma-release")),
])
def test_report_and_sign_off_defaults_follow_the_build_folder(tmp_path, command, option, inside):
    from urma import cli

    top = cli.parser()
    for words, build in (([command, "--build", str(tmp_path / "build")], tmp_path / "build"),
                         ([command], cli.ROOT / "build")):
        arguments = top.parse_args(words)
        cli.follow_build(arguments)
        print(f"{' '.join(words)}: --{option} {getattr(arguments, option)}")
        assert getattr(arguments, option) == build.joinpath(*inside)

    # a value given stays as given
    arguments = top.parse_args([command, "--build", str(tmp_path / "build"), f"--{option}", str(tmp_path / "mine")])
    cli.follow_build(arguments)
    assert getattr(arguments, option) == tmp_path / "mine"
    help_text = " ".join(top.commands[command].format_help().split())
    assert f"(default: {'/'.join(inside)} in the build folder)" in help_text


def test_histograms_read_the_sign_off_run_of_their_own_build_folder(tmp_path):
    build = tmp_path / "build"
    result = urma("histograms", "--build", str(build))
    one_line_refusal(result, "histograms")
    assert f"cannot read sign-off's report {build / 'signoff' / 'urma'}" in result.stderr


# the report file of the comparison

def test_a_report_file_in_a_missing_folder_is_refused_before_anything_runs(tmp_path):
    build = tmp_path / "build"
    out = tmp_path / "nofolder" / "comparison.md"
    result = urma("compare", "--build", str(build), "--out", str(out), "--pairs", "a21oi_1", "--jobs", "1")
    one_line_refusal(result, "compare")
    assert result.stderr == f"urma compare: --out {out}: the folder {out.parent} does not exist\n"
    assert not build.exists() and not out.parent.exists()


def test_a_report_file_that_is_a_folder_or_under_a_file_is_refused(tmp_path):
    build = tmp_path / "build"
    result = urma("compare", "--build", str(build), "--out", str(tmp_path))
    one_line_refusal(result, "compare")
    assert result.stderr == f"urma compare: --out {tmp_path} is a folder, not a file\n"

    blocker = tmp_path / "file"
    blocker.write_text("not a folder\n")
    result = urma("compare", "--build", str(build), "--out", str(blocker / "comparison.md"))
    one_line_refusal(result, "compare")
    assert result.stderr == f"urma compare: --out {blocker / 'comparison.md'}: {blocker} is a file, not a folder\n"
    assert not build.exists()


def test_a_report_file_in_a_folder_that_cannot_be_written_is_refused(tmp_path, monkeypatch, capsys):
    place = tmp_path / "place"
    place.mkdir()
    refuse_access(monkeypatch, place, os.W_OK)
    error = refusal_in_process(capsys, ["compare", "--build", str(tmp_path / "build"),
                                        "--out", str(place / "comparison.md")])
    print(error)
    assert error == f"urma compare: --out {place / 'comparison.md'}: this user cannot write in {place}\n"
    assert not (tmp_path / "build").exists()


def test_a_failed_write_names_the_file_and_leaves_no_partial_file(tmp_path):
    from urma import output

    # a folder in the file's place makes the rename fail
    target = tmp_path / "comparison.md"
    (target / "inside").mkdir(parents=True)
    with pytest.raises(OSError) as failed:
        output.write_text(target, "text\n")
    print(failed.value)
    assert failed.value.filename == str(target)
    assert ".partial" not in str(failed.value)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["comparison.md"]


# runs whose inputs are missing

def planted_libraries(build: Path, present: list[tuple[str, str]]) -> None:
    for corner, library in present:
        path = build / "lib" / corner / f"urma_{library}_{corner}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("planted for a test\n")


@pytest.mark.parametrize("command, words", [
    ("mis", ["--pairs", "a21oi_1", "--jobs", "1"]),
    ("paths", ["--jobs", "1"]),
])
def test_a_run_without_its_library_names_it_and_the_command_that_makes_it(tmp_path, command, words):
    build = tmp_path / "build"
    result = urma(command, "--build", str(build), *words)
    one_line_refusal(result, command)
    library = build / "lib" / "tt_1p20V_27C" / "urma_complex_tt_1p20V_27C.lib"
    assert result.stderr == (f"urma {command}: no library {library}: run `urma nominal --corner tt_1p20V_27C "
                             f"--build {build}` first\n")
    assert not build.exists()


@pytest.mark.parametrize("command, words", [
    ("mis", ["--pairs", "a21oi_1", "--jobs", "1"]),
    ("paths", ["--jobs", "1"]),
    ("derate", ["--pairs", "a21oi_1", "--jobs", "1"]),
])
def test_a_library_missing_at_the_last_corner_is_found_before_the_first_corner_runs(tmp_path, command, words):
    build = tmp_path / "build"
    planted_libraries(build, [("tt_1p20V_27C", "complex"), ("tt_1p20V_27C", "nand2"), ("tt_1p20V_125C", "complex")])
    if command == "derate":
        for corner in ("tt_1p20V_27C", "tt_1p20V_125C"):
            fits = build / "mis" / corner / "fits.json"
            fits.parent.mkdir(parents=True)
            fits.write_text(FITS.replace("CORNER", corner))
    result = urma(command, "--build", str(build), "--corner", "tt_1p20V_27C", "--corner", "tt_1p20V_125C", *words)
    one_line_refusal(result, command)
    assert "urma_nand2_tt_1p20V_125C.lib: run `urma nominal --corner tt_1p20V_125C" in result.stderr
    assert sorted(path.name for path in build.iterdir()) == (["lib", "mis"] if command == "derate" else ["lib"])


# fits.json of urma mis

FITS = ('{"corner": "CORNER", "cells": {}, "slews": [0.0186, 0.3294], "loads": [0.001, 0.0038], '
        '"delay_ratios": [], "delay_left_out": []}\n')


@pytest.fixture
def handlers():
    """Restore this process's signal handlers and tool runs after an in-process command."""
    from urma import spice

    saved = {number: signal.getsignal(number) for number in (signal.SIGINT, signal.SIGTERM)}
    yield
    for number, handler in saved.items():
        signal.signal(number, handler)
    spice._stopping.clear()


def test_a_mis_run_removes_the_fits_of_an_earlier_run_before_it_simulates(tmp_path, monkeypatch, capsys, handlers):
    from urma import cli, mis

    build = tmp_path / "build"
    planted_libraries(build, [("tt_1p20V_27C", "complex"), ("tt_1p20V_27C", "nand2")])
    fits = build / "mis" / "tt_1p20V_27C" / "fits.json"
    fits.parent.mkdir(parents=True)
    fits.write_text(FITS.replace("CORNER", "tt_1p20V_27C"))

    # the sweep only notes what it would have found
    seen = []

    def sweep(*arguments, **options):
        seen.append(fits.exists())
        raise mis.MisError("stopped here by the test")

    monkeypatch.setattr(mis, "run_mis", sweep)
    status = cli.main(["mis", "--build", str(build), "--pairs", "a21oi_1", "--jobs", "1"])
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert status == 2 and captured.err == "urma mis: stopped here by the test\n"
    assert seen == [False] and not fits.exists()
    assert f"removed the earlier {fits}" in captured.out


def test_a_stop_names_the_fits_written_before_it(tmp_path, monkeypatch, capsys, handlers):
    from urma import cli, output
    from urma.spice import Stopped

    monkeypatch.setattr(output, "WRITTEN", [])
    monkeypatch.setattr(output, "PLANNED", set())
    fits = tmp_path / "build" / "mis" / "tt_1p20V_27C" / "fits.json"
    netlist = tmp_path / "build" / "mis" / "tt_1p20V_27C" / "netlists" / "sg13g2_a21oi_1.spice"

    def run() -> int:
        output.remove_earlier([fits])
        output.write_text(netlist, "* a flat netlist, not an output\n")
        output.write_text(fits, FITS)
        raise Stopped("SIGTERM", signal.SIGTERM)

    status = cli.run_command("urma mis", run)
    error = capsys.readouterr().err
    print(error)
    assert status == 143
    assert error == f"urma mis: stopped by SIGTERM, its tool runs ended; written before the stop: {fits}\n"


@pytest.mark.parametrize("text, says", [(None, "No such file or directory (run urma mis first)"),
                                        ('{"corner": "tt_1p20V_27C", "cells": ', "is not JSON")])
def test_derates_refuse_missing_or_garbled_fits_in_one_line(tmp_path, text, says):
    from urma.derate import DerateError, read_fits

    build = tmp_path / "build"
    fits = build / "mis" / "tt_1p20V_27C" / "fits.json"
    if text is not None:
        fits.parent.mkdir(parents=True)
        fits.write_text(text)
    with pytest.raises(DerateError) as refused:
        read_fits(fits)
    print(refused.value)
    assert str(fits) in str(refused.value) and says in str(refused.value)

    result = urma("derate", "--build", str(build), "--pairs", "a21oi_1", "--jobs", "1")
    one_line_refusal(result, "derate")
    assert str(fits) in result.stderr and says in result.stderr
    assert not (build / "sdc").exists() and not (build / "reports").exists()


# threshold variability

@pytest.mark.parametrize("words, says", [
    (["--pairs", "a21oi_1", "--cells", "n2_o21ai_1"], "n2_o21ai_1 is not an arrangement of the pairs a21oi_1"),
    (["--pairs", "a21oi_1", "--cells", "sg13g2_a21oi_1", "--seeds", "n2_a21oi_1"],
     "n2_a21oi_1 has seeds but is not a cell of the run"),
    (["--pairs", "a21oi_1", "--samples", "0"], "must be at least 1"),
    (["--pairs", "a21oi_1", "--publish", "README.md"], "--publish README.md is not a folder"),
    (["--pairs", "a21oi_1"], "(run urma vth first)"),
])
def test_a_variability_run_that_cannot_be_made_fails_in_one_line(tmp_path, words, says):
    build = tmp_path / "build"
    result = urma("variability", "--build", str(build), "--jobs", "1", *words)
    print(result.stderr)
    assert result.returncode == 2
    assert says in result.stderr
    assert "Traceback" not in result.stderr
    assert not (build / "variability").exists()
