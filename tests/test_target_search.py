import pytest

from plovt.cells import DLHQ_1
from plovt.characterise import FIRST_STEP, Trials, make_context
from plovt.liberty import read_results
from plovt.plan import load_plan
from plovt.search import CLOSE, first_step, seed_at_corner, solve
from plovt import stimuli

PS = 1e-12
NOMINAL, TARGET = "typ_1p20V_25C", "typ_1p08V_85C"
CONSTRAINT = "setup_falling_D_rise"


def table(corner, pin, related, timing_type, name):
    results = read_results(f"lib/{corner}/{DLHQ_1.name}.lib", DLHQ_1.name)
    arc = next(arc for arc in results["arcs"] if (arc["pin"], arc["related_pin"], arc["timing_type"])
               == (pin, related, timing_type))
    return next(entry for entry in arc["tables"] if entry["name"] == name)


def first_value(entry):
    return entry["values"][0][0]


@pytest.fixture(scope="module")
def searches(tmp_path_factory):
    """The first point of the target's setup table, searched as the run seeds it and again unseeded."""
    plan = load_plan("plans/default.json")
    context = make_context(plan, DLHQ_1.name, TARGET, tmp_path_factory.mktemp("target"), None)
    position = next(k for k, constraint in enumerate(DLHQ_1.constraints) if constraint.key == CONSTRAINT)
    constraint = DLHQ_1.constraints[position]
    slew = context.constraint_slews[0]

    # the run's ratio: GATE to Q cell_rise and cell_fall at the first slew and load, target over nominal
    ratios = [first_value(table(TARGET, "Q", "GATE", "rising_edge", name))
              / first_value(table(NOMINAL, "Q", "GATE", "rising_edge", name)) for name in ("cell_rise", "cell_fall")]
    ratio = sum(ratios) / len(ratios)
    nominal = first_value(table(NOMINAL, "D", "GATE", "setup_falling", constraint.table))
    seed, kind, predictions = seed_at_corner([[float("nan")]], [[float("nan")]], 0, 0, [slew], [slew], nominal, ratio)

    trials = Trials(context, constraint)
    try:
        reference = trials.reference(slew, slew)

        def passes(skew):
            return trials.passes(skew, slew, slew, reference)

        bound = stimuli.search_bound(context.ramp(slew), context.ramp(slew))
        seeded = solve(passes, seed, first_step(predictions), bound)
        unseeded = solve(passes, 0.0, FIRST_STEP, bound)
    finally:
        trials.close()
    written = first_value(table(TARGET, "D", "GATE", "setup_falling", constraint.table))
    assert 1e-12 < abs(nominal) < 2e-9 and 0.5 < ratio < 2, (nominal, ratio)
    return {"seed": seed, "kind": kind, "step": first_step(predictions), "nominal": nominal, "ratio": ratio,
            "seeded": seeded, "unseeded": unseeded, "written": written}


def test_first_point_is_seeded_by_the_scaled_nominal_with_the_least_step(searches):
    assert searches["kind"] == "nominal"
    assert searches["seed"] == pytest.approx(searches["nominal"] * searches["ratio"])
    assert searches["step"] == pytest.approx(1 * PS)


def test_seeded_and_unseeded_searches_agree_within_the_resolution(searches):
    assert abs(searches["seeded"].value - searches["unseeded"].value) <= CLOSE * (1 + 1e-9)
    assert searches["seeded"].width <= CLOSE * (1 + 1e-9)


def test_written_value_is_the_seeded_search(searches):
    # the library keeps 0.1 ps, and its ratio is read back from the written delays
    assert searches["written"] == pytest.approx(searches["seeded"].value, abs=CLOSE + 0.051 * PS)
