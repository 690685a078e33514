import pytest

from plovt.cli import unlisted

CELLS = ["sg13g2_dfrbp_1"]
CORNERS = ["typ_1p20V_25C"]
HOLD = "miss:sg13g2_dfrbp_1/typ_1p20V_25C/hold_rising_D_rise"


def record(*keys):
    return {"left_out": [{"key": key, "reason": "misses at the cap"} for key in keys]}


@pytest.fixture
def pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# FIGURES\n"
                    f"{HOLD}   4.9 ps off at the cap\n"
                    "miss:sg13g2_dlhq_1/typ_1p20V_25C/hold_falling_D_rise   another cell\n"
                    "plan:targets   not built yet\n")
    return path


def test_listed_piece_passes(pending, capsys):
    assert not unlisted(record(HOLD), CELLS, CORNERS, pending)
    assert "(listed in" in capsys.readouterr().err


def test_piece_not_listed_fails(pending, capsys):
    assert unlisted(record(HOLD, "miss:sg13g2_dfrbp_1/typ_1p20V_25C/delay_RESET_B"), CELLS, CORNERS, pending)
    assert "NOT LISTED" in capsys.readouterr().err


def test_listed_piece_written_again_fails(pending, capsys):
    assert unlisted(record(), CELLS, CORNERS, pending)
    assert "but this run wrote it" in capsys.readouterr().err


def test_rows_of_other_cells_are_left_alone(pending):
    assert not unlisted(record(), ["sg13g2_dfrbp_1"], ["slow_1p08V_125C"], pending)


def test_missing_pending_list_fails(tmp_path, capsys):
    assert unlisted(record(), CELLS, CORNERS, tmp_path / "absent")
    assert "cannot read the pending list" in capsys.readouterr().err


def test_slice_answers_for_its_own_rows(pending):
    assert not unlisted(record(), CELLS, CORNERS, pending, tables=["setup_rising_D_fall"])


def test_slice_that_writes_a_listed_table_fails(pending, capsys):
    assert unlisted(record(), CELLS, CORNERS, pending, tables=["setup_rising_D_fall", "hold_rising_D_rise"])
    assert "but this run wrote it" in capsys.readouterr().err


SCAN = "sg13g2_sdfbbp_1"
SCAN_HOLD = f"miss:{SCAN}/typ_1p20V_25C/hold_rising_D_rise"


def scan_record(kept):
    figures = {"transients": 1}
    if kept:
        figures["kept_out"] = {"library": "build/kept_out/typ_1p20V_25C/sg13g2_sdfbbp_1.lib",
                               "missing": ["D from CLK hold_rising rise_constraint"]}
    return {**record(SCAN_HOLD), "cells": {SCAN: {"typ_1p20V_25C": figures}}}


def test_kept_out_cell_stands_under_its_present_row(tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_text(f"plovt:liberty:{SCAN}/typ_1p20V_25C/present   kept out\n")
    assert not unlisted(scan_record(True), [SCAN], CORNERS, path)
    assert "kept out of the library (listed as present" in capsys.readouterr().err


def test_kept_out_cell_without_a_present_row_fails(tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_text(f"{SCAN_HOLD}   listed alone\n")
    assert unlisted(scan_record(True), [SCAN], CORNERS, path)
    assert "NOT LISTED as present" in capsys.readouterr().err


def test_written_cell_with_a_present_row_fails(tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_text(f"plovt:liberty:{SCAN}/typ_1p20V_25C/present   kept out\n{SCAN_HOLD}   listed\n")
    assert unlisted(scan_record(False), [SCAN], CORNERS, path)
    assert "stands as present" in capsys.readouterr().err
