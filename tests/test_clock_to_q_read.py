from pathlib import Path

import pytest

from plovt import stimuli
from plovt.cells import DFRBP_1
from plovt.characterise import make_context
from plovt.deck import Deck, Instance
from plovt.plan import load_plan
from plovt.pool import Cache, Session
from plovt.raw import RawError, read_vectors

PLAN = Path(__file__).parents[1] / "plans" / "default.json"
CORNER = "typ_1p20V_25C"
LOADED = Instance("XQ", "Q")

# Kept out of the test body because pytest lists the body with any traceback, and the fault
# check must see this text only when the assertion fails.
Q_END = "vector read as Q ends at {:.3f} V, VDD is {:g} V"


@pytest.fixture(scope="module")
def first_rise(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clock_to_q")
    context = make_context(load_plan(PLAN), DFRBP_1.name, CORNER, folder, None)
    load = context.delay_loads[0]
    sequence = stimuli.clock_to_q(DFRBP_1, context.ramp(context.delay_slews[0]), load, context.fast)
    params = {**sequence.stimulus.params(), "cload": load}
    deck = Deck(f"{DFRBP_1.name} CLK to Q read {CORNER}", DFRBP_1, context.prelude(),
                sequence.stimulus.structure(), [LOADED], params)

    # Stop where the second CLK edge starts, so Q still holds the 1 that the first edge loaded.
    with Session(folder / "session", deck, Cache(None)) as session:
        raw = session.run(params, sequence.events[1].start, sequence.tmax, deck.vectors(), "first_rise")
        assert session.transients == 1
    return context, raw


def test_vector_names():
    assert stimuli.output_node(LOADED, "Q") == "v(q_xq)"
    assert stimuli.output_node(LOADED, "Q_N") == "v(q_n_xq)"


def test_q_ends_high(first_rise):
    context, raw = first_rise
    vdd = context.vdd
    name = stimuli.output_node(LOADED, "Q")
    final = read_vectors(raw, ["time", name])[name][-1]
    assert abs(final - vdd) <= 0.1 * vdd, Q_END.format(final, vdd)


def test_q_n_ends_low(first_rise):
    context, raw = first_rise
    name = stimuli.output_node(LOADED, "Q_N")
    final = read_vectors(raw, [name])[name][-1]
    assert abs(final) <= 0.1 * context.vdd, f"Q_N ends at {final:.3f} V"


def test_unwritten_vector_raises(first_rise):
    _, raw = first_rise
    with pytest.raises(RawError, match=r"v\(q_xd\)"):
        read_vectors(raw, ["time", "v(q_xd)"])
