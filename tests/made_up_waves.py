from pathlib import Path

import numpy as np

from plovt.characterise import Context

PLAN = Path(__file__).parents[1] / "plans" / "default.json"
CORNER = "typ_1p20V_25C"
PS = 1e-12
NS = 1e-9
VDD = 1.2


def synthetic_context(cell):
    """A context of 50% input and output thresholds and 20-80% slews, for judging made-up waves."""
    thresholds = {"input_rise": 50.0, "input_fall": 50.0, "output_rise": 50.0, "output_fall": 50.0,
                  "slew_lower": 20.0, "slew_upper": 80.0, "derate": 1.0}
    return Context(cell=cell, corner=CORNER, kit="ihp-sg13g2", process="typ", vdd=VDD, temp=25.0,
                   thresholds=thresholds, delay_slews=(0.01 * NS,), delay_loads=(1e-15,),
                   constraint_slews=(0.01 * NS,), pulse_slews=(0.01 * NS,), fast=0.0125 * NS, trial_load=1e-15,
                   folder="unused", cache=None)


def piecewise(time, *corners):
    """Piecewise-linear wave over time through (ps, volts) corners."""
    times, volts = zip(*corners)
    return np.interp(time, np.array(times) * PS, volts)
