# ------------------------------------------------------------------------------
# gmid.py    gm/ID tables from ngspice device sweeps
# ------------------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

DESIGN_LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0, 16.0)
SUMMARY_GM_ID = (5.0, 8.0, 10.0, 15.0, 20.0, 25.0)
LENGTH_COLUMN = re.compile(r"^(id|cgg)_l(\d+)(?:p(\d+))?$")

# Same VDS (or VGS) within this tolerance counts as the same level
VOLTAGE_TOLERANCE = 1e-6


class SweepError(ValueError):
    pass


# ---- Reading -----------------------------------------------------------------

def read_columns(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SweepError(f"{path}: cannot read ({error.strerror})") from error

    lines = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not lines:
        raise SweepError(f"{path}: empty file")

    names = lines[0][1]
    if len(set(names)) != len(names):
        raise SweepError(f"{path}: repeated column name in header")
    for name in names:
        if _is_number(name):
            raise SweepError(f"{path}: first line is not a header of vector names")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise SweepError(
                f"{path}: line {number} has {len(fields)} fields, header has {len(names)} (truncated or garbled line)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise SweepError(f"{path}: line {number}: '{bad}' is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}: line {number} holds NaN or infinity")
        rows.append(values)

    if not rows:
        raise SweepError(f"{path}: header but no data")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _length_of(match):
    whole, fraction = match.group(2), match.group(3)
    return float(f"{whole}.{fraction}") if fraction else float(whole)


def length_tag(length):
    return f"{length:g}".replace(".", "p")


# ---- Sweep layout ------------------------------------------------------------

class Sweep:
    """One device swept in VGS at three VDS levels, for several lengths.

    vgs is ascending, vds holds the low, nominal and high levels, and
    current[length] and cgg[length] have shape (3, len(vgs)).
    """

    def __init__(self, vgs, vds, current, cgg, source="sweep"):
        self.vgs = vgs
        self.vds = vds
        self.current = current
        self.cgg = cgg
        self.source = source

    @property
    def lengths(self):
        return sorted(self.current)


def load_sweep(path, lengths=DESIGN_LENGTHS):
    columns = read_columns(path)
    return sweep_from_columns(columns, lengths, source=str(path))


def sweep_from_columns(columns, lengths=DESIGN_LENGTHS, source="sweep"):
    for name in ("vgs", "vds"):
        if name not in columns:
            raise SweepError(f"{source}: missing column '{name}'")

    # per-length columns
    current_columns, cgg_columns = {}, {}
    for name in columns:
        match = LENGTH_COLUMN.match(name)
        if match:
            target = current_columns if match.group(1) == "id" else cgg_columns
            target[_length_of(match)] = name
    for length in set(current_columns) | set(cgg_columns) | set(lengths or ()):
        tag = length_tag(length)
        if length not in current_columns:
            raise SweepError(f"{source}: missing column 'id_l{tag}' (length {length:g} um)")
        if length not in cgg_columns:
            raise SweepError(f"{source}: missing column 'cgg_l{tag}' (length {length:g} um)")

    # VDS blocks, one contiguous run of rows each
    vds_column = columns["vds"]
    breaks = np.flatnonzero(np.abs(np.diff(vds_column)) > VOLTAGE_TOLERANCE) + 1
    starts = np.concatenate(([0], breaks))
    stops = np.concatenate((breaks, [len(vds_column)]))
    levels = vds_column[starts]
    if len(levels) != 3:
        raise SweepError(f"{source}: {len(levels)} VDS level(s) found, expected three (low, nominal, high)")
    if np.any(np.abs(levels[:, None] - levels[None, :])[~np.eye(3, dtype=bool)] <= VOLTAGE_TOLERANCE):
        raise SweepError(f"{source}: a VDS level appears in two separate blocks")

    order = np.argsort(levels)
    low, nominal, high = levels[order]
    if abs((high - nominal) - (nominal - low)) > 1e-3 * (high - low):
        raise SweepError(f"{source}: VDS levels {low:g}, {nominal:g}, {high:g} V are not evenly spaced")

    # VGS grid, same in every block
    grid = None
    blocks = []
    for index in order:
        rows = slice(starts[index], stops[index])
        vgs = columns["vgs"][rows]
        step = np.diff(vgs)
        if len(vgs) < 5:
            raise SweepError(f"{source}: VDS {levels[index]:g} V block has only {len(vgs)} points")
        if not (np.all(step > 0) or np.all(step < 0)):
            raise SweepError(f"{source}: VGS is not monotonic in the VDS {levels[index]:g} V block")
        flip = step[0] < 0
        vgs = vgs[::-1] if flip else vgs
        if grid is None:
            grid = vgs
        elif len(vgs) != len(grid) or np.any(np.abs(vgs - grid) > VOLTAGE_TOLERANCE):
            raise SweepError(
                f"{source}: VDS {levels[index]:g} V block has {len(vgs)} VGS points from {vgs[0]:g} to "
                f"{vgs[-1]:g} V, others have {len(grid)} from {grid[0]:g} to {grid[-1]:g} V (sweep stops short?)")
        blocks.append((rows, flip))

    def stacked(name):
        parts = [columns[name][rows][::-1] if flip else columns[name][rows] for rows, flip in blocks]
        return np.vstack(parts)

    current = {length: stacked(name) for length, name in current_columns.items()}
    cgg = {length: stacked(name) for length, name in cgg_columns.items()}
    return Sweep(grid, np.array([low, nominal, high]), current, cgg, source)


# ---- Extraction --------------------------------------------------------------

def extract(sweep, length, width):
    """gm/ID table of one length at the nominal VDS.

    gm = dID/dVGS (second-order differences on the VGS grid)
    gds = (ID(VDS high) - ID(VDS low)) / (VDS high - VDS low)
    fT = gm / (2 pi cgg)
    """
    if length not in sweep.current:
        raise SweepError(f"{sweep.source}: no data for length {length:g} um")
    vgs = sweep.vgs
    low, nominal, high = sweep.current[length]
    current = nominal
    cgg = sweep.cgg[length][1]
    if np.any(current <= 0):
        raise SweepError(f"{sweep.source}: drain current of length {length:g} um is not positive everywhere")

    gm = np.gradient(current, vgs, edge_order=2)
    gds = (high - low) / (sweep.vds[2] - sweep.vds[0])
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_gds = np.where(gds > 0, gm / gds, np.nan)
    ft = gm / (2 * np.pi * cgg)

    threshold = extrapolated_threshold(vgs, current)
    return {
        "vgs": vgs,
        "vov": vgs - threshold,
        "id": current,
        "id_w": current / width,
        "gm": gm,
        "gds": gds,
        "cgg": cgg,
        "gm_id": gm / current,
        "gm_gds": gm_gds,
        "ft": ft,
        "vth": threshold,
    }


def extrapolated_threshold(vgs, current):
    """Threshold from the tangent of sqrt(ID) at its steepest point."""
    root = np.sqrt(current)
    slope = np.gradient(root, vgs, edge_order=2)
    steepest = int(np.argmax(slope))
    return vgs[steepest] - root[steepest] / slope[steepest]


def at_gm_id(table, target):
    """Values at one gm/ID on the branch above the gm/ID peak, or None."""
    gm_id = table["gm_id"]
    peak = int(np.argmax(gm_id))
    if gm_id[peak] < target:
        return None
    beyond = np.flatnonzero(gm_id[peak:] <= target)
    if len(beyond) == 0:
        return None
    upper = peak + int(beyond[0])
    if gm_id[upper] == target:
        return {name: float(table[name][upper]) for name in ("vgs", "vov", "id_w", "gm_gds", "ft")}
    lower = upper - 1
    fraction = (gm_id[lower] - target) / (gm_id[lower] - gm_id[upper])
    return {name: float(table[name][lower] + fraction * (table[name][upper] - table[name][lower]))
            for name in ("vgs", "vov", "id_w", "gm_gds", "ft")}


# ---- Output ------------------------------------------------------------------

CSV_COLUMNS = (
    ("vgs_v",        "vgs",    1.0),
    ("vov_v",        "vov",    1.0),
    ("id_a",         "id",     1.0),
    ("id_w_ua_um",   "id_w",   1e6),
    ("gm_s",         "gm",     1.0),
    ("gds_s",        "gds",    1.0),
    ("cgg_f",        "cgg",    1.0),
    ("gm_id_per_v",  "gm_id",  1.0),
    ("gm_gds",       "gm_gds", 1.0),
    ("ft_mhz",       "ft",     1e-6),
)


def write_csv(table, path):
    data = np.column_stack([table[key] * scale for _, key, scale in CSV_COLUMNS])
    header = ",".join(name for name, _, _ in CSV_COLUMNS)
    np.savetxt(path, data, delimiter=",", header=header, comments="", fmt="%.6e")


def summary_lines(device, sweep, tables, width):
    lines = [
        f"{device}   W {width:g} um   |VDS| {sweep.vds[1]:g} V   gds from {sweep.vds[0]:g} to {sweep.vds[2]:g} V",
        "",
        f"{'L um':>6} {'gm/ID':>6} {'VGS V':>7} {'Vov V':>7} {'ID/W uA/um':>11} {'gm/gds':>8} {'fT MHz':>9}",
    ]
    for length in sorted(tables):
        table = tables[length]
        for target in SUMMARY_GM_ID:
            point = at_gm_id(table, target)
            if point is None:
                lines.append(f"{length:>6g} {target:>6g} {'out of range':>12}")
                continue
            lines.append(
                f"{length:>6g} {target:>6g} {point['vgs']:>7.3f} {point['vov']:>7.3f} {point['id_w'] * 1e6:>11.4g} "
                f"{point['gm_gds']:>8.1f} {point['ft'] * 1e-6:>9.4g}")
        lines.append(f"{'':>6} Vth {table['vth']:.3f} V (extrapolated from sqrt(ID))")
    lines.append("")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sustz.gmid", description="gm/ID tables from device sweeps")
    parser.add_argument("sweeps", nargs="+", metavar="SWEEP", help="wrdata file, named after the device")
    parser.add_argument("--out", required=True, help="output folder")
    parser.add_argument("--width", type=float, default=5.0, help="drawn width in um")
    parser.add_argument("--lengths", default=",".join(f"{length:g}" for length in DESIGN_LENGTHS),
                        help="lengths in um that every sweep must hold")
    arguments = parser.parse_args(argv)

    try:
        lengths = [float(text) for text in arguments.lengths.split(",")]
    except ValueError:
        parser.error(f"bad --lengths '{arguments.lengths}'")

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    summary = []
    try:
        # check every sweep before writing anything
        sweeps = [(Path(path).stem, load_sweep(path, lengths)) for path in arguments.sweeps]
        for device, sweep in sweeps:
            tables = {length: extract(sweep, length, arguments.width) for length in sweep.lengths}
            for length, table in tables.items():
                write_csv(table, out / f"{device}_l{length_tag(length)}.csv")
            summary += summary_lines(device, sweep, tables, arguments.width)
    except SweepError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1

    (out / "summary.txt").write_text("\n".join(summary))
    print("\n".join(summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
