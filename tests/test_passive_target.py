from pathlib import Path

import pytest

from plovt import characterise, stimuli
from plovt.cells import DFRBP_1
from plovt.deck import Deck
from plovt.liberty import read_results
from plovt.plan import load_plan
from plovt.pool import Cache, Session
from plovt.raw import read_vectors

TARGET = "typ_1p08V_85C"
STATE = {"CLK": 1, "D": 1, "Q": 0}  # RESET_B toggles from its asserted level


def written_energy(cell_name):
    results = read_results(f"lib/{TARGET}/{cell_name}.lib", cell_name)
    group = next(group for group in results["internal_power"]
                 if group["pin"] == "RESET_B" and group.get("related_pin") is None and group["when"] == "CLK&D&!Q")
    return sum(table["values"][0] for table in group["tables"])


@pytest.fixture(scope="module")
def second_simulation(tmp_path_factory):
    """RESET_B toggled in the one state, alone in its deck, at a fifth of the table's time step."""
    plan = load_plan("plans/default.json")
    folder = tmp_path_factory.mktemp("passive")
    context = characterise.make_context(plan, DFRBP_1.name, TARGET, folder, None)
    load = context.delay_loads[0]
    sequence = stimuli.passive(DFRBP_1, "RESET_B", context.ramp(context.delay_slews[0]), load, context.fast,
                               [STATE])
    instance = stimuli.Instance(f"X{DFRBP_1.outputs[0]}", DFRBP_1.outputs[0])
    deck = Deck(f"{DFRBP_1.name} RESET_B passive check {TARGET}", DFRBP_1, context.prelude(),
                sequence.stimulus.structure(), [instance], {**sequence.stimulus.params(), "cload": load})
    with Session(Path(folder) / "session", deck, Cache(None)) as session:
        raw = session.run({**sequence.stimulus.params(), "cload": load}, sequence.tstop, sequence.tmax / 5,
                          deck.vectors(), "check")
    vectors = read_vectors(raw, ["time"] + deck.vectors())
    return sum(characterise.passive_energy(context, DFRBP_1, instance, event, vectors) for event in sequence.events)


def test_reset_energy_at_the_target_agrees_with_a_second_simulation(second_simulation):
    # the stand-in for signoff's arcs energy item at the target (signoff/pending, tool row)
    written = written_energy(DFRBP_1.name)
    assert 5e-15 < written < 50e-15
    assert second_simulation == pytest.approx(written, rel=0.10)


def test_both_flip_flops_write_the_same_reset_energy():
    # the two cells share the RESET_B input stage, and signoff read 3.48 fJ for both
    assert written_energy("sg13g2_dfrbpq_2") == pytest.approx(written_energy(DFRBP_1.name), rel=0.01)
