import functools
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path


class KitError(Exception):
    pass


# KIT TABLE

@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    netlist: Path  # cell SPICE netlist
    models: Path  # MOS corner library
    sections: dict[str, str]  # process -> .lib section
    osdi: tuple[Path, ...]
    liberty_dir: Path
    liberty_pattern: str  # file name with {corner}
    lef: Path


def _pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def _ihp_sg13g2() -> Kit:
    root = _pdk_root() / "ihp-sg13g2"
    stdcell = root / "libs.ref" / "sg13g2_stdcell"
    ngspice = root / "libs.tech" / "ngspice"
    return Kit(
        name="ihp-sg13g2",
        root=root,
        netlist=stdcell / "spice" / "sg13g2_stdcell.spice",
        models=ngspice / "models" / "cornerMOSlv.lib",
        sections={"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"},
        osdi=tuple(ngspice / "osdi" / name for name in
                   ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")),
        liberty_dir=stdcell / "lib",
        liberty_pattern="sg13g2_stdcell_{corner}.lib",
        lef=stdcell / "lef" / "sg13g2_stdcell.lef",
    )


KITS = {"ihp-sg13g2": _ihp_sg13g2()}


def get_kit(name: str) -> Kit:
    try:
        return KITS[name]
    except (KeyError, TypeError):
        raise KitError(f"unknown kit {name!r}, known: {', '.join(KITS)}") from None


# CORNER NAMES

PROCESS_OF_WORD = {"typ": "tt", "slow": "ss", "fast": "ff"}

_CORNER = re.compile(r"(typ|slow|fast)_(0|[1-9][0-9]*)p([0-9]{2})V_(m?)(0|[1-9][0-9]*)C")


def corner_name(process_word: str, vdd: float, temp: float) -> str:
    if process_word not in PROCESS_OF_WORD:
        raise KitError(f"unknown process word {process_word!r}")
    for label, value in (("vdd", vdd), ("temp", temp)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise KitError(f"{label} {value!r} is not a finite number")
    if vdd <= 0:
        raise KitError(f"vdd {vdd!r} must be positive")

    # Names carry two decimals, so a finer supply would collide with its rounded neighbour.
    hundredths = round(vdd * 100)
    if abs(hundredths - vdd * 100) > 1e-6:
        raise KitError(f"vdd {vdd!r} has more than two decimals")
    if temp != int(temp):
        raise KitError(f"temp {temp!r} is not a whole number of degrees")

    temp = int(temp)
    sign = "m" if temp < 0 else ""
    return f"{process_word}_{hundredths // 100}p{hundredths % 100:02d}V_{sign}{abs(temp)}C"


def parse_corner(name: str) -> tuple[str, float, int]:
    match = _CORNER.fullmatch(name) if isinstance(name, str) else None
    if match is None or match.group(4, 5) == ("m", "0"):
        raise KitError(f"garbled corner name {name!r}")
    word, volts, hundredths, minus, degrees = match.groups()
    vdd = float(f"{volts}.{hundredths}")
    if vdd == 0:
        raise KitError(f"corner {name!r} has no supply")
    temp = -int(degrees) if minus else int(degrees)
    return word, vdd, temp


# SHIPPED LIBERTY FILES

def shipped_corners(kit: Kit) -> list[str]:
    if not kit.liberty_dir.is_dir():
        raise KitError(f"{kit.liberty_dir}: Liberty folder missing")
    prefix, suffix = kit.liberty_pattern.split("{corner}")
    corners = []
    for path in sorted(kit.liberty_dir.iterdir()):
        name = path.name
        if name.startswith(prefix) and name.endswith(suffix) and len(name) > len(prefix) + len(suffix):
            corner = name[len(prefix):len(name) - len(suffix)]
            parse_corner(corner)
            corners.append(corner)
    if not corners:
        raise KitError(f"{kit.liberty_dir}: no file matches {kit.liberty_pattern}")
    return corners


def shipped_liberty(kit: Kit, corner: str) -> Path:
    path = kit.liberty_dir / kit.liberty_pattern.format(corner=corner)
    if not path.is_file():
        raise KitError(f"{kit.name} ships no Liberty for corner {corner!r} ({path})")
    return path


# HEADER

@dataclass(frozen=True)
class Template:
    name: str
    kind: str  # lu_table_template or power_lut_template
    variables: tuple[str, ...]
    indices: tuple[tuple[float, ...], ...]  # in library units, as written


@dataclass(frozen=True)
class Header:
    library: str  # sg13g2_stdcell_typ_1p20V_25C
    corner: str  # typ_1p20V_25C
    process: str  # tt, ss or ff
    nom_process: float
    nom_voltage: float  # V
    nom_temperature: float  # C
    time_unit: float  # s per library unit
    capacitive_load_unit: float  # F per library unit
    voltage_unit: float  # V per library unit
    current_unit: float  # A per library unit
    leakage_power_unit: float  # W per library unit
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    templates: dict[str, Template] = field(default_factory=dict)
    path: Path | None = None  # Liberty file the header was read from


_NUMBERS = (
    "nom_process", "nom_voltage", "nom_temperature",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
_UNITS = {  # attribute -> base unit
    "time_unit": "s",
    "voltage_unit": "V",
    "current_unit": "A",
    "leakage_power_unit": "W",
}
_TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")
_SKIPPED_GROUPS = ("operating_conditions", "wire_load", "wire_load_selection")
_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_CAPACITANCE = {"ff": 1e-15, "pf": 1e-12}

_GROUP_LINE = re.compile(r'(\w+)\s*\(\s*"?([^"()]*?)"?\s*\)\s*\{')
_SIMPLE_LINE = re.compile(r'(\w+)\s*:\s*(.*?)\s*;')
_COMPLEX_LINE = re.compile(r'(\w+)\s*\((.*)\)\s*;')
_LIBRARY_CORNER = re.compile(r"_((?:typ|slow|fast)_[0-9]+p[0-9]{2}V_m?[0-9]+C)$")


def _strip_comments(lines):
    inside = False
    for number, line in enumerate(lines, 1):
        kept = ""
        while line:
            if inside:
                end = line.find("*/")
                if end < 0:
                    line = ""
                else:
                    line = line[end + 2:]
                    inside = False
            else:
                start = line.find("/*")
                if start < 0:
                    kept += line
                    line = ""
                else:
                    kept += line[:start] + " "
                    line = line[start + 2:]
                    inside = True
        yield number, kept.strip()
    if inside:
        raise KitError("comment block is never closed")


def _unit(path, attribute, text, line):
    match = re.fullmatch(r"(1|10|100)([fpnum]?)([a-zA-Z]+)", text)
    if match is None or match.group(3) != _UNITS[attribute]:
        raise KitError(f"{path}:{line}: unknown {attribute} {text!r}")
    return int(match.group(1)) * _PREFIX[match.group(2)]


def _capacitive_unit(path, text, line):
    parts = [part.strip() for part in text.split(",")]
    if len(parts) != 2 or parts[1].lower() not in _CAPACITANCE:
        raise KitError(f"{path}:{line}: unknown capacitive_load_unit ({text})")
    try:
        scale = float(parts[0])
    except ValueError:
        raise KitError(f"{path}:{line}: unknown capacitive_load_unit ({text})") from None
    return scale * _CAPACITANCE[parts[1].lower()]


def _index(path, text, line):
    match = re.fullmatch(r'\s*"([^"]*)"\s*', text)
    if match is None:
        raise KitError(f"{path}:{line}: index is not one quoted list")
    try:
        values = tuple(float(item) for item in match.group(1).split(","))
    except ValueError:
        raise KitError(f"{path}:{line}: index holds a non-number") from None
    if any(not math.isfinite(value) for value in values):
        raise KitError(f"{path}:{line}: index holds a non-finite value")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise KitError(f"{path}:{line}: index is not strictly increasing")
    return values


def _template(path, kind, name, entries, line):
    variables, indices = {}, {}
    for key, (text, where) in entries.items():
        match = re.fullmatch(r"(variable|index)_([1-9])", key)
        if match is None:
            raise KitError(f"{path}:{where}: unexpected {key} in template {name}")
        number = int(match.group(2))
        if match.group(1) == "variable":
            variables[number] = text
        else:
            indices[number] = _index(path, text, where)
    count = len(variables)
    if count == 0 or sorted(variables) != list(range(1, count + 1)) or sorted(indices) != sorted(variables):
        raise KitError(f"{path}:{line}: template {name} needs variable_N and index_N for N = 1, 2, ...")
    return Template(
        name=name,
        kind=kind,
        variables=tuple(variables[n] for n in range(1, count + 1)),
        indices=tuple(indices[n] for n in range(1, count + 1)),
    )


def read_header(path) -> Header:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot read Liberty file: {error}") from None

    library = None
    attributes = {}  # name -> (text, line)
    templates = {}
    stack = []  # open groups as (kind, name, entries, line)
    finished = False

    # Parse line by line up to the first cell
    first_cell = re.search(r"^[ \t]*cell\s*\(.*$", text, re.MULTILINE)
    if first_cell:
        text = text[:first_cell.end()]
    try:
        lines = list(_strip_comments(text.splitlines()))
    except KitError as error:
        raise KitError(f"{path}: {error}") from None
    for number, line in lines:
        if not line:
            continue
        where = f"{path}:{number}"

        group = _GROUP_LINE.fullmatch(line)
        if group:
            kind, name = group.groups()
            if not stack:
                if kind != "library":
                    raise KitError(f"{where}: expected the library group, read {line!r}")
                library = name
            elif kind == "cell" and len(stack) == 1:
                finished = True
                break
            elif len(stack) != 1 or kind not in _TEMPLATE_GROUPS + _SKIPPED_GROUPS:
                raise KitError(f"{where}: unexpected group {line!r}")
            elif kind in _TEMPLATE_GROUPS and name in templates:
                raise KitError(f"{where}: template {name} defined twice")
            stack.append((kind, name, {}, number))
            continue

        if line == "}":
            if not stack:
                raise KitError(f"{where}: unmatched closing brace")
            kind, name, entries, opened = stack.pop()
            if kind in _TEMPLATE_GROUPS:
                templates[name] = _template(path, kind, name, entries, opened)
            if not stack:
                finished = True
                break
            continue

        statement = _SIMPLE_LINE.fullmatch(line) or _COMPLEX_LINE.fullmatch(line)
        if statement is None or not stack:
            raise KitError(f"{where}: cannot read {line!r}")
        key, value = statement.groups()
        if statement.re is _SIMPLE_LINE and len(value) >= 2 and value[0] == value[-1] == '"':
            value = value[1:-1]
        kind, name, entries, _ = stack[-1]
        if kind == "library":
            if key in attributes:
                raise KitError(f"{where}: {key} given twice")
            attributes[key] = (value, number)
        elif kind in _TEMPLATE_GROUPS:
            if key in entries:
                raise KitError(f"{where}: {key} given twice in template {name}")
            entries[key] = (value, number)

    if library is None:
        raise KitError(f"{path}: no library group")
    if not finished:
        raise KitError(f"{path}: header ends inside group {stack[-1][0]}")

    # Corner from the library name
    match = _LIBRARY_CORNER.search(library)
    if match is None:
        raise KitError(f"{path}: library name {library!r} carries no corner")
    corner = match.group(1)
    word, _, _ = parse_corner(corner)

    # Required attributes
    values = {}
    for key in _NUMBERS + tuple(_UNITS) + ("capacitive_load_unit",):
        if key not in attributes:
            raise KitError(f"{path}: library attribute {key} missing")
    for key in _NUMBERS:
        text_value, number = attributes[key]
        try:
            values[key] = float(text_value)
        except ValueError:
            raise KitError(f"{path}:{number}: {key} {text_value!r} is not a number") from None
        if not math.isfinite(values[key]):
            raise KitError(f"{path}:{number}: {key} is not finite")
    for key in _UNITS:
        values[key] = _unit(path, key, *attributes[key])
    values["capacitive_load_unit"] = _capacitive_unit(path, *attributes["capacitive_load_unit"])

    return Header(
        library=library,
        corner=corner,
        process=PROCESS_OF_WORD[word],
        templates=templates,
        path=path,
        **values,
    )


# GRIDS IN SI UNITS

def _matching(header: Header, variables: tuple[str, ...]) -> Template:
    found = [template for template in header.templates.values() if template.variables == variables]
    if len(found) != 1:
        raise KitError(
            f"{header.path or header.library}: {len(found)} templates with variables "
            f"{', '.join(variables)}, expected exactly one"
        )
    return found[0]


def _scaled(values, scale):
    return tuple(value * scale for value in values)


def delay_grid(header: Header) -> tuple[tuple[float, ...], tuple[float, ...]]:
    template = _matching(header, ("input_net_transition", "total_output_net_capacitance"))
    return (_scaled(template.indices[0], header.time_unit),
            _scaled(template.indices[1], header.capacitive_load_unit))


def power_grid(header: Header) -> tuple[tuple[float, ...], tuple[float, ...]]:
    template = _matching(header, ("input_transition_time", "total_output_net_capacitance"))
    return (_scaled(template.indices[0], header.time_unit),
            _scaled(template.indices[1], header.capacitive_load_unit))


def constraint_grid(header: Header) -> tuple[tuple[float, ...], tuple[float, ...]]:
    template = _matching(header, ("constrained_pin_transition", "related_pin_transition"))
    return (_scaled(template.indices[0], header.time_unit),
            _scaled(template.indices[1], header.time_unit))


def pulse_grid(header: Header) -> tuple[float, ...]:
    template = _matching(header, ("constrained_pin_transition",))
    return _scaled(template.indices[0], header.time_unit)


def passive_power_grid(header: Header) -> tuple[float, ...]:
    template = _matching(header, ("input_transition_time",))
    return _scaled(template.indices[0], header.time_unit)


# LOAD AXIS OF ONE CELL

_FIRST_CELL = re.compile(r"^[ \t]*cell\s*\(", re.MULTILINE)
_BRACES = re.compile(r'/\*.*?\*/|"(?:[^"\\]|\\.)*"|[{}]', re.DOTALL)
_LOAD = "total_output_net_capacitance"
_OUTPUT_TABLES = {"timing": ("cell_rise", "cell_fall", "rise_transition", "fall_transition"),
                  "internal_power": ("rise_power", "fall_power")}


def cell_text(text: str, cell: str) -> str:
    """The cell's group out of a whole library's text, braces in comments and strings skipped."""
    pattern = re.compile(r'^[ \t]*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', re.MULTILINE)
    starts = list(pattern.finditer(text))
    if len(starts) != 1:
        raise KitError(f"expected one cell {cell}, found {len(starts)}")

    depth = 0
    for match in _BRACES.finditer(text, starts[0].end() - 1):
        if match.group() == "{":
            depth += 1
        elif match.group() == "}":
            depth -= 1
            if depth == 0:
                return text[starts[0].start():match.end()]
    raise KitError(f"cell {cell} is never closed")


def one_cell_library(text: str, cell: str) -> str:
    """The library's text cut down to its header and one cell, which parses in a fraction of the whole."""
    first = _FIRST_CELL.search(text)
    if first is None:
        raise KitError("the library holds no cell")
    return text[:first.start()] + cell_text(text, cell) + "\n}\n"


def cell_load_axis(header: Header, cell: str) -> tuple[float, ...]:
    """Output load axis (F) of the cell's delay, transition and power tables in the Liberty the header came from.

    The kit gives a cell of twice the drive twice the loads, so this axis is the cell's own and
    not the template's. Only the index is read, never a table value.
    """
    if header.path is None:
        raise KitError(f"{header.library}: the header names no Liberty file to read {cell} from")
    return _scaled(_cell_load_axis(str(header.path), cell), header.capacitive_load_unit)


@functools.lru_cache(maxsize=64)
def _cell_load_axis(path: str, cell: str) -> tuple[float, ...]:
    # parsing the kit's cell takes about half a second, and every context of the cell asks again
    from liberty.parser import parse_liberty

    try:
        text = one_cell_library(Path(path).read_text(encoding="utf-8"), cell)
    except KitError as error:
        raise KitError(f"{path}: {error}") from None
    library = parse_liberty(text)
    templates = {str(template.args[0]).strip('"'): template
                 for kind in ("lu_table_template", "power_lut_template") for template in library.get_groups(kind)}

    axes = set()
    (cell_group,) = library.get_groups("cell")
    for pin in cell_group.get_groups("pin"):
        for kind, names in _OUTPUT_TABLES.items():
            for group in pin.get_groups(kind):
                for table in group.groups:
                    if table.group_name not in names:
                        continue
                    name = str(table.args[0]).strip('"')
                    if name == "scalar":
                        continue  # Liberty's built-in template of one value, with no axis
                    template = templates.get(name)
                    if template is None:
                        raise KitError(f"{path}: {cell} {table.group_name} names no template of the file")
                    variables = [str(template[f"variable_{number}"]).strip('"') for number in (1, 2)
                                 if template[f"variable_{number}"] is not None]
                    if len(variables) != 2 or variables[1] != _LOAD:
                        continue
                    index = table["index_2"] if table["index_2"] is not None else template["index_2"]
                    values = str(index[0] if isinstance(index, list) else index).strip('"')
                    axes.add(tuple(float(value) for value in values.split(",")))
    if len(axes) != 1:
        raise KitError(f"{path}: {cell} has {len(axes)} load axes in its output tables, expected one")
    return axes.pop()


def full_ramp(header: Header, slew: float, edge: str) -> float:
    if edge == "rise":
        lower, upper = header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise
    elif edge == "fall":
        lower, upper = header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall
    else:
        raise KitError(f"edge must be rise or fall, got {edge!r}")
    if not 0 <= lower < upper <= 100:
        raise KitError(f"{header.library}: slew thresholds {lower} and {upper} % are unusable")
    return slew * header.slew_derate_from_library / ((upper - lower) / 100)


# CELL AREA

def cell_area(kit: Kit, cell: str) -> float:
    try:
        lines = kit.lef.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{kit.lef}: cannot read LEF: {error}") from None

    inside = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words[:2] == ["MACRO", cell] and len(words) == 2:
            inside = True
        elif inside and words[:2] == ["END", cell]:
            break
        elif inside and words[:1] == ["SIZE"]:
            match = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", line.strip())
            try:
                width, height = float(match.group(1)), float(match.group(2))
            except (AttributeError, ValueError):
                raise KitError(f"{kit.lef}:{number}: cannot read {line.strip()!r}") from None
            if not (width > 0 and height > 0):
                raise KitError(f"{kit.lef}:{number}: {cell} has no area")
            return width * height
    if inside:
        raise KitError(f"{kit.lef}: MACRO {cell} has no SIZE")
    raise KitError(f"{kit.lef}: no MACRO {cell}")
