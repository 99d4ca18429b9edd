# ------------------------------------------------------------------------------
# model.py    transimpedance, noise and limits of the channel
# ------------------------------------------------------------------------------
import argparse
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BOLTZMANN      = 1.380649e-23
CELSIUS        = 273.15

FIT_START      = 100.0        # Hz
FIT_STOP       = 10e6         # Hz
ZT_FREQUENCY   = 10e3         # Hz
NOISE_SPOT     = 100e3        # Hz
NOISE_START    = 1e3          # Hz
NOISE_STOP     = 100e6        # Hz
STEP_CURRENT   = 500e-9       # A
TOP_CURRENT    = 3e-6         # A
SETTLE_BAND    = 0.01
OFFSET_SAMPLES = 20
OFFSET_SEED    = 1
TRAIN_PULSES   = 300
TRAIN_ON       = 4e-6         # s
TRAIN_OFF      = 4e-6         # s
TRAIN_AMBIENT  = (0.0, 1e-6, 2e-6)
TRAIN_SEED     = 7

SOURCE_IN_DROP = 0.03         # V below the dark IN that turns S off
CLAMP_CURRENT  = 10e-9        # A that marks the clamp onset


class ModelError(RuntimeError):
    pass


@dataclass
class Parameters:
    rf: float                     # ohm
    cf: float                     # F
    ct: float                     # F at IN, apart from Rf and Cf
    a0: float
    p1: float                     # Hz
    p2: float                     # Hz
    zero: float = math.inf        # Hz, lead zero of Rc and Cc
    temperature: float = 27.0     # C
    noise_frequency: np.ndarray = field(default_factory=lambda: np.array([1.0, 1e9]))
    en: np.ndarray = field(default_factory=lambda: np.zeros(2))          # V/rtHz
    input_current: np.ndarray = field(default_factory=lambda: np.zeros(2))  # A/rtHz
    out_dark: float = 0.0         # V
    source_current: float = math.inf   # A, I_S of the output follower at the dark level
    headroom: float = math.inf    # V of OUT above its dark level, set by the top of B
    source_level: np.ndarray = None    # V of OUT at which I_S was measured
    source_curve: np.ndarray = None    # A, I_S at those levels


# ==============================================================================
# Small-signal response
# ==============================================================================

def feedback_impedance(s, rf, cf):
    return rf / (1 + s * rf * cf)


def amplifier_gain(s, a0, p1, p2, zero=math.inf):
    lead = 1 + s / (2 * np.pi * zero) if math.isfinite(zero) else 1
    return a0 * lead / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def transimpedance(s, gain, zf, ct):
    return zf * gain / (1 + gain + s * ct * zf)


def model_transimpedance(frequency, parameters, share=1.0):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    p = parameters
    gain = share * amplifier_gain(s, p.a0, p.p1, p.p2, p.zero)
    return transimpedance(s, gain, feedback_impedance(s, p.rf, p.cf), p.ct)


def fit_amplifier(frequency, gain, start=FIT_START, stop=FIT_STOP, lead=True):
    """A0, p1, zero and p2 by least squares of the complex log error.

    A0 is |A| at the lowest frequency. The poles and the zero come from a grid
    search in log frequency that is narrowed six times around its best point.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    inside = (frequency >= start) & (frequency <= stop)
    if np.count_nonzero(inside) < 8:
        raise ModelError(f"fewer than 8 points of A between {start:g} and {stop:g} Hz")
    if not np.all(np.isfinite(gain[inside])) or np.any(gain[inside] == 0):
        raise ModelError("open-loop gain holds NaN, infinity or zero")
    if gain[inside][0].real <= 0:
        raise ModelError("open-loop gain is not positive at low frequency (inverted sign?)")

    s = 2j * np.pi * frequency[inside]
    target = gain[inside]
    a0 = float(abs(target[0]))

    # p1, zero, p2 in log10(Hz)
    low = np.log10([start, start, start])
    high = np.log10([stop, 10 * stop, 100 * stop])
    if not lead:
        low[1] = high[1] = np.inf
    points = 21
    best = None
    for _ in range(6):
        axes = [np.linspace(lo, hi, points) if math.isfinite(lo) else np.array([np.inf])
                for lo, hi in zip(low, high)]
        grid = np.meshgrid(*[10.0 ** axis for axis in axes], indexing="ij")
        p1, zero, p2 = (value[..., None] for value in grid)
        lead_term = np.where(np.isfinite(zero), 1 + s / (2 * np.pi * np.where(np.isfinite(zero), zero, 1)), 1)
        trial = a0 * lead_term / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))
        error = np.sum(np.abs(np.log(trial / target)) ** 2, axis=-1)
        index = np.unravel_index(np.argmin(error), error.shape)
        best = [axis[i] for axis, i in zip(axes, index)]
        spans = [(hi - lo) / (points - 1) if math.isfinite(lo) else 0 for lo, hi in zip(low, high)]
        low = np.array([b - 2 * span if math.isfinite(b) else np.inf for b, span in zip(best, spans)])
        high = np.array([b + 2 * span if math.isfinite(b) else np.inf for b, span in zip(best, spans)])

    p1, zero, p2 = (10.0 ** b for b in best)
    if p2 < p1:
        p1, p2 = p2, p1
    return a0, float(p1), float(zero), float(p2)


def rational_transimpedance(parameters, share=1.0):
    """Numerator and denominator of Z(s), highest power first."""
    p = parameters
    a0 = share * p.a0
    tau_f = p.rf * p.cf
    pole_1 = np.array([1 / (2 * np.pi * p.p1), 1.0])
    pole_2 = np.array([1 / (2 * np.pi * p.p2), 1.0])
    lead = np.array([1 / (2 * np.pi * p.zero), 1.0]) if math.isfinite(p.zero) else np.array([1.0])
    feedback = np.array([tau_f, 1.0])

    poles = np.polymul(pole_1, pole_2)
    numerator = p.rf * a0 * lead
    denominator = np.polyadd(np.polymul(feedback, poles), a0 * np.polymul(lead, feedback))
    denominator = np.polyadd(denominator, np.polymul([p.ct * p.rf, 0.0], poles))
    return numerator, denominator


def step_response(parameters, time, share=1.0):
    """Output of the linear model for a unit current step at time 0 (V/A)."""
    numerator, denominator = rational_transimpedance(parameters, share)
    roots = np.roots(denominator)
    if np.any(roots.real >= 0):
        raise ModelError("the linear model has a pole in the right half plane")
    if len(np.unique(np.round(roots, 6))) < len(roots):
        raise ModelError("the linear model has a repeated pole")
    derivative = np.polyder(denominator)
    residues = np.polyval(numerator, roots) / (roots * np.polyval(derivative, roots))
    final = np.polyval(numerator, 0) / np.polyval(denominator, 0)

    time = np.asarray(time, dtype=float)
    after = np.clip(time, 0, None)
    response = final + np.real(np.exp(np.outer(after, roots)) @ residues)
    return np.where(time >= 0, response, 0.0)


def settling(time, values, edge, final, start_level=None, band=SETTLE_BAND):
    """Time from the edge until the record stays within band of its step, and the overshoot."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if start_level is None:
        start_level = float(np.interp(edge, time, values))
    step = final - start_level
    if step == 0:
        raise ModelError("step of zero height")
    after = time >= edge
    if np.count_nonzero(after) < 3:
        raise ModelError(f"record ends before the edge at {edge:g} s")
    error = np.abs(values[after] - final) / abs(step)
    outside = np.flatnonzero(error > band)
    settle = 0.0 if len(outside) == 0 else time[after][min(outside[-1] + 1, len(error) - 1)] - edge
    if len(outside) and outside[-1] == len(error) - 1:
        raise ModelError("record ends before the step settles")
    overshoot = 100 * max(0.0, float(np.max((values[after] - final) / step)))
    return float(settle), overshoot


# ==============================================================================
# Noise
# ==============================================================================

def input_noise(frequency, parameters):
    """Input-referred current noise density (A/rtHz)."""
    p = parameters
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    kelvin = p.temperature + CELSIUS
    en = np.interp(np.log(frequency), np.log(p.noise_frequency), p.en)
    current = np.interp(np.log(frequency), np.log(p.noise_frequency), p.input_current)

    # en sees Zf and CT in parallel, which is |1/Rf + j w (Cf + CT)|
    admittance = 1 / feedback_impedance(s, p.rf, p.cf) + s * p.ct
    return np.sqrt(4 * BOLTZMANN * kelvin / p.rf + (en * np.abs(admittance)) ** 2 + current ** 2)


def integrated_output_noise(parameters, start=NOISE_START, stop=NOISE_STOP, share=1.0):
    """RMS output noise (V) from the input noise through |Z|, start to stop."""
    frequency = np.logspace(np.log10(start), np.log10(stop), 2001)
    density = input_noise(frequency, parameters) * np.abs(model_transimpedance(frequency, parameters, share))
    power = density ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))


# ==============================================================================
# Large signal
# ==============================================================================

def source_at(out, parameters):
    """I_S of the output follower at a level of OUT."""
    p = parameters
    if p.source_curve is None:
        return np.full_like(np.asarray(out, dtype=float), p.source_current)
    return np.interp(out, p.source_level, p.source_curve)


def dc_transfer(current, parameters):
    """OUT against photocurrent.

    S carries I_S - Iph, so the loop gain falls in proportion as Iph nears
    I_S at the level that OUT has reached. OUT stops at its headroom above the
    dark level, and above the linear range the clamp holds OUT at the highest
    level it reached.
    """
    p = parameters
    current = np.asarray(current, dtype=float)
    top = float(max(np.max(current), 0.0))
    grid = np.linspace(0.0, top, 2001) if top > 0 else np.zeros(1)

    # OUT - dark - Iph Rf L/(1 + L) rises with OUT, so bisect
    low = np.full_like(grid, p.out_dark)
    high = p.out_dark + grid * p.rf
    for _ in range(60):
        out = 0.5 * (low + high)
        source = source_at(out, p)
        share = np.clip((source - grid) / np.where(source > 0, source, 1), 0.0, 1.0)
        gain = p.a0 * share
        excess = out - p.out_dark - grid * p.rf * gain / (1 + gain)
        low = np.where(excess < 0, out, low)
        high = np.where(excess < 0, high, out)
    out = 0.5 * (low + high)

    out = np.minimum(out, p.out_dark + p.headroom)
    out = np.maximum.accumulate(out)
    return np.interp(current, grid, out)


def compression_and_swing(parameters, low=STEP_CURRENT, high=TOP_CURRENT):
    """Compression in percent, 1 - Z(high)/Z(low), and swing OUT(high) - OUT(0) in V."""
    dark, out_low, out_high = dc_transfer(np.array([0.0, low, high]), parameters)
    z_low = (out_low - dark) / low
    z_high = (out_high - dark) / high
    return 100 * (1 - z_high / z_low), out_high - dark


def operating_share(ambient, parameters):
    out = dc_transfer(np.array([ambient]), parameters)
    source = float(source_at(out, parameters)[0])
    return max(0.0, 1 - ambient / source) if source > 0 else 0.0


# ==============================================================================
# Pulse trains
# ==============================================================================

@dataclass
class TrainResult:
    ambient: float
    steps: np.ndarray      # V, one per pulse
    mean_step: float
    spread: float          # standard deviation of the steps


def pulse_train(parameters, ambient, current=STEP_CURRENT, pulses=TRAIN_PULSES, on=TRAIN_ON,
                off=TRAIN_OFF, noise_rms=0.0, seed=TRAIN_SEED):
    """Burst of current pulses on an ambient photocurrent, sampled at the end of every phase.

    The settled levels come from the DC transfer at the ambient current and at
    the pulse top. The transitions follow the linear step response, with A
    scaled to the operating point. Each sample carries independent Gaussian
    noise of noise_rms from a fixed seed.
    """
    if pulses < 1 or on <= 0 or off <= 0:
        raise ModelError("a pulse train needs at least one pulse and positive on and off times")
    base, top = dc_transfer(np.array([ambient, ambient + current]), parameters)
    height = top - base

    share = operating_share(ambient, parameters)
    period = on + off
    rises = off + period * np.arange(pulses)
    falls = rises + on
    top_times = falls
    base_times = rises

    # With the ambient current at or above I_S the follower is off and the
    # loop has no small-signal gain, so every pulse reads its settled DC step.
    unit = step_response(parameters, np.array([1e-3]), share)[0] if share > 0 else 0.0

    def level(times):
        # normalised so that the settled step is exactly height
        rise = step_response(parameters, (times[:, None] - rises[None, :]).ravel(), share).reshape(len(times), -1)
        fall = step_response(parameters, (times[:, None] - falls[None, :]).ravel(), share).reshape(len(times), -1)
        return base + height * (rise.sum(axis=1) - fall.sum(axis=1)) / unit

    if unit == 0:
        tops = np.full(pulses, top)
        bases = np.full(pulses, base)
    else:
        tops = level(top_times)
        bases = level(base_times)
    if noise_rms > 0:
        generator = np.random.default_rng(seed)
        tops = tops + generator.normal(0.0, noise_rms, pulses)
        bases = bases + generator.normal(0.0, noise_rms, pulses)
    steps = tops - bases
    return TrainResult(ambient, steps, float(np.mean(steps)), float(np.std(steps)))


# ==============================================================================
# Reading simulator output
# ==============================================================================

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([a-z_][\w().#]*)\s*=\s*({NUMBER})\s*$", re.IGNORECASE)
FAILURES = re.compile(r"^\s*(error|.*\berror:|.*no such vector|.*singular matrix|.*timestep too small|"
                      r".*failed|.*could not|.*cannot)", re.IGNORECASE)

# A failed gmin stepping is only a failure when no later stepping completes
# the operating point.
STEPPING_FAILED = re.compile(r"^\s*warning: (dynamic|true) gmin stepping failed\s*$", re.IGNORECASE)
STEPPING_DONE = re.compile(r"^\s*note: (true gmin|source) stepping completed\s*$", re.IGNORECASE)


def log_failures(output):
    """Lines of an ngspice log that report a failure."""
    lines = output.splitlines()
    failures = []
    for number, line in enumerate(lines):
        if not FAILURES.match(line):
            continue
        if STEPPING_FAILED.match(line) and any(STEPPING_DONE.match(later) for later in lines[number + 1:]):
            continue
        failures.append(line.strip())
    return failures


def read_table(path, columns):
    """Columns of an ngspice wrdata file, named in its header (wr_vecnames)."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from error
    if len(lines) < 2:
        raise ModelError(f"{path}: no header and data")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise ModelError(f"{path}: no column {', '.join(missing)} (header: {' '.join(header)})")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise ModelError(f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise ModelError(f"{path}: line {number} holds a field that is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: NaN or infinity in the data")
    table = {name: data[:, header.index(name)] for name in columns}
    table["scale"] = data[:, 0]
    return table


def read_printed(text, names, source="log"):
    """Values of 'name = number' lines; every name exactly once."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match[1].lower() in names:
            name = match[1].lower()
            if name in found:
                raise ModelError(f"{source}: {name} printed twice")
            found[name] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{source}: no value for {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise ModelError(f"{source}: {name} is {value}")
    return found


def first_crossing(x, y, level, start=0):
    """x where y first crosses level at or after index start, interpolated."""
    y = np.asarray(y, dtype=float) - level
    for i in range(max(start, 0), len(y) - 1):
        if y[i] == 0:
            return float(x[i])
        if y[i] * y[i + 1] < 0:
            return float(x[i] + (x[i + 1] - x[i]) * y[i] / (y[i] - y[i + 1]))
    return None


# ==============================================================================
# Block decks
# ==============================================================================

def blocks(tag, feedback):
    """The channel's leaf blocks with FB on the node named feedback, test mode off."""
    return f"""
xbi{tag}  vdd 0 ibias{tag} iclamp{tag} iinj{tag}        sustz_bias
xco{tag}  vdd 0 in{tag} {feedback} out{tag} ibias{tag} ready{tag}  sustz_core
xcl{tag}  vdd 0 in{tag} out{tag} iclamp{tag}            sustz_clamp
xin{tag}  vdd 0 in{tag} iref{tag} ten low low iinj{tag} ref_ok{tag} sustz_injector
cwb{tag}  ibias{tag}  0 10f
cwc{tag}  iclamp{tag} 0 10f
cwi{tag}  iinj{tag}   0 10f
cpd{tag}  in{tag}     0 1p
cout{tag} out{tag}    0 200f
iref{tag} vdd iref{tag} 0
cref{tag} iref{tag}   0 30p
"""


TESTER = """
vdd    vdd   0     {vdd}
vten   ten_s 0     0
rten   ten_s ten   1k
vlow   low   0     0
"""


def open_loop_deck(header, netlist, vdd):
    return f"""* sustz model, open-loop blocks
.include {header}
.include {netlist}
{TESTER}
* ---- Open loop ---------------------------------------------------------------
* FB meets IN through 1 GH at DC only, and sits on 1 F to ground in AC.
{blocks("", "fb")}
lfb    fb    in    1e9
vfb    fb    fbc   0
cfb    fbc   0     1
vdrv   drv   0     dc 0 ac 1
cdrv   drv   in    1

* ---- Input current noise ------------------------------------------------------
* The blocks at IN other than the core, held at the dark levels through 1 GH
* and shorted in AC through a noiseless 1 kOhm sense resistor.
xbin   vdd 0 ibiasn iclampn iinjn                sustz_bias
xcln   vdd 0 inn outn iclampn                    sustz_clamp
xinn   vdd 0 inn irefn ten low low iinjn ref_okn sustz_injector
cwbn   ibiasn  0 10f
cwcn   iclampn 0 10f
cwin   iinjn   0 10f
irefn  vdd irefn 0
crefn  irefn   0 30p
linn   inn   in    1e9
rsen   inn   innc  1k noisy=0
cinn   innc  0     1
loutn  outn  out   1e9
coutn  outn  0     1

.control
op
print v(out) v(in) v(xco.b)

ac dec 10 100 100meg
let a = -v(out) / v(in)
let zf = (v(out) - v(fb)) / i(vfb)
let yin = -i(vdrv) / v(in)
set wr_singlescale
set wr_vecnames
wrdata model_open_ac.txt re(a) im(a) re(zf) im(zf) re(yin) im(yin)

noise v(out) vdrv dec 10 100 100meg
setplot noise1
wrdata model_en.txt inoise_spectrum
noise v(inn, innc) vdrv dec 10 100 100meg
setplot noise3
let in_current = onoise_spectrum / 1k
wrdata model_in.txt in_current
rusage time
.endc

.end
"""


def closed_loop_deck(header, netlist):
    return f"""* sustz model, closed-loop blocks
.include {header}
.include {netlist}
{TESTER}
{blocks("", "in")}
iph    in    0     dc 0 ac 1

.control
ac dec 10 100 100meg
set wr_singlescale
set wr_vecnames
wrdata model_closed_ac.txt re(v(out)) im(v(out))

noise v(out) iph dec 1 {NOISE_SPOT:g} {NOISE_SPOT:g} 1
setplot noise1
let in_transistor_pa = inoise_spectrum / 1p
print in_transistor_pa

setplot const
dc iph 0 {TOP_CURRENT:g} 250n
wrdata model_transfer.txt v(out)
rusage time
.endc

.end
"""


def source_deck(header, netlist, vdd, in_level, out_dark):
    return f"""* sustz model, source current of S against OUT
.include {header}
.include {netlist}
{TESTER}
* IN sits just below its dark level, so the gain stage holds B at its top
* and S is off. The current that OUT takes is then the source of S less Rf.
{blocks("", "in")}
vin    in    0     {in_level:.5f}
vout   out   0     {out_dark:.5f}

* ---- Clamp alone ----------------------------------------------------------------
xbik   vdd 0 ibiask iclampk iinjk           sustz_bias
xclk   vdd 0 ink outk iclampk                sustz_clamp
cwbk   ibiask  0 10f
cwck   iclampk 0 10f
cwik   iinjk   0 10f
vink   ink   0     {in_level:.5f}
voutk  outk  0     {out_dark:.5f}

.control
op
print v(xco.b)
set wr_singlescale
set wr_vecnames
dc vout {out_dark:.5f} {vdd:.4f} 20m
let source = i(vout)
wrdata model_source.txt source
dc vink 0.4 {in_level:.5f} 20m
let clamp = i(vink)
wrdata model_clamp.txt clamp
rusage time
.endc

.end
"""


def sample_deck(header, netlist):
    return f"""* sustz model, dark OUT of one mismatch sample
.include {header}
.include {netlist}
{TESTER}
{blocks("", "in")}

.control
op
print v(out)
rusage time
.endc

.end
"""


def mismatch_header(text, seed=OFFSET_SEED):
    if ".param MC_MM_SWITCH=0" not in text:
        raise ModelError("header has no '.param MC_MM_SWITCH=0' line to switch mismatch on")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    if re.search(r"\bseed=\d+", text):
        return re.sub(r"\bseed=\d+", f"seed={seed}", text)
    return text + f"\n.option seed={seed}\n"


def run_deck(folder, name, text, errors):
    """Run one deck with ngspice in folder; the log text, or a message in errors."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot start ngspice ({error.strerror})") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    failures = log_failures(output)
    if result.returncode != 0:
        errors.append(f"{deck.name}: ngspice exit code {result.returncode}, see {log.name}")
    elif failures:
        errors.append(f"{deck.name}: {failures[0]}")
    return output


# ==============================================================================
# Bench
# ==============================================================================

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; run the model as a signoff command bench")
    settings = {name: os.environ[name] for name in names}
    try:
        settings["vdd"] = float(settings["SIGNOFF_VDD"])
        settings["temp"] = float(settings["SIGNOFF_TEMP"])
    except ValueError:
        raise ModelError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    return settings


def parameters_from_blocks(folder, temperature):
    ac = read_table(folder / "model_open_ac.txt",
                    ["frequency", "re(a)", "im(a)", "re(zf)", "im(zf)", "re(yin)", "im(yin)"])
    frequency = ac["frequency"]
    omega = 2 * np.pi * frequency
    gain = ac["re(a)"] + 1j * ac["im(a)"]
    zf = ac["re(zf)"] + 1j * ac["im(zf)"]
    admittance = ac["re(yin)"] + 1j * ac["im(yin)"]

    # Rf at the lowest frequency, Cf from the admittance of Zf at 10 MHz
    rf = float(np.real(zf[0]))
    cf = float(np.interp(np.log(10e6), np.log(frequency), np.imag(1 / zf) / omega))
    ct = float(np.interp(np.log(ZT_FREQUENCY), np.log(frequency), np.imag(admittance) / omega))
    for name, value in (("rf", rf), ("cf", cf), ("ct", ct)):
        if not value > 0:
            raise ModelError(f"{name} of {value:g} from the open-loop bench is not positive")
    a0, p1, zero, p2 = fit_amplifier(frequency, gain)

    en = read_table(folder / "model_en.txt", ["frequency", "inoise_spectrum"])
    current = read_table(folder / "model_in.txt", ["frequency", "in_current"])
    if len(en["frequency"]) != len(current["frequency"]) or not np.allclose(en["frequency"], current["frequency"]):
        raise ModelError("model_en.txt and model_in.txt differ in frequency")

    return Parameters(rf=rf, cf=cf, ct=ct, a0=a0, p1=p1, p2=p2, zero=zero, temperature=temperature,
                      noise_frequency=en["frequency"], en=en["inoise_spectrum"],
                      input_current=current["in_current"])


def clamp_onset(folder, in_dark):
    clamp = read_table(folder / "model_clamp.txt", ["clamp"])
    onset = first_crossing(clamp["scale"][::-1], clamp["clamp"][::-1], CLAMP_CURRENT)
    if onset is None:
        raise ModelError("the clamp never reached its onset current in the sweep of IN")
    return in_dark - onset


def source_from_blocks(folder, parameters, in_level):
    table = read_table(folder / "model_source.txt", ["source"])
    level = table["scale"]
    source = table["source"] + (level - in_level) / parameters.rf
    if source[0] <= 0:
        raise ModelError(f"no source current at OUT of {level[0]:.4f} V, so I_S is unmeasured")
    return level, source


def transistor_transfer(folder):
    table = read_table(folder / "model_transfer.txt", ["v(out)"])
    sweep, out = table["scale"], table["v(out)"]
    if sweep[-1] < TOP_CURRENT * (1 - 1e-6):
        raise ModelError("the photocurrent sweep stops short of 3 uA")
    dark = out[0]
    out_low, out_high = np.interp([STEP_CURRENT, TOP_CURRENT], sweep, out)
    swing = out_high - dark
    return 100 * (1 - swing / TOP_CURRENT / ((out_low - dark) / STEP_CURRENT)), swing


def run_bench():
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    header = Path(settings["SIGNOFF_HEADER"])
    netlist = Path(settings["SIGNOFF_NETLIST"])
    vdd = settings["vdd"]
    for path in (header, netlist):
        if not path.is_file():
            raise ModelError(f"{path}: no such file")
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    started = time.process_time()

    # open loop, then the decks that need its dark levels
    errors = []
    open_log = run_deck(folder, "model_open", open_loop_deck(header, netlist, vdd), errors)
    if errors:
        raise ModelError("; ".join(errors))
    dark = read_printed(open_log, ["v(out)", "v(in)", "v(xco.b)"], "model_open.log")
    in_level = dark["v(in)"] - SOURCE_IN_DROP
    closed_log = run_deck(folder, "model_closed", closed_loop_deck(header, netlist), errors)
    source_log = run_deck(folder, "model_source", source_deck(header, netlist, vdd, in_level, dark["v(out)"]), errors)

    # dark OUT over mismatch, one run per seed as signoff draws its samples
    darks = []
    offset_run = settings["SIGNOFF_CORNER"] == "tt" and abs(vdd - 1.8) < 1e-6
    if offset_run:
        for seed in range(1, OFFSET_SAMPLES + 1):
            sample_header = folder / f"header_sample_{seed}.spice"
            sample_header.write_text(mismatch_header(header.read_text(), seed))
            log = run_deck(folder, f"model_sample_{seed}", sample_deck(sample_header, netlist), errors)
            if not errors:
                darks.append(read_printed(log, ["v(out)"], f"model_sample_{seed}.log")["v(out)"])
    if errors:
        raise ModelError("; ".join(errors))

    # parameters
    parameters = parameters_from_blocks(folder, settings["temp"])
    parameters.out_dark = dark["v(out)"]
    parameters.source_level, parameters.source_curve = source_from_blocks(folder, parameters, in_level)
    parameters.source_current = float(parameters.source_curve[0])
    b_top = read_printed(source_log, ["v(xco.b)"], "model_source.log")["v(xco.b)"]
    parameters.headroom = b_top - dark["v(xco.b)"]
    if parameters.headroom <= 0:
        raise ModelError(f"B at its top ({b_top:.4f} V) is not above its dark level ({dark['v(xco.b)']:.4f} V)")

    # agreement at 10 kHz and the table
    closed = read_table(folder / "model_closed_ac.txt", ["frequency", "re(v(out))", "im(v(out))"])
    frequency = closed["frequency"]
    z_transistor = np.abs(closed["re(v(out))"] + 1j * closed["im(v(out))"])
    z_model = np.abs(model_transimpedance(frequency, parameters))
    zt_model_10k = float(np.abs(model_transimpedance(ZT_FREQUENCY, parameters)))
    zt_transistor_10k = float(np.exp(np.interp(np.log(ZT_FREQUENCY), np.log(frequency), np.log(z_transistor))))
    with open(folder / "model_zt.txt", "w") as stream:
        stream.write("frequency_hz model_ohm transistor_ohm\n")
        for f, zm, zt in zip(frequency, z_model, z_transistor):
            stream.write(f"{f:.6e} {zm:.6e} {zt:.6e}\n")

    # noise
    spot = float(input_noise(NOISE_SPOT, parameters))
    noise_rms = integrated_output_noise(parameters)
    step = STEP_CURRENT * zt_model_10k
    en_spot = float(np.interp(np.log(NOISE_SPOT), np.log(parameters.noise_frequency), parameters.en))
    in_spot = float(np.interp(np.log(NOISE_SPOT), np.log(parameters.noise_frequency), parameters.input_current))
    transistor_noise = read_printed(closed_log, ["in_transistor_pa"], "model_closed.log")["in_transistor_pa"]

    # step settling of the linear model
    model_time = np.linspace(0, 4e-6, 4001)
    model_step = STEP_CURRENT * step_response(parameters, model_time)
    settle_model, overshoot_model = settling(model_time, model_step, 0.0, float(model_step[-1]), 0.0)

    # large signal
    compression, swing = compression_and_swing(parameters)
    compression_transistor, swing_transistor = transistor_transfer(folder)

    # pulse trains
    trains = [pulse_train(parameters, ambient, noise_rms=noise_rms) for ambient in TRAIN_AMBIENT]

    figures = {
        "zt_error_pct": 100 * (zt_model_10k / zt_transistor_10k - 1),
        "compression_pct": compression,
        "swing_mv": 1e3 * swing,
        "zt_model_kohm": zt_model_10k / 1e3,
        "zt_transistor_kohm": zt_transistor_10k / 1e3,
        "rf_kohm": parameters.rf / 1e3,
        "cf_ff": parameters.cf / 1e-15,
        "ct_pf": parameters.ct / 1e-12,
        "a0_db": 20 * math.log10(parameters.a0),
        "p1_hz": parameters.p1,
        "zero_hz": parameters.zero,
        "p2_hz": parameters.p2,
        "en_nv": en_spot / 1e-9,
        "in_current_fa": in_spot / 1e-15,
        "in_model_pa": spot / 1e-12,
        "in_transistor_pa": transistor_noise,
        "noise_rms_mv": noise_rms / 1e-3,
        "snr_db": 20 * math.log10(step / noise_rms),
        "out_dark_mv": 1e3 * dark["v(out)"],
        "source_ua": 1e6 * parameters.source_current,
        "headroom_mv": 1e3 * parameters.headroom,
        "clamp_onset_mv": 1e3 * clamp_onset(folder, dark["v(in)"]),
        "compression_transistor_pct": compression_transistor,
        "swing_transistor_mv": 1e3 * swing_transistor,
        "settle_model_ns": settle_model / 1e-9,
        "overshoot_model_pct": overshoot_model,
    }
    for train in trains:
        label = f"{train.ambient / 1e-6:.0f}u"
        figures[f"train_{label}_step_mv"] = train.mean_step / 1e-3
        figures[f"train_{label}_spread_mv"] = train.spread / 1e-3
    if offset_run:
        figures["offset_sigma_mv"] = 1e3 * float(np.std(darks, ddof=1))
        figures["offset_mean_mv"] = 1e3 * float(np.mean(darks))
    figures["cpu_s"] = time.process_time() - started + children_cpu()

    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"figure {name} is {value}")
    return figures


def channel_settling(path):
    """Settling of the first rising light edge of a channel bench record."""
    table = read_table(path, ["time", "v(out)", "v(ctl)"])
    time, out, control = table["time"], table["v(out)"], table["v(ctl)"]
    rise = first_crossing(time, control, 0.5 * (control.min() + control.max()))
    if rise is None or control[0] > 0.5 * (control.min() + control.max()):
        raise ModelError(f"{path}: no rising light edge")
    above = time > rise
    fall = first_crossing(time[above], control[above], 0.5 * (control.min() + control.max()))
    if fall is None:
        raise ModelError(f"{path}: the light pulse does not end inside the record")
    on = fall - rise
    start = float(np.mean(out[(time > rise - 0.5 * on) & (time < rise)]))
    final = float(np.mean(out[(time > fall - 0.3 * on) & (time < fall)]))
    inside = time < fall
    settle, overshoot = settling(time[inside], out[inside], rise, final, start)
    return {"step_mv": 1e3 * (final - start), "settle_ns": settle / 1e-9, "overshoot_pct": overshoot}


def children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sustz.model",
                                     description="Python model of the channel, fed by block benches at the corner")
    parser.add_argument("--channel", metavar="FILE",
                        help="settling of a channel bench record (wrdata of v(out) and v(ctl)) in place of the bench")
    arguments = parser.parse_args(argv)
    try:
        figures = channel_settling(arguments.channel) if arguments.channel else run_bench()
    except ModelError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
