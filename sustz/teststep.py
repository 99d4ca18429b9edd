# ------------------------------------------------------------------------------
# teststep.py    test-mode transimpedance against the bench source
# ------------------------------------------------------------------------------
import argparse
import sys
from dataclasses import dataclass

import numpy as np

from sustz.stepgain import StepGainError, find_edges, measure, read_wrdata

# The step that clears INJ_ON together with VALID is skipped by starting this
# long after VALID rises. Every later step is judged on its own, because an
# average can hide a first step taken before the channel has settled.
VALID_GUARD = 100e-9

SPICE_SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    """A number as a deck writes it, with an optional scale letter (81u)."""
    text = text.strip().lower()
    scale = SPICE_SCALES.get(text[-1:], None)
    try:
        return float(text[:-1]) * scale if scale else float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None


def switch(text):
    """A deck parameter that must be 0 or 1, as signoff passes it (1.0)."""
    value = spice_number(text)
    if value not in (0, 1):
        raise argparse.ArgumentTypeError(f"'{text}' is neither 0 nor 1")
    return bool(value)


def valid_windows(time, valid):
    """Every VALID-high window as (rise, fall), fall None while VALID stays high to the end."""
    edges, directions = find_edges(time, valid)
    rising = edges[directions > 0]
    if len(rising) == 0:
        raise StepGainError("VALID never rises, so no test step is valid")
    windows = []
    for rise in rising:
        falling = edges[(directions < 0) & (edges > rise)]
        windows.append((float(rise), float(falling[0]) if len(falling) else None))
    return windows


@dataclass
class StepSet:
    relative: np.ndarray
    transimpedance: float


def step_errors(bench, test, current):
    """Error in percent of every test step against the bench-source transimpedance."""
    return 100 * (test.relative / current / bench.transimpedance - 1)


def worst(errors):
    """The error of largest magnitude, with its sign."""
    return float(errors[np.argmax(np.abs(errors))])


def error_pct(columns, current, bench_stop=None, test_stop=None, delay=0.0, out="v(out)", control="v(ctl)",
              valid="v(valid)", injector="v(xdut.inj_on)", bench_after_exit=False, details=False):
    """Bench-source and mean test-mode transimpedance, and the worst error of a single test step.

    Normally both windows start delay seconds into the record. With
    bench_after_exit the test steps run from VALID to the test exit, where
    VALID falls for the last time, and the bench-source step follows the exit.
    VALID may fall and rise again before that (a supply dip), and the steps of
    every window in which it is high are judged.
    """
    for name in (out, control, valid, injector):
        if name not in columns:
            raise StepGainError(f"no column '{name}' (have {', '.join(columns)})")
    time = columns["time"] if "time" in columns else next(iter(columns.values()))
    windows = valid_windows(time, columns[valid])

    # INJ_ON period over the whole record, where the exit and a supply dip cut
    # only a few intervals short
    edges, _ = find_edges(time, columns[injector])
    if len(edges) < 2:
        raise StepGainError("fewer than two INJ_ON edges in the record")
    period = float(np.median(np.diff(edges)))

    if bench_after_exit:
        exit_at = windows[-1][1]
        if exit_at is None:
            raise StepGainError("VALID never falls, so the record holds no test exit")
        bench = measure(time, columns[out], columns[control], current, exit_at, time[-1])

        # A VALID that falls in a dip and never rises again must not pass for
        # the exit, so the bench step has to follow its last fall closely.
        if bench.edges[0] - exit_at > period:
            raise StepGainError(f"VALID last falls at {exit_at:g} s, more than one INJ_ON period before the "
                                f"bench step at {bench.edges[0]:g} s, so it never rose again before the exit")
    else:
        if bench_stop is None or test_stop is None:
            raise StepGainError("the bench and test windows need their stop times")
        bench_stop += delay
        test_stop += delay
        bench = measure(time, columns[out], columns[control], current, time[0] + delay, bench_stop)

    # Every step whose settled windows lie inside a VALID-high window counts.
    # Where VALID falls, the last step judged must settle before the fall.
    tests = []
    for rise, fall in windows:
        start = rise + VALID_GUARD
        stop = test_stop if fall is None else fall - period - VALID_GUARD
        if not bench_after_exit and fall is not None:
            stop = min(stop, test_stop)
        if stop is None or stop <= start:
            continue
        inside = (time >= start) & (time <= stop)
        if len(find_edges(time[inside], columns[injector][inside])[0]) == 0:
            continue
        tests.append(measure(time, columns[out], columns[injector], current, start, stop))
    if not tests:
        raise StepGainError(f"no complete test step while VALID is high (first rise at {windows[0][0]:g} s)")

    relative = np.concatenate([test.relative for test in tests])
    test = StepSet(relative, float(np.mean(relative)) / current)
    errors = step_errors(bench, test, current)

    result = bench.transimpedance, test.transimpedance, worst(errors)
    return result + (errors,) if details else result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sustz.teststep",
                                     description="test-mode transimpedance against the bench source")
    parser.add_argument("file", help="ngspice wrdata file (wr_singlescale, wr_vecnames)")
    parser.add_argument("--current", required=True, type=float, help="bench and tester step current in A")
    parser.add_argument("--bench-stop", type=float, help="end of the bench-source steps in s")
    parser.add_argument("--test-stop", type=float, help="end of the test-mode steps in s")
    parser.add_argument("--delay", default=0.0, type=spice_number,
                        help="time in s by which the whole sequence follows power-up (81u)")
    parser.add_argument("--bench-after-exit", default=False, type=switch,
                        help="1 when the bench-source step follows the test exit (a deck parameter, 1.0 too)")
    arguments = parser.parse_args(argv)

    try:
        bench, test, error, errors = error_pct(read_wrdata(arguments.file), arguments.current,
                                               arguments.bench_stop, arguments.test_stop, arguments.delay,
                                               bench_after_exit=arguments.bench_after_exit, details=True)
    except StepGainError as failure:
        print(f"teststep: {failure}", file=sys.stderr)
        return 1

    for index, step_error in enumerate(errors, 1):
        print(f"# step {index} after VALID: {step_error:+.3f} %")
    print(f"zt_bench_kohm = {bench * 1e-3:.6g}")
    print(f"zt_test_kohm = {test * 1e-3:.6g}")
    print(f"steps = {len(errors)}")
    print(f"mean_error_pct = {100 * (test / bench - 1):.4g}")
    print(f"error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
