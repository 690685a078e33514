import math
from dataclasses import dataclass, field

from scipy.optimize import bisect

PS = 1e-12
CLOSE = 0.5 * PS  # a bracket must close to this
FLOOR = 1 * PS  # narrowest first step of a seeded bracket
WIDEN = 4  # bracket growth per step
WIDENINGS = 6  # steps allowed on each side


class SearchError(Exception):
    pass


@dataclass
class Result:
    value: float  # the passing end of the final bracket
    bracket: tuple[float, float]  # failing end, passing end
    iterations: int
    trials: dict = field(default_factory=dict)  # skew: passed

    @property
    def width(self):
        return self.bracket[1] - self.bracket[0]


def solve(passes, seed, step, bound):
    """Least passing skew, larger skews being safer, by bisection from a seeded bracket.

    passes(skew) runs one trial and says whether the cell worked. The seed is tried first,
    then seed - step or seed + step, whichever can close the bracket; the step grows by
    WIDEN until the two ends straddle, never past +-bound. Skews are handled in ps inside,
    so that bisect's end points hit the trials already run.
    """
    trials = {}

    def judge(skew):
        if skew not in trials:
            trials[skew] = bool(passes(skew * PS))
        return trials[skew]

    seed, width, bound = clamp(seed / PS, bound / PS), step / PS, bound / PS
    near = seed
    near_passes = judge(near)
    for _ in range(WIDENINGS + 1):
        far = clamp(near - width if near_passes else near + width, bound)
        if far == near:
            raise SearchError(f"no straddling bracket within +-{bound:.1f} ps, seeded at {seed:.1f} ps")
        if judge(far) != near_passes:
            break
        near, width = far, width * WIDEN
    else:
        raise SearchError(f"no straddling bracket after {WIDENINGS} widenings from {seed:.1f} ps")
    low, high = (far, near) if near_passes else (near, far)

    counted = len(trials)
    # bisect stops once its half-step is below xtol, so a hair above CLOSE ends at a CLOSE-wide bracket
    bisect(lambda skew: 1.0 if judge(skew) else -1.0, low, high, xtol=CLOSE / PS * (1 + 1e-9), maxiter=60)
    iterations = len(trials) - counted

    passing = [skew for skew, passed in trials.items() if passed]
    failing = [skew for skew, passed in trials.items() if not passed]
    answer = min(passing)
    if any(skew > answer for skew in failing):
        raise SearchError(f"a trial fails above the least passing skew {answer:.2f} ps")
    last_fail = max(failing)
    if answer - last_fail > CLOSE / PS * (1 + 1e-9):
        raise SearchError(f"bracket closed only to {answer - last_fail:.3f} ps")
    return Result(answer * PS, (last_fail * PS, answer * PS), iterations,
                  {skew * PS: passed for skew, passed in sorted(trials.items())})


def clamp(skew, bound):
    return max(-bound, min(bound, skew))


def first_step(predictions):
    """How far the first bracket step goes: the spread of the predictions, at least FLOOR."""
    if not predictions:
        raise ValueError("no prediction to take a step from")
    return max(max(predictions) - min(predictions), FLOOR)


def along(x_first, first, x_second, second, x):
    """Value at x on the line through two points, straight in the square root of the slew."""
    x_first, x_second, x = math.sqrt(x_first), math.sqrt(x_second), math.sqrt(x)
    return second + (second - first) * (x - x_second) / (x_second - x_first)


def straight(x_first, first, x_second, second, x):
    return second + (second - first) * (x - x_second) / (x_second - x_first)


def seed_from(values, row, column, rows, columns, slopes=(0.0, 0.0)):
    """(seed, kind, predictions) from solved neighbours, or (None, None, []) with none solved.

    Bilinear where the three neighbours towards the table's origin are known, and along the
    row and the column wherever two points on it are, linear in the square root of the slew,
    which keeps constraint curves close to straight lines on the kit's uneven grids. The seed
    is the bilinear value where there is one, and the predictions are every estimate made,
    so that their spread sets the first step. A line that gives the only estimate also gives
    its straight extrapolation, because the two differ by the curvature that the seed misses.
    With one point on the line, slopes (per second of row slew, per second of column slew)
    give the seed and kind "slope", whose step the caller chooses.
    """
    def known(i, j):
        return i >= 0 and j >= 0 and not math.isnan(values[i][j])

    found = {}
    if known(row - 1, column) and known(row, column - 1) and known(row - 1, column - 1):
        found["bilinear"] = values[row - 1][column] + values[row][column - 1] - values[row - 1][column - 1]
    lines = []
    if known(row, column - 1) and known(row, column - 2):
        points = (columns[column - 2], values[row][column - 2], columns[column - 1], values[row][column - 1],
                  columns[column])
        found["row"] = along(*points)
        lines.append(straight(*points))
    if known(row - 1, column) and known(row - 2, column):
        points = (rows[row - 2], values[row - 2][column], rows[row - 1], values[row - 1][column], rows[row])
        found["column"] = along(*points)
        lines.append(straight(*points))
    if found:
        kind = next(name for name in ("bilinear", "row", "column") if name in found)
        predictions = list(found.values())
        if len(predictions) == 1:
            predictions += lines
        return found[kind], kind, predictions
    if known(row, column - 1):
        return values[row][column - 1] + slopes[1] * (columns[column] - columns[column - 1]), "slope", []
    if known(row - 1, column):
        return values[row - 1][column] + slopes[0] * (rows[row] - rows[row - 1]), "slope", []
    return None, None, []


def seed_at_corner(values, differences, row, column, rows, columns, nominal, ratio):
    """(seed, kind, predictions) at a corner away from the nominal, on the nominal's index.

    The nominal's prediction is its own value at the point moved by the corner's difference
    from the nominal at the solved neighbours (differences, estimated as seed_from estimates a
    value), or, with no neighbour solved yet, its value times ratio, the corner's clock-to-output
    delay over the nominal's. Once the three neighbours towards the table's origin are solved at
    this corner, their bilinear value is the seed. The first step is the spread of the two.
    """
    if nominal is None or math.isnan(nominal):
        raise SearchError(f"no nominal value at row {row}, column {column} to seed the search from")
    shift, _, _ = seed_from(differences, row, column, rows, columns)
    carried = ratio * nominal if shift is None else nominal + shift
    found, kind, _ = seed_from(values, row, column, rows, columns)
    if kind == "bilinear":
        return found, "bilinear", [found, carried]
    return carried, "nominal", [carried]
