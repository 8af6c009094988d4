"""A block's sizing space: the variables that the search varies, and a parameter set drawn into a sizing and back."""

import dataclasses
import math
from pathlib import Path

import optuna

from . import kit, sizing

KINDS = ("int", "float")
GRID = 0.05     # um, the step of a float variable or draw that names none
CELL_TOLERANCE = 0.02   # of the capacitance, for one cell in place of several


class SpaceError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Variable:
    name: str
    kind: str
    low: float
    high: float
    step: float


@dataclasses.dataclass(frozen=True)
class Space:
    variables: tuple
    ties: dict          # device: the device whose count it takes
    draws: dict         # the proof's draw: row or "passives", then name: (low, high, step)
    path: Path = None

    def __post_init__(self):
        object.__setattr__(self, "ties", sizing.Frozen(self.ties))
        object.__setattr__(self, "draws", sizing.Frozen({key: sizing.Frozen(value) for key, value in self.draws.items()}))

    @property
    def names(self):
        return [variable.name for variable in self.variables]

    def variable(self, name):
        for variable in self.variables:
            if variable.name == name:
                return variable
        raise KeyError(name)

    def distributions(self):
        out = {}
        for variable in self.variables:
            if variable.kind == "int":
                out[variable.name] = optuna.distributions.IntDistribution(variable.low, variable.high)
            else:
                out[variable.name] = optuna.distributions.FloatDistribution(variable.low, variable.high,
                                                                             step=variable.step)
        return out

    def snap(self, params):
        """Parameters on the space's grid and inside its bounds."""
        out = {}
        for variable in self.variables:
            value = min(max(params[variable.name], variable.low), variable.high)
            if variable.kind == "int":
                out[variable.name] = int(round(value))
            else:
                out[variable.name] = round(variable.low + variable.step * round((value - variable.low) / variable.step), 6)
        return out

    def design_of(self, template, params):
        """The template's topology with the sizes of one set of parameters, in one MiM cell, unfolded rows and a
        horizontal resistor."""
        template = plain(template)
        units = pattern_units(template)
        devices = []
        for device in template.devices:
            key = self.ties.get(device.name, device.name)
            fingers = int(params[f"units_{key}"]) * units.get(device.name, 1)
            devices.append(dataclasses.replace(device, fingers=fingers, wf=round(float(params[f"wf_{device.row}"]), 4),
                                               l=round(float(params[f"l_{device.row}"]), 4)))
        capacitors = tuple(dataclasses.replace(part, w=round(float(params[f"{part.name.lower()}_w"]), 4),
                                               l=round(float(params[f"{part.name.lower()}_l"]), 4))
                           for part in template.capacitors)
        resistors = tuple(dataclasses.replace(part, l=round(float(params[f"{part.name.lower()}_l"]), 4))
                          for part in template.resistors)
        return dataclasses.replace(template, devices=tuple(devices), capacitors=capacitors, resistors=resistors,
                                   path=None)

    def params_of(self, design):
        """The parameters that give back a sizing of the template's topology."""
        units = pattern_units(design)
        params = {f"units_{device.name}": device.fingers // units.get(device.name, 1)
                  for device in design.devices if device.name not in self.ties}
        for row in design.rows:
            first = design.device(row.devices[0])
            params[f"wf_{row.name}"], params[f"l_{row.name}"] = first.wf, first.l
        for part in design.capacitors:
            sides = (part.w, part.l) if part.cells == 1 and self.on_grid(part) else self.single_cell(part)
            params[f"{part.name.lower()}_w"], params[f"{part.name.lower()}_l"] = sides
        for part in design.resistors:
            params[f"{part.name.lower()}_l"] = part.l
        return params

    def on_grid(self, part):
        """Whether a capacitor's sides are values of its variables, as a layout's reshaped cell need not be."""
        names = (f"{part.name.lower()}_w", f"{part.name.lower()}_l")
        try:
            sides = [self.variable(name) for name in names]
        except KeyError:
            return True
        return all(side.low - 1e-9 <= value <= side.high + 1e-9
                   and abs((value - side.low) / side.step - round((value - side.low) / side.step)) < 1e-6
                   for side, value in zip(sides, (part.w, part.l)))

    def single_cell(self, part):
        """The sides on the space's grid of the one cell whose capacitance is nearest that of the part's cells.

        Among equal capacitances the squarest cell is taken, turned as the part's cells are."""
        names = (f"{part.name.lower()}_w", f"{part.name.lower()}_l")
        where = self.path or "the space"
        try:
            sides = [self.variable(name) for name in names]
        except KeyError:
            raise SpaceError(f"{where}: {part.name} has {part.cells} cells and no {names[0]} and {names[1]} "
                             "to size one cell in their place") from None
        grids = [[round(side.low + side.step * index, 6)
                  for index in range(round((side.high - side.low) / side.step) + 1)] for side in sides]

        # Rounded, so that a cell and the same cell turned tie
        def error(w, l):
            return round(abs(kit.mim_farads(w, l) / part.farads - 1), 9)

        turned = part.w > part.l
        w, l = min(((w, l) for w in grids[0] for l in grids[1]),
                   key=lambda pair: (error(*pair), abs(pair[0] - pair[1]), (pair[0] > pair[1]) != turned))
        if error(w, l) > CELL_TOLERANCE:
            raise SpaceError(f"{where}: no single cell within {names[0]} and {names[1]} comes within "
                             f"{100 * CELL_TOLERANCE:g}% of {part.name}'s {part.cells} cells of {part.w:g} x {part.l:g} "
                             f"um ({part.farads * 1e12:.4g} pF); the nearest, {w:g} x {l:g} um, gives "
                             f"{kit.mim_farads(w, l) * 1e12:.4g} pF")
        return w, l

    def check(self, template):
        """Refuses a space whose variables and the template's sizes do not match one to one."""
        wanted, found = set(self.params_of(template)), set(self.names)
        where = self.path or "the space"
        if found - wanted:
            raise SpaceError(f"{where}: {', '.join(sorted(found - wanted))} sets nothing of {template.block}")
        if wanted - found:
            raise SpaceError(f"{where}: {template.block} needs {', '.join(sorted(wanted - found))} as well")
        devices = {device.name for device in template.devices}
        for tied, to in self.ties.items():
            if tied not in devices or to not in devices:
                raise SpaceError(f"{where}: the tie {tied} = {to} names no device of {template.block}")
            if template.device(tied).fingers != template.device(to).fingers:
                raise SpaceError(f"{where}: {tied} and {to} are tied but the template gives them "
                                 f"{template.device(tied).fingers} and {template.device(to).fingers} fingers")

    def draw(self, template, generator):
        """One sizing of the OTA's topology with every size drawn from the draw ranges, for the engine's proof and
        the area fit."""
        ranges = self.draws
        template = plain(template)

        def step(name, row):
            low, high, size = ranges[row][name]
            count = int(round((high - low) / size))
            return round(low + size * int(generator.integers(0, count + 1)), 6)

        def count(name, row):
            low, high, _ = ranges[row][name]
            return int(generator.integers(int(low), int(high) + 1))

        pair_units = count("units", "pair")
        load_fingers = count("fingers", "load")
        bias = count("bias", "sink")
        tail = max(1, round(bias * step("tail", "sink")))
        stage = max(1, round(bias * step("stage", "sink")))
        driver = count("fingers", "driver")
        shapes = {row: (step("wf", row), step("l", row)) for row in ("pair", "load", "sink", "driver")}
        fingers = {"M1": 2 * pair_units, "M2": 2 * pair_units, "M3": load_fingers, "M4": load_fingers,
                   "M5": tail, "M6": bias, "M7": stage, "M8": driver}
        for name, units in pattern_units(template).items():
            fingers[name] = units * math.ceil(fingers[name] / units)
        devices = tuple(dataclasses.replace(device, fingers=fingers[device.name], wf=shapes[device.row][0],
                                            l=shapes[device.row][1]) for device in template.devices)
        capacitors = []
        for part in template.capacitors:
            side = step(part.name, "passives")
            capacitors.append(dataclasses.replace(part, w=side, l=side))
        resistors = tuple(dataclasses.replace(part, l=step(part.name, "passives")) for part in template.resistors)
        return dataclasses.replace(template, devices=devices, capacitors=tuple(capacitors), resistors=resistors,
                                   path=None)


# READER
def load(path):
    return sizing.read_toml(path, parse, SpaceError, "no sizing space")


def of_template(template):
    """The space that a block brings beside its sizing file."""
    if template.path is None:
        raise SpaceError(f"the sizing of {template.block} was not read from a file, so its space must be named")
    return load(Path(template.path).parent / "space.toml")


def parse(table, path=None):
    variables = table.get("variables")
    if not isinstance(variables, dict) or not variables:
        raise SpaceError("no [variables]")
    found = tuple(_variable(name, entry) for name, entry in variables.items())
    ties = table.get("ties", {})
    if not isinstance(ties, dict) or not all(isinstance(value, str) for value in ties.values()):
        raise SpaceError("[ties] must map a device to a device")
    draws = table.get("draw", {})
    if not isinstance(draws, dict) or not all(isinstance(value, dict) for value in draws.values()):
        raise SpaceError("[draw] must hold one table a row")
    ranges = {row: {name: _range(f"draw.{row}.{name}", value) for name, value in entries.items()}
              for row, entries in draws.items()}
    return Space(found, dict(ties), ranges, path)


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _variable(name, entry):
    if not isinstance(entry, dict):
        raise SpaceError(f"variable {name} must be a table")
    kind = entry.get("kind")
    if kind not in KINDS:
        raise SpaceError(f"variable {name}: kind must be one of {', '.join(KINDS)}, not {kind!r}")
    low, high = entry.get("low"), entry.get("high")
    step = entry.get("step", 1 if kind == "int" else GRID)
    if not all(_number(value) for value in (low, high, step)):
        raise SpaceError(f"variable {name} needs a low, a high and a step that are numbers")
    if kind == "int" and not all(isinstance(value, int) for value in (low, high, step)):
        raise SpaceError(f"variable {name}: an int variable takes whole bounds")
    if kind == "int" and step != 1:
        raise SpaceError(f"variable {name}: an int variable steps by 1")
    if not step > 0 or not low < high:
        raise SpaceError(f"variable {name}: needs low < high and a step above zero, not {low}, {high}, {step}")
    if abs((high - low) / step - round((high - low) / step)) > 1e-9:
        raise SpaceError(f"variable {name}: {high} - {low} is not a whole number of steps of {step}")
    extra = set(entry) - {"kind", "low", "high", "step"}
    if extra:
        raise SpaceError(f"variable {name}: unknown keys {', '.join(sorted(extra))}")
    return Variable(name, kind, low, high, step)


def _range(where, value):
    if not isinstance(value, list) or len(value) not in (2, 3) or not all(_number(item) for item in value):
        raise SpaceError(f"{where} must be [low, high] or [low, high, step]")
    low, high = value[0], value[1]
    step = value[2] if len(value) == 3 else (1 if all(isinstance(item, int) for item in value) else GRID)
    if not low <= high or not step > 0:
        raise SpaceError(f"{where}: needs low <= high and a step above zero")
    return (low, high, step)


# SIZINGS
def plain(design):
    """The design with one MiM cell of each capacitor's sides, every row unfolded and every resistor horizontal."""
    rows = tuple(dataclasses.replace(row, folds=1) for row in design.rows)
    capacitors = tuple(dataclasses.replace(part, cells=1) for part in design.capacitors)
    resistors = tuple(dataclasses.replace(part, orientation=sizing.ORIENTATIONS[0]) for part in design.resistors)
    return dataclasses.replace(design, rows=rows, capacitors=capacitors, resistors=resistors)


def pattern_units(design):
    """How many units each device of a patterned row is split into."""
    units = {}
    for row in design.rows:
        if row.pattern:
            for letter, name in zip(sorted(set(row.pattern)), sorted(row.devices)):
                units[name] = row.pattern.count(letter)
    return units


def describe(design):
    parts = []
    for row in design.rows:
        first = design.device(row.devices[0])
        counts = "/".join(str(design.device(name).fingers) for name in row.devices)
        folds = f" in {row.folds} folds" if row.folds > 1 else ""
        parts.append(f"{row.name} {counts} x {first.wf:g}/{first.l:g}{folds}")
    for part in design.capacitors:
        cell = f"{part.w:g}x{part.l:g}"
        parts.append(f"{part.name} {cell}" if part.cells == 1 else f"{part.name} {part.cells}x({cell})")
    for part in design.resistors:
        turned = f" {part.orientation}" if part.orientation != sizing.ORIENTATIONS[0] else ""
        parts.append(f"{part.name} l={part.l:g}{turned}")
    return ", ".join(parts)
