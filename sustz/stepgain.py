# ------------------------------------------------------------------------------
# stepgain.py    transimpedance from settled output steps
# ------------------------------------------------------------------------------
import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

SETTLED_FRACTION = 0.3
END_TOLERANCE    = 0.01


class StepGainError(ValueError):
    pass


@dataclass
class StepResult:
    edges: np.ndarray        # edge times (s)
    directions: np.ndarray   # +1 rising, -1 falling control edge
    before: np.ndarray       # settled output before each edge (V)
    after: np.ndarray        # settled output after each edge (V)
    steps: np.ndarray        # after - before (V)
    relative: np.ndarray     # steps * directions (V)
    mean_step: float         # mean of relative (V)
    transimpedance: float    # mean_step / current (ohm), NaN without a current


# ---- Reading -----------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise StepGainError(f"{path}: cannot read ({error.strerror})") from error

    lines = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if len(lines) < 2:
        raise StepGainError(f"{path}: no header and data")
    names = lines[0][1]
    if any(_is_number(name) for name in names):
        raise StepGainError(f"{path}: first line is not a header of vector names")
    if len(set(names)) != len(names):
        raise StepGainError(f"{path}: repeated column name in header")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise StepGainError(
                f"{path}: line {number} has {len(fields)} fields, header has {len(names)} (truncated or garbled line)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise StepGainError(f"{path}: line {number}: '{bad}' is not a number") from None
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ---- Measurement -------------------------------------------------------------

def find_edges(time, control):
    """Times where control crosses its own midpoint, and their directions."""
    low, high = float(np.min(control)), float(np.max(control))
    if high <= low:
        return np.array([]), np.array([], dtype=int)
    level = control - 0.5 * (low + high)
    above = level > 0
    crossings = np.flatnonzero(above[1:] != above[:-1])

    # linear interpolation between the samples either side
    t0, t1 = time[crossings], time[crossings + 1]
    y0, y1 = level[crossings], level[crossings + 1]
    edges = t0 + (t1 - t0) * (-y0) / (y1 - y0)
    directions = np.where(above[crossings + 1], 1, -1)
    return edges, directions


def window_average(time, values, start, stop):
    """Time-weighted mean of values over [start, stop]."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)) / (stop - start))


def measure(time, output, control, current=None, start=None, stop=None, fraction=SETTLED_FRACTION):
    """Settled output step at every control edge inside [start, stop].

    Each edge is averaged over the last `fraction` of the interval before it
    and of the interval after it. Intervals run from edge to edge. The first
    edge looks back at most one median interval, and the last edge looks
    forward exactly one median interval (a single edge looks forward to the
    stop). That last settled window may pass the stop, so the stop can cut
    off a trailing edge, but a record that ends inside it is refused.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    control = np.asarray(control, dtype=float)

    # inputs
    if not (time.ndim == output.ndim == control.ndim == 1) or not (len(time) == len(output) == len(control)):
        raise StepGainError("time, output and control must be 1-D and of equal length")
    if len(time) < 3:
        raise StepGainError(f"record has only {len(time)} points")
    for name, values in (("time", time), ("output", output), ("control", control)):
        if not np.all(np.isfinite(values)):
            raise StepGainError(f"{name} holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        index = int(np.flatnonzero(np.diff(time) <= 0)[0])
        raise StepGainError(f"time is not increasing at sample {index + 1} ({time[index + 1]:g} s)")
    if not 0 < fraction <= 1:
        raise StepGainError(f"settled fraction {fraction} is outside (0, 1]")
    if current is not None and (not math.isfinite(current) or current == 0):
        raise StepGainError(f"current {current} must be finite and non-zero")

    # window
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if stop <= start:
        raise StepGainError(f"window stop {stop:g} s is not after start {start:g} s")
    if start < time[0] or stop > time[-1]:
        raise StepGainError(
            f"window {start:g} to {stop:g} s runs outside the record {time[0]:g} to {time[-1]:g} s (truncated record?)")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise StepGainError(f"window {start:g} to {stop:g} s holds fewer than three samples")

    # edges
    edges, directions = find_edges(time[inside], control[inside])
    if len(edges) == 0:
        raise StepGainError(f"no control edge between {start:g} and {stop:g} s")

    spacing = np.diff(edges)
    if len(edges) > 1:
        nominal = float(np.median(spacing))
        before_interval = np.concatenate(([min(nominal, edges[0] - start)], spacing))
        after_interval = np.concatenate((spacing, [nominal]))
    else:
        before_interval = np.array([edges[0] - start])
        after_interval = np.array([stop - edges[0]])

    # settled windows
    end = time[-1]
    before, after = [], []
    for edge, back, forward in zip(edges, before_interval, after_interval):
        if back <= 0 or forward <= 0:
            raise StepGainError(f"control edge at {edge:g} s has no room for a settled window")

        # A record may stop up to 1 % of an interval short, because rise and
        # fall times shift the midpoint crossings of a pulse source that way.
        settled_end = edge + forward
        if settled_end > end + END_TOLERANCE * forward:
            raise StepGainError(
                f"settled window after the edge at {edge:g} s ends at {settled_end:g} s, past the end of the "
                f"record at {end:g} s (truncated record?)")
        settled_end = min(settled_end, end)
        before.append(window_average(time, output, edge - fraction * back, edge))
        after.append(window_average(time, output, settled_end - fraction * forward, settled_end))

    before, after = np.array(before), np.array(after)
    steps = after - before
    relative = steps * directions
    mean_step = float(np.mean(relative))
    transimpedance = mean_step / current if current is not None else math.nan
    return StepResult(edges, directions, before, after, steps, relative, mean_step, transimpedance)


# ---- Command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sustz.stepgain",
                                     description="transimpedance from settled output steps")
    parser.add_argument("file", help="ngspice wrdata file (wr_singlescale, wr_vecnames)")
    parser.add_argument("--out", required=True, help="output column, for example 'v(out)'")
    parser.add_argument("--control", required=True, help="control column whose midpoint crossings are the edges")
    parser.add_argument("--current", required=True, type=float, help="step current in A")
    parser.add_argument("--start", type=float, help="window start in s")
    parser.add_argument("--stop", type=float, help="window stop in s")
    parser.add_argument("--fraction", type=float, default=SETTLED_FRACTION,
                        help="settled part of each interval")
    parser.add_argument("--name", default="zt_kohm", help="figure name to print")
    parser.add_argument("--verbose", action="store_true", help="print every step")
    arguments = parser.parse_args(argv)

    try:
        columns = read_wrdata(arguments.file)
        for name in (arguments.out, arguments.control):
            if name not in columns:
                raise StepGainError(f"{arguments.file}: no column '{name}' (have {', '.join(columns)})")
        # the scale is the first column when no vector is named time
        time = columns["time"] if "time" in columns else next(iter(columns.values()))
        result = measure(time, columns[arguments.out], columns[arguments.control], arguments.current,
                         arguments.start, arguments.stop, arguments.fraction)
    except StepGainError as error:
        print(f"stepgain: error: {error}", file=sys.stderr)
        return 1

    if arguments.verbose:
        for edge, direction, step in zip(result.edges, result.directions, result.steps):
            print(f"# edge {edge:.6e} s  {'rise' if direction > 0 else 'fall'}  step {step * 1e3:+.4f} mV")
    print(f"{arguments.name} = {result.transimpedance * 1e-3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
