import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from twinagebench import TwinageError
from twinagebench.raw import read_raw

DECK = Path(__file__).parent / "cases" / "raw_rc.sp"

# the circuit of the deck
RESISTANCE = 1e3
CAPACITANCE = 1e-12
TAU = RESISTANCE * CAPACITANCE
SWING = 1.2
RAMP_START = 100e-12
RAMP_END = 300e-12


def source(time):
    return numpy.interp(time, [0.0, RAMP_START, RAMP_END], [0.0, 0.0, SWING])


def charged(time):
    """RC response to the deck's ramp, in closed form."""
    slope = SWING / (RAMP_END - RAMP_START)
    during = time - RAMP_START
    after = time - RAMP_END
    ramping = slope * (during - TAU * (1 - numpy.exp(-during / TAU)))
    settling = SWING - slope * TAU * (numpy.exp(-after / TAU) - numpy.exp(-during / TAU))
    return numpy.where(time <= RAMP_START, 0.0,
                       numpy.where(time <= RAMP_END, ramping, settling))


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the path, so the raw files cannot be made")
    folder = tmp_path_factory.mktemp("raw_rc")
    shutil.copy(DECK, folder / DECK.name)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    finished = subprocess.run([ngspice, "-b", DECK.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=60)
    log = finished.stdout + finished.stderr
    assert finished.returncode == 0, log
    assert not re.search(r"\berror\b", log, re.IGNORECASE), log
    for name in ("rc.raw", "rc_ascii.raw", "rc_ac.raw", "rc_ac_ascii.raw"):
        assert (folder / name).is_file(), f"ngspice wrote no {name}\n{log}"
    return folder


def damaged(tmp_path, content):
    path = tmp_path / "damaged.raw"
    path.write_bytes(content)
    return path


def refused(path, *words):
    with pytest.raises(TwinageError) as failure:
        read_raw(path)
    message = str(failure.value)
    assert str(path) in message
    for word in words:
        assert word in message, message
    return message


# reading what ngspice writes

@pytest.mark.ngspice
def test_binary_file_holds_both_plots(run):
    first, second = read_raw(run / "rc.raw")

    assert first.plotname == "Transient Analysis"
    assert first.title.startswith("* rc charged by a pwl source")
    assert first.flags == ("real",)
    assert first.variables == [("time", "time"), ("v(out)", "voltage"), ("i(vin)", "current")]
    assert second.variables == [("time", "time"), ("v(in)", "voltage"), ("v(out)", "voltage")]

    for plot, stop in ((first, 4e-9), (second, 6e-9)):
        assert list(plot.data) == [name for name, _ in plot.variables]
        for values in plot.data.values():
            assert values.dtype == numpy.float64
            assert values.shape == (plot.points,)
        time = plot.vector("time")
        assert time[0] == 0.0
        assert time[-1] == pytest.approx(stop, rel=1e-9)
        assert numpy.all(numpy.diff(time) > 0.0)


@pytest.mark.ngspice
def test_values_follow_the_rc_response(run):
    first, second = read_raw(run / "rc.raw")

    # within 2% of the swing at every time point
    for plot in (first, second):
        time = plot.vector("time")
        assert numpy.max(numpy.abs(plot.vector("v(out)") - charged(time))) < 0.02 * SWING
    time = second.vector("time")
    assert numpy.max(numpy.abs(second.vector("v(in)") - source(time))) < 0.02 * SWING

    # the source delivers the charging current, which ngspice counts as negative
    time = first.vector("time")
    expected = -(source(time) - charged(time)) / RESISTANCE
    peak = numpy.max(numpy.abs(expected))
    assert numpy.max(numpy.abs(first.vector("i(vin)") - expected)) < 0.03 * peak
    assert first.vector("v(out)")[-1] == pytest.approx(
        SWING * (1 - 5 * (math.exp(-3.7) - math.exp(-3.9))), rel=0.02)


@pytest.mark.ngspice
def test_binary_layout_matches_the_ascii_file(run):
    binary = read_raw(run / "rc.raw")
    ascii = read_raw(run / "rc_ascii.raw")
    assert len(binary) == len(ascii) == 2
    for one, other in zip(binary, ascii):
        assert one.variables == other.variables
        assert one.points == other.points
        for name in one.data:
            scale = numpy.max(numpy.abs(one.data[name]))
            assert numpy.max(numpy.abs(one.data[name] - other.data[name])) <= 1e-14 * scale


@pytest.mark.ngspice
def test_complex_plot(run):
    binary, = read_raw(run / "rc_ac.raw")
    ascii, = read_raw(run / "rc_ac_ascii.raw")
    assert binary.plotname == "AC Analysis"
    assert binary.flags == ("complex",)
    assert binary.is_complex
    assert binary.variables == [("frequency", "frequency"), ("v(out)", "voltage")]

    frequency = binary.vector("frequency")
    assert frequency.dtype == numpy.complex128
    assert numpy.all(frequency.imag == 0.0)
    expected = 1 / (1 + 2j * math.pi * frequency.real * TAU)
    assert numpy.max(numpy.abs(binary.vector("v(out)") - expected)) < 0.01
    assert numpy.max(numpy.abs(binary.vector("v(out)") - ascii.vector("v(out)"))) < 1e-14


@pytest.mark.ngspice
def test_absent_vector_names_itself_and_the_file(run):
    first, _ = read_raw(run / "rc.raw")
    with pytest.raises(TwinageError) as failure:
        first.vector("v(q)")
    assert "v(q)" in str(failure.value)
    assert str(run / "rc.raw") in str(failure.value)


# refused files

def test_missing_file(tmp_path):
    refused(tmp_path / "absent.raw", "missing")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    refused(path, "empty")


@pytest.mark.ngspice
@pytest.mark.parametrize("cut", [8, 1, 2000])
def test_binary_file_cut_short(run, tmp_path, cut):
    content = (run / "rc.raw").read_bytes()
    refused(damaged(tmp_path, content[:-cut]), "truncated")


@pytest.mark.ngspice
def test_binary_file_cut_inside_the_first_plot(run, tmp_path):
    content = (run / "rc.raw").read_bytes()
    start = content.index(b"Binary:\n") + len(b"Binary:\n")
    refused(damaged(tmp_path, content[:start + 1000]), "truncated", "plot 1")


@pytest.mark.ngspice
def test_binary_file_cut_inside_the_header(run, tmp_path):
    content = (run / "rc.raw").read_bytes()
    cut = content.index(b"Variables:")
    refused(damaged(tmp_path, content[:cut]), "truncated")


@pytest.mark.ngspice
@pytest.mark.parametrize("cut", [1, 2, 30])
def test_ascii_file_cut_short(run, tmp_path, cut):
    content = (run / "rc_ascii.raw").read_bytes()
    refused(damaged(tmp_path, content[:-cut]), "truncated")


@pytest.mark.ngspice
def test_last_plot_claiming_more_points_than_it_holds(run, tmp_path):
    content = (run / "rc.raw").read_bytes()
    second = content.index(b"Title:", 1)
    points = int(re.search(rb"No\. Points: (\d+)", content[second:]).group(1))
    header = content[second:].replace(b"No. Points: %d" % points,
                                      b"No. Points: %d" % (points + 1), 1)
    refused(damaged(tmp_path, content[:second] + header), "truncated", "plot 2")


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["rc.raw", "rc_ascii.raw"])
def test_first_plot_claiming_fewer_points_than_it_holds(run, tmp_path, name):
    content = (run / name).read_bytes()
    points = int(re.search(rb"No\. Points: (\d+)", content).group(1))
    content = content.replace(b"No. Points: %d" % points, b"No. Points: %d" % (points - 1), 1)
    refused(damaged(tmp_path, content))


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["rc.raw", "rc_ascii.raw"])
@pytest.mark.parametrize("pattern, replacement, words", [
    (rb"No\. Points: \d+", b"No. Points: many", ("no. points", "many")),
    (rb"No\. Points: \d+", b"No. Points: -3", ("no. points", "-3")),
    (rb"No\. Points: \d+\n", b"", ("no. points",)),
    (rb"No\. Variables: 3", b"No. Variables: three", ("no. variables", "three")),
    (rb"No\. Variables: 3", b"No. Variables: 0", ("no. variables",)),
    (rb"No\. Variables: 3\n", b"", ("no. variables",)),
    (rb"Plotname: [^\n]*\n", b"", ("plotname",)),
    (rb"Flags: real", b"Flags: real unpadded", ("flags",)),
    (rb"Variables:\n", b"", ("Variables:",)),
    (rb"\t1\tv\(out\)\tvoltage\n", b"", ()),
    (rb"\t1\tv\(out\)\tvoltage", b"\t1\tv(out)", ("v(out)",)),
    (rb"\t2\ti\(vin\)", b"\t3\ti(vin)", ("variable 2",)),
    (rb"\t2\ti\(vin\)", b"\t2\tv(out)", ("twice",)),
    (rb"(Binary|Values):\n", b"Data:\n", ("Binary: or Values:",)),
    (rb"Date: ", b"Dated: ", ("Dated",)),
])
def test_damaged_header(run, tmp_path, name, pattern, replacement, words):
    content = (run / name).read_bytes()
    content, count = re.subn(pattern, replacement, content, count=1)
    assert count == 1
    refused(damaged(tmp_path, content), *words)


@pytest.mark.ngspice
def test_garbled_ascii_value(run, tmp_path):
    content = (run / "rc_ascii.raw").read_bytes()
    content = re.sub(rb"\n\t[-0-9.e+]+\n", b"\n\t1.2.3\n", content, count=1)
    refused(damaged(tmp_path, content), "1.2.3")


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["rc.raw", "rc_ascii.raw"])
@pytest.mark.parametrize("tail", [b"garbage\n", b"\x00\x01\x02", b"Done.\n"])
def test_trailing_garbage(run, tmp_path, name, tail):
    content = (run / name).read_bytes()
    refused(damaged(tmp_path, content + tail), "trailing")
