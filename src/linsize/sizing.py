"""Reads and checks a block's sizing file."""

import dataclasses
import math
import tomllib
from pathlib import Path

from . import kit

TERMINALS = ("d", "g", "s", "b")
# The block's own conditions: input common mode in V and bias current in uA
CONDITIONS = ("vcm", "ibias_ua")


ORIENTATIONS = ("horizontal", "vertical")   # of RZ's strip
BESIDE = ("nwell", "pair", "all")           # the bands that the MiM's column stands beside


class SizingError(ValueError):
    pass


class Frozen(dict):
    """A mapping of a sizing, which can't be changed in place once it is made."""

    def _refuse(self, *_, **__):
        raise TypeError("a sizing can't be changed in place; dataclasses.replace makes a changed copy")

    __setitem__ = __delitem__ = __ior__ = clear = pop = popitem = setdefault = update = _refuse

    def __reduce__(self):
        return Frozen, (dict(self),)


@dataclasses.dataclass(frozen=True)
class Mos:
    name: str
    kind: str
    nets: dict
    fingers: int
    wf: float
    l: float
    row: str

    def __post_init__(self):
        object.__setattr__(self, "nets", Frozen(self.nets))

    @property
    def width(self):
        return self.fingers * self.wf


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    kind: str
    devices: tuple
    dummies: int
    pattern: str
    folds: int = 1      # stacked sub-rows, each with its own end dummies


@dataclasses.dataclass(frozen=True)
class Capacitor:
    name: str
    kind: str
    top: str
    bottom: str
    w: float            # of one cell
    l: float
    cells: int = 1      # equal cells in parallel, one instance a cell
    beside: str = "all"     # the top bands that its column stands beside, above the rest

    @property
    def farads(self):
        return self.cells * kit.mim_farads(self.w, self.l)

    @property
    def instances(self):
        """The name of each cell."""
        return [f"{self.name}_{index}" for index in range(1, self.cells + 1)]


@dataclasses.dataclass(frozen=True)
class Resistor:
    name: str
    kind: str
    r0: str
    r1: str
    body: str
    l: float
    orientation: str = "horizontal"

    @property
    def ohms(self):
        return kit.high_po_ohms(self.l)


@dataclasses.dataclass(frozen=True)
class Sizing:
    block: str
    ports: tuple
    conditions: dict
    devices: tuple
    rows: tuple
    capacitors: tuple
    resistors: tuple
    path: Path = None

    def __post_init__(self):
        object.__setattr__(self, "conditions", Frozen(self.conditions))
        for name in ("ports", "devices", "rows", "capacitors", "resistors"):
            object.__setattr__(self, name, tuple(getattr(self, name)))

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise KeyError(name)


def read_toml(path, parse_table, error, missing):
    """A file's TOML table through its parser, with the file named in each error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {missing}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as failure:
        raise error(f"{path}: not TOML ({failure})") from None
    try:
        return parse_table(table, path)
    except error as failure:
        raise error(f"{path}: {failure}") from None


def load(path):
    return read_toml(path, parse, SizingError, "no sizing file")


def parse(table, path=None):
    block = _need(table, "block", dict, "the file")
    name = _need(block, "name", str, "[block]")
    ports = tuple(_need(block, "ports", list, "[block]"))
    if "cload_pf" in block:
        raise SizingError("[block]: cload_pf is not read; the load comes from the specification's corners "
                          "(params cload of each corner)")
    conditions = {key: _number(block, key, "[block]") for key in CONDITIONS}
    devices = tuple(_mos(entry) for entry in _need(table, "device", list, "the file"))
    names = [device.name for device in devices]
    if len(set(names)) != len(names):
        raise SizingError("two devices share a name")
    rows = tuple(_row(entry, devices) for entry in table.get("row", []))
    capacitors = tuple(_capacitor(entry) for entry in table.get("capacitor", []))
    resistors = tuple(_resistor(entry) for entry in table.get("resistor", []))
    every = names + [part.name for part in capacitors + resistors]
    if len(set(every)) != len(every):
        raise SizingError("two devices share a name")
    for device in devices:
        if sum(device.name in row.devices for row in rows) != 1:
            raise SizingError(f"device {device.name} must stand in exactly one row")
    return Sizing(name, ports, conditions, devices, rows, capacitors, resistors, path)


def _need(table, key, kind, where):
    if key not in table:
        raise SizingError(f"{where} has no {key}")
    value = table[key]
    if not isinstance(value, kind) or isinstance(value, bool):
        named = "number" if kind == (int, float) else kind.__name__
        raise SizingError(f"{where}: {key} must be a {named}, not {value!r}")
    return value


def _number(table, key, where):
    value = _need(table, key, (int, float), where) if key in table else None
    if value is None:
        raise SizingError(f"{where} has no {key}")
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{where}: {key} must be a positive number, not {value!r}")
    return float(value)


def _mos(entry):
    name = _need(entry, "name", str, "a [[device]]")
    where = f"device {name}"
    kind = _need(entry, "kind", str, where)
    if kind not in kit.MOS:
        raise SizingError(f"{where}: kind {kind!r} is not one of {', '.join(kit.MOS)}")
    nets = _need(entry, "nets", dict, where)
    if sorted(nets) != sorted(TERMINALS) or not all(isinstance(net, str) and net for net in nets.values()):
        raise SizingError(f"{where}: nets must name d, g, s and b")
    fingers = _need(entry, "fingers", int, where)
    if fingers < 1:
        raise SizingError(f"{where}: fingers must be 1 or more, not {fingers}")
    wf, length = _number(entry, "wf", where), _number(entry, "l", where)
    limits = kit.MOS[kind]
    if length < limits["min_l"] - 1e-9:
        raise SizingError(f"{where}: l = {length:g} um is under the {limits['min_l']:g} um that {kind} has a model for")
    if wf < limits["min_w"] - 1e-9:
        raise SizingError(f"{where}: wf = {wf:g} um is under the {limits['min_w']:g} um that {kind} has a model for")
    for value, label in ((wf, "wf"), (length, "l")):
        if abs(value * 200 - round(value * 200)) > 1e-6:
            raise SizingError(f"{where}: {label} = {value:g} um is off the 5 nm grid")
    return Mos(name, kind, dict(nets), fingers, wf, length, _need(entry, "row", str, where))


def _row(entry, devices):
    name = _need(entry, "name", str, "a [[row]]")
    where = f"row {name}"
    members = [device for device in devices if device.row == name]
    listed = _need(entry, "devices", list, where)
    if sorted(listed) != sorted(device.name for device in members):
        raise SizingError(f"{where}: devices {listed} differ from those that name the row")
    kinds = {device.kind for device in members}
    shapes = {(device.wf, device.l) for device in members}
    if len(kinds) != 1 or len(shapes) != 1:
        raise SizingError(f"{where}: every device of a row has one kind, one wf and one l")
    dummies = _need(entry, "dummies", int, where)
    if dummies < 1:
        raise SizingError(f"{where}: needs a dummy at each end")
    pattern = entry.get("pattern", "")
    if not isinstance(pattern, str):
        raise SizingError(f"{where}: pattern must be a string")
    if pattern:
        letters = sorted(set(pattern))
        if len(letters) != len(members):
            raise SizingError(f"{where}: pattern {pattern} needs one letter a device")
        for letter, device in zip(letters, sorted(members, key=lambda one: one.name)):
            if device.fingers % pattern.count(letter):
                raise SizingError(f"{where}: {device.name} has {device.fingers} fingers, not a multiple of its {pattern.count(letter)} units")
    folds = _count(entry, "folds", where)
    total = sum(device.fingers for device in members)
    if folds > total:
        raise SizingError(f"{where}: {folds} folds of {total} fingers leave a sub-row with its dummies alone")
    return Row(name, kinds.pop(), tuple(listed), dummies, pattern, folds)


def _count(entry, key, where):
    """An arrangement's count, 1 where the file gives none."""
    value = entry.get(key, 1)
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise SizingError(f"{where}: {key} must be a whole number of 1 or more, not {value!r}")
    return value


def _capacitor(entry):
    name = _need(entry, "name", str, "a [[capacitor]]")
    where = f"capacitor {name}"
    kind = _need(entry, "kind", str, where)
    if kind not in kit.MIM:
        raise SizingError(f"{where}: kind {kind!r} is not one of {', '.join(kit.MIM)}")
    w, length = _number(entry, "w", where), _number(entry, "l", where)
    limits = kit.MIM[kind]
    for value, label in ((w, "w"), (length, "l")):
        if not limits["min_side"] <= value <= limits["max_side"]:
            raise SizingError(f"{where}: {label} = {value:g} um is outside {limits['min_side']:g} to {limits['max_side']:g} um")
    beside = entry.get("beside", BESIDE[-1])
    if beside not in BESIDE:
        raise SizingError(f"{where}: beside must be one of {', '.join(BESIDE)}, not {beside!r}")
    return Capacitor(name, kind, _need(entry, "top", str, where), _need(entry, "bottom", str, where), w, length,
                     _count(entry, "cells", where), beside)


def _resistor(entry):
    name = _need(entry, "name", str, "a [[resistor]]")
    where = f"resistor {name}"
    kind = _need(entry, "kind", str, where)
    if kind not in kit.RESISTOR:
        raise SizingError(f"{where}: kind {kind!r} is not one of {', '.join(kit.RESISTOR)}")
    length = _number(entry, "l", where)
    if length < kit.RESISTOR[kind]["min_l"]:
        raise SizingError(f"{where}: l = {length:g} um is under {kit.RESISTOR[kind]['min_l']:g} um")
    orientation = entry.get("orientation", ORIENTATIONS[0])
    if orientation not in ORIENTATIONS:
        raise SizingError(f"{where}: orientation must be {' or '.join(ORIENTATIONS)}, not {orientation!r}")
    return Resistor(name, kind, _need(entry, "r0", str, where), _need(entry, "r1", str, where), _need(entry, "body", str, where), length,
                    orientation)


# WRITER
def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        return repr(value)
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {_value(item)}" for key, item in value.items()) + "}"
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    return str(value)


def dumps(design, header=()):
    """The sizing as TOML that load() reads back to an equal sizing."""
    out = [f"# {line}" for line in header]
    out += ["[block]", f"name = {_value(design.block)}", f"ports = {_value(design.ports)}"]
    out += [f"{key} = {_value(design.conditions[key])}" for key in CONDITIONS]
    for device in design.devices:
        out += ["", "[[device]]"]
        out += [f"{field.name} = {_value(getattr(device, field.name))}" for field in dataclasses.fields(device)]
    for row in design.rows:
        out += ["", "[[row]]"]
        out += [f"{field.name} = {_value(getattr(row, field.name))}" for field in dataclasses.fields(row)]
    for part, table in [(capacitor, "capacitor") for capacitor in design.capacitors] + \
                       [(resistor, "resistor") for resistor in design.resistors]:
        out += ["", f"[[{table}]]"]
        out += [f"{field.name} = {_value(getattr(part, field.name))}" for field in dataclasses.fields(part)]
    return "\n".join(out) + "\n"
