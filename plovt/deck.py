import hashlib
import math
import re
from dataclasses import dataclass
from pathlib import Path
from string import Template

TEMPLATES = Path(__file__).parent / "decks"
TIME_GRAIN = 1e-13  # tran times are written as whole multiples of 0.1 ps
STOP_ATTEMPTS = 3  # see Session.run

# .lib FILE SECTION loads, a bare .lib SECTION opens a section
INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+['\"]?([^\s'\"]+)|^\s*\.lib\s+['\"]?([^\s'\"]+)['\"]?\s+\S+",
                     re.IGNORECASE)


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Prelude:
    models: str  # lines that load the models and the cell netlist
    corner: str  # .temp and .param vdd, empty where the models part sets them
    files: tuple[Path, ...]  # every file the models part loads
    osdi: tuple[Path, ...]
    vdd: float


def loaded_files(paths):
    """Every file reached from paths through .lib and .include lines."""
    seen = []
    queue = [Path(path) for path in paths]
    while queue:
        path = queue.pop(0).resolve()
        if path in seen:
            continue
        if not path.is_file():
            raise DeckError(f"{path}: loaded file is missing")
        seen.append(path)
        for line in path.read_text(errors="replace").splitlines():
            match = INCLUDE.match(line)
            if match:
                queue.append(path.parent / (match.group(1) or match.group(2)))
    return tuple(seen)


def kit_prelude(kit, process, vdd, temp):
    section = kit.sections[process]
    models = f".lib {kit.models} {section}\n.include {kit.netlist}"
    corner = f".temp {temp:g}\n.param vdd={vdd:g}"
    return Prelude(models, corner, loaded_files([kit.models, kit.netlist]), tuple(kit.osdi), vdd)


def bench_prelude(header, netlist, osdi, vdd):
    """Models and netlist that signoff hands a bench; its header sets .temp and vdd."""
    models = f".include {header}\n.include {netlist}"
    return Prelude(models, "", loaded_files([header, netlist]), tuple(osdi), vdd)


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# STIMULUS

class Stimulus:
    """Straight-ramp PWL sources, one per input pin, each event placed by its 50% time."""

    def __init__(self, pins, initial=None):
        self.pins = tuple(pins)
        self.initial = {pin: 0 for pin in self.pins}
        self.initial.update(initial or {})
        self.events = {pin: [] for pin in self.pins}

    def level(self, pin):
        events = self.events[pin]
        return events[-1][2] if events else self.initial[pin]

    def edge(self, pin, t50, ramp, level):
        if level == self.level(pin):
            raise DeckError(f"{pin} is already at {level} at {t50:.4g} s")
        start = t50 - ramp / 2
        if start <= 0 or ramp <= 0:
            raise DeckError(f"{pin} edge at {t50:.4g} s with ramp {ramp:.4g} s starts too early")
        events = self.events[pin]
        if events and start <= events[-1][0] + events[-1][1] / 2:
            raise DeckError(f"{pin} edge at {t50:.4g} s overlaps the edge before it")
        events.append((t50, ramp, level))
        return t50

    def set(self, pin, t50, ramp, level):
        """An edge only where the pin is not at level already."""
        if self.level(pin) != level:
            self.edge(pin, t50, ramp, level)

    def structure(self):
        return tuple((pin, self.initial[pin], tuple(event[2] for event in self.events[pin]))
                     for pin in self.pins)

    def params(self):
        values = {}
        for pin in self.pins:
            for number, (t50, ramp, _) in enumerate(self.events[pin], start=1):
                values[f"{pin.lower()}_t{number}"] = t50 - ramp / 2
                values[f"{pin.lower()}_r{number}"] = ramp
        return values


def source_line(pin, initial, levels):
    """PWL source of one input; ngspice keeps parameter names in lower case."""
    def volts(level):
        return "{vdd}" if level else "0"

    name = pin.lower()
    points = [f"0 {volts(initial)}"]
    previous = initial
    for number, level in enumerate(levels, start=1):
        points.append(f"{{{name}_t{number}}} {volts(previous)}")
        points.append(f"{{{name}_t{number}+{name}_r{number}}} {volts(level)}")
        previous = level
    return f"V{pin} {pin} 0 pwl({' '.join(points)})"


# DECK

@dataclass(frozen=True)
class Instance:
    name: str  # XQ
    load: str | None  # output pin carrying cload, None for no load


def node(instance, pin):
    return f"{pin}_{instance}".lower()


class Deck:
    """One deck per cell, arc set and corner; sweep points only change parameters."""

    def __init__(self, title, cell, prelude, structure, instances, first_params):
        self.title = title
        self.cell = cell
        self.prelude = prelude
        self.structure = structure
        self.instances = tuple(instances)
        sources = "\n".join(source_line(*row) for row in structure)
        lines = []
        for instance in self.instances:
            ports = []
            for port in cell.ports:
                if port in ("VDD", "VSS"):
                    ports.append(port)
                elif port in cell.inputs:
                    ports.append(port)
                else:
                    ports.append(node(instance.name, port))
            lines.append(f"{instance.name} {' '.join(ports)} {cell.name}")
        loads = [f"C{instance.name} {node(instance.name, instance.load)} 0 {{cload}}"
                 for instance in self.instances if instance.load]
        names = sorted(first_params)
        params = ".param " + " ".join(f"{name}={first_params[name]:.6g}" for name in names)
        template = Template((TEMPLATES / "transient.sp").read_text())
        self.text = template.substitute(
            title=title, models=prelude.models, corner=prelude.corner, params=params,
            sources=sources, instances="\n".join(lines), loads="\n".join(loads))
        self.param_names = tuple(names)

    def vectors(self, currents=()):
        names = [f"v({pin.lower()})" for pin in self.cell.inputs]
        for instance in self.instances:
            names += [f"v({node(instance.name, pin)})" for pin in self.cell.outputs]
        names += [f"i(v{pin.lower()})" for pin in currents]
        return names

    def commands(self, params, tstop, tmax, vectors, attempt=0):
        """The point's commands, with RAW standing for the raw file's path."""
        if set(params) != set(self.param_names):
            missing = sorted(set(self.param_names) ^ set(params))
            raise DeckError(f"{self.title}: point parameters differ from the deck's: {missing}")
        lines = [f"alterparam {name}={params[name]:.9g}" for name in self.param_names]
        step = max(1, round(tmax / TIME_GRAIN))
        stop = math.ceil(tstop / TIME_GRAIN / step - 1e-9) * step + attempt * max(1, step * 37 // 100)
        # destroy frees the plot, so a long session stays small and a later write cannot reuse it
        lines += ["reset", f"tran {step}e-13 {stop}e-13 0 {step}e-13", f"write RAW {' '.join(vectors)}",
                  "destroy all"]
        return "\n".join(lines)
