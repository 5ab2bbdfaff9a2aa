"""Command line tests"""

import subprocess
import sys
from pathlib import Path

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
