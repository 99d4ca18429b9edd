# ------------------------------------------------------------------------------
# make_cases.py    generates the test inputs in this folder
# ------------------------------------------------------------------------------
# This script generates every gmid_*, step_* and model_table_* file beside it. Run it
# from any folder with python3 and commit its output with it.
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# ---- Square-law device -------------------------------------------------------
# ID = k (VGS - VT)^2 (1 + lambda VDS), so gm/ID = 2/Vov and
# gm/gds = 2 (1/lambda + VDS)/Vov. cgg rises with Vov to test fT point by point.
VT           = 0.5
VGS          = np.round(np.arange(0.55, 1.5001, 0.05), 6)
VDS          = (0.85, 0.90, 0.95)
SQUARE_LAW   = {
    # L um: (k A/V2, lambda 1/V, cgg at VT F, cgg slope F/V)
    1.0: (100e-6, 0.10, 10e-15, 5e-15),
    2.0: (50e-6,  0.05, 20e-15, 10e-15),
}


def square_law(length, vgs, vds):
    k, lam, cgg0, cgg1 = SQUARE_LAW[length]
    vov = vgs - VT
    return k * vov**2 * (1 + lam * vds), cgg0 + cgg1 * vov


def square_law_rows(descending=False):
    vgs = VGS[::-1] if descending else VGS
    rows = []
    for vds in VDS:
        for gate in vgs:
            row = [gate, vds]
            for length in SQUARE_LAW:
                current, cgg = square_law(length, gate, vds)
                row += [current, cgg]
            rows.append(row)
    return rows


def square_law_header(lengths=(1.0, 2.0)):
    names = ["vgs", "vds"]
    for length in lengths:
        tag = f"{length:g}".replace(".", "p")
        names += [f"id_l{tag}", f"cgg_l{tag}"]
    return names


def format_rows(names, rows):
    lines = [" ".join(f"{name:<17}" for name in names).rstrip()]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def write(name, text):
    (HERE / name).write_text(text)


def gmid_cases():
    names = square_law_header()
    up = format_rows(names, square_law_rows())
    write("gmid_square_up.txt", up)
    write("gmid_square_down.txt", format_rows(names, square_law_rows(descending=True)))

    # cut in the middle of the last line
    write("gmid_square_cut_line.txt", up[: len(up) - 30])

    # last VDS block stops short at a line boundary
    lines = up.splitlines(keepends=True)
    write("gmid_square_short.txt", "".join(lines[:-4]))

    # one number garbled
    garbled = list(lines)
    garbled[25] = garbled[25].replace("e-0", "x-0", 1)
    write("gmid_square_garbled.txt", "".join(garbled))

    # two VGS points swapped in the nominal block
    rows = square_law_rows()
    swapped = len(VGS) + 7
    rows[swapped], rows[swapped + 1] = rows[swapped + 1], rows[swapped]
    write("gmid_square_nonmonotonic.txt", format_rows(names, rows))

    # length 2 um left out
    rows = [row[:4] for row in square_law_rows()]
    write("gmid_square_missing_length.txt", format_rows(square_law_header((1.0,)), rows))


# ---- RC steps ----------------------------------------------------------------
# 500 nA into 200 kOhm gives 100 mV steps. Each edge starts its own first-order
# settling, with tau far below the 2 us interval between edges.
CURRENT  = 500e-9
RESISTOR = 200e3
INTERVAL = 2e-6
TAU      = 100e-9
RISE     = 10e-9
SAMPLES  = 25


def control_wave(time, edges, first_level):
    level = np.full_like(time, first_level)
    state = first_level
    for edge in edges:
        ramp = np.clip((time - edge) / RISE + 0.5, 0, 1)
        target = 1.8 - state
        level = np.where(time >= edge - RISE / 2, state + (target - state) * ramp, level)
        state = target
    return level


def rc_output(time, edges, steps):
    output = np.zeros_like(time)
    for edge, step in zip(edges, steps):
        elapsed = np.clip(time - edge, 0, None)
        output += step * (1 - np.exp(-elapsed / TAU))
    return output


def step_record(steps, first_level=0.0, periods=None):
    periods = len(steps) + 1 if periods is None else periods
    time = np.linspace(0, periods * INTERVAL, periods * SAMPLES + 1)
    edges = INTERVAL * np.arange(1, len(steps) + 1)
    return time, control_wave(time, edges, first_level), rc_output(time, edges, steps)


def step_text(time, control, output):
    rows = np.column_stack((time, control, output))
    lines = [f"{'time':<14} {'v(ctl)':<14} {'v(out)':<14}".rstrip()]
    lines += [" ".join(f"{value: .7e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def step_cases():
    full = RESISTOR * CURRENT
    write("step_rc.txt", step_text(*step_record([full, -full, full, -full])))
    write("step_reversed.txt", step_text(*step_record([-full, full, -full, full])))
    write("step_unequal_rise_first.txt", step_text(*step_record([0.100, -0.080])))
    write("step_unequal_fall_first.txt", step_text(*step_record([-0.080, 0.100], first_level=1.8)))

    # cut at 0.85 of the interval after the last edge, inside its settled window
    time, control, output = step_record([full, -full, full, -full])
    keep = time <= 4 * INTERVAL + 0.85 * INTERVAL
    write("step_truncated.txt", step_text(time[keep], control[keep], output[keep]))

    time, control, output = step_record([full, -full])
    write("step_no_edge.txt", step_text(time, np.zeros_like(time), output))

    lines = step_text(time, control, output).splitlines(keepends=True)
    lines[30] = " 2.3200000e-06  1.8000000e+00  1.0000?00e-01\n"
    write("step_garbled.txt", "".join(lines))


# ---- Model bench tables ------------------------------------------------------
# ngspice wrdata tables, one good and four that the model must refuse.
MODEL_HEADER = " frequency         inoise_spectrum  \n"
MODEL_TABLES = {
    "model_table_good.txt":      MODEL_HEADER + " 1.0e+02  1.6e-06 \n 1.0e+03  6.2e-07 \n",
    "model_table_missing.txt":   " frequency         onoise_spectrum  \n 1.0e+02  1.6e-06 \n",
    "model_table_garbled.txt":   MODEL_HEADER + " 1.0e+02  1.6e-06 \n 1.0e+03  6.2e-O7 \n",
    "model_table_truncated.txt": MODEL_HEADER + " 1.0e+02  1.6e-06 \n 1.0e+03\n",
    "model_table_nan.txt":       MODEL_HEADER + " 1.0e+02  1.6e-06 \n 1.0e+03  nan \n",
}


def model_cases():
    for name, text in MODEL_TABLES.items():
        write(name, text)


if __name__ == "__main__":
    gmid_cases()
    step_cases()
    model_cases()
