# Varactor C-V table

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bamboo_tank import files
from bamboo_tank.equations import EquationError, large_signal_capacitance

COLUMNS = ["corner", "temp_c", "vgate_v", "vtune_v", "c_ff"]
# Grid voltages and temperatures are matched to this many decimals
DECIMALS = 6


class VaractorError(Exception):
    """A C-V table or a look-up that cannot be used."""


@dataclass(frozen=True)
class CvCurve:
    """Capacitance of one corner and temperature, in F, on a vtune by vgate grid in V."""
    corner: str
    temp_c: float
    vgate: np.ndarray
    vtune: np.ndarray
    capacitance: np.ndarray

    def column(self, vtune):
        """Capacitance against vgate at one vtune, linear between table levels."""
        vtune = float(vtune)
        low, high = self.vtune[0], self.vtune[-1]
        if not low - 1e-9 <= vtune <= high + 1e-9:
            raise VaractorError(f"vtune {vtune:g} V lies outside the table's {low:g} to {high:g} V")
        index = int(np.clip(np.searchsorted(self.vtune, vtune) - 1, 0, self.vtune.size - 2))
        share = (vtune - self.vtune[index]) / (self.vtune[index + 1] - self.vtune[index])
        share = min(max(share, 0.0), 1.0)
        return (1.0 - share) * self.capacitance[index] + share * self.capacitance[index + 1]

    def large_signal(self, vtune, bias, amplitude):
        """Large-signal capacitance at each vtune for a gate swing bias + amplitude cos theta, in F."""
        levels = np.atleast_1d(np.asarray(vtune, dtype=float))
        values = []
        for level in levels:
            try:
                values.append(large_signal_capacitance(self.vgate, self.column(level), bias, amplitude))
            except EquationError as error:
                raise VaractorError(f"{self.corner} at {self.temp_c:g} C, vtune {level:g} V: {error}") from None
        return np.array(values)


@dataclass(frozen=True)
class CvTable:
    path: Path
    curves: dict

    def curve(self, corner, temp_c):
        """The curve of one corner at one temperature."""
        key = (corner, round(float(temp_c), DECIMALS))
        if key not in self.curves:
            held = ", ".join(f"{name} at {temp:g} C" for name, temp in sorted(self.curves))
            raise VaractorError(f"{self.path} has no curve for {corner} at {temp_c:g} C (it holds {held})")
        return self.curves[key]


def _number(path, number, name, text):
    try:
        value = float(text)
    except ValueError:
        raise VaractorError(f"{path} line {number}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise VaractorError(f"{path} line {number}: {name} is not finite: {text!r}")
    return value


def read_cv_table(path):
    """Read a C-V table with the columns corner,temp_c,vgate_v,vtune_v,c_ff.

    Lines that begin with # are comments. Every corner and temperature must hold a
    full grid of vgate and vtune levels, at least two of each.
    """
    path = Path(path)
    text = files.read_text(path, VaractorError)
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, line) for number, line in lines if line and not line.startswith("#")]
    if not lines:
        raise VaractorError(f"{path} holds no header and no rows")
    # Check the header
    number, header = lines[0]
    names = [name.strip().lower() for name in header.split(",")]
    if names != COLUMNS:
        raise VaractorError(f"{path} line {number}: header is {header!r}, not {','.join(COLUMNS)}")
    if len(lines) == 1:
        raise VaractorError(f"{path} has a header but no rows")
    # Collect the rows
    points = {}
    for number, line in lines[1:]:
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(COLUMNS):
            raise VaractorError(f"{path} line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        corner = fields[0]
        if not corner or not corner.isidentifier():
            raise VaractorError(f"{path} line {number}: corner is not a name: {corner!r}")
        temp, vgate, vtune, capacitance = (_number(path, number, name, text)
                                           for name, text in zip(COLUMNS[1:], fields[1:]))
        if capacitance <= 0:
            raise VaractorError(f"{path} line {number}: c_ff must be positive: {capacitance!r}")
        key = (corner, round(temp, DECIMALS))
        grid = points.setdefault(key, {})
        place = (round(vtune, DECIMALS), round(vgate, DECIMALS))
        if place in grid:
            raise VaractorError(f"{path} line {number} repeats vgate {vgate:g} V, vtune {vtune:g} V of {corner} at {temp:g} C")
        grid[place] = capacitance * 1e-15
    # Build one full grid for each corner and temperature
    curves = {}
    for key, grid in points.items():
        vtunes = sorted({place[0] for place in grid})
        vgates = sorted({place[1] for place in grid})
        label = f"{key[0]} at {key[1]:g} C"
        if len(vtunes) < 2 or len(vgates) < 2:
            raise VaractorError(f"{path}: {label} needs at least two vgate and two vtune levels")
        missing = len(vtunes) * len(vgates) - len(grid)
        if missing:
            raise VaractorError(f"{path}: {label} misses {missing} points of its {len(vgates)} by {len(vtunes)} grid")
        capacitance = np.array([[grid[(vtune, vgate)] for vgate in vgates] for vtune in vtunes])
        curves[key] = CvCurve(key[0], key[1], np.array(vgates), np.array(vtunes), capacitance)
    return CvTable(path, curves)
