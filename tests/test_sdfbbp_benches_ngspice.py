from pathlib import Path

import pytest

from plovt import stimuli, unseen
from plovt.cells import SDFBBP_1
from plovt.characterise import Trials, make_context, pulse_passes
from plovt.deck import Deck
from plovt.plan import load_plan
from plovt.pool import Cache, Session
from plovt.search import PS, solve

PLAN = Path(__file__).parents[1] / "plans" / "default.json"
CORNER = "typ_1p20V_25C"


@pytest.fixture(scope="module")
def scan(tmp_path_factory):
    return make_context(load_plan(PLAN), SDFBBP_1.name, CORNER, tmp_path_factory.mktemp("sdfbbp"), None)


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


# A bisection at the first grid point gave 104.0 and -75.5 ps; the seeds only shorten the search here.
@pytest.mark.parametrize("key, seed_ps", [("non_seq_setup_rising_SET_B_rise", 104.0),
                                          ("non_seq_hold_rising_SET_B_rise", -75.5)])
def test_non_seq_at_the_first_grid_point(scan, tmp_path, capsys, key, seed_ps):
    constraint = next(item for item in SDFBBP_1.constraints if item.key == key)
    slew = scan.constraint_slews[0]
    trials = Trials(scan, constraint, tmp_path)
    try:
        found = solve(lambda skew: trials.passes(skew, slew, slew, None), seed_ps * PS, 2 * PS,
                      stimuli.search_bound(scan.ramp(slew), scan.ramp(slew)))
        capsys.readouterr()
        assert unseen.check_point(trials, scan, constraint, key, slew, slew, found.value, False)
    finally:
        trials.close()
    figures = printed(capsys.readouterr().out)
    assert figures == {f"{key}_constrained_slew_ps": pytest.approx(slew / PS, abs=0.005),
                       f"{key}_related_slew_ps": pytest.approx(slew / PS, abs=0.005),
                       f"{key}_library_ps": pytest.approx(found.value / PS, abs=0.005),
                       f"{key}_works": 1, f"{key}_disturbed": 1}


def test_set_pulse_at_the_first_slew(scan, tmp_path, capsys):
    # the low SET_B pulse must set Q from 0, as in the characteriser's search; a first search gave 69.5 ps
    pulse = next(pulse for pulse in SDFBBP_1.pulses if pulse[:2] == ("SET_B", "fall_constraint"))
    pin, kind, output, _, new = pulse
    slew = scan.pulse_slews[0]
    first = stimuli.pulse_trial(SDFBBP_1, pin, kind, 100 * PS, scan.ramp(slew), scan.trial_load, scan.fast)
    deck = Deck(f"{SDFBBP_1.name} {pin} pulse {kind} {CORNER}", SDFBBP_1, scan.prelude(), first.stimulus.structure(),
                [stimuli.Instance(f"X{output}", output)], {**first.stimulus.params(), "cload": scan.trial_load})
    with Session(tmp_path, deck, Cache(None)) as session:
        found = solve(lambda width: pulse_passes(scan, session, deck, SDFBBP_1, pin, kind, output, new, width, slew),
                      69.5 * PS, 2 * PS, unseen.PULSE_SPAN + 2 * scan.ramp(slew))
        capsys.readouterr()
        assert unseen.check_pulse(scan, session, deck, SDFBBP_1, pulse, "pulse", slew, found.value, False)
    assert printed(capsys.readouterr().out) == {"pulse_slew_ps": pytest.approx(slew / PS, abs=0.005),
                                                "pulse_library_ps": pytest.approx(found.value / PS, abs=0.005),
                                                "pulse_works": 1, "pulse_disturbed": 1}
