import dataclasses
import hashlib
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from plovt import kit as kits
from plovt import liberty
from plovt.cells import CELLS, Cell, condition_text, leakage_states, state_when
from plovt.kit import Header, Kit, KitError

VDD_MIN = 0.6  # V
VDD_MAX = 1.65  # V
TEMP_MIN = -55  # C
TEMP_MAX = 150  # C
MODEL_TEMP_MIN = -40  # C, outside this the models extrapolate
MODEL_TEMP_MAX = 125  # C
REFINE_MAX = 8  # points inserted into one axis of one table
UNSEEN_MAX = 16
POOL_LIMITS = ("cores", "cores2")

TOP_KEYS = ("kit", "cells", "nominal", "shipped", "targets", "fit_grid", "refine", "unseen", "pool")
TARGET_KEYS = ("process", "vdd", "temp")
FIT_GRID_KEYS = ("process", "vdd", "temp")
REFINE_KEYS = ("constraint_slew", "pulse_slew", "delay_slew", "delay_load")
KIT_GRID = dict.fromkeys(REFINE_KEYS, 0)  # caps that size a cell on the kit's grids alone
UNSEEN_KEYS = ("per_table", "seed")
POOL_KEYS = ("limit",)


class PlanError(Exception):
    def __init__(self, path, key, reason):
        self.path, self.key = str(path), key
        self.reason = " ".join(str(reason).split())
        super().__init__(f"{self.path}: {key}: {self.reason}")


# JSON READING

class _Object(dict):
    duplicates: tuple[str, ...] = ()


@dataclass(frozen=True)
class _Constant:
    text: str  # NaN, Infinity or -Infinity


def _pairs(pairs):
    result = _Object()
    duplicates = []
    for key, value in pairs:
        if key in result:
            duplicates.append(key)
        result[key] = value
    result.duplicates = tuple(duplicates)
    return result


def _scan(path, value, key, empty_lists=False):
    # Duplicates and constants are flagged after parsing, so the error can give the full key.
    if isinstance(value, _Constant):
        raise PlanError(path, key, f"{value.text} is not allowed")
    if isinstance(value, float) and not math.isfinite(value):
        raise PlanError(path, key, "number is out of range")
    if isinstance(value, list):
        if not value and not empty_lists:
            raise PlanError(path, key, "empty list")
        for position, item in enumerate(value):
            _scan(path, item, f"{key}[{position}]", empty_lists)
    if isinstance(value, dict):
        if getattr(value, "duplicates", ()):
            raise PlanError(path, _join(key, value.duplicates[0]), "duplicate key")
        for name, item in value.items():
            _scan(path, item, _join(key, name), empty_lists)


def _read_json(path):
    try:
        data = path.read_bytes()
    except OSError as error:
        raise PlanError(path, "(file)", f"cannot read: {error.strerror or error}") from None
    try:
        raw = json.loads(data.decode("utf-8"), object_pairs_hook=_pairs, parse_constant=_Constant)
    except (UnicodeDecodeError, ValueError) as error:
        raise PlanError(path, "(json)", f"not valid JSON: {error}") from None
    return data, raw


def _join(key, name):
    return f"{key}.{name}" if key else name


def _plain(value):
    if isinstance(value, dict):
        return {name: _plain(item) for name, item in value.items()}
    if isinstance(value, list):
        return [_plain(item) for item in value]
    return value


# TYPE CHECKS

def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _object(path, value, key, keys):
    if not isinstance(value, dict):
        raise PlanError(path, key or "(top)", "must be an object")
    for name in value:
        if name not in keys:
            raise PlanError(path, _join(key, name), "unknown key")
    for name in keys:
        if name not in value:
            raise PlanError(path, _join(key, name), "missing")
    return value


def _list(path, value, key):
    if not isinstance(value, list):
        raise PlanError(path, key, "must be a list")
    return value


def _string(path, value, key):
    if not isinstance(value, str):
        raise PlanError(path, key, "must be a string")
    return value


def _integer(path, value, key, low, high=None):
    if isinstance(value, bool) or not isinstance(value, int):
        raise PlanError(path, key, "must be an integer")
    if high is None and value < low:
        raise PlanError(path, key, f"{value} is below {low}")
    if high is not None and not low <= value <= high:
        raise PlanError(path, key, f"{value} is outside {low} to {high}")
    return value


def _vdd(path, value, key):
    if not _is_number(value):
        raise PlanError(path, key, "must be a number")
    if not VDD_MIN <= value <= VDD_MAX:
        raise PlanError(path, key, f"{value} V is outside {VDD_MIN} to {VDD_MAX} V")
    return float(value)


def _temp(path, value, key):
    if not _is_number(value):
        raise PlanError(path, key, "must be a number")
    if value != int(value):
        raise PlanError(path, key, f"{value} C is not a whole number, kit corner names carry none")
    if not TEMP_MIN <= value <= TEMP_MAX:
        raise PlanError(path, key, f"{value} C is outside {TEMP_MIN} to {TEMP_MAX} C")
    return int(value)


def _process(path, value, key, nominal_word):
    _string(path, value, key)
    if value not in kits.PROCESS_OF_WORD:
        raise PlanError(path, key, f"process {value!r} is not one of {', '.join(kits.PROCESS_OF_WORD)}")

    # Scaling has no process term, so a process shift would show up as voltage and temperature error.
    if value != nominal_word:
        raise PlanError(path, key, f"process {value} differs from the nominal corner's {nominal_word}")
    return value


def _name(path, key, word, vdd, temp):
    try:
        return kits.corner_name(word, vdd, temp)
    except KitError as error:
        raise PlanError(path, key, error) from None


def _unique_strings(path, value, key):
    seen = set()
    for position, item in enumerate(_list(path, value, key)):
        _string(path, item, f"{key}[{position}]")
        if item in seen:
            raise PlanError(path, f"{key}[{position}]", f"{item} is listed twice")
        seen.add(item)
    return tuple(value)


def _increasing(path, values, key):
    if len(values) < 2:
        raise PlanError(path, key, "needs at least 2 values")
    for position in range(1, len(values)):
        if values[position] == values[position - 1]:
            raise PlanError(path, f"{key}[{position}]", f"{values[position]} is listed twice")
        if values[position] < values[position - 1]:
            raise PlanError(path, f"{key}[{position}]", "values must be strictly increasing")
    return tuple(values)


# LARGEST LIBRARY

# Index points are written to five significant digits. The widest text is -1.2346e-30 (the
# writer's smallest magnitude), and the points step by ten in the fifth digit, so every point
# ends in 5, keeps all five digits and the axis stays increasing. Ten digits for the area.
WIDEST_AREA = 1.2345678912e-100
FIRST_POINT, POINT_STEP = -9.8765e-30, 1e-33
WIDEST_RUN_ID = "00000000T000000-0000000"
EXTRAPOLATION_COMMENT = "model extrapolation"
LIB_FOLDER = "lib"  # the --lib default, which a slice names as its base


def slice_tables(cell: Cell) -> list[str]:
    """Every name that --tables takes for the cell, in the order characterise lists them."""
    names = ["capacitance"]
    names += [f"delay_{pin}" for pin in dict.fromkeys(arc.related_pin for arc in cell.delay_arcs)]
    names += [constraint.key for constraint in cell.constraints]
    names += [f"passive_{pin}" for pin in cell.passive]
    names += ["leakage"]
    names += [f"pulse_{pin}_{table}" for pin, table, *_ in cell.pulses]
    return list(dict.fromkeys(names))


def _widest_axis(count, scale):
    return [(FIRST_POINT + number * POINT_STEP) * scale for number in range(count)]


def _shape(kind, caps, loads, header):
    """(variables, index) of a kind of table: each axis the template's where it cannot leave it, else the widest."""
    variables = liberty.KIT_VARIABLES[kind]
    grid = liberty.KIT_GRIDS[kind](header)
    grid = [grid] if len(variables) == 1 else list(grid)
    index = []
    for variable, points, cap in zip(variables, grid, caps):
        differs = cap > 0
        if variable == "total_output_net_capacitance":
            differs |= liberty.axis_text(variable, loads, header) != liberty.axis_text(variable, points, header)
        scale = header.time_unit if "transition" in variable else header.capacitive_load_unit
        index.append(_widest_axis(len(points) + cap, scale) if differs else list(points))
    return variables, index


def _table(name, shape, value):
    variables, index = shape
    if len(index) == 1:
        values = [value] * len(index[0])
    else:
        values = [[value] * len(index[1]) for _ in index[0]]
    return {"name": name, "variables": list(variables), "index": index, "values": values}


def largest_results(cell: Cell, header: Header, caps: dict, command: str) -> dict:
    """Results of the largest file the writer can give the cell at these caps, written as its longest table slice.

    Every number is at the widest text of its quantity and sign. An index line is counted only on
    an axis that can leave its template: one with a cap above zero, or the delay and power load
    axis where the cell's own loads are not the template's.
    """
    loads = kits.cell_load_axis(header, cell.name)
    output_caps = (caps["delay_slew"], caps["delay_load"])
    shapes = {
        "delay": _shape("delay", output_caps, loads, header),
        "power": _shape("power", output_caps, loads, header),
        "passive_power": _shape("passive_power", (caps["delay_slew"],), loads, header),
        "constraint": _shape("constraint", (caps["constraint_slew"],) * 2, loads, header),
        "pulse": _shape("pulse", (caps["pulse_slew"],), loads, header),
    }
    delay = liberty.widest_value("time", header, signed=False)
    constraint = liberty.widest_value("time", header, signed=True)
    energy = liberty.widest_value("energy", header, signed=True)
    capacitance = liberty.widest_value("capacitance", header, signed=False)
    leakage = liberty.widest_value("leakage", header, signed=False)

    # Pins
    pins = []
    for pin in cell.pins:
        if pin.direction == "input":
            entry = {"name": pin.name, "direction": "input", "clock": pin.clock,
                     "rise_capacitance": capacitance, "fall_capacitance": capacitance}
        elif pin.direction == "internal":
            entry = {"name": pin.name, "direction": "internal", "internal_node": pin.name}
        elif pin.state_function is not None:
            entry = {"name": pin.name, "direction": "output", "state_function": pin.state_function}
        else:
            entry = {"name": pin.name, "direction": "output", "function": pin.function}
        for role in liberty.GATE_ROLES:
            if cell.clock_gating.get(role) == pin.name:
                entry[liberty.clock_gate_key(role)] = True
        pins.append(entry)

    # Delay arcs and their internal power
    arcs, internal_power = [], []
    written = [arc for arc in cell.delay_arcs if not arc.copy]
    for related_pin in dict.fromkeys(arc.related_pin for arc in written):
        for arc in (arc for arc in written if arc.related_pin == related_pin):
            names = [name for edge in arc.edges for name in (f"cell_{edge}", f"{edge}_transition")]
            entry = {"pin": arc.pin, "related_pin": arc.related_pin, "timing_type": arc.timing_type,
                     "timing_sense": arc.timing_sense, "when": arc.when,
                     "tables": [_table(name, shapes["delay"], delay) for name in names]}
            if arc.when is not None:
                entry["sdf_cond"] = liberty.sdf_condition(arc.when)
            arcs.append(entry)
            internal_power.append({"pin": arc.pin, "related_pin": arc.related_pin, "when": arc.when, "tables": [
                _table(f"{edge}_power", shapes["power"], energy) for edge in arc.edges]})

    internal_power = liberty.merged_groups(internal_power)

    # Passive power, one group per condition
    for pin, conditions in cell.passive.items():
        for condition in conditions:
            internal_power.append({"pin": pin, "related_pin": None, "when": condition_text(condition, cell), "tables": [
                _table(f"{edge}_power", shapes["passive_power"], energy) for edge in ("rise", "fall")]})

    # Constraints and pulse widths
    grouped = {}
    for item in cell.constraints:
        key = (item.pin, item.related_pin, item.timing_type)
        grouped.setdefault(key, []).append(_table(item.table, shapes["constraint"], constraint))
    for (pin, related_pin, timing_type), tables in grouped.items():
        arcs.append({"pin": pin, "related_pin": related_pin, "timing_type": timing_type,
                     "timing_sense": None, "when": None, "tables": tables})
    pulses = {}
    for pin, table, *_ in cell.pulses:
        arc = pulses.setdefault(pin, {"pin": pin, "related_pin": pin, "timing_type": liberty.PULSE_TYPE,
                                      "timing_sense": None, "when": None, "tables": []})
        arc["tables"].append(_table(table, shapes["pulse"], delay))
    arcs += list(pulses.values())

    # A slice that names every table has the longest first line
    tables = slice_tables(cell)
    states = leakage_states(cell)
    results = {
        "format": liberty.RESULTS_FORMAT,
        "cell": cell.name,
        "corner": header.corner,
        "run_id": WIDEST_RUN_ID,
        "command": f"{command} --tables {','.join(tables)}",
        "slice": {"tables": tables, "base": f"{LIB_FOLDER}/{header.corner}/{cell.name}.lib",
                  "base_run_id": WIDEST_RUN_ID},
        "comment": EXTRAPOLATION_COMMENT,
        "area_um2": WIDEST_AREA,
        "group": cell.group,
        "pins": pins,
        "arcs": arcs,
        "internal_power": internal_power,
        "leakage": [{"when": state_when(cell, state), "value": leakage} for state in states],
        "cell_leakage_power": leakage,
    }
    if cell.clock_gating:
        results["clock_gating_integrated_cell"] = cell.clock_gating["cell"]
    return results


def largest_size(cell: Cell, header: Header, caps: dict, command: str) -> int:
    """Bytes of the cell's largest library, written by the project's own writer."""
    text = liberty.library_text(largest_results(cell, header, caps, command), header, f"largest {cell.name}")
    return len(text.encode())


def reader_command(path, cells, corners) -> str:
    """The longest command line that names only the plan's own cells and corners."""
    return f"plovt characterise {path} --cells {','.join(cells)} --corners {','.join(corners)}"


def oversized_cell(header: Header, command: str, limit: int | None = None, cells=None):
    """(cell, bytes) of the largest kit-grid library of the cells past the limit, else None.

    Every described cell is sized where cells is None.
    """
    limit = liberty.MAX_CELL_BYTES if limit is None else limit
    names = CELLS if cells is None else cells
    sizes = {name: largest_size(CELLS[name], header, KIT_GRID, command) for name in names}
    name = max(sizes, key=sizes.get)
    return (name, sizes[name]) if sizes[name] > limit else None


# PLAN

@dataclass(frozen=True)
class Plan:
    path: Path
    raw: dict
    sha256: str
    kit: str
    pdk: Kit
    cells: tuple[str, ...]
    nominal: str
    shipped: tuple[str, ...]
    targets: tuple[str, ...]  # corner names
    fit_process: str
    fit_vdd: tuple[float, ...]
    fit_temp: tuple[int, ...]
    refine: dict[str, int]  # most points refinement may insert per table and axis
    per_table: int
    seed: int
    pool_limit: str
    headers: dict[str, Header]  # shipped corners
    cell_refine: dict = field(default_factory=dict)  # cell: caps that replace the plan-wide ones

    def caps(self, cell: str) -> dict[str, int]:
        return {**self.refine, **self.cell_refine.get(cell, {})}

    def output_corners(self) -> list[str]:
        return list(self.shipped) + list(self.targets)

    def target_corners(self) -> list[str]:
        return list(self.targets)

    def fit_corners(self) -> list[str]:
        names = [kits.corner_name(self.fit_process, vdd, temp)
                 for vdd in self.fit_vdd for temp in self.fit_temp]
        return [name for name in names if name != self.nominal]

    def _known(self, corner):
        if corner not in self.output_corners() and corner not in self.fit_corners():
            raise PlanError(self.path, "corner", f"{corner} is not a corner of the plan")

    def extrapolated(self, corner: str) -> bool:
        self._known(corner)
        _, _, temp = kits.parse_corner(corner)
        return not MODEL_TEMP_MIN <= temp <= MODEL_TEMP_MAX

    def header(self, corner: str) -> Header:
        if corner in self.headers:
            return self.headers[corner]
        self._known(corner)
        _, vdd, temp = kits.parse_corner(corner)
        return dataclasses.replace(
            self.headers[self.nominal], corner=corner, nom_voltage=vdd, nom_temperature=float(temp)
        )

    def slice(self, cells=None, corners=None) -> tuple[list[str], list[str]]:
        chosen = []
        for option, names, allowed in (("--cells", cells, list(self.cells)),
                                       ("--corners", corners, self.output_corners())):
            if names is None:
                chosen.append(allowed)
                continue
            names = list(names)
            if not names:
                raise PlanError(self.path, option, "names nothing")
            for name in names:
                if name not in allowed:
                    raise PlanError(self.path, option, f"{name} is not in the plan")
            chosen.append([name for name in allowed if name in names])
        return chosen[0], chosen[1]


def load_plan(path) -> Plan:
    path = Path(path)
    data, raw = _read_json(path)
    _scan(path, raw, "")
    top = _object(path, raw, "", TOP_KEYS)

    # Kit and cells
    kit_name = _string(path, top["kit"], "kit")
    try:
        pdk = kits.get_kit(kit_name)
    except KitError as error:
        raise PlanError(path, "kit", error) from None
    cells = _unique_strings(path, top["cells"], "cells")
    for position, cell in enumerate(cells):
        if cell not in CELLS:
            raise PlanError(path, f"cells[{position}]", f"unknown cell {cell}")

    # Shipped corners and their headers
    shipped = _unique_strings(path, top["shipped"], "shipped")
    try:
        available = kits.shipped_corners(pdk)
    except KitError as error:
        raise PlanError(path, "shipped", error) from None
    headers = {}
    for position, corner in enumerate(shipped):
        key = f"shipped[{position}]"
        try:
            kits.parse_corner(corner)
        except KitError as error:
            raise PlanError(path, key, error) from None
        if corner not in available:
            raise PlanError(path, key, f"{pdk.name} ships no Liberty for {corner}")
        try:
            headers[corner] = kits.read_header(kits.shipped_liberty(pdk, corner))
        except KitError as error:
            raise PlanError(path, key, error) from None
        _, vdd, temp = kits.parse_corner(corner)
        header = headers[corner]
        if header.corner != corner or header.nom_voltage != vdd or header.nom_temperature != temp:
            raise PlanError(path, key, f"header of {header.library} says "
                            f"{header.nom_voltage} V {header.nom_temperature} C")
    nominal = _string(path, top["nominal"], "nominal")
    if nominal not in shipped:
        raise PlanError(path, "nominal", f"{nominal} is not one of shipped")
    nominal_word, _, _ = kits.parse_corner(nominal)

    # Fit grid
    grid = _object(path, top["fit_grid"], "fit_grid", FIT_GRID_KEYS)
    fit_process = _process(path, grid["process"], "fit_grid.process", nominal_word)
    fit_vdd = [_vdd(path, value, f"fit_grid.vdd[{position}]")
               for position, value in enumerate(_list(path, grid["vdd"], "fit_grid.vdd"))]
    fit_temp = [_temp(path, value, f"fit_grid.temp[{position}]")
                for position, value in enumerate(_list(path, grid["temp"], "fit_grid.temp"))]
    fit_vdd = _increasing(path, fit_vdd, "fit_grid.vdd")
    fit_temp = _increasing(path, fit_temp, "fit_grid.temp")
    for position, vdd in enumerate(fit_vdd):
        _name(path, f"fit_grid.vdd[{position}]", fit_process, vdd, fit_temp[0])
    fit_names = {kits.corner_name(fit_process, vdd, temp) for vdd in fit_vdd for temp in fit_temp}

    # Targets
    targets = []
    for position, target in enumerate(_list(path, top["targets"], "targets")):
        key = f"targets[{position}]"
        _object(path, target, key, TARGET_KEYS)
        word = _process(path, target["process"], f"{key}.process", nominal_word)
        vdd = _vdd(path, target["vdd"], f"{key}.vdd")
        temp = _temp(path, target["temp"], f"{key}.temp")
        name = _name(path, f"{key}.vdd", word, vdd, temp)
        if name in shipped:
            raise PlanError(path, key, f"{name} is a shipped corner")
        if name in fit_names:
            raise PlanError(path, key, f"{name} is a fit-grid point")
        if name in targets:
            raise PlanError(path, key, f"{name} is listed twice")
        targets.append(name)

    # Refinement caps
    refine = top["refine"]
    if isinstance(refine, dict) and "cells" in refine:
        refine = {name: value for name, value in refine.items() if name != "cells"}
        overrides = top["refine"]["cells"]
        if not isinstance(overrides, dict):
            raise PlanError(path, "refine.cells", "must be an object")
    else:
        overrides = {}
    refine = _object(path, refine, "refine", REFINE_KEYS)
    caps = {name: _integer(path, refine[name], f"refine.{name}", 0, REFINE_MAX) for name in REFINE_KEYS}
    cell_refine = {}
    for cell, override in overrides.items():
        key = f"refine.cells.{cell}"
        if cell not in cells:
            raise PlanError(path, key, "is not a cell of the plan")
        if not isinstance(override, dict):
            raise PlanError(path, key, "must be an object")
        if not override:
            raise PlanError(path, key, "gives no cap")
        for name in override:
            if name not in REFINE_KEYS:
                raise PlanError(path, f"{key}.{name}", "unknown key")
        cell_refine[cell] = {name: _integer(path, value, f"{key}.{name}", 0, REFINE_MAX)
                             for name, value in override.items()}

    # Size on the kit's grids
    # The caps limit cost only, so they do not enter. A cell outside the plan writes no file and is not sized.
    command = reader_command(path, cells, list(shipped) + targets)
    try:
        found = oversized_cell(headers[nominal], command, cells=cells)
    except KitError as error:
        raise PlanError(path, "nominal", error) from None
    except liberty.LibertyError as error:
        raise PlanError(path, "cells", f"cannot size the kit-grid libraries: {error}") from None
    if found is not None:
        cell, size = found
        raise PlanError(path, f"cells[{cells.index(cell)}]",
                        f"{cell} takes {size} bytes on the kit's grids at the widest numbers, over the "
                        f"{liberty.MAX_CELL_BYTES} byte limit, so no refinement of it could be written")

    # Unseen points and pool
    unseen = _object(path, top["unseen"], "unseen", UNSEEN_KEYS)
    per_table = _integer(path, unseen["per_table"], "unseen.per_table", 1, UNSEEN_MAX)
    seed = _integer(path, unseen["seed"], "unseen.seed", 0)
    pool = _object(path, top["pool"], "pool", POOL_KEYS)
    limit = _string(path, pool["limit"], "pool.limit")
    if limit not in POOL_LIMITS:
        raise PlanError(path, "pool.limit", f"{limit!r} is not one of {', '.join(POOL_LIMITS)}")

    return Plan(
        path=path,
        raw=_plain(raw),
        sha256=hashlib.sha256(data).hexdigest(),
        kit=kit_name,
        pdk=pdk,
        cells=cells,
        nominal=nominal,
        shipped=shipped,
        targets=tuple(targets),
        fit_process=fit_process,
        fit_vdd=fit_vdd,
        fit_temp=fit_temp,
        refine=caps,
        cell_refine=cell_refine,
        per_table=per_table,
        seed=seed,
        pool_limit=limit,
        headers=headers,
    )


# CACHED RUN

BUDGET_FORMAT = "plovt-budget-1"
BUDGET_KEYS = ("format", "run_id", "cell", "corner", "limit", "base", "reserve", "spent", "left", "lines")
BUDGET_COUNTS = ("limit", "base", "reserve", "spent", "left")  # bytes
LINE_KEYS = ("table", "axis", "position", "bytes")


def budget_path(build_dir, cell: str, corner: str) -> Path:
    return Path(build_dir) / "char" / corner / f"{cell}.budget.json"


def read_budget(path, cell: str, corner: str) -> dict:
    """The byte budget record of a cell's last run at a corner, read strictly."""
    path = Path(path)
    _, raw = _read_json(path)
    _scan(path, raw, "", empty_lists=True)
    if isinstance(raw, dict) and "format" in raw and raw["format"] != BUDGET_FORMAT:
        raise PlanError(path, "format", f"{raw['format']!r} is not {BUDGET_FORMAT}")
    record = _object(path, raw, "", BUDGET_KEYS)

    # Identity
    if not _string(path, record["run_id"], "run_id"):
        raise PlanError(path, "run_id", "is empty")
    for key, expected in (("cell", cell), ("corner", corner)):
        if _string(path, record[key], key) != expected:
            raise PlanError(path, key, f"{record[key]} is not the {expected} that the file name gives")

    # Byte counts
    for key in BUDGET_COUNTS:
        # a run whose text and reserve pass the limit has bytes left below zero, which is no garbling
        _integer(path, record[key], key, -liberty.MAX_CELL_BYTES if key == "left" else 0)
    if record["limit"] != liberty.MAX_CELL_BYTES:
        raise PlanError(path, "limit", f"{record['limit']} is not the writer's {liberty.MAX_CELL_BYTES} byte limit")
    for number, line in enumerate(_list(path, record["lines"], "lines")):
        key = f"lines[{number}]"
        _object(path, line, key, LINE_KEYS)
        if not _string(path, line["table"], f"{key}.table"):
            raise PlanError(path, f"{key}.table", "is empty")
        _integer(path, line["axis"], f"{key}.axis", 0, 1)
        if not _is_number(line["position"]):
            raise PlanError(path, f"{key}.position", "must be a number")
        _integer(path, line["bytes"], f"{key}.bytes", 0)
    return _plain(record)


def check_cached_budget(plan: Plan, build_dir, cells, corners) -> None:
    """Stops before any simulation where a cell's last run at a corner gave out more lines than its file can take.

    The lines of that run, at their widest text, and its reserve are added to the real text that
    the run's tables had before any line was given (its base). The base is the run's own,
    because the kit-grid text at the widest numbers, which the plan reader holds to the limit,
    is longer than any real text, and a run that spent its bytes on real text would otherwise
    never be started again.
    """
    for cell in cells:
        for corner in corners:
            path = budget_path(build_dir, cell, corner)
            results = path.with_name(f"{cell}.json")
            if not path.exists():
                if results.exists():
                    raise PlanError(path, "(file)", f"missing, but {results} holds a run of {cell} at {corner}; "
                                                    "remove the results or run with another build folder")
                continue
            record = read_budget(path, cell, corner)
            given = sum(line["bytes"] for line in record["lines"])
            shortfall = record["base"] + given + record["reserve"] - liberty.MAX_CELL_BYTES
            if shortfall > 0:
                unit = "byte" if shortfall == 1 else "bytes"
                raise PlanError(path, "lines",
                                f"{cell} at {corner} is short by {shortfall} {unit}: run {record['run_id']} gave out "
                                f"{len(record['lines'])} lines of {given} bytes, which with its base text of "
                                f"{record['base']} bytes and the reserve of {record['reserve']} bytes pass the "
                                f"{liberty.MAX_CELL_BYTES} byte limit")
