from pathlib import Path

import pytest

from plovt import stimuli
from plovt.cells import DFRBP_1, DFRBPQ_2, DLLRQ_1
from plovt.characterise import make_context, pulse_passes
from plovt.deck import Deck, DeckError, Stimulus
from plovt.plan import load_plan
from plovt.pool import Cache, Session

PLAN = Path(__file__).parents[1] / "plans" / "default.json"
CORNER = "typ_1p20V_25C"
PS = 1e-12
NS = 1e-9


# PULSE SHAPE

def corners(stimulus, pin):
    """PWL corners of the pin's only pulse, in units of VDD, read from the deck parameters."""
    params = stimulus.params()
    name = pin.lower()
    base = stimulus.initial[pin]
    share = params[f"{name}_v1"]
    peak = share if base == 0 else 1 - share
    times = [params[f"{name}_t1"], params[f"{name}_a1"], params[f"{name}_b1"], params[f"{name}_e1"]]
    return list(zip(times, [base, peak, peak, base]))


def half_crossings(points):
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - 0.5) * (v1 - 0.5) < 0:
            found.append(t0 + (0.5 - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.mark.parametrize("base, width, ramp, share", [
    (0, 300 * PS, 100 * PS, 1.0),
    (1, 300 * PS, 100 * PS, 1.0),
    (0, 100 * PS, 100 * PS, 1.0),
    (0, 99 * PS, 100 * PS, 0.995),
    (0, 40 * PS, 100 * PS, 0.7),
    (1, 30 * PS, 100 * PS, 0.65),
    (0, 1 * PS, 100 * PS, 0.505),
])
def test_pulse_half_points(base, width, ramp, share):
    stimulus = Stimulus(["A"], {"A": base})
    start = 1 * NS
    first = stimulus.pulse("A", start, width, ramp)
    assert stimulus.params()["a_v1"] == pytest.approx(share, rel=1e-12)
    assert first == pytest.approx(start + ramp / 2, rel=1e-12, abs=0)

    crossings = half_crossings(corners(stimulus, "A"))
    assert len(crossings) == 2
    assert crossings[0] == pytest.approx(first, rel=0, abs=1e-18)
    # a pulse no wider than its ramp turns on a 1 fs plateau, which moves its second point by under 1 fs
    assert crossings[1] - crossings[0] == pytest.approx(width, rel=0, abs=1e-15)
    assert stimulus.level("A") == base


def test_pulse_structure():
    stimulus = Stimulus(["A"])
    stimulus.pulse("A", 1 * NS, 40 * PS, 100 * PS)
    assert stimulus.structure() == (("A", 0, ("pulse",)),)


@pytest.mark.parametrize("start, placed", [(1.05 * NS, False), (1.0501 * NS, True)])
def test_pulse_after_edge(start, placed):
    stimulus = Stimulus(["A"])
    stimulus.edge("A", 1 * NS, 100 * PS, 1)
    if placed:
        stimulus.pulse("A", start, 50 * PS, 100 * PS)
    else:
        with pytest.raises(DeckError, match="overlaps"):
            stimulus.pulse("A", start, 50 * PS, 100 * PS)


@pytest.mark.parametrize("start, placed", [(1.4 * NS, False), (1.401 * NS, True)])
def test_pulse_after_pulse(start, placed):
    stimulus = Stimulus(["A"])
    stimulus.pulse("A", 1 * NS, 300 * PS, 100 * PS)
    if placed:
        stimulus.pulse("A", start, 50 * PS, 100 * PS)
    else:
        with pytest.raises(DeckError, match="overlaps"):
            stimulus.pulse("A", start, 50 * PS, 100 * PS)


@pytest.mark.parametrize("start, width, ramp", [
    (1 * NS, 0.0, 100 * PS),
    (1 * NS, -1 * PS, 100 * PS),
    (1 * NS, 50 * PS, 0.0),
    (0.0, 50 * PS, 100 * PS),
])
def test_pulse_not_placed(start, width, ramp):
    with pytest.raises(DeckError):
        Stimulus(["A"]).pulse("A", start, width, ramp)


# PASS AND FAIL IN SIMULATION

@pytest.fixture(scope="module")
def context(tmp_path_factory):
    return make_context(load_plan(PLAN), DFRBP_1.name, CORNER, tmp_path_factory.mktemp("pulse"), None)


def test_zero_width_fails_without_simulation(context):
    pin, table, output, _, new = DFRBP_1.pulses[2]
    assert not pulse_passes(context, None, None, DFRBP_1, pin, table, output, new, 0.0, context.pulse_slews[0])


@pytest.mark.parametrize("position", [2, 1], ids=["RESET_B_low", "CLK_low"])
def test_pulse_passes(context, position):
    pin, table, output, _, new = DFRBP_1.pulses[position]
    assert table == "fall_constraint"
    slew = context.pulse_slews[0]
    first = stimuli.pulse_trial(DFRBP_1, pin, table, 200 * PS, context.ramp(slew), context.trial_load, context.fast)
    deck = Deck(f"{DFRBP_1.name} {pin} pulse {table} {CORNER}", DFRBP_1, context.prelude(),
                first.stimulus.structure(), [stimuli.Instance(f"X{output}", output)],
                {**first.stimulus.params(), "cload": context.trial_load})
    folder = Path(context.folder) / f"pulse_{position}"
    with Session(folder, deck, Cache(None)) as session:
        wide = pulse_passes(context, session, deck, DFRBP_1, pin, table, output, new, 300 * PS, slew)
        narrow = pulse_passes(context, session, deck, DFRBP_1, pin, table, output, new, 40 * PS, slew)
        assert session.transients == 2
    assert wide, f"{pin} low pulse of 300 ps fails"
    assert not narrow, f"{pin} low pulse of 40 ps passes"


# PASS AND FAIL ON THE NEW CELLS

# At the first slew the widths run from 77 ps (dfrbpq_2 CLK high, dllrq_1 RESET_B low) to 105 ps
# (dfrbpq_2 CLK low), so 320 ps is over 200 ps above each. No width can lie 200 ps below, and 20 ps is
# under a third of the least.
WIDE, NARROW = 320 * PS, 20 * PS
NEW_PULSES = [(cell, position) for cell in (DFRBPQ_2, DLLRQ_1) for position in range(len(cell.pulses))]


@pytest.mark.parametrize("cell, position", NEW_PULSES,
                         ids=[f"{cell.name}-{cell.pulses[position][0]}-{cell.pulses[position][1]}"
                              for cell, position in NEW_PULSES])
def test_new_cell_pulse_passes(tmp_path, cell, position):
    context = make_context(load_plan(PLAN), cell.name, CORNER, tmp_path, None)
    pin, table, output, _, new = cell.pulses[position]
    slew = context.pulse_slews[0]
    first = stimuli.pulse_trial(cell, pin, table, 200 * PS, context.ramp(slew), context.trial_load, context.fast)
    deck = Deck(f"{cell.name} {pin} pulse {table} {CORNER}", cell, context.prelude(),
                first.stimulus.structure(), [stimuli.Instance(f"X{output}", output)],
                {**first.stimulus.params(), "cload": context.trial_load})
    with Session(tmp_path / "pulse", deck, Cache(None)) as session:
        wide = pulse_passes(context, session, deck, cell, pin, table, output, new, WIDE, slew)
        narrow = pulse_passes(context, session, deck, cell, pin, table, output, new, NARROW, slew)
        assert session.transients == 2
    assert wide, f"{pin} {table} pulse of 320 ps fails"
    assert not narrow, f"{pin} {table} pulse of 20 ps passes"
