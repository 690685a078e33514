import re
from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"

ACCURACY_CHECKS = ("spec", "reference", "arcs")
TOOL_CHECKS = ("liberty", "logic", "rebuilt", "faults")
ACCURACY_WORDS = ("unseen", "kit-power", "median", "refine", "between-grid", "interval", "paths", "timed")

NAME = r"[A-Za-z0-9][\w.-]*"
PART = r"[^\s/:]+"
OWN_CLASSES = {
    "cell": re.compile(rf"plovt:liberty:{PART}/{PART}/present"),
    "plan": re.compile(rf"plan(?!:(budget|test|miss)\b)(:{NAME})+"),  # figures and misses have own classes
    "budget": re.compile(rf"budget:{PART}/{PART}"),
    "test": re.compile(rf"test:{NAME}"),
    "fault": re.compile(rf"fault:{NAME}"),
    "miss": re.compile(rf"miss:{PART}/{PART}(/{PART})?"),
}
MEASURED = ("budget", "fault", "miss")
NOT_BUILT = "not built yet"


class PendingError(Exception):
    pass


# CLASSIFIER

def parse_row(line):
    """Key and reason of one row, or None for a comment or a blank line."""
    if not line.strip() or line.lstrip().startswith("#"):
        return None
    if line[0].isspace():
        raise PendingError(f"row without a key: {line.strip()!r}")
    fields = line.split(None, 1)
    if len(fields) < 2 or not fields[1].strip():
        raise PendingError(f"row without a reason: {line.strip()!r}")
    return fields[0], fields[1].strip()


def classify(key, reason):
    """Class of a pending row; a row that no accuracy gate may rest on, or raises."""
    normalised = key.lower().replace("_", "-")
    words = [word for word in ACCURACY_WORDS if word in normalised]
    # a bench or gate that does not exist yet is a part of the plan, and can miss nothing
    unbuilt = OWN_CLASSES["plan"].fullmatch(key) and reason.startswith(NOT_BUILT)
    if words and not unbuilt:
        raise PendingError(f"{key} names an accuracy gate ({', '.join(words)})")

    if key.startswith("plovt:"):
        check = key.split(":")[1]
        if check in ACCURACY_CHECKS:
            raise PendingError(f"{key} is an item of the accuracy check {check}")
        if OWN_CLASSES["cell"].fullmatch(key):
            return "cell"
        if check in TOOL_CHECKS and re.fullmatch(r"plovt:\w+:\S+", key) and reason.startswith("tool:"):
            return "tool"
        raise PendingError(f"{key} is a signoff item of no known class")

    for name, pattern in OWN_CLASSES.items():
        if name != "cell" and pattern.fullmatch(key):
            # budgets, faults and misses are listed with the figure they were measured at
            if name in MEASURED and not re.search(r"\d", reason):
                raise PendingError(f"{key} gives no measured figure")
            return name
    raise PendingError(f"{key} is of no known class")


def classify_line(line):
    row = parse_row(line)
    return None if row is None else classify(*row)


# ALLOWED ROWS

@pytest.mark.parametrize("line, expected", [
    ("plovt:liberty:sg13g2_dllrq_1/typ_1p20V_25C/present   not built yet", "cell"),
    ("plan:targets   not built yet: direct runs at typ_1p08V_85C", "plan"),
    ("plan:fault:temperature_sign   not built yet", "plan"),
    ("plan:corner:slow_1p08V_125C   not built yet", "plan"),
    ("plan:unseen_pulse_width   not built yet: rows for min_pulse_width", "plan"),
    ("plan:timed_paths   not built yet: the paths bench", "plan"),
    ("budget:sg13g2_dfrbp_1/typ_1p20V_25C   took 1,370 transients against 1,000", "budget"),
    ("test:setup_split_first_point   rise and fall differ by 0.5 ps", "test"),
    ("fault:dllrq_feedback   survives, every table shifts by less than 0.3 ps", "fault"),
    ("miss:sg13g2_dfrbp_1/typ_1p20V_25C/setup_rising_D_rise   11.2 ps off ngspice", "miss"),
    ("miss:sg13g2_dfrbp_1/typ_1p20V_25C   clock-to-Q 9% off ngspice", "miss"),
    ("plovt:liberty:conditions   tool: the reader rejects a valid header", "tool"),
    ("plovt:logic:sg13g2_dlhq_1/typ_1p20V_25C   tool: the latch is judged on CLK high only", "tool"),
    ("plovt:rebuilt:sg13g2_dlhq_1   tool: the file is compared byte by byte", "tool"),
    ("plovt:faults:qn_for_q   tool: the patch is applied twice", "tool"),
])
def test_allowed_class(line, expected):
    assert classify_line(line) == expected


@pytest.mark.parametrize("line", ["", "   ", "# FIGURES NOT MET", "  # indented comment"])
def test_comment_and_blank(line):
    assert classify_line(line) is None


# ACCURACY ROWS

@pytest.mark.parametrize("line", [
    "plovt:spec:dfrbp_1_setup_rising_D_rise_works   tool: the bench is slow",
    "plovt:reference:typ_1p20V_25C   median 12%",
    "plovt:arcs:sg13g2_dfrbp_1/typ_1p20V_25C/setup_rising   tool: between points",
    "plovt:arcs:sg13g2_dfrbp_1/typ_1p08V_85C/energy/RESET_B   reads 3.48 fJ where ours give 16.4",
    "plovt:arcs:sg13g2_dfrbp_1/typ_1p08V_85C/energy/RESET_B   tool: reads 3.48 fJ where ours give 16.4",
    "plovt:arcs:sg13g2_dfrbp_1/typ_1p08V_85C/delay/CLK   tool: the delay is read wrongly",
    "plan:unseen_pulse_width   misses by 9 ps",
    "plan:kit_power   median 45%",
    "plan:median_delay   26% against the kit",
    "plan:refine:constraint_intervals   bends by 8.75 ps",
    "plan:between_grid   5.5% between grid points",
    "plan:interval:second   bends by 8.75 ps",
    "plan:timed_paths   12% short of ngspice, not built yet for the slow corner",
    "test:unseen_rows   misses by 9 ps",
    "miss:sg13g2_dfrbp_1/typ_1p20V_25C/paths   12% off",
])
def test_accuracy_row_fails(line):
    with pytest.raises(PendingError, match="accuracy"):
        classify_line(line)


# ROWS OF NO KNOWN CLASS

@pytest.mark.parametrize("line", [
    "plan:budget:sg13g2_dfrbp_1   1,370 transients",
    "plan:test:setup_split_first_point   rise and fall differ by 0.5 ps",
    "budget:sg13g2_dfrbp_1   1,370 transients",
    "budget:sg13g2_dfrbp_1/typ_1p20V_25C/extra   1,370 transients",
    "miss:sg13g2_dfrbp_1   12% off",
    "tests:setup_split_first_point   rise and fall differ by 0.5 ps",
    "todo:anything   later",
    "plovt:liberty:sg13g2_dllrq_1/present   not built yet",
    "plovt:liberty:conditions   the reader rejects a valid header",
    "plovt:faults:qn_for_q   tool rejects the patch",
    "plovt:goals:transients   tool: the goal is read wrongly",
    "plovt:logic   tool: no item",
    "uart:liberty:cell/corner/present   not built yet",
])
def test_unknown_class_fails(line):
    with pytest.raises(PendingError, match="no known class"):
        classify_line(line)


@pytest.mark.parametrize("line", [
    "budget:sg13g2_dfrbp_1/typ_1p20V_25C   over the budget",
    "fault:dllrq_feedback   survives",
    "miss:sg13g2_dfrbp_1/typ_1p20V_25C/setup_rising_D_rise   off ngspice",
])
def test_measured_class_without_figure_fails(line):
    with pytest.raises(PendingError, match="no measured figure"):
        classify_line(line)


# GARBLED ROWS

@pytest.mark.parametrize("line", ["test:setup_split_first_point", "test:setup_split_first_point   \t "])
def test_row_without_reason_fails(line):
    with pytest.raises(PendingError, match="without a reason"):
        classify_line(line)


def test_row_without_key_fails():
    with pytest.raises(PendingError, match="without a key"):
        classify_line("   not built yet: the second corner")


# THE PROJECT'S OWN LIST

def pending_errors(path):
    errors = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            classify_line(line)
        except PendingError as error:
            errors.append(f"line {number}: {error}")
    return errors


def test_missing_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        pending_errors(tmp_path / "pending")


def test_list_reports_every_bad_row(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# OPEN\nplan:targets   not built yet\nplan:timed_paths   9% short\n\nnothing\n")
    assert pending_errors(path) == ["line 3: plan:timed_paths names an accuracy gate (paths, timed)",
                                    "line 5: row without a reason: 'nothing'"]


def test_pending_list_keeps_the_convention():
    assert pending_errors(PENDING) == []
