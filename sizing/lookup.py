"""gm/ID table lookup"""

import math
import os

import numpy as np

COLUMNS = ("vgs", "id_per_um", "gm_id", "gds_id", "ft_hz", "cgg_per_um")
FOLDER = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tables")
KINDS = ("nmos", "pmos")


class TableError(ValueError):
    """A table is missing, garbled, or asked for a point outside its range."""


def table_name(kind, length, rf=False):
    if kind not in KINDS:
        raise TableError(f"unknown device kind {kind!r}, expected one of {', '.join(KINDS)}")
    return f"sg13_lv_{kind}_l{length:g}{'_rf' if rf else ''}.csv"


class Table:
    """One device at one length, per micrometre of width."""

    def __init__(self, columns, source="table"):
        self.source = source

        # Check the columns
        missing = [name for name in COLUMNS if name not in columns]
        if missing:
            raise TableError(f"{source}: missing columns {', '.join(missing)}")
        self.columns = {name: np.asarray(columns[name], dtype=float) for name in COLUMNS}
        lengths = {len(values) for values in self.columns.values()}
        if len(lengths) != 1 or lengths.pop() < 3:
            raise TableError(f"{source}: columns must hold the same number of rows, at least 3")
        for name, values in self.columns.items():
            if not np.all(np.isfinite(values)):
                raise TableError(f"{source}: column {name} holds a value that is not a number")
        if np.any(np.diff(self.columns["vgs"]) <= 0):
            raise TableError(f"{source}: vgs must rise from row to row")
        if np.any(self.columns["id_per_um"] <= 0) or np.any(self.columns["cgg_per_um"] <= 0):
            raise TableError(f"{source}: id_per_um and cgg_per_um must be positive")
        if np.any(np.diff(self.columns["id_per_um"]) <= 0):
            raise TableError(f"{source}: id_per_um must rise with vgs")

        # Keep the falling branch of gm/ID, from its peak up to the first turn
        gm_id = self.columns["gm_id"]
        start = int(np.argmax(gm_id))
        stop = start + 1
        while stop < len(gm_id) and gm_id[stop] < gm_id[stop - 1]:
            stop += 1
        if stop - start < 2:
            raise TableError(f"{source}: gm/ID has no falling branch")
        self.branch = slice(start, stop)

    @property
    def gm_id_range(self):
        values = self.columns["gm_id"][self.branch]
        return float(values[-1]), float(values[0])

    def at(self, quantity, gm_id):
        """Return a column at the given gm/ID on the falling branch."""
        low, high = self.gm_id_range
        if not low <= gm_id <= high:
            raise TableError(f"{self.source}: gm/ID {gm_id:g}/V is outside the table's "
                             f"{low:.3g} to {high:.3g}/V")
        return self._interpolate(self.columns["gm_id"][self.branch][::-1],
                                 self._column(quantity)[self.branch][::-1], gm_id)

    def at_density(self, quantity, id_per_um):
        """Return a column at the given drain current per micrometre (A/um)."""
        density = self.columns["id_per_um"]
        if not density[0] <= id_per_um <= density[-1]:
            raise TableError(f"{self.source}: {id_per_um:g} A/um is outside the table's "
                             f"{density[0]:.3g} to {density[-1]:.3g} A/um")
        return self._interpolate(np.log(density), self._column(quantity), math.log(id_per_um))

    def at_vgs(self, quantity, vgs):
        """Return a column at the given |VGS|."""
        values = self.columns["vgs"]
        if not values[0] <= vgs <= values[-1]:
            raise TableError(f"{self.source}: |VGS| {vgs:g} V is outside the table's "
                             f"{values[0]:.3g} to {values[-1]:.3g} V")
        return self._interpolate(values, self._column(quantity), vgs)

    def _column(self, quantity):
        if quantity not in self.columns:
            raise TableError(f"{self.source}: no column {quantity!r}")
        return self.columns[quantity]

    @staticmethod
    def _interpolate(x, y, point):
        return float(np.interp(point, x, y))


def read(path):
    """Read a table written by gmid.py."""
    if not os.path.isfile(path):
        raise TableError(f"{path}: no such table, run sizing/gmid.py to write it")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if not lines or not lines[0].startswith("#"):
        raise TableError(f"{path}: the first line must be the generator's comment")
    if len(lines) < 2:
        raise TableError(f"{path}: no header line")
    header = [name.strip() for name in lines[1].split(",")]
    if sorted(header) != sorted(COLUMNS):
        raise TableError(f"{path}: header {lines[1]!r} does not name the columns {', '.join(COLUMNS)}")

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(header):
            raise TableError(f"{path}: line {number} holds {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TableError(f"{path}: line {number} holds a field that is not a number") from None
    if not rows:
        raise TableError(f"{path}: no rows")
    data = np.array(rows).T
    return Table({name: data[index] for index, name in enumerate(header)}, source=path)


def load(kind, length, rf=False, folder=FOLDER):
    """Read the committed table of sg13_lv_<kind> at length L (um), rf for the rfmode=1 model."""
    return read(os.path.join(folder, table_name(kind, length, rf)))
