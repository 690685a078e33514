import json

import pytest

from plovt.kept_report import ReportError, load_record, main, report

CELL, CORNER = "sg13g2_sdfbbp_1", "typ_1p20V_25C"


def record(kept=True):
    figures = {"transients": 2900, "operating_points": 80, "cpu_seconds": 12345.6,
               "refine": {"constraint_slew": 0, "pulse_slew": 0, "delay_slew": 0, "delay_load": 0},
               "jobs": {"setup_rising_D_rise": {"transients": 151}},
               "searches": {"setup_rising_D_rise": {"points": 16, "mean_trials_per_point": 7.1,
                                                    "probe_transients": 9, "lines": []}}}
    if kept:
        figures["kept_out"] = {"library": "build/kept_out/typ_1p20V_25C/sg13g2_sdfbbp_1.lib",
                               "missing": ["D from CLK setup_rising rise_constraint"]}
    return {"run_id": "20261221T000000-0000000", "commit": "0000000", "cells": {CELL: {CORNER: figures}},
            "left_out": [{"key": f"miss:{CELL}/{CORNER}/setup_rising_D_rise", "reason": "misses 5.1 ps"},
                         {"key": f"miss:sg13g2_dfrbp_1/{CORNER}/hold_rising_D_rise", "reason": "another cell"}]}


def test_kept_out_cell_and_its_pieces():
    text = report(record(), CELL, CORNER, "python -m plovt.kept_report x")
    assert "kept out of `lib/`, because 1 of its" in text
    assert "| setup_rising_D_rise | 151 | 16 | 7.1 | 9 | 0 |" in text
    assert "- `setup_rising_D_rise`: misses 5.1 ps" in text
    assert "another cell" not in text
    assert "| transients | 2,900 |" in text


def test_written_cell():
    assert "Every delay, transition, constraint and pulse table" in report(record(False), CELL, CORNER, "x")


def test_cell_not_in_the_run_fails():
    with pytest.raises(ReportError, match="holds no sg13g2_dlhq_1"):
        report(record(), "sg13g2_dlhq_1", CORNER, "x")


@pytest.mark.parametrize("text", ["", "{", json.dumps({"run_id": "x", "cells": {}})])
def test_missing_or_garbled_record_fails(tmp_path, text, capsys):
    path = tmp_path / "run.json"
    path.write_text(text)
    with pytest.raises(ReportError):
        load_record(path)
    assert main([str(path), CELL, CORNER]) == 2
    assert "kept_report:" in capsys.readouterr().err


def test_record_that_is_not_there_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        load_record(tmp_path / "none.json")
