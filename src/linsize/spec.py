"""Reads a specification table and a sign-off configuration into rows, corners and points."""

import dataclasses
import itertools
import tomllib
from pathlib import Path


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


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "nom"


@dataclasses.dataclass(frozen=True, order=True)
class Point:
    corner: str
    temp: float
    vdd: float

    def __str__(self):
        return f"{self.corner} {self.temp:g} C {self.vdd:g} V"


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not TOML ({error})") from None


def _corner(entry, where):
    try:
        res, cap = entry.get("res", "nom"), entry.get("cap", "nom")
        if res != cap:
            raise SpecError(f"{where}: corner {entry['name']} moves res and cap apart")
        return Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), res)
    except (KeyError, TypeError, ValueError) as error:
        raise SpecError(f"{where}: a corner lacks or garbles {error}") from None


def load(configuration):
    """Rows and corners of a sign-off configuration and the limits file that it includes."""
    configuration = Path(configuration)
    table = _read(configuration)
    if "include" not in table:
        raise SpecError(f"{configuration}: includes no limits file")
    root = configuration.resolve().parents[1]
    limits = _read(root / table["include"])
    corners = [_corner(entry, "limits") for entry in limits.get("corner", [])]
    corners += [_corner(entry, configuration.name) for entry in table.get("corner", [])]
    rows = []
    for entry in limits.get("spec", []):
        try:
            at = entry.get("at", {})
            rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                            bool(entry.get("stretch", False)), tuple(map(float, at.get("temp", ()))),
                            tuple(map(float, at.get("vdd", ())))))
        except (KeyError, TypeError, ValueError) as error:
            raise SpecError(f"limits: a row lacks or garbles {error}") from None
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
