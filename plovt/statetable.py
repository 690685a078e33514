LEVELS = ({"L", "H", "-"}, {"L", "H", "-"}, {"L", "H", "N"})  # inputs, current state, next state


class StatetableError(ValueError):
    pass


def parse_row(row, inputs, variables):
    """(input levels, current states, next states) of a statetable row written as "L H : - : N"."""
    fields = tuple(tuple(part.split()) for part in row.split(":"))
    sizes = (len(inputs), len(variables), len(variables))
    if len(fields) != 3 or tuple(len(field) for field in fields) != sizes:
        raise StatetableError(f"row {row!r} does not have {sizes[0]} input levels, "
                              f"{sizes[1]} current and {sizes[2]} next states")
    for field, allowed in zip(fields, LEVELS):
        for level in field:
            if level not in allowed:
                raise StatetableError(f"row {row!r} has the level {level!r}, not one of {' '.join(sorted(allowed))}")
    return fields


def covers(wanted, names, levels):
    """True where a row's levels (L, H or -) hold at the 0 or 1 levels of the names."""
    return all(want == "-" or levels[name] == (want == "H") for name, want in zip(names, wanted))


def outcomes(rows, inputs, variables, levels):
    """{next values: first row} of the rows that cover levels, N read as the value held."""
    held = tuple(levels[name] for name in variables)
    found = {}
    for number, (given, current, following) in enumerate(rows):
        if covers(given + current, tuple(inputs) + tuple(variables), levels):
            outcome = tuple(value if state == "N" else int(state == "H") for state, value in zip(following, held))
            found.setdefault(outcome, number)
    return found
