# gm/ID table lookup

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

DEFAULT_FOLDER = Path(__file__).resolve().parents[1] / "build" / "gmid"
FOLDER_VARIABLE = "GMID_TABLES"

AXES = ("L", "VGS", "VDS", "VSB")
SCALED = ("ID", "GM", "GMB", "GDS", "CGG", "CGS", "CGD", "CDD")
VOLTAGES = ("VT", "VDSAT")
# Third-order Taylor coefficient of ID in VGS, a3 = (1/6) d2gm/dVGS2, derived from GM along the VGS axis
DERIVED = ("GM3",)
DEVICES = {
    "lv_nmos": "sg13_lv_nmos",
    "lv_pmos": "sg13_lv_pmos",
    "hv_nmos": "sg13_hv_nmos",
}
DEFAULT_VDS = {"sg13_lv_nmos": 0.6, "sg13_lv_pmos": 0.6, "sg13_hv_nmos": 1.5}
UNITS = {"GM3": "A/V3", "ID": "A", "GM": "S", "GMB": "S", "GDS": "S", "CGG": "F", "CGS": "F", "CGD": "F", "CDD": "F"}

# Axes are matched with a small tolerance because ngspice sweep values carry rounding noise
TOLERANCE = 1e-9

_cache = {}


class TableError(Exception):
    pass


def folder_of(folder=None):
    if folder is not None:
        return Path(folder)
    return Path(os.environ.get(FOLDER_VARIABLE, DEFAULT_FOLDER))


def device_name(device):
    if device in DEVICES.values():
        return device
    if device in DEVICES:
        return DEVICES[device]
    raise TableError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")


class Table:
    def __init__(self, path):
        self.path = path
        try:
            with np.load(path, allow_pickle=False) as content:
                arrays = {key: content[key] for key in content.files}
        except Exception as error:
            raise TableError(f"cannot read table {path}: {error}") from None

        missing = [key for key in AXES + SCALED if key not in arrays]
        if missing:
            raise TableError(f"table {path} has no {', '.join(missing)}")

        self.axes = []
        for key in AXES:
            axis = np.asarray(arrays[key], dtype=float)
            if axis.ndim != 1 or len(axis) < 4:
                raise TableError(f"table {path}: axis {key} needs at least 4 points")
            if not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
                raise TableError(f"table {path}: axis {key} is not finite and strictly increasing")
            self.axes.append(axis)

        shape = tuple(len(axis) for axis in self.axes)
        self.values = {}
        for key in SCALED + VOLTAGES:
            if key not in arrays:
                continue
            values = np.asarray(arrays[key], dtype=float)
            if values.shape != shape:
                raise TableError(f"table {path}: {key} has shape {values.shape}, expected {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"table {path}: {key} has non-finite values")
            self.values[key] = values

        # Derive a3 from the transconductance, exact for a gm that is quadratic in VGS
        gate = self.axes[1]
        slope = np.gradient(self.values["GM"], gate, axis=1, edge_order=2)
        self.values["GM3"] = np.gradient(slope, gate, axis=1, edge_order=2) / 6

    def range(self, axis):
        values = self.axes[AXES.index(axis)]
        return values[0], values[-1]

    def curve(self, key, length, vds, vsb):
        if key not in self.values:
            raise TableError(f"table {self.path} has no {key}")
        lengths, _, drains, bulks = self.axes
        values = PchipInterpolator(lengths, self.values[key], axis=0)(length)
        values = PchipInterpolator(bulks, values, axis=2)(vsb)
        return PchipInterpolator(drains, values, axis=1)(vds)

    def evaluate(self, key, length, vgs, vds, vsb):
        # Reduce L, VSB and VDS once per distinct bias, then interpolate along VGS
        result = np.empty(len(vgs))
        biases, groups = np.unique(np.column_stack([length, vds, vsb]), axis=0, return_inverse=True)
        for index, (bias_length, bias_vds, bias_vsb) in enumerate(biases):
            members = groups.ravel() == index
            curve = self.curve(key, bias_length, bias_vds, bias_vsb)
            result[members] = PchipInterpolator(self.axes[1], curve)(vgs[members])
        return result


def load(device, folder=None):
    name = device_name(device)
    path = folder_of(folder) / f"{name}.npz"
    if not path.is_file():
        raise TableError(f"no table for {name} at {path} (build it with python -m sizing.gmid)")
    stamp = path.stat().st_mtime_ns
    cached = _cache.get(path)
    if cached is None or cached[0] != stamp:
        cached = (stamp, Table(path))
        _cache[path] = cached
    return cached[1]


def parse(quantity):
    if not isinstance(quantity, str):
        raise TableError(f"quantity must be a name such as 'GM_ID', not {quantity!r}")
    name = quantity.upper()
    if name == "FT":
        return "GM", "CGG", 1 / (2 * math.pi)
    if name in VOLTAGES or name == "VGS":
        return name, None, 1.0
    parts = name.split("_")
    if len(parts) == 2 and parts[0] in SCALED + DERIVED and (parts[1] in SCALED or parts[1] == "W"):
        return parts[0], None if parts[1] == "W" else parts[1], 1.0
    raise TableError(f"unknown quantity {quantity!r}, expected FT, VGS, VT, VDSAT, X_W or X_Y with X among {', '.join(SCALED + DERIVED)} "
                     f"and Y among {', '.join(SCALED)}")


def check_range(table, axis, values):
    low, high = table.range(axis)
    outside = (values < low - TOLERANCE) | (values > high + TOLERANCE) | ~np.isfinite(values)
    if np.any(outside):
        bad = values[outside].flat[0]
        raise TableError(f"{axis}={bad:g} is outside the table of {table.path.stem} ({low:g} to {high:g})")
    return np.clip(values, low, high)


def direct(table, numerator, denominator, factor, axes):
    grids = np.broadcast_arrays(*(np.asarray(axes[axis], dtype=float) for axis in AXES))
    grids = [check_range(table, axis, grid) for axis, grid in zip(AXES, grids)]
    if numerator == "VGS":
        return grids[1].copy()
    length, vgs, vds, vsb = (grid.ravel() for grid in grids)
    result = table.evaluate(numerator, length, vgs, vds, vsb)
    if denominator is not None:
        result = result / table.evaluate(denominator, length, vgs, vds, vsb)
    return (factor * result).reshape(grids[0].shape)


def gate_voltage(table, gm_id, length, vds, vsb):
    bias = []
    for axis, value in (("L", length), ("VDS", vds), ("VSB", vsb)):
        if np.ndim(value) != 0:
            raise TableError(f"{axis} must be a single value when GM_ID is given")
        bias.append(float(check_range(table, axis, np.asarray(value, dtype=float))))
    vgs = table.axes[1]
    current = table.curve("ID", *bias)
    ratio = table.curve("GM", *bias) / np.where(current > 0, current, np.nan)

    # Use the falling branch above the gm/ID peak, so weak-inversion leakage is never chosen
    valid = np.isfinite(ratio)
    if not np.any(valid):
        raise TableError(f"no positive drain current in {table.path.stem} at L={length:g}, VDS={vds:g}, VSB={vsb:g}")
    peak = int(np.nanargmax(np.where(valid, ratio, np.nan)))
    stop = peak + 1
    while stop < len(vgs) and valid[stop] and ratio[stop] < ratio[stop - 1]:
        stop += 1
    branch_ratio, branch_vgs = ratio[peak:stop], vgs[peak:stop]
    if len(branch_ratio) < 2:
        raise TableError(f"gm/ID of {table.path.stem} has no falling branch at L={length:g}, VDS={vds:g}, VSB={vsb:g}")

    gm_id = np.asarray(gm_id, dtype=float)
    low, high = branch_ratio[-1], branch_ratio[0]
    outside = (gm_id < low) | (gm_id > high) | ~np.isfinite(gm_id)
    if np.any(outside):
        raise TableError(f"GM_ID={gm_id[outside].flat[0]:g} is outside the reachable range of {table.path.stem} "
                         f"({low:.4g} to {high:.4g}) at L={length:g}, VDS={vds:g}, VSB={vsb:g}")
    return PchipInterpolator(branch_ratio[::-1], branch_vgs[::-1])(gm_id)


def lookup(device, quantity, folder=None, **axes):
    """Interpolate a table quantity, per um of width where it scales with W.

    Give L, VDS and VSB with either VGS or GM_ID; VDS defaults to 0.6 V (lv) or 1.5 V (hv) and VSB to 0.
    Units are um, V, A, S, F and Hz.
    """
    table = load(device, folder)
    numerator, denominator, factor = parse(quantity)
    name = device_name(device)

    unknown = sorted(set(axes) - set(AXES) - {"GM_ID"})
    if unknown:
        raise TableError(f"unknown axis {', '.join(unknown)}, expected L, VGS or GM_ID, VDS, VSB")
    if "L" not in axes:
        raise TableError("L is required")
    if ("VGS" in axes) == ("GM_ID" in axes):
        raise TableError("give exactly one of VGS and GM_ID")
    axes.setdefault("VDS", DEFAULT_VDS[name])
    axes.setdefault("VSB", 0.0)

    if "GM_ID" in axes:
        axes["VGS"] = gate_voltage(table, axes.pop("GM_ID"), axes["L"], axes["VDS"], axes["VSB"])
    result = direct(table, numerator, denominator, factor, axes)
    return float(result) if result.ndim == 0 else result


def unit(quantity):
    numerator, denominator, _ = parse(quantity)
    if quantity.upper() == "FT":
        return "Hz"
    if numerator in VOLTAGES + ("VGS",):
        return "V"
    if denominator is None:
        return f"{UNITS[numerator]}/um"
    pair = (UNITS[numerator], UNITS[denominator])
    return {("S", "A"): "1/V", ("A", "S"): "V", ("S", "F"): "rad/s", ("F", "S"): "s", ("A/V3", "S"): "1/V2"}.get(pair, "" if pair[0] == pair[1] else "/".join(pair))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m sizing.lookup",
        description="Print one value from the gm/ID tables, for example: lv_nmos ID_W GM_ID=15 L=0.13 VDS=0.6",
    )
    parser.add_argument("device", help=", ".join(DEVICES))
    parser.add_argument("quantity", help="ID_W, GM_ID, GM_CGG, CGG_W, FT, GDS_ID, VT, VGS ...")
    parser.add_argument("axes", nargs="+", metavar="AXIS=VALUE", help="L, VGS or GM_ID, VDS, VSB")
    parser.add_argument("--tables", help=f"table folder (default ${FOLDER_VARIABLE} or {DEFAULT_FOLDER})")
    arguments = parser.parse_args(argv)

    try:
        axes = {}
        for item in arguments.axes:
            key, separator, value = item.partition("=")
            if not separator:
                raise TableError(f"axis {item!r} is not of the form NAME=VALUE")
            try:
                axes[key.upper()] = float(value)
            except ValueError:
                raise TableError(f"axis {item!r} has no numeric value") from None
        value = lookup(arguments.device, arguments.quantity, folder=arguments.tables, **axes)
        print(f"{value:.4g} {unit(arguments.quantity)}".rstrip())
    except TableError as error:
        print(f"lookup: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
