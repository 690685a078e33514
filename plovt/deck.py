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

    def starts(self):
        """Ramp start of every event on every pin."""
        return sorted(event[0] - event[1] / 2 for events in self.events.values() for event in events)

    def edge(self, pin, t50, ramp, level):
        if level == self.level(pin):
            raise DeckError(f"{pin} is already at {level} at {t50:.4g} s")
        start = t50 - ramp / 2
        if start <= 0 or ramp <= 0:
            raise DeckError(f"{pin} edge at {t50:.4g} s with ramp {ramp:.4g} s starts too early")
        events = self.events[pin]
        if events and start <= end_of(events[-1]):
            raise DeckError(f"{pin} edge at {t50:.4g} s overlaps the edge before it")
        events.append((t50, ramp, level))
        return t50

    def pulse(self, pin, start, width, ramp):
        """A pulse away from the pin's level and back, its 50% points width apart.

        The edges keep the ramp's slope; a pulse narrower than the ramp is a triangle that
        turns at its middle and peaks short of the other rail, so its 50% points still lie
        width apart. Returns the time of its first 50% point.
        """
        base = self.level(pin)
        events = self.events[pin]
        if start <= 0 or width <= 0 or ramp <= 0:
            raise DeckError(f"{pin} pulse at {start:.4g} s of {width:.4g} s is not placed")
        if events and start <= end_of(events[-1]):
            raise DeckError(f"{pin} pulse at {start:.4g} s overlaps the edge before it")
        share = min(1.0, 0.5 + width / (2 * ramp))  # of the swing reached
        end = start + ramp + width
        turn_in, turn_out = start + share * ramp, end - share * ramp
        turn_out = max(turn_out, turn_in + 1e-15)  # PWL times must rise
        events.append((start + ramp / 2, ramp, base, ("pulse", turn_in, turn_out, end, share)))
        return start + ramp / 2

    def set(self, pin, t50, ramp, level):
        """An edge only where the pin is not at level already."""
        if self.level(pin) != level:
            self.edge(pin, t50, ramp, level)

    def structure(self):
        return tuple((pin, self.initial[pin], tuple("pulse" if len(event) > 3 else event[2]
                                                    for event in self.events[pin]))
                     for pin in self.pins)

    def params(self):
        values = {}
        for pin in self.pins:
            name = pin.lower()
            for number, event in enumerate(self.events[pin], start=1):
                t50, ramp = event[0], event[1]
                values[f"{name}_t{number}"] = t50 - ramp / 2
                if len(event) > 3:
                    _, turn_in, turn_out, end, share = event[3]
                    values.update({f"{name}_a{number}": turn_in, f"{name}_b{number}": turn_out,
                                   f"{name}_e{number}": end, f"{name}_v{number}": share})
                else:
                    values[f"{name}_r{number}"] = ramp
        return values


def end_of(event):
    if len(event) > 3:
        return event[3][3]
    return event[0] + event[1] / 2


def source_line(pin, initial, levels):
    """PWL source of one input; ngspice keeps parameter names in lower case."""
    def volts(level):
        return "{vdd}" if level else "0"

    name = pin.lower()
    points = [f"0 {volts(initial)}"]
    previous = initial
    for number, level in enumerate(levels, start=1):
        if level == "pulse":
            peak = f"{{vdd*{name}_v{number}}}" if previous == 0 else f"{{vdd*(1-{name}_v{number})}}"
            points += [f"{{{name}_t{number}}} {volts(previous)}", f"{{{name}_a{number}}} {peak}",
                       f"{{{name}_b{number}}} {peak}", f"{{{name}_e{number}}} {volts(previous)}"]
            continue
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


def supply(instance):
    return f"vdd_{instance}".lower()


def level_param(pin):
    return f"level_{pin.lower()}"


def nodeset_param(number):
    return f"nodeset_{number}"


class Deck:
    """One deck per cell, arc set and corner; sweep points only change parameters."""

    def __init__(self, title, cell, prelude, structure, instances, first_params, nodes=None):
        self.title = title
        self.cell = cell
        self.prelude = prelude
        self.structure = structure
        self.instances = tuple(instances)
        if nodes is None:
            sources = "\n".join(source_line(*row) for row in structure)
        else:
            # an operating point: inputs are DC levels and the stored state comes from nodesets,
            # both parameters, so that every state of a cell runs on one loaded deck
            sources = "\n".join(f"V{pin} {pin} 0 {{vdd*{level_param(pin)}}}" for pin in cell.inputs)
        lines = []
        supplies = []
        for instance in self.instances:
            # each instance draws from its own supply, so its energy can be read alone
            supplies.append(f"V{supply(instance.name)} {supply(instance.name)} 0 {{vdd}}")
            ports = []
            for port in cell.ports:
                if port == "VDD":
                    ports.append(supply(instance.name))
                elif port == "VSS":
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
        template = Template((TEMPLATES / ("transient.sp" if nodes is None else "operating_point.sp")).read_text())
        guesses = "\n".join(f".nodeset v({name})={{{nodeset_param(number)}}}"
                             for number, name in enumerate(nodes or ()))
        self.text = template.safe_substitute(
            title=title, models=prelude.models, corner=prelude.corner, params=params,
            supplies="\n".join(supplies), sources=sources, instances="\n".join(lines), loads="\n".join(loads),
            nodesets=guesses)
        self.param_names = tuple(names)

    def vectors(self, currents=()):
        names = [f"v({pin.lower()})" for pin in self.cell.inputs]
        for instance in self.instances:
            names += [f"v({node(instance.name, pin)})" for pin in self.cell.outputs]
        names += [f"i(v{supply(instance.name)})" for instance in self.instances]
        names += [f"i(v{pin.lower()})" for pin in currents]
        return names

    def set_params(self, params):
        if set(params) != set(self.param_names):
            missing = sorted(set(self.param_names) ^ set(params))
            raise DeckError(f"{self.title}: point parameters differ from the deck's: {missing}")
        return [f"alterparam {name}={params[name]:.9g}" for name in self.param_names]

    def operating_point_commands(self, params, vectors):
        return "\n".join(self.set_params(params) + ["reset", "op", f"write RAW {' '.join(vectors)}", "destroy all"])

    def commands(self, params, tstop, tmax, vectors, attempt=0, finer=0):
        """The point's commands, with RAW standing for the raw file's path.

        attempt moves tstop by part of a step, and finer takes 7/10 of the largest step that many times.
        """
        if set(params) != set(self.param_names):
            missing = sorted(set(self.param_names) ^ set(params))
            raise DeckError(f"{self.title}: point parameters differ from the deck's: {missing}")
        lines = [f"alterparam {name}={params[name]:.9g}" for name in self.param_names]
        step = max(1, round(tmax / TIME_GRAIN))
        stop = math.ceil(tstop / TIME_GRAIN / step - 1e-9) * step + attempt * max(1, step * 37 // 100)
        # not halved: ngspice 45 can stall on a breakpoint that steps of a power of two times the
        # first one reach again, so each retry leaves that lattice
        step = max(1, step * 7 ** finer // 10 ** finer)
        # destroy frees the plot, so a long session stays small and a later write cannot reuse it
        lines += ["reset", f"tran {step}e-13 {stop}e-13 0 {step}e-13", f"write RAW {' '.join(vectors)}",
                  "destroy all"]
        return "\n".join(lines)
