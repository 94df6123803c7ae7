from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

TCL = Path(__file__).resolve().parent.parent / "tcl" / "write_netlist.tcl"
FILES = {"6_final.def": "xtblock.def", "6_final.gds": "xtblock.gds", "6_final.spef": "xtblock.openrcx.spef",
         "6_final.sdc": "xtblock.sdc"}


def copy_block(results: Path, target: Path) -> None:
    target.mkdir(parents=True, exist_ok=True)
    for source, name in FILES.items():
        if not (results / source).is_file():
            raise FileNotFoundError(f"{results / source}: the flow did not write it")
        shutil.copyfile(results / source, target / name)
    env = dict(os.environ, ODB=str(results / "6_final.odb"), OUT=str(target / "xtblock.v"))
    run = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(TCL)], env=env,
                         capture_output=True, text=True)
    if run.returncode != 0 or "[ERROR" in run.stdout:
        raise RuntimeError(f"openroad could not write the netlist:\n{run.stdout}\n{run.stderr}")


if __name__ == "__main__":
    copy_block(Path(sys.argv[1]), Path(sys.argv[2]))
