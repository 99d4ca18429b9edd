# ------------------------------------------------------------------------------
# teststep.py    test-mode transimpedance against the bench source
# ------------------------------------------------------------------------------
import argparse
import sys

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


def valid_edges(time, valid):
    """First rise of VALID, and its first fall after that rise (None while it stays high)."""
    edges, directions = find_edges(time, valid)
    rising = edges[directions > 0]
    if len(rising) == 0:
        raise StepGainError("VALID never rises, so no test step is valid")
    falling = edges[(directions < 0) & (edges > rising[0])]
    return float(rising[0]), (float(falling[0]) if len(falling) else None)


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
    VALID falls, and the bench-source step follows the exit.
    """
    for name in (out, control, valid, injector):
        if name not in columns:
            raise StepGainError(f"no column '{name}' (have {', '.join(columns)})")
    time = columns["time"] if "time" in columns else next(iter(columns.values()))
    rise, fall = valid_edges(time, columns[valid])
    start = rise + VALID_GUARD

    if bench_after_exit:
        if fall is None:
            raise StepGainError("VALID never falls, so the record holds no test exit")

        # The last step judged must settle before the exit.
        inside = (time >= start) & (time <= fall)
        edges, _ = find_edges(time[inside], columns[injector][inside])
        if len(edges) < 2:
            raise StepGainError(f"fewer than two INJ_ON edges between VALID at {rise:g} s and the exit at {fall:g} s")
        test_stop = fall - float(np.median(np.diff(edges))) - VALID_GUARD
        bench = measure(time, columns[out], columns[control], current, fall, time[-1])
    else:
        if bench_stop is None or test_stop is None:
            raise StepGainError("the bench and test windows need their stop times")
        bench_stop += delay
        test_stop += delay
        bench = measure(time, columns[out], columns[control], current, time[0] + delay, bench_stop)

    if start >= test_stop:
        raise StepGainError(f"VALID rises at {start:g} s, after the test window ends at {test_stop:g} s")
    test = measure(time, columns[out], columns[injector], current, start, test_stop)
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
