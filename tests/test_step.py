from pathlib import Path

import pytest

from plovt.cells import get_cell
from plovt.characterise import delay_deck, make_context, measure_arc
from plovt.plan import load_plan
from plovt.pool import Cache, Session
from plovt.raw import read_vectors
from plovt.stimuli import step_limit

PLAN = Path(__file__).parents[1] / "plans" / "default.json"
CORNER = "typ_1p20V_25C"
PS, FF = 1e-12, 1e-15


@pytest.mark.parametrize("ramp, load, expected", [
    (31 * PS, 1 * FF, 2 * PS),  # a twentieth of the ramp is under the 2 ps floor
    (290 * PS, 23.4 * FF, 5.68 * PS),  # a twentieth of the output edge
    (290 * PS, 300 * FF, 10 * PS),  # at the 10 ps ceiling
    (100 * PS, 300 * FF, 5 * PS),  # the ramp is the faster edge
])
def test_step_limit(ramp, load, expected):
    assert step_limit([ramp], load) == pytest.approx(expected)


def test_step_limit_takes_the_fastest_ramp():
    assert step_limit([400 * PS, 100 * PS], 300 * FF) == step_limit([100 * PS], 300 * FF)


# SECOND SIMULATION AT A FINE STEP

# At a CLK slew of 174 ps and 23.4 fF the former limit of a sixth of the edge (18.9 ps) put the Q rise
# transition of sg13g2_dfrbpq_2 at 61.06 ps, where a 1 ps step gives 56.75 ps.
@pytest.mark.parametrize("cell_name", ["sg13g2_dfrbpq_2", "sg13g2_dfrbp_1"])
def test_clock_to_q_at_the_step_limit_matches_a_fine_step(tmp_path, cell_name):
    plan = load_plan(PLAN)
    context = make_context(plan, cell_name, CORNER, tmp_path, None)
    cell = get_cell(cell_name)
    deck, build = delay_deck(context, "CLK")
    slew, load = 174 * PS, 23.4 * FF
    sequence = build(cell, context.ramp(slew), load, context.fast)
    params = {**sequence.stimulus.params(), "cload": load}
    found = {}
    with Session(tmp_path / "run", deck, Cache(None)) as session:
        for tmax in (sequence.tmax, 1 * PS):
            raw = session.run(params, sequence.tstop, tmax, deck.vectors(), f"step{round(tmax / PS * 10)}")
            vectors = read_vectors(raw, ["time"] + deck.vectors())
            found[tmax] = {(arc.pin, edge): values for arc in cell.delay_arcs if arc.related_pin == "CLK"
                           for edge, values in measure_arc(context, cell, arc, sequence, vectors, load).items()}
    coarse, fine = found[sequence.tmax], found[1 * PS]
    assert sequence.tmax < 6 * PS
    for key in fine:
        _, delay, slew_out, energy = coarse[key]
        _, fine_delay, fine_slew, fine_energy = fine[key]
        assert delay == pytest.approx(fine_delay, abs=1 * PS), key
        assert slew_out == pytest.approx(fine_slew, abs=1 * PS), key
        assert energy == pytest.approx(fine_energy, rel=0.01), key
