# Python 3.11 finder

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "find_python.sh"
BASH = shutil.which("bash")


def fake_python(folder, name, version, tkinter):
    """A stand-in interpreter that answers the finder's three probes."""
    path = folder / name
    path.write_text("#!/bin/sh\n"
                    'case "$2" in\n'
                    f'  *version_info*) echo {version} ;;\n'
                    f'  *tkinter*) exit {0 if tkinter else 1} ;;\n'
                    f'  *executable*) echo {path} ;;\n'
                    "esac\n")
    path.chmod(0o755)
    return path


def find(folder, home, **extra):
    # Give PATH the stand-ins alone, as the finder needs nothing but the shell's builtins
    return subprocess.run([BASH, str(SCRIPT)], capture_output=True, text=True,
                          env={"PATH": str(folder), "HOME": str(home), **extra})


@pytest.mark.parametrize("version, tkinter", [("3.13", True), ("3.11", False), ("3.12", False)])
def test_no_python_311_with_tkinter_stops_with_one_line(tmp_path, version, tkinter):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake_python(folder, "python3.11", version, tkinter)
    result = find(folder, tmp_path)
    print(f"find python: python3.11 of {version}, tkinter {tkinter}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode == 1 and result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    expected = f"is Python {version}" if version != "3.11" else "is Python 3.11 without tkinter"
    assert f"python3.11 ({folder / 'python3.11'}) {expected}" in result.stderr


def test_first_python_311_with_tkinter_is_named(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake_python(folder, "python3.11", "3.11", False)
    chosen = fake_python(folder, "python3", "3.11", True)
    result = find(folder, tmp_path)
    print(f"find python: {result.stdout.strip()}")
    assert result.returncode == 0 and result.stdout.strip() == str(chosen)


def test_named_interpreter_comes_first(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake_python(folder, "python3.11", "3.11", True)
    named = fake_python(tmp_path, "chosen", "3.11", True)
    result = find(folder, tmp_path, BAMBOO_TANK_PYTHON=str(named))
    print(f"find python: BAMBOO_TANK_PYTHON gives {result.stdout.strip()}")
    assert result.returncode == 0 and result.stdout.strip() == str(named)


def test_no_interpreter_at_all_stops_with_one_line(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    result = find(folder, tmp_path)
    print(f"find python: an empty PATH: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode == 1 and len(result.stderr.strip().splitlines()) == 1
    assert "no python3.11, python3 or python is on PATH" in result.stderr
