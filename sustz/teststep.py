# ------------------------------------------------------------------------------
# teststep.py    test-mode transimpedance against the bench source
# ------------------------------------------------------------------------------
import argparse
import sys

import numpy as np

from sustz.stepgain import StepGainError, find_edges, measure, read_wrdata

# The step that clears INJ_ON together with VALID is skipped by starting this
# long after VALID rises.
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


def valid_rise(time, valid):
    edges, directions = find_edges(time, valid)
    rising = edges[directions > 0]
    if len(rising) == 0:
        raise StepGainError("VALID never rises, so no test step is valid")
    return float(rising[0])


def error_pct(columns, current, bench_stop, test_stop, delay=0.0, out="v(out)", control="v(ctl)",
              valid="v(valid)", injector="v(xdut.inj_on)"):
    """Bench-source and test-mode transimpedance and their error in percent.

    Both windows start delay seconds into the record."""
    for name in (out, control, valid, injector):
        if name not in columns:
            raise StepGainError(f"no column '{name}' (have {', '.join(columns)})")
    time = columns["time"] if "time" in columns else next(iter(columns.values()))

    bench_stop += delay
    test_stop += delay
    bench = measure(time, columns[out], columns[control], current, time[0] + delay, bench_stop)

    start = valid_rise(time, columns[valid]) + VALID_GUARD
    if start >= test_stop:
        raise StepGainError(f"VALID rises at {start:g} s, after the test window ends at {test_stop:g} s")
    test = measure(time, columns[out], columns[injector], current, start, test_stop)

    return bench.transimpedance, test.transimpedance, 100 * (test.transimpedance / bench.transimpedance - 1)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sustz.teststep",
                                     description="test-mode transimpedance against the bench source")
    parser.add_argument("file", help="ngspice wrdata file (wr_singlescale, wr_vecnames)")
    parser.add_argument("--current", required=True, type=float, help="bench and tester step current in A")
    parser.add_argument("--bench-stop", required=True, type=float, help="end of the bench-source steps in s")
    parser.add_argument("--test-stop", required=True, type=float, help="end of the test-mode steps in s")
    parser.add_argument("--delay", default=0.0, type=spice_number,
                        help="time in s by which the whole sequence follows power-up (81u)")
    arguments = parser.parse_args(argv)

    try:
        bench, test, error = error_pct(read_wrdata(arguments.file), arguments.current,
                                       arguments.bench_stop, arguments.test_stop, arguments.delay)
    except StepGainError as failure:
        print(f"teststep: {failure}", file=sys.stderr)
        return 1

    print(f"zt_bench_kohm = {bench * 1e-3:.6g}")
    print(f"zt_test_kohm = {test * 1e-3:.6g}")
    print(f"error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
