import pytest

from plovt import measure, sweep
from plovt.search import PS

CONSTRAINED = [1.0, 2.0, 4.0]
RELATED = [10.0, 30.0, 70.0, 150.0]
VALUES = [[1.0, 2.0, 5.0, 11.0],
          [3.0, 7.0, 13.0, 17.0],
          [19.0, 23.0, 29.0, 31.0]]


# POINT PLACEMENT

def test_probe_count_and_order():
    points = sweep.probe_points(CONSTRAINED, RELATED)
    assert len(points) == 2 * (len(CONSTRAINED) - 1) * (len(RELATED) - 1)
    assert [(i, j) for i, j, _, _ in points[::2]] == [(i, j) for i in range(2) for j in range(3)]


@pytest.mark.parametrize("i, j, first, second", [
    (0, 0, (1.25, 25.0), (1.75, 15.0)),  # first interval of both axes
    (1, 2, (2.5, 130.0), (3.5, 90.0)),  # last interval of both axes
    (0, 2, (1.25, 130.0), (1.75, 90.0)),  # first constrained, last related
    (1, 0, (2.5, 25.0), (3.5, 15.0)),  # last constrained, first related
])
def test_probe_places(i, j, first, second):
    found = [(x, y) for row, column, x, y in sweep.probe_points(CONSTRAINED, RELATED) if (row, column) == (i, j)]
    assert found == [pytest.approx(first), pytest.approx(second)]


def test_probe_axes_not_swapped():
    points = sweep.probe_points(RELATED, CONSTRAINED)
    assert points[0] == (0, 0, pytest.approx(15.0), pytest.approx(1.75))
    assert len(points) == 12


@pytest.mark.parametrize("i, j", [(0, 0), (1, 2), (0, 2), (1, 0)])
def test_probe_library_values(i, j):
    # every corner of every grid cell differs, so a swapped axis or a wrong quarter shows
    found = [(x, y) for row, column, x, y in sweep.probe_points(CONSTRAINED, RELATED) if (row, column) == (i, j)]
    corner = lambda a, b: VALUES[i + a][j + b]
    expected = [(9 * corner(0, 1) + 3 * corner(0, 0) + 3 * corner(1, 1) + corner(1, 0)) / 16,
                (9 * corner(1, 0) + 3 * corner(0, 0) + 3 * corner(1, 1) + corner(0, 1)) / 16]
    values = [measure.lookup(CONSTRAINED, RELATED, VALUES, x, y) for x, y in found]
    assert values == [pytest.approx(value, rel=1e-12) for value in expected]
    assert values[0] != values[1]


def test_probe_one_interval():
    assert sweep.probe_points([0.0, 4.0], [0.0, 8.0]) == [(0, 0, 1.0, 6.0), (0, 0, 3.0, 2.0)]


# WORST AND MISSES

def point(library_ps, measured_ps, cell="sg13g2_dfrbp_1", constraint="setup_rising_D_fall",
          constrained_ps=100.0, related_ps=200.0):
    return {"cell": cell, "constraint": constraint, "constrained": constrained_ps * PS, "related": related_ps * PS,
            "library": library_ps * PS, "measured": measured_ps * PS}


@pytest.mark.parametrize("errors, expected", [
    ((-9.0, 5.0), -9.0), ((5.0, -9.0), -9.0), ((9.0, -5.0), 9.0), ((-5.0, 9.0), 9.0), ((1.0, 2.0, -0.5), 2.0),
])
def test_worst_either_side(errors, expected):
    points = [point(100.0 + value, 100.0) for value in errors]
    assert sweep.error(sweep.worst(points)) / PS == pytest.approx(expected)


def test_worst_of_nothing():
    with pytest.raises(sweep.SweepError):
        sweep.worst([])


@pytest.mark.parametrize("value, counted", [(8.01, 1), (7.99, 0), (-8.01, 1), (-7.99, 0)])
def test_past_margin(value, counted):
    assert sweep.past_margin([point(100.0 + value, 100.0), point(100.0, 100.0)]) == counted


# REPORT

COMMAND = "python -m plovt.sweep --plan plans/default.json --corner typ_1p20V_25C --lib lib/x.lib --out r.md"
MADE_UP = [
    point(120.0, 121.5, constrained_ps=80.0, related_ps=250.0),
    point(300.0, 309.5, constrained_ps=900.0, related_ps=400.0),
    point(-40.0, -43.0, constraint="hold_rising_D_rise"),
    point(-95.0, -96.0, cell="sg13g2_dlhq_1", constraint="hold_falling_D_rise"),
]
RUNS = {"sg13g2_dfrbp_1": "20261220T202359-04098ca", "sg13g2_dlhq_1": "20261220T202359-04098ca"}


def report(runs=RUNS, points=MADE_UP):
    return sweep.report_text(COMMAND, "lib/x.lib", runs, "2026-12-21 09:00 UTC", "0123abc", points)


def test_report_head():
    lines = report().splitlines()
    assert lines[0] == f"Written by `{COMMAND}` on 2026-12-21 09:00 UTC at commit 0123abc."
    text = "\n".join(lines)
    assert "run 20261220T202359-04098ca" in text
    assert "1 of 4 points miss by more than 8 ps." in text


def test_report_two_runs():
    text = report(runs={"sg13g2_dfrbp_1": "run-a", "sg13g2_dlhq_1": "run-b"})
    assert "run-a (sg13g2_dfrbp_1)" in text and "run-b (sg13g2_dlhq_1)" in text


def section(text, title):
    lines = text.splitlines()
    start = lines.index(title)
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip("|").split("|")])
    return rows


def test_report_points_past_the_margin():
    rows = section(report(), "## Points past 8 ps")
    assert rows[0][-1] == "library - measured (ps)"
    assert rows[2:] == [["sg13g2_dfrbp_1", "setup_rising_D_fall", "900.00", "400.00", "300.00", "309.50", "-9.50"]]


def test_report_without_points_past_the_margin():
    assert "## Points past" not in report(points=[MADE_UP[0], MADE_UP[2]])


def test_report_left_out_tables():
    text = sweep.report_text(COMMAND, "lib/x.lib", RUNS, "2026-12-21 09:00 UTC", "0123abc", MADE_UP,
                             {("sg13g2_dfrbp_1", "hold_rising_D_rise"): "misses at the cap"})
    assert section(text, "## Tables left out of the library")[2:] == [
        ["sg13g2_dfrbp_1", "hold_rising_D_rise", "misses at the cap"]]
    assert "## Tables left out" not in report()


def test_report_worst_table():
    rows = section(report(), "## Worst per constraint")[2:]
    assert rows == [
        ["sg13g2_dfrbp_1", "setup_rising_D_fall", "900.00", "400.00", "-9.50", "-9.50", "-1.50", "1 of 2"],
        ["sg13g2_dfrbp_1", "hold_rising_D_rise", "100.00", "200.00", "3.00", "3.00", "3.00", "0 of 1"],
        ["sg13g2_dlhq_1", "hold_falling_D_rise", "100.00", "200.00", "1.00", "1.00", "1.00", "0 of 1"],
    ]


def test_report_worst_table_other_order():
    rows = section(report(points=[MADE_UP[1], MADE_UP[0]]), "## Worst per constraint")[2:]
    assert rows == [["sg13g2_dfrbp_1", "setup_rising_D_fall", "900.00", "400.00", "-9.50", "-9.50", "-1.50",
                     "1 of 2"]]


# LIBRARY RUN

def write(path, first):
    path.write_text(first + "\nlibrary (plovt_typ_1p20V_25C) {\n}\n")
    return path


def test_runs_from_cell_files(tmp_path):
    merged = write(tmp_path / "plovt_typ_1p20V_25C.lib",
                   "/* Generated by plovt merge from sg13g2_dfrbp_1.lib, sg13g2_dlhq_1.lib. */")
    write(tmp_path / "sg13g2_dfrbp_1.lib", "/* Generated by plovt from plovt characterise plans/default.json "
                                           "--corners typ_1p20V_25C, run 20261220T202359-04098ca. */")
    write(tmp_path / "sg13g2_dlhq_1.lib", "/* Generated by plovt from plovt characterise plans/default.json, "
                                          "run 20261221T101010-abcdef0. */")
    assert sweep.library_runs(merged, ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"]) == {
        "sg13g2_dfrbp_1": "20261220T202359-04098ca", "sg13g2_dlhq_1": "20261221T101010-abcdef0"}


def test_runs_from_cell_library(tmp_path):
    own = write(tmp_path / "elsewhere.lib", "/* Generated by plovt from plovt characterise p.json, run r-1. */")
    assert sweep.library_runs(own, ["sg13g2_dlhq_1"]) == {"sg13g2_dlhq_1": "r-1"}


@pytest.mark.parametrize("first", [None, "/* Generated by plovt merge from sg13g2_dlhq_1.lib. */",
                                   "/* Generated by plovt from plovt characterise p.json. */", ""])
def test_runs_missing(tmp_path, first):
    merged = write(tmp_path / "plovt_typ_1p20V_25C.lib", "/* Generated by plovt merge from sg13g2_dlhq_1.lib. */")
    if first is not None:
        write(tmp_path / "sg13g2_dlhq_1.lib", first)
    with pytest.raises(sweep.SweepError, match="sg13g2_dlhq_1"):
        sweep.library_runs(merged, ["sg13g2_dlhq_1"])


# OPTIONS

class Plan:
    cells = ("sg13g2_dfrbp_1", "sg13g2_dlhq_1")
    pool_limit = "cores"


@pytest.fixture(autouse=True)
def plan(monkeypatch):
    monkeypatch.setattr(sweep, "load_plan", lambda path: Plan())


@pytest.mark.parametrize("option, value, word", [
    ("--cells", "sg13g2_dlhq_1,sg13g2_nocell_1", "sg13g2_nocell_1"),
    ("--cells", ",", "empty"),
    ("--tables", "setup_rising_D_sideways", "setup_rising_D_sideways"),
    ("--jobs", "0", "--jobs 0"),
])
def test_bad_options(tmp_path, option, value, word):
    with pytest.raises(SystemExit) as caught:
        sweep.main(["--plan", "plans/default.json", "--corner", "typ_1p20V_25C", "--lib", str(tmp_path / "x.lib"),
                    "--out", str(tmp_path / "r.md"), "--build", str(tmp_path / "build"), option, value])
    assert str(caught.value.code).startswith("sweep: ") and word in str(caught.value.code)
    assert not (tmp_path / "r.md").exists()


def test_table_of_another_cell(tmp_path):
    with pytest.raises(SystemExit) as caught:
        sweep.main(["--plan", "plans/default.json", "--corner", "typ_1p20V_25C", "--lib", str(tmp_path / "x.lib"),
                    "--out", str(tmp_path / "r.md"), "--cells", "sg13g2_dlhq_1", "--tables", "setup_rising_D_fall"])
    assert "setup_rising_D_fall" in str(caught.value.code)


def test_missing_library(tmp_path):
    with pytest.raises(SystemExit) as caught:
        sweep.main(["--plan", "plans/default.json", "--corner", "typ_1p20V_25C", "--lib", str(tmp_path / "x.lib"),
                    "--out", str(tmp_path / "r.md"), "--cells", "sg13g2_dlhq_1"])
    assert "x.lib" in str(caught.value.code)
    assert not (tmp_path / "r.md").exists()


def test_cell_missing_from_library(tmp_path):
    write(tmp_path / "plovt_typ_1p20V_25C.lib", "/* Generated by plovt from plovt characterise p.json, run r-1. */")
    with pytest.raises(SystemExit) as caught:
        sweep.main(["--plan", "plans/default.json", "--corner", "typ_1p20V_25C",
                    "--lib", str(tmp_path / "plovt_{corner}.lib"), "--out", str(tmp_path / "r.md"),
                    "--cells", "sg13g2_dlhq_1"])
    message = str(caught.value.code)
    assert message.startswith("sweep: ") and "\n" not in message
    assert not (tmp_path / "r.md").exists()
