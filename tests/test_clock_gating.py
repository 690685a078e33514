import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "clock_gating.tcl"
MERGED = ROOT / "lib" / "typ_1p20V_25C" / "plovt_typ_1p20V_25C.lib"
GATING = "clock gating-check end-point"


def run_sta(lib):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    found = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True, text=True,
                           timeout=120, env={**os.environ, "LIB": str(lib)}, check=False)
    assert found.returncode == 0, found.stderr + found.stdout
    return found.stdout + found.stderr


def test_setup_and_hold_of_the_gate_are_clock_gating_checks():
    text = run_sta(MERGED)
    assert "Error" not in text and "Warning" not in text, text
    assert text.count(f"Endpoint: gate (rising {GATING} clocked by clk)") == 2, text
    assert "library setup time" in text and "library hold time" in text, text


def test_gate_without_its_clock_gating_attribute_shows_no_check(tmp_path):
    # a plain cell with a setup_rising arc: OpenSTA times it as a flip-flop, so the checks are missing
    lib = tmp_path / "plain.lib"
    text = MERGED.read_text()
    assert "clock_gating_integrated_cell" in text
    lib.write_text("\n".join(line for line in text.splitlines() if "clock_gating_integrated_cell" not in line))
    assert GATING not in run_sta(lib)


def test_missing_library_fails(tmp_path):
    sta = shutil.which("sta")
    found = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True, text=True,
                           timeout=120, env={k: v for k, v in os.environ.items() if k != "LIB"}, check=False)
    assert found.returncode != 0
    assert "set LIB" in found.stdout + found.stderr


# ROLES OF THE GATE'S PINS

def roles_of(description):
    return {role: pin for role, pin in description.clock_gating.items() if role != "cell"}


def kit_roles(tmp_path):
    from plovt import kit as kits
    from plovt.liberty import read_pins

    path = kits.shipped_liberty(kits.get_kit("ihp-sg13g2"), "typ_1p20V_25C")
    cut = tmp_path / "kit_gate.lib"
    cut.write_text(kits.one_cell_library(path.read_text(), "sg13g2_slgcp_1"))
    return {pin["clock_gate"]: name for name, pin in read_pins(cut, "sg13g2_slgcp_1").items() if pin["clock_gate"]}


def test_roles_agree_with_the_kit(tmp_path):
    # GATE|SCE makes the two pins alike to a simulation and to OpenSTA, so only the kit's roles tell them apart
    from plovt.cells import SLGCP_1

    assert roles_of(SLGCP_1) == kit_roles(tmp_path)
    written = {pin["clock_gate"]: name for name, pin in read_merged_pins().items() if pin["clock_gate"]}
    assert written == roles_of(SLGCP_1)


def test_gate_and_test_pin_swapped_fails(tmp_path):
    import dataclasses

    from plovt.cells import SLGCP_1

    swapped = dataclasses.replace(SLGCP_1, clock_gating={**SLGCP_1.clock_gating, "enable": "SCE", "test": "GATE"})
    assert roles_of(swapped) != kit_roles(tmp_path)


def read_merged_pins():
    from plovt.liberty import read_pins

    return read_pins(MERGED, "sg13g2_slgcp_1")
