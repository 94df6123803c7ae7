from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

from isocross.block.block import def_design, read_block

TCL = Path(__file__).resolve().parents[2] / "tcl" / "write_netlist.tcl"
SUFFIXES = {"6_final.def": "def", "6_final.gds": "gds", "6_final.spef": "openrcx.spef", "6_final.sdc": "sdc"}


def copy_block(results: Path, target: Path) -> Path:
    """The flow's routed files as a block folder, each named after the design in the DEF."""
    results, target = Path(results), Path(target)
    for source in (*SUFFIXES, "6_final.odb"):
        if not (results / source).is_file():
            raise FileNotFoundError(f"{results / source}: the flow did not write it")
    top, _ = def_design(results / "6_final.def")

    # a DEF of another name left in the folder would make it a folder of two blocks
    target.mkdir(parents=True, exist_ok=True)
    others = [path.name for path in target.glob("*.def") if path.name != f"{top}.def"]
    if others:
        raise FileExistsError(f"{target}: holds {', '.join(others)}, and a block folder holds one DEF ({top}.def)")

    for source, suffix in SUFFIXES.items():
        shutil.copyfile(results / source, target / f"{top}.{suffix}")
    env = dict(os.environ, ODB=str(results / "6_final.odb"), OUT=str(target / f"{top}.v"))
    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(TCL)], env=env,
                         capture_output=True, text=True)
    if run.returncode != 0 or "[ERROR" in run.stdout:
        raise RuntimeError(f"openroad could not write the netlist:\n{run.stdout}\n{run.stderr}")
    read_block(target)
    return target


if __name__ == "__main__":
    copy_block(Path(sys.argv[1]), Path(sys.argv[2]))
