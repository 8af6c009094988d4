"""Reads a specification table and a sign-off configuration into rows, corners and points."""

import dataclasses
import itertools
import math
import re
from pathlib import Path

from .sizing import read_toml


class SpecError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    stretch: bool = False
    temperatures: tuple = ()
    supplies: tuple = ()

    @property
    def binding(self):
        return not self.stretch and (self.minimum is not None or self.maximum is not None)


# SPICE scale letters; a trailing F after them is farads, as ngspice reads "4pF"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"(?i)\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?f?\s*")


def spice_number(value):
    """A float or int as it is, or a SPICE number such as "4p" or "4pF"; None for anything else."""
    if isinstance(value, bool):
        return None
    if isinstance(value, (int, float)):
        return float(value)
    if not isinstance(value, str):
        return None
    match = SPICE_NUMBER.fullmatch(value)
    if not match:
        return None
    return float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)


def _frozen(value):
    if isinstance(value, dict):
        return tuple(sorted((key, _frozen(item)) for key, item in value.items()))
    if isinstance(value, list):
        return tuple(_frozen(item) for item in value)
    return value


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "nom"
    params: tuple = ()     # (name, value) pairs of the corner's params, as written

    def param(self, name):
        for key, value in self.params:
            if key == name:
                return value
        raise SpecError(f"corner {self.name} has no {name} in its params")

    @property
    def cload(self):
        """The load in farads, from the corner's params."""
        value = self.param("cload")
        farads = spice_number(value)
        if farads is None or not math.isfinite(farads) or farads <= 0:
            raise SpecError(f"corner {self.name}: cload = {value!r} is not a positive capacitance")
        return farads


@dataclasses.dataclass(frozen=True, order=True)
class Point:
    corner: str
    temp: float
    vdd: float

    def __str__(self):
        return f"{self.corner} {self.temp:g} C {self.vdd:g} V"


def _read(path):
    return read_toml(path, lambda table, _: table, SpecError, "no such file")


def _corner(entry, where):
    try:
        res, cap = entry.get("res", "nom"), entry.get("cap", "nom")
        if res != cap:
            raise SpecError(f"{where}: corner {entry['name']} moves res and cap apart")
        params = entry.get("params", {})
        if not isinstance(params, dict):
            raise SpecError(f"{where}: corner {entry['name']} has params that are not a table")
        return Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), res,
                      _frozen(params))
    except SpecError:
        raise
    except (KeyError, TypeError, ValueError) as error:
        raise SpecError(f"{where}: a corner lacks or garbles {error}") from None


def _root(configuration, include):
    """The project's root, to which include is relative: the nearest folder above the configuration where it names
    a file, since a configuration may stand in signoff/ or deeper, as the test specifications do."""
    if not isinstance(include, str):
        raise SpecError(f"{configuration}: include must be a path, not {include!r}")
    for folder in configuration.resolve().parents:
        if (folder / include).is_file():
            return folder
    return configuration.resolve().parents[1]


def load(configuration):
    """Rows and corners of a sign-off configuration and the limits file that it includes."""
    configuration = Path(configuration)
    table = _read(configuration)
    if "include" not in table:
        raise SpecError(f"{configuration}: includes no limits file")
    path = _root(configuration, table["include"]) / table["include"]
    limits = _read(path)
    corners = [_corner(entry, "limits") for entry in limits.get("corner", [])]
    corners += [_corner(entry, configuration.name) for entry in table.get("corner", [])]
    rows = []
    for number, entry in enumerate(limits.get("spec", []), 1):
        name = entry.get("name") if isinstance(entry.get("name"), str) else f"number {number}"
        try:
            at = entry.get("at", {})
            if not isinstance(entry["figure"], str):
                raise ValueError("'figure'")
            for key in ("min", "max"):
                value = entry.get(key)
                if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                          or not math.isfinite(value)):
                    raise ValueError(f"{key!r}: {value!r} is no number")
            rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                            bool(entry.get("stretch", False)), tuple(map(float, at.get("temp", ()))),
                            tuple(map(float, at.get("vdd", ())))))
        except (KeyError, TypeError, ValueError) as error:
            raise SpecError(f"{path}: row {name} lacks or garbles {error}") from None
    if not rows or not corners:
        raise SpecError(f"{configuration}: no rows or no corners")
    return rows, corners


def points(row, corners):
    """Every point at which a row holds: each corner at each of the row's temperatures and supplies."""
    if not row.temperatures and not row.supplies:
        return [Point(corner.name, corner.temp, corner.vdd) for corner in corners]
    temperatures = row.temperatures or (None,)
    supplies = row.supplies or (None,)
    return [Point(corner.name, corner.temp if temp is None else temp, corner.vdd if vdd is None else vdd)
            for corner, temp, vdd in itertools.product(corners, temperatures, supplies)]
