import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# An interpreter that answers like Python 3.11 to the Makefile's version checks.
OLD_PYTHON = """#!/bin/sh
echo 3.11
exit 1
"""


def test_make_names_the_python_to_use_when_it_is_too_old(tmp_path):
    for name in ("Makefile", "requirements.txt"):
        shutil.copy(ROOT / name, tmp_path / name)
    stub = tmp_path / "python3.11"
    stub.write_text(OLD_PYTHON)
    stub.chmod(0o755)

    run = subprocess.run(["make", "venv", f"PYTHON={stub}"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)

    assert run.returncode != 0
    assert f"{stub} is Python 3.11, and requirements.txt needs 3.12 or later" in run.stdout
    assert "make PYTHON=python3.12" in run.stdout
    assert not (tmp_path / ".venv").exists()


def test_make_passes_over_an_old_python3_first_on_path(tmp_path):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    stub = bin_dir / "python3"
    stub.write_text(OLD_PYTHON)
    stub.chmod(0o755)
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")

    run = subprocess.run(["make", "-s", "--eval=show:\n\t@echo $(PYTHON)", "show"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60,
                         env={"PATH": f"{bin_dir}:/usr/bin:/bin", "HOME": str(tmp_path)})

    found = run.stdout.strip()
    assert run.returncode == 0
    assert found and found != "python3"
    version = subprocess.run([found if "/" in found else shutil.which(found, path="/usr/bin:/bin"),
                              "-c", "import sys; print(sys.version_info >= (3, 12))"],
                             capture_output=True, text=True)
    assert version.stdout.strip() == "True"
