# ------------------------------------------------------------------------------
# noiseshares.py    device shares of the output noise from ngspice
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from collections import defaultdict

CONTRIBUTION = re.compile(r"^onoise[._]([mr])\.(\S+)\s*=\s*(\S+)\s*$")
TOTAL        = re.compile(r"^onoise_spectrum\s*=\s*(\S+)")


class NoiseShareError(ValueError):
    pass


def read_log(text):
    """Output noise density of every kit device instance, and the total."""
    totals = [float(match[1]) for match in map(TOTAL.match, text.splitlines()) if match]
    if not totals:
        raise NoiseShareError("no onoise_spectrum line in the log")

    devices = defaultdict(float)
    for line in text.splitlines():
        match = CONTRIBUTION.match(line.strip())
        if not match:
            continue
        kind, name, value = match.groups()
        parts = name.split(".")
        # A MOS total ends in its model instance, a resistor's in rbody or rhead.
        if kind == "m" and not parts[-1].startswith("msky130"):
            continue
        if kind == "r" and parts[-1] not in ("rbody", "rhead"):
            continue
        try:
            density = float(value)
        except ValueError:
            raise NoiseShareError(f"unreadable noise line: {line.strip()}") from None
        devices[(kind, ".".join(parts[:-1]))] += density ** 2

    if not devices:
        raise NoiseShareError("no device noise contributions in the log")
    return {key: power ** 0.5 for key, power in devices.items()}, totals[0]


def shares(devices, total):
    return sorted(((100 * density ** 2 / total ** 2, name, kind) for (kind, name), density in devices.items()), reverse=True)


def cell_resistors(text, cell):
    """Resistor instances of one subcircuit of a netlist, with their two terminals."""
    resistors, inside = {}, False
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and any("res_" in word for word in words[3:]):
            resistors[keyword] = (words[1].lower(), words[2].lower())
    if not resistors:
        raise NoiseShareError(f"no resistor of {cell} in the netlist")
    return resistors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sustz.noiseshares")
    parser.add_argument("log", help="ngspice log of a .noise run with per-device contributions")
    parser.add_argument("--netlist", required=True, help="the cells netlist that the run simulated")
    parser.add_argument("--cell", default="sustz_core", help="subcircuit that holds the feedback resistor")
    parser.add_argument("--instance", default="xdut.xcore", help="path of that subcircuit in the bench")
    parser.add_argument("--output", default="out", help="its port at the output end of the feedback resistor")
    parser.add_argument("--top", type=int, default=12)
    arguments = parser.parse_args(argv)

    try:
        with open(arguments.log) as stream:
            devices, total = read_log(stream.read())
        with open(arguments.netlist) as stream:
            resistors = cell_resistors(stream.read(), arguments.cell)

        # A dummy segment with both ends on one net makes no output noise.
        prefix = arguments.instance + "."
        def instance(name):
            return name[len(prefix):].split(".")[0] if name.startswith(prefix) else None
        shorted = {name for name, (first, second) in resistors.items() if first == second}
        feedback = {name for name, ends in resistors.items() if arguments.output in ends and name not in shorted}

        silent = [name for (kind, name), density in devices.items()
                  if kind == "r" and density <= 0 and instance(name) not in shorted]
        if silent:
            raise NoiseShareError(f"poly resistors without thermal noise: {', '.join(sorted(silent))}")
        if not any(kind == "r" and instance(name) in feedback for kind, name in devices):
            raise NoiseShareError(f"no noise from a resistor on {arguments.output} of {arguments.instance}")
    except (OSError, NoiseShareError) as error:
        print(f"noiseshares: {error}", file=sys.stderr)
        return 1

    print(f"# output noise {total * 1e9:.2f} nV/rtHz, shares of its power")
    for share, name, _ in shares(devices, total)[:arguments.top]:
        print(f"#   {name:<40} {share:6.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
