import subprocess

import numpy as np
import pytest

from plovt.raw import RawError, read_raw, read_vectors

DECK = """raw reader check
v1 a 0 pwl(0 0.3 1n 1.2 2n 1.2) ac 1
r1 a b 1k
c1 b 0 1p
.control
set filetype=binary
tran 10p 2n
write tran.raw v(a) v(b) i(v1)
set filetype=ascii
write tran.txt v(a) v(b) i(v1)
set filetype=binary
ac dec 5 1meg 10g
write ac.raw v(b)
tran 10p 2n
write two.raw v(a)
set appendwrite
op
write two.raw v(a) v(b)
quit
.endc
.end
"""


# HELPERS

def binary_raw(variables, table, points=None, count=None):
    points = len(table) if points is None else points
    count = len(variables) if count is None else count
    lines = ["Title: reader case", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {count}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{order}\t{name}\t{kind}" for order, (name, kind) in enumerate(variables)]
    lines.append("Binary:")
    header = ("\n".join(lines) + "\n").encode("ascii")
    return header + np.asarray(table, dtype="<f8").tobytes()


VARIABLES = [("time", "time"), ("v(q)", "voltage"), ("i(vdd)", "current")]
TABLE = np.array([[0.0, 1 / 3, -1e-6], [1e-12, 2 / 3, -2e-6], [3e-12, 1.2, np.pi * 1e-6]])


@pytest.fixture
def written(tmp_path):
    path = tmp_path / "written.raw"
    path.write_bytes(binary_raw(VARIABLES, TABLE))
    return path


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    (folder / "deck.sp").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "-n", "deck.sp"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder


def assert_raises_naming(path, reason):
    with pytest.raises(RawError, match=reason) as error:
        read_raw(path)
    assert str(path) in str(error.value)


# WRITTEN FILE

def test_written_file_reads_back_exactly(written):
    plots = read_raw(written)
    assert len(plots) == 1
    plot = plots[0]
    assert plot.title == "reader case"
    assert plot.name == "Transient Analysis"
    assert plot.flags == "real"
    assert plot.variables == VARIABLES
    assert list(plot.data) == ["time", "v(q)", "i(vdd)"]
    for column, (name, _) in enumerate(VARIABLES):
        assert np.array_equal(plot[name], TABLE[:, column])
    assert np.array_equal(plot["V(Q)"], TABLE[:, 1])


def test_absent_vector_names_vector_and_file(written):
    plot = read_raw(written)[0]
    with pytest.raises(RawError) as error:
        plot["v(d)"]
    assert "v(d)" in str(error.value)
    assert str(written) in str(error.value)


def test_read_vectors(written):
    vectors = read_vectors(written, ["time", "v(q)"])
    assert np.array_equal(vectors["v(q)"], TABLE[:, 1])
    with pytest.raises(RawError):
        read_vectors(written, ["time", "v(qn)"])


# BROKEN FILES

def test_missing_file(tmp_path):
    assert_raises_naming(tmp_path / "absent.raw", "cannot read")


def test_truncated(tmp_path, written):
    path = tmp_path / "truncated.raw"
    path.write_bytes(written.read_bytes()[:-5])
    assert_raises_naming(path, "truncated")


def test_points_not_a_number(tmp_path, written):
    path = tmp_path / "garbled.raw"
    path.write_bytes(written.read_bytes().replace(b"No. Points: 3", b"No. Points: x"))
    assert_raises_naming(path, "not a number")


@pytest.mark.parametrize("count", [2, 4])
def test_wrong_variable_count(tmp_path, count):
    path = tmp_path / "count.raw"
    path.write_bytes(binary_raw(VARIABLES, TABLE, count=count))
    assert_raises_naming(path, "No. Variables")


def test_more_points_declared_than_written(tmp_path):
    path = tmp_path / "short.raw"
    path.write_bytes(binary_raw(VARIABLES, TABLE, points=4))
    assert_raises_naming(path, "truncated")


def test_trailing_bytes(tmp_path, written):
    path = tmp_path / "trailing.raw"
    path.write_bytes(written.read_bytes() + b"\0" * 8)
    assert_raises_naming(path, "after the last plot")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    assert_raises_naming(path, "header")


# NGSPICE FILES

def test_ngspice_binary_transient(simulated):
    plot = read_raw(simulated / "tran.raw")[0]
    assert plot.name == "Transient Analysis"
    assert [name for name, _ in plot.variables] == ["time", "v(a)", "v(b)", "i(v1)"]

    # PWL ramp from 0.3 V at 0 to 1.2 V at 1 ns
    assert np.interp(0.5e-9, plot["time"], plot["v(a)"]) == pytest.approx(0.75, rel=1e-9)
    assert np.interp(1.5e-9, plot["time"], plot["v(a)"]) == pytest.approx(1.2, rel=1e-9)
    assert plot["time"][-1] == pytest.approx(2e-9)

    expected = -(plot["v(a)"] - plot["v(b)"]) / 1e3
    assert np.allclose(plot["i(v1)"], expected, rtol=1e-6, atol=1e-12)


def test_ngspice_ascii_matches_binary(simulated):
    binary = read_raw(simulated / "tran.raw")[0]
    text = read_raw(simulated / "tran.txt")[0]
    assert text.variables == binary.variables
    for name in binary.data:
        assert np.allclose(text[name], binary[name], rtol=1e-14, atol=0)


def test_ngspice_complex(simulated):
    plot = read_raw(simulated / "ac.raw")[0]
    assert plot.flags == "complex"
    frequency = plot["frequency"]
    assert frequency.dtype == complex
    assert frequency.real[0] == pytest.approx(1e6)
    assert frequency.real[-1] == pytest.approx(1e10)

    # single RC pole at 1 ns
    expected = 1 / (1 + 2j * np.pi * frequency.real * 1e-9)
    assert np.allclose(plot["v(b)"], expected, rtol=1e-6)


def test_ngspice_two_plots(simulated):
    plots = read_raw(simulated / "two.raw")
    assert [plot.name for plot in plots] == ["Transient Analysis", "Operating Point"]
    assert plots[0]["v(a)"].size > 10
    assert plots[1]["v(a)"] == pytest.approx([0.3])
    assert plots[1]["v(b)"] == pytest.approx([0.3])

    last = read_vectors(simulated / "two.raw", ["v(b)"])
    assert last["v(b)"] == pytest.approx([0.3])


def test_ngspice_binary_truncated(tmp_path, simulated):
    path = tmp_path / "cut.raw"
    path.write_bytes((simulated / "tran.raw").read_bytes()[:-1])
    assert_raises_naming(path, "truncated")


def test_ngspice_ascii_truncated(tmp_path, simulated):
    lines = (simulated / "tran.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "cut.txt"
    path.write_text("".join(lines[:-3]))
    assert_raises_naming(path, "value fields")


def test_ngspice_ascii_garbled_value(tmp_path, simulated):
    text = (simulated / "tran.txt").read_text()
    path = tmp_path / "garbled.txt"
    path.write_text(text.replace("e+00", "e+0x", 1))
    assert_raises_naming(path, "does not parse")
