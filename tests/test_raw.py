import os
import subprocess

import numpy as np
import pytest

from isocross.spice.raw import RawError, RawPlot, read_raw

RC_DECK = """raw reader rc step
vin in 0 pwl(0 0 1n 1.8)
rload in sink 1k
cload sink 0 1p
.control
set filetype=binary
tran 10p 5n
write rc.raw v(sink) v(in)
.endc
.end
"""


def header(names, points, flags="real", plotname="Transient Analysis"):
    lines = [
        "Title: synthetic",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
        *(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)),
        "Binary:",
    ]
    return ("\n".join(lines) + "\n").encode()


def plot_bytes(names, table, **kwargs):
    table = np.asarray(table, dtype="<f8")
    return header(names, table.shape[0], **kwargs) + table.tobytes()


@pytest.fixture(scope="module")
def real_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    (folder / "rc.sp").write_text(RC_DECK)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, env=environment, check=True,
                   capture_output=True)
    return folder / "rc.raw"


@pytest.mark.slow
def test_real_file(real_raw):
    (plot,) = read_raw(real_raw)
    assert plot.title == "raw reader rc step"
    assert plot.plotname == "Transient Analysis"
    assert plot.variables == ["time", "v(sink)", "v(in)"]
    time = plot.vector("TIME")
    sink = plot.vector("V(Sink)")
    assert time[0] == 0.0 and time[-1] == pytest.approx(5e-9, rel=1e-6, abs=0)
    assert np.all(np.diff(time) > 0)
    assert sink[0] == pytest.approx(0.0, abs=1e-12)
    assert sink[-1] == pytest.approx(1.8, rel=0.05, abs=0)
    assert np.interp(0.5e-9, time, plot.vector("v(in)")) == pytest.approx(0.9, rel=1e-6, abs=0)


@pytest.mark.slow
def test_real_file_truncated(real_raw, tmp_path):
    blob = real_raw.read_bytes()
    short = tmp_path / "short.raw"
    short.write_bytes(blob[:-8])
    with pytest.raises(RawError, match=r"short\.raw.*truncated"):
        read_raw(short)


@pytest.mark.slow
def test_real_file_extra_bytes(real_raw, tmp_path):
    long = tmp_path / "long.raw"
    long.write_bytes(real_raw.read_bytes() + b"\0" * 8)
    with pytest.raises(RawError, match=r"long\.raw.*8 extra bytes"):
        read_raw(long)


@pytest.mark.slow
def test_real_file_garbled_header(real_raw, tmp_path):
    blob = real_raw.read_bytes()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(blob.replace(b"No. Points:", b"No. Pints:", 1))
    with pytest.raises(RawError, match=r"garbled\.raw: plot 1, header line 7: unknown header key 'No. Pints"):
        read_raw(garbled)


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match=r"absent\.raw: cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawError, match=r"empty\.raw: raw file is empty"):
        read_raw(path)


def test_two_plots(tmp_path):
    first = [[0.0, 0.1], [1e-9, 0.2], [2e-9, 0.3]]
    second = [[0.0, 1.0, 2.0], [3e-9, 4.0, 5.0]]
    path = tmp_path / "two.raw"
    path.write_bytes(plot_bytes(["time", "v(a)"], first) + plot_bytes(["time", "v(a)", "v(b)"], second))
    plots = read_raw(path)
    assert [len(plot.variables) for plot in plots] == [2, 3]
    assert isinstance(plots[1], RawPlot)
    np.testing.assert_array_equal(plots[0].vector("v(a)"), [0.1, 0.2, 0.3])
    np.testing.assert_array_equal(plots[1].vector("v(b)"), [2.0, 5.0])
    np.testing.assert_array_equal(plots[1].vector("time"), [0.0, 3e-9])


def test_missing_vector(tmp_path):
    path = tmp_path / "one.raw"
    path.write_bytes(plot_bytes(["time", "v(a)"], [[0.0, 1.0]]))
    (plot,) = read_raw(path)
    with pytest.raises(RawError, match=r"one\.raw.*no vector 'v\(xsink\)'"):
        plot.vector("v(xsink)")


def test_complex_refused(tmp_path):
    path = tmp_path / "ac.raw"
    path.write_bytes(header(["frequency", "v(a)"], 1, flags="complex") + b"\0" * 32)
    with pytest.raises(RawError, match=r"ac\.raw.*complex data is not supported"):
        read_raw(path)


def test_unknown_flag(tmp_path):
    path = tmp_path / "flag.raw"
    path.write_bytes(header(["time", "v(a)"], 1, flags="real double") + b"\0" * 16)
    with pytest.raises(RawError, match=r"flag\.raw.*unknown flag 'real double'"):
        read_raw(path)


def test_ascii_refused(tmp_path):
    text = header(["time", "v(a)"], 1).replace(b"Binary:", b"Values:") + b" 0\t0.0\n\t1.0\n"
    path = tmp_path / "ascii.raw"
    path.write_bytes(text)
    with pytest.raises(RawError, match=r"ascii\.raw.*ASCII raw data"):
        read_raw(path)


def test_variable_count_mismatch(tmp_path):
    blob = header(["time", "v(a)"], 1).replace(b"No. Variables: 2", b"No. Variables: 3") + b"\0" * 24
    path = tmp_path / "count.raw"
    path.write_bytes(blob)
    with pytest.raises(RawError, match=r"count\.raw.*expected variable 2, found 'Binary:'"):
        read_raw(path)


def test_duplicate_vector(tmp_path):
    path = tmp_path / "twice.raw"
    path.write_bytes(plot_bytes(["time", "v(a)", "V(A)"], [[0.0, 1.0, 1.0]]))
    with pytest.raises(RawError, match=r"twice\.raw.*appears twice"):
        read_raw(path)


def test_not_a_raw_file(tmp_path):
    path = tmp_path / "deck.raw"
    path.write_text("* a deck\nv1 a 0 1\n")
    with pytest.raises(RawError, match=r"deck\.raw: line 1 does not start with 'Title:'"):
        read_raw(path)
