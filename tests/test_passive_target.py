from pathlib import Path

import numpy as np
import pytest

from plovt import characterise, stimuli
from plovt.cells import DFRBP_1
from plovt.deck import Deck, Stimulus
from plovt.liberty import read_results
from plovt.plan import load_plan
from plovt.pool import Cache, Session
from plovt.raw import read_vectors
from hand_energy import energy

CORNERS = ("typ_1p20V_25C", "typ_1p50V_25C", "typ_1p08V_85C")
WHEN = "CLK&D&!Q"
NS = 1e-9
QUIET = 3 * NS  # before and after each RESET_B edge, far past the supply's settling


def written_energy(cell_name, corner):
    """{edge: energy} of the RESET_B group when CLK&D&!Q, at the first slew."""
    results = read_results(f"lib/{corner}/{cell_name}.lib", cell_name)
    group = next(group for group in results["internal_power"]
                 if group["pin"] == "RESET_B" and group.get("related_pin") is None and group["when"] == WHEN)
    return {table["name"].split("_")[0]: table["values"][0] for table in group["tables"]}


def reset_toggle(ramp, fast):
    """RESET_B held low while CLK and then D rise, then RESET_B rises and falls once.

    The state is set here edge by edge, apart from stimuli.load_state, so that a fault in the
    project's state loading cannot pass into this deck.
    """
    stimulus = Stimulus(DFRBP_1.inputs, {"RESET_B": 0, "D": 0, "CLK": 0})
    stimulus.edge("CLK", 0.3 * NS, fast, 1)
    stimulus.edge("D", 0.6 * NS, fast, 1)
    rise = stimulus.edge("RESET_B", 0.6 * NS + QUIET, ramp, 1)
    fall = stimulus.edge("RESET_B", rise + ramp + QUIET, ramp, 0)
    return stimulus, {"rise": rise - ramp / 2, "fall": fall - ramp / 2}, fall + ramp + QUIET


@pytest.fixture(scope="module", params=CORNERS)
def second_simulation(request, tmp_path_factory):
    """(corner, {edge: energy}, waves) of the toggle, at the first slew and load, at a fifth of 2 ps."""
    corner = request.param
    plan = load_plan("plans/default.json")
    folder = tmp_path_factory.mktemp(f"passive_{corner}")
    context = characterise.make_context(plan, DFRBP_1.name, corner, folder, None)
    load = context.delay_loads[0]
    ramp = context.ramp(context.delay_slews[0])
    stimulus, starts, tstop = reset_toggle(ramp, context.fast)
    instance = stimuli.Instance(f"X{DFRBP_1.outputs[0]}", DFRBP_1.outputs[0])
    params = {**stimulus.params(), "cload": load}
    deck = Deck(f"{DFRBP_1.name} RESET_B toggle {WHEN} {corner}", DFRBP_1, context.prelude(), stimulus.structure(),
                [instance], params)
    with Session(Path(folder) / "session", deck, Cache(None)) as session:
        raw = session.run(params, tstop, 0.4e-12, deck.vectors(), "toggle")
    waves = read_vectors(raw, ["time"] + deck.vectors())

    # Q stays low, so no load term
    energies = {edge: energy(waves, context.vdd, start, start + ramp + QUIET, load) for edge, start in starts.items()}
    return corner, energies, waves, starts, context.vdd


def test_the_toggle_is_in_the_named_state(second_simulation):
    _, _, waves, starts, vdd = second_simulation
    time = waves["time"]
    for start in starts.values():
        assert np.interp(start, time, waves["v(clk)"]) > 0.95 * vdd
        assert np.interp(start, time, waves["v(d)"]) > 0.95 * vdd
    assert np.max(waves["v(q_xq)"][time > 0.3 * NS]) < 0.1 * vdd


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_reset_energy_agrees_with_a_second_simulation(second_simulation, edge):
    # the internal power bound of the specification: 8% or 2 fJ, whichever is larger
    corner, energies, *_ = second_simulation
    written = written_energy(DFRBP_1.name, corner)[edge]
    assert abs(energies[edge] - written) <= max(0.08 * abs(written), 2e-15), \
        f"{corner} {edge}: {energies[edge] * 1e15:.2f} fJ simulated, {written * 1e15:.2f} fJ written"


@pytest.mark.parametrize("corner", CORNERS)
def test_both_flip_flops_write_the_same_reset_energy(corner):
    # the two cells share the RESET_B input stage
    ours, theirs = written_energy(DFRBP_1.name, corner), written_energy("sg13g2_dfrbpq_2", corner)
    assert ours.keys() == theirs.keys() == {"rise", "fall"}
    for edge in ours:
        assert theirs[edge] == pytest.approx(ours[edge], rel=0.01, abs=0.2e-15)
