import hashlib
import re
import shutil

import numpy as np
import pytest

from isocross import cli
from isocross.analysis import fit
from isocross.block import block as blocks
from isocross.extraction import victims
from isocross.extraction.rc import Pin, RCNetwork, load_network
from isocross.kit import pdk
from isocross.reduction.spef import read_spef

PAIR = pdk.ROOT / "tests" / "cases" / "xtpair"
CORNER = "tt_025C_1v80"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
DLXTP = "sky130_fd_sc_hd__dlxtp_1"


@pytest.fixture(autouse=True)
def committed_block_after():
    yield
    blocks.use_block()


@pytest.fixture
def pair(tmp_path):
    """A copy of the second block, to be broken."""
    folder = tmp_path / "pair"
    shutil.copytree(PAIR, folder)
    return folder


def fails(folder, capsys, *words):
    with pytest.raises(SystemExit) as exit_info:
        cli.main(["--block", str(folder), "sta"])
    assert exit_info.value.code == 2
    error = capsys.readouterr().err
    for word in words:
        assert word in error, error
    return error


# which block

def test_default_is_the_committed_block(monkeypatch):
    seen = []
    monkeypatch.setattr(cli, "run_stages", lambda args, corners: seen.append(blocks.current_block()) or 0)
    assert cli.main(["reduce", "--tau", "1"]) == 0
    assert seen[0].folder == blocks.COMMITTED_BLOCK and seen[0].top == "xtblock"
    assert seen[0].build == pdk.ROOT / "build" and seen[0].committed


def test_block_option_sets_the_block_and_its_own_build(monkeypatch):
    seen = []
    monkeypatch.setattr(cli, "run_stages", lambda args, corners: seen.append(blocks.current_block()) or 0)
    assert cli.main(["--block", str(PAIR), "reduce", "--tau", "1"]) == 0
    assert seen[0].folder == PAIR and seen[0].top == "xtpair" and not seen[0].committed
    assert seen[0].build == pdk.ROOT / "build" / "blocks" / f"xtpair-{folder_hash(PAIR)}"
    assert blocks.current_block().folder == blocks.COMMITTED_BLOCK


def folder_hash(folder):
    return hashlib.sha1(str(folder.resolve()).encode()).hexdigest()[:8]


def test_copy_of_the_committed_block_builds_apart(tmp_path):
    folder = tmp_path / "copy"
    shutil.copytree(blocks.COMMITTED_BLOCK, folder)
    block = blocks.read_block(folder)
    assert block.top == "xtblock" and not block.committed
    assert block.build == pdk.ROOT / "build" / "blocks" / f"xtblock-{folder_hash(folder)}"


def test_two_folders_of_one_top_build_apart(tmp_path):
    for name in ("one", "two"):
        shutil.copytree(PAIR, tmp_path / name)
    one, two = blocks.read_block(tmp_path / "one"), blocks.read_block(tmp_path / "two")
    assert one.top == two.top == "xtpair"
    assert one.build != two.build and one.build.parent == two.build.parent == pdk.ROOT / "build" / "blocks"


def test_bench_refuses_a_block(capsys):
    with pytest.raises(SystemExit):
        cli.main(["--block", str(PAIR), "bench", "sense"])
    assert "--block does not apply to bench" in capsys.readouterr().err


# a missing or garbled file

def test_missing_folder(tmp_path, capsys):
    fails(tmp_path / "nokit", capsys, f"{tmp_path / 'nokit'}: no such block folder")


def test_missing_def(pair, capsys):
    (pair / "xtpair.def").unlink()
    fails(pair, capsys, f"{pair}: no routed DEF")


def test_two_defs(pair, capsys):
    shutil.copyfile(pair / "xtpair.def", pair / "other.def")
    fails(pair, capsys, f"{pair}: 2 DEF files (other.def, xtpair.def)")


def test_def_cut_short(pair, capsys):
    path = pair / "xtpair.def"
    lines = path.read_text().splitlines(keepends=True)
    nets = next(n for n, line in enumerate(lines, 1) if re.match(r"NETS \d+ ;", line))
    path.write_text("".join(lines[:nets + 20]))
    fails(pair, capsys, f"{path}:{nets}: NETS section has no END NETS")


def test_def_of_another_design(pair, capsys):
    path = pair / "xtpair.def"
    path.write_text(path.read_text().replace("DESIGN xtpair ;", "DESIGN nokit ;"))
    fails(pair, capsys, f"{path}:4: DESIGN nokit, but the file is named for xtpair")


def test_def_that_is_not_text(pair, capsys):
    path = pair / "xtpair.def"
    path.write_bytes((pair / "xtpair.gds").read_bytes())
    fails(pair, capsys, f"{path}: no DESIGN statement")


@pytest.mark.parametrize("suffix, what", [("v", "gate-level netlist"), ("gds", "layout"),
                                          ("sdc", "timing constraints")])
def test_missing_file(pair, capsys, suffix, what):
    (pair / f"xtpair.{suffix}").unlink()
    fails(pair, capsys, f"{pair / f'xtpair.{suffix}'}: no such file; the block folder needs the {what} of xtpair")


def test_gds_without_the_top_cell(pair, capsys):
    path = pair / "xtpair.gds"
    data = path.read_bytes()
    assert data.count(b"xtpair") == 1
    path.write_bytes(data.replace(b"xtpair", b"xtpaiq"))
    fails(pair, capsys, f"{path}: no cell xtpair among its")


def test_gds_cut_short(pair, capsys):
    path = pair / "xtpair.gds"
    path.write_bytes(path.read_bytes()[:1001])
    fails(pair, capsys, f"{path}: not a readable GDS", "end-of-file")


def test_gds_that_is_not_gds(pair, capsys):
    path = pair / "xtpair.gds"
    path.write_text("xtpair\n")
    fails(pair, capsys, f"{path}: not a readable GDS", "unknown format")


def test_netlist_without_a_cell_instance(pair, capsys):
    path = pair / "xtpair.v"
    path.write_text("module xtpair (clk);\n input clk;\nendmodule\n")
    fails(pair, capsys, f"{path}: no cell instance found")


def test_netlist_of_another_module(pair, capsys):
    path = pair / "xtpair.v"
    path.write_text(path.read_text().replace("module xtpair", "module nokit"))
    fails(pair, capsys, f"{path}: no module xtpair")


def test_empty_sdc(pair, capsys):
    path = pair / "xtpair.sdc"
    path.write_text("# nothing\n\n")
    fails(pair, capsys, f"{path}: no constraint in it")


def test_top_that_is_not_a_cell_name(pair, capsys):
    for path in pair.iterdir():
        path.rename(pair / path.name.replace("xtpair", "xt-pair"))
    fails(pair, capsys, "'xt-pair' is not a plain cell name")


def test_openrcx_is_optional_but_sta_names_it(pair, capsys):
    (pair / "xtpair.openrcx.spef").unlink()
    block = blocks.read_block(pair)
    assert block.openrcx is None
    fails(pair, capsys, f"{pair / 'xtpair.openrcx.spef'}: no such file, so there is no default SPEF; give --spef")


def test_reduce_of_another_block_wants_tau_or_its_own_fit(pair, tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "build_folder", lambda folder, top: tmp_path / "build")
    blocks.use_block(pair)
    with pytest.raises(fit.FitError, match=rf"{re.escape(str(blocks.BUILD / 'reduction.toml'))}: no threshold "
                                           rf"fitted for xtpair; give --tau PS, or run isocross --block "):
        cli.fitted_file(CORNER)
    blocks.use_block()
    assert cli.fitted_file(CORNER) == fit.FITTED


def test_fit_of_another_block_is_in_its_build_folder(pair, tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "build_folder", lambda folder, top: tmp_path / "build")
    blocks.use_block(pair)
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "reduction.toml").write_text("")
    assert cli.fitted_file(CORNER) == tmp_path / "build" / "reduction.toml"


# sample victims

def toy_network(order, unrouted=()):
    """One net per (instance, pin), each a driver pin and a sink pin joined by a resistor unless unrouted."""
    names, node_net, nets, res = [], [], [], []
    pins = {}
    for instance, pin in order:
        net = len(nets)
        nets.append(f"n_{instance}_{pin}")
        pins[len(names)] = Pin(f"drv_{instance}_{pin}", "Y", "O")
        names.append(f"drv_{instance}_{pin}:Y")
        pins[len(names)] = Pin(instance, pin, "I")
        names.append(f"{instance}:{pin}")
        node_net += [net, net]
        if (instance, pin) not in unrouted:
            res.append((len(names) - 2, len(names) - 1))
    res_a = np.array([a for a, _ in res], dtype=np.int64)
    res_b = np.array([b for _, b in res], dtype=np.int64)
    empty = np.zeros(0, dtype=np.int64)
    return RCNetwork(names, np.array(node_net, dtype=np.int64), nets, np.full(len(names), 1e-15), res_a, res_b,
                     np.full(len(res), 10.0), empty, empty.copy(), np.zeros(0), pins)


TOY_CELLS = {"a": DFXTP, "b": DFXTP, "c": DLXTP}
TOY_CELLS.update({f"drv_{i}_{p}": "sky130_fd_sc_hd__inv_2" for i in "abc" for p in ("CLK", "D", "GATE")})


@pytest.mark.parametrize("order", [[("a", "CLK"), ("a", "D"), ("b", "CLK"), ("b", "D")],
                                   [("b", "D"), ("b", "CLK"), ("a", "D"), ("a", "CLK")]])
def test_first_sink_in_name_order(tmp_path, order):
    sample = victims.first_sinks(toy_network(order), TOY_CELLS, tmp_path / "x.v")
    assert [(cell, pin, sink.instance) for _, cell, pin, sink in sample] == [(DFXTP, "CLK", "a"), (DFXTP, "D", "a")]


def test_first_sink_skips_an_unrouted_pin(tmp_path):
    network = toy_network([("a", "CLK"), ("b", "CLK"), ("a", "D")], unrouted=[("a", "CLK")])
    sample = victims.first_sinks(network, TOY_CELLS, tmp_path / "x.v")
    assert [(pin, sink.instance, net) for net, _, pin, sink in sample] == [("CLK", "b", "n_b_CLK"), ("D", "a", "n_a_D")]


def test_first_sink_follows_the_pin_kind_order(tmp_path):
    network = toy_network([("c", "D"), ("c", "GATE"), ("b", "D")])
    sample = victims.first_sinks(network, TOY_CELLS, tmp_path / "x.v")
    assert [(cell, pin) for _, cell, pin, _ in sample] == [(DFXTP, "D"), (DLXTP, "GATE"), (DLXTP, "D")]


def test_block_without_a_receiver_cell(tmp_path):
    cells = {name: "sky130_fd_sc_hd__inv_2" for name in TOY_CELLS}
    with pytest.raises(victims.VictimError, match=rf"{re.escape(str(tmp_path / 'x.v'))}: none of the receiver "
                                                  rf"cells \(dfrtp_4, dfxtp_1, dlclkp_2, dlxtp_1, edfxtp_1, "
                                                  rf"sdfxtp_1\) is in the block"):
        victims.first_sinks(toy_network([("a", "CLK")]), cells, tmp_path / "x.v")


def test_receivers_with_no_routed_pin(tmp_path):
    network = toy_network([("a", "CLK")], unrouted=[("a", "CLK")])
    with pytest.raises(victims.VictimError, match="no pin of a receiver cell is on a routed net"):
        victims.first_sinks(network, TOY_CELLS, tmp_path / "x.v")


def test_pin_of_an_instance_not_in_the_netlist(tmp_path):
    cells = {name: cell for name, cell in TOY_CELLS.items() if name != "b"}
    with pytest.raises(victims.VictimError, match=r"x\.v: no instance b, which the network's pin b:CLK names"):
        victims.first_sinks(toy_network([("b", "CLK")]), cells, tmp_path / "x.v")


def test_sample_of_the_second_block():
    blocks.use_block(PAIR)
    sample = victims.sample_victims(read_spef(PAIR / "xtpair.openrcx.spef"))
    assert [(net, cell, pin, sink.instance) for net, cell, pin, sink in sample] == [
        ("v[0]", DFXTP, "CLK", "rx[0].dfxtp"), ("v[1]", DFXTP, "D", "rx[0].dfxtp"),
        ("v[4]", DLXTP, "GATE", "latch"), ("v[5]", DLXTP, "D", "latch")]


def test_sample_of_the_committed_block_is_rx0():
    sample = victims.sample_victims(read_spef(blocks.COMMITTED_BLOCK / "xtblock.openrcx.spef"))
    assert len(sample) == len(victims.PIN_KINDS)
    assert {sink.instance.split(".")[0] for *_, sink in sample} == {"rx[0]"}


# the second block end to end

def committed_build_holds_only_xtblock():
    # judged by content, since the committed block may be extracted again while this test runs
    for corner in pdk.CORNERS:
        folder = pdk.ROOT / "build" / corner
        assert not list(folder.glob("magic/xtpair*"))
        for name in ("full.spef", "block.spef"):
            if (folder / name).is_file():
                assert (folder / name).read_text()[:200].splitlines()[1] == '*DESIGN "xtblock"'
        if (folder / "network.npz").is_file():
            names = load_network(folder / "network.npz").node_names
            assert "rx[0].dfxtp:CLK" in names and "latch:GATE" not in names
        for path in folder.glob("sta/*"):
            assert "xtpair" not in path.read_text()


@pytest.mark.slow
def test_second_block_extract_reduce_and_sta(capsys):
    shown = f"build/blocks/xtpair-{folder_hash(PAIR)}"
    build = pdk.ROOT / shown / CORNER
    for name in ("network.npz", "full.spef", "block.spef"):
        (build / name).unlink(missing_ok=True)

    assert cli.main(["--block", str(PAIR), "extract", "--corner", CORNER]) == 0
    extracted = capsys.readouterr().out
    assert f"block xtpair from tests/cases/xtpair, built in {shown}" in extracted
    assert re.search(r"v\[0\] +rx\[0\]\.dfxtp:CLK", extracted)
    assert "median total over OpenRCX" in extracted
    assert f"OpenSTA read {shown}/{CORNER}/full.spef at {CORNER} with no warning" in extracted

    assert cli.main(["--block", str(PAIR), "reduce", "--corner", CORNER, "--tau", "1"]) == 0
    assert cli.main(["--block", str(PAIR), "sta", "--corner", CORNER, "--spef", str(build / "block.spef")]) == 0
    out = capsys.readouterr().out
    assert f"OpenSTA read {shown}/{CORNER}/block.spef at {CORNER} with no warning" in out
    assert out.count("with no warning; every routed net is annotated") == 2
    assert read_spef(build / "block.spef").net_names == read_spef(build / "full.spef").net_names
    assert (build / "network.npz").is_file()

    committed_build_holds_only_xtblock()


@pytest.mark.slow
def test_extract_says_when_openrcx_is_absent(pair, tmp_path, monkeypatch, capsys):
    (pair / "xtpair.openrcx.spef").unlink()
    monkeypatch.setattr(blocks, "build_folder", lambda folder, top: tmp_path / "build")
    assert cli.main(["--block", str(pair), "extract", "--corner", CORNER]) == 0
    out = capsys.readouterr().out
    assert "no OpenRCX SPEF in the block folder (xtpair.openrcx.spef is absent), so the comparison with OpenRCX " \
           "is not made" in out
    assert "median total over OpenRCX" not in out
    assert (tmp_path / "build" / CORNER / "full.spef").is_file()


# isocross run on a user's block

HIER = pdk.ROOT / "tests" / "cases" / "xthier"


def staged_run(tmp_path, monkeypatch, holds, measurable):
    """The stages of run replaced by records of their calls, on the hierarchical block."""
    monkeypatch.setattr(blocks, "build_folder", lambda folder, top: tmp_path / "build")
    ran = []
    monkeypatch.setattr(cli, "extract_block", lambda corners: ran.append("extract"))
    monkeypatch.setattr(cli, "extracted", lambda corner: "network")
    monkeypatch.setattr(cli.fit, "holds_fit", lambda path, corner, network, corners: holds)
    monkeypatch.setattr(cli.userblock, "measurable", lambda *args: measurable)
    monkeypatch.setattr(cli.routes, "read_def", lambda path: "design")
    monkeypatch.setattr(cli.userblock, "def_receiver_pins", lambda design, cells: {("pins of", design)})
    monkeypatch.setattr(cli.userblock, "run_block", lambda setting, corner, full, reduced, *args: ran.append(
        ("table", setting, full, reduced)))
    monkeypatch.setattr(cli, "fit_thresholds", lambda corners: ran.append(("fit", *corners)))
    monkeypatch.setattr(cli, "reduce_block", lambda corner, tau: ran.append("reduce"))
    monkeypatch.setattr(cli, "measure_corner", lambda corner, trials: ran.append(("measure", trials)))
    monkeypatch.setattr(cli, "print_not_built", lambda path: None)
    return ran


@pytest.mark.parametrize("holds", [False, True])
def test_run_fits_a_block_whose_build_holds_no_fit_for_the_extraction(tmp_path, monkeypatch, holds):
    ran = staged_run(tmp_path, monkeypatch, holds, True)
    assert cli.main(["--block", str(HIER), "run", "--corner", CORNER, "--trials", "2"]) == 0
    fitted = [] if holds else [("fit", CORNER)]
    assert ran == ["extract", *fitted, "reduce", ("measure", 2)]


def test_run_of_a_block_with_nothing_to_measure_lists_its_victims_unreduced(tmp_path, monkeypatch, capsys):
    ran = staged_run(tmp_path, monkeypatch, False, False)
    assert cli.main(["--block", str(HIER), "run", "--corner", CORNER]) == 0
    assert ran == ["extract", ("table", None, "network", None)]
    assert "no victim of the block can be measured yet at tt_025C_1v80, so no threshold is fitted" in \
        capsys.readouterr().out


def test_fit_before_extract_names_the_missing_network(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(blocks, "build_folder", lambda folder, top: tmp_path / "build")
    monkeypatch.setattr(cli.sys, "argv", ["isocross", "--block", str(HIER), "fit", "--corner", CORNER])
    assert cli.command_line() == 1
    assert capsys.readouterr().err == (f"isocross: {tmp_path / 'build' / CORNER / 'network.npz'}: no extracted "
                                       f"network; run isocross --block {HIER} extract --corner {CORNER}\n")


@pytest.mark.parametrize("trials", ["0", "45"])
def test_trials_outside_the_monte_carlo_count_stop_at_the_command_line(capsys, trials):
    with pytest.raises(SystemExit) as exit_info:
        cli.main(["--block", str(HIER), "run", "--trials", trials])
    assert exit_info.value.code == 2
    assert f"--trials {trials} is outside 1 to 44" in capsys.readouterr().err


def test_bad_block_gives_a_clean_error_from_the_command(pair, monkeypatch, capsys):
    (pair / "xtpair.v").write_text("module xtpair (a);\n  sky130_fd_sc_hd__inv_2 x (.A(a));\n"
                                   "  sky130_fd_sc_hd__inv_2 x (.A(a));\nendmodule\n")
    monkeypatch.setattr(cli.sys, "argv", ["isocross", "--block", str(pair), "sta"])
    with pytest.raises(SystemExit):
        cli.command_line()
    assert f"{pair / 'xtpair.v'}:3: instance x appears twice" in capsys.readouterr().err


def test_stage_error_is_printed_without_a_traceback(monkeypatch, capsys):
    def failing(args, corners):
        raise blocks.BlockError("nokit.def:3: broken")
    monkeypatch.setattr(cli, "run_stages", failing)
    monkeypatch.setattr(cli.sys, "argv", ["isocross", "reduce", "--tau", "1"])
    assert cli.command_line() == 1
    assert capsys.readouterr().err == "isocross: nokit.def:3: broken\n"


@pytest.mark.slow
def test_hierarchical_block_extracts_with_its_notices_and_dummy_load(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(blocks, "build_folder", lambda folder, top: tmp_path / "build")
    assert cli.main(["--block", str(HIER), "extract", "--corner", CORNER]) == 0
    out = capsys.readouterr().out
    assert "Magic grid notices: 1 units rescaled by 5 / 1, 0 snapped to grid" in out
    assert re.search(r"with no warning; every routed net is annotated \(0 unrouted drivers, 1 driver pin on no "
                     r"net of the DEF \(clkload0/X\)\)", out)

    # a net inside a module, dropped from the written SPEF, stops the check
    from isocross.extraction import routes
    from isocross.kit.liberty import kit_liberty
    from isocross.sta import sta
    full = tmp_path / "build" / CORNER / "full.spef"
    text = full.read_text()
    index = re.search(r"^(\*\d+) ua/n\[0\]$", text, re.M)[1]
    kept, skipping = [], False
    for line in text.splitlines():
        skipping = skipping or line.startswith(f"*D_NET {index} ")
        if not skipping:
            kept.append(line)
        elif line.startswith("*END"):
            skipping = False
    cut = tmp_path / "cut.spef"
    cut.write_text("\n".join(kept) + "\n")
    drivers = sta.def_pins(routes.read_def(HIER / "xthier.def"))
    assert drivers.nets["ua/inv0/Y"] == ("ua/n[0]", True)
    with pytest.raises(sta.StaError, match=r"routed net ua/n\[0\] \(driver ua/inv0/Y\) has no parasitics"):
        sta.check_spef(HIER / "xthier.v", kit_liberty(CORNER), cut, HIER / "xthier.sdc", "xthier", tmp_path / "sta",
                       drivers)
