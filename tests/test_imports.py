import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LINT = Path(sys.executable).with_name("lint-imports")
LAYERS = "stages in data-flow order"
SIBLINGS = "no circle among the modules of a subpackage"


def copy_of_package(tmp_path: Path) -> Path:
    shutil.copytree(ROOT / "isocross", tmp_path / "isocross", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", tmp_path / "pyproject.toml")
    return tmp_path


def lint(tree: Path) -> subprocess.CompletedProcess:
    if not LINT.is_file():
        pytest.fail(f"{LINT}: no such command; lint-imports comes with the test extra")
    # the copy goes first on the path, ahead of the editable install of the checkout
    environment = {**os.environ, "PYTHONPATH": str(tree)}
    return subprocess.run([str(LINT), "--config", str(tree / "pyproject.toml"), "--no-cache"], cwd=tree,
                          env=environment, capture_output=True, text=True, timeout=120)


def plant(tree: Path, module: str, line: str) -> None:
    path = tree / module
    path.write_text(path.read_text() + f"\n{line}\n")


def test_contracts_hold_on_the_package(tmp_path):
    run = lint(copy_of_package(tmp_path))
    assert run.returncode == 0, run.stdout + run.stderr
    assert "2 kept, 0 broken" in run.stdout


# an upward import also closes a circle among the subpackages, so it breaks both contracts
@pytest.mark.parametrize("module, line, broken, kept", [
    ("isocross/kit/cells.py", "from isocross.extraction.victims import pin_class", (LAYERS, SIBLINGS), ()),
    ("isocross/kit/liberty.py", "from isocross.kit.cells import driver_of", (SIBLINGS,), (LAYERS,)),
])
def test_planted_import_breaks_its_contract(tmp_path, module, line, broken, kept):
    tree = copy_of_package(tmp_path)
    plant(tree, module, line)
    run = lint(tree)
    assert run.returncode != 0
    for name in broken:
        assert f"{name} BROKEN" in run.stdout
    for name in kept:
        assert f"{name} KEPT" in run.stdout
