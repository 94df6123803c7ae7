import argparse
import re

import pytest

from isocross import cli
from isocross.benches import bench
from isocross.block import block as blocks
from isocross.kit import pdk
from isocross.pending import PendingError
from isocross.reduction.spef import SpefError


def test_subcommands_are_the_built_stages(capsys):
    with pytest.raises(SystemExit) as exit_info:
        cli.main(["--help"])
    assert exit_info.value.code == 0
    listed = capsys.readouterr().out
    for command in ("pins", "sta", "extract", "fit", "reduce", "measure", "bench", "run", "report"):
        assert command in listed


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="unknown corner 'nokit'"):
        cli.main(["sta", "--corner", "nokit"])


def test_corner_all_is_every_kit_corner():
    assert cli.corners("all") == ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"]


def test_block_loads_cover_every_receiver_pin():
    loads = cli.block_loads(blocks.COMMITTED_BLOCK / "xtblock.openrcx.spef")
    for pin in ("dfxtp_1/CLK", "dfxtp_1/D", "dfrtp_4/CLK", "dfrtp_4/D", "dlxtp_1/GATE", "dlxtp_1/D",
                "dlclkp_2/CLK", "dlclkp_2/GATE", "sdfxtp_1/CLK", "sdfxtp_1/D", "sdfxtp_1/SCD", "sdfxtp_1/SCE",
                "edfxtp_1/CLK", "edfxtp_1/D", "edfxtp_1/DE"):
        cell, name = pin.split("/")
        assert (f"sky130_fd_sc_hd__{cell}", name) in loads
    assert all(pin not in ("Q", "X", "Y", "GCLK") for _, pin in loads)


def test_garbled_spef_fails(tmp_path):
    spef = tmp_path / "block.spef"
    spef.write_text('*SPEF "IEEE 1481-1998"\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n*D_NET n1\n')
    with pytest.raises(SpefError, match=r"block\.spef:4"):
        cli.main(["pins", "--spef", str(spef)])


@pytest.mark.slow
def test_sta_reads_the_block(capsys):
    assert cli.main(["sta"]) == 0
    assert "with no warning; every routed net is annotated" in capsys.readouterr().out


# parts not built, from the pending list

def test_not_built_list_follows_the_pending_file(capsys):
    cli.print_not_built(cli.PENDING)
    printed = capsys.readouterr().out
    built = {cell.removeprefix(pdk.LIBRARY + "__") for cell in bench.built_cells()}
    assert {"dfxtp_1", "dlxtp_1", "dlclkp_2"} <= built
    for cell in built:
        assert not re.search(rf"(?<![a-z0-9]){cell}(?!\d)", printed), cell
    assert re.search(r"^  brief:cell:dfrtp_4 +not built: ", printed, re.MULTILINE)


GARBLED = "brief:cell:dfrtp_4  not built: bench xt_dfrtp_4\nnokit:row with no known kind\n"


def test_garbled_pending_file_names_the_line(tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_text(GARBLED)
    with pytest.raises(PendingError, match=rf"^{re.escape(str(path))}:2: key 'nokit:row'"):
        cli.print_not_built(path)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("text, message", [
    (GARBLED, ":2: key 'nokit:row' is none of isocross:, brief:, miss:"),
    (None, ": cannot read the pending list"),
])
def test_run_fails_on_a_bad_pending_file(tmp_path, monkeypatch, capsys, text, message):
    path = tmp_path / "pending"
    if text is not None:
        path.write_text(text)
    monkeypatch.setattr(cli, "PENDING", path)
    for stage in ("extract_block", "reduce_block", "measure_corner"):
        monkeypatch.setattr(cli, stage, lambda *args: None)
    assert cli.run_stages(argparse.Namespace(command="run", tau=None, trials=None), ["tt_025C_1v80"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(f"isocross run: {path}{message}")
