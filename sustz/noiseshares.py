# ------------------------------------------------------------------------------
# noiseshares.py    device and group shares of the output noise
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


def cell_devices(text, cell):
    """Kit devices of one subcircuit by instance name, with their model and nets, and its ports."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices, ports, inside, found = {}, set(), False, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                found = True
                ports = {word.lower() for word in words[2:] if "=" not in word}
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            models = [index for index, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")]
            if not models or models[0] < 3:
                raise NoiseShareError(f"{cell}: instance {words[0]} names no kit device with its nets")
            devices[keyword] = (words[models[0]].lower(), [word.lower() for word in words[1:models[0]]])
    if not found:
        raise NoiseShareError(f"no subcircuit {cell} in the netlist")
    return devices, ports


def cell_resistors(text, cell):
    """Resistor instances of one subcircuit of a netlist, with their two terminals."""
    try:
        devices, _ = cell_devices(text, cell)
    except NoiseShareError as error:
        if "no subcircuit" not in str(error):
            raise
        devices = {}
    resistors = {name: (nets[0], nets[1]) for name, (model, nets) in devices.items() if "res_" in model}
    if not resistors:
        raise NoiseShareError(f"no resistor of {cell} in the netlist")
    return resistors


# ---- Device groups -----------------------------------------------------------
# Core devices are grouped by their terminal nets, because the extraction
# renumbers them. Resistor segments in series count as one resistor between
# the nets at the ends of their chain.

GROUPS = ("rf", "mf", "r1", "mg", "load", "m3", "rc", "shift", "m4", "vbp", "vbn", "clamp", "injector", "rest")
CORE_GROUPS = ("rf", "mf", "r1", "mg", "load", "shift", "m4")

MOS_GROUPS = {
    # (gate, drain and source): group
    ("in",    frozenset({"vdd", "a"})):    "mf",
    ("a",     frozenset({"b", "vss"})):    "mg",
    ("g",     frozenset({"b", "y"})):      "load",
    ("g",     frozenset({"g", "y"})):      "load",
    ("vbn",   frozenset({"g", "ks1"})):    "load",
    ("vbn",   frozenset({"g", "ks2"})):    "load",
    ("b",     frozenset({"y", "vss"})):    "m3",
    ("b",     frozenset({"out", "vss"})):  "shift",
    ("vbp",   frozenset({"out", "vdd"})):  "shift",
    ("vbp",   frozenset({"y", "vdd"})):    "m4",
    ("ibias", frozenset({"ibias", "vdd"})): "vbp",
    ("vbp",   frozenset({"vbnd", "vdd"})): "vbn",
    ("vbnd",  frozenset({"vbnd", "vbnm"})): "vbn",
    ("vbnd",  frozenset({"vbnm", "ns1"})): "vbn",
    ("fast",  frozenset({"vbnd", "vbn"})): "vbn",
    ("fast",  frozenset({"ibias", "vbp"})): "vbp",
}

RESISTOR_GROUPS = {
    frozenset({"out", "fb"}):    "rf",
    frozenset({"a", "vss"}):     "r1",
    frozenset({"b", "c"}):       "rc",
    frozenset({"ks1", "vss"}):   "load",
    frozenset({"ks2", "vss"}):   "load",
    frozenset({"ibias", "vbp"}): "vbp",
    frozenset({"vbnd", "vbn"}):  "vbn",
    frozenset({"ns1", "vss"}):   "vbn",
}

# The sources of the degenerated sink and VBN diode units are labelled in the
# drawing. Without those names their devices would fall into the rest.
NAMED_NETS = ("ks1", "ks2", "vbnm", "ns1")

# Blocks beside the core, by instance name in the channel
BLOCK_GROUPS = {"xbias": "vbp", "xclamp": "clamp", "xinj": "injector"}

SUM_TOLERANCE = 0.01


def device_kind(model):
    if "fet_" in model:
        return "m"
    if "res_" in model:
        return "r"
    return "c" if "cap_" in model else "other"


def core_groups(devices, ports):
    """Group of every instance of the core, from the nets that it joins."""
    kinds = {name: device_kind(model) for name, (model, _) in devices.items()}

    # Nets that anything other than a resistor end touches, and the ports
    fixed = set(ports)
    for name, (_, nets) in devices.items():
        fixed.update(nets[2:] if kinds[name] == "r" else nets)

    # Resistor chains through nets that only resistor ends touch
    parent = {name: name for name, kind in kinds.items() if kind == "r"}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    joined = defaultdict(list)
    for name in parent:
        for net in devices[name][1][:2]:
            if net not in fixed:
                joined[net].append(name)
    for names in joined.values():
        for other in names[1:]:
            parent[root(other)] = root(names[0])
    ends = defaultdict(set)
    for name in parent:
        ends[root(name)].update(net for net in devices[name][1][:2] if net in fixed)

    groups = {}
    for name, (_, nets) in devices.items():
        if kinds[name] == "m" and len(nets) >= 3:
            drain, gate, source = nets[:3]
            groups[name] = MOS_GROUPS.get((gate, frozenset((drain, source))), "rest")
        elif kinds[name] != "r":
            groups[name] = "rest"
    for name, (_, nets) in devices.items():
        if kinds[name] == "r":
            groups[name] = RESISTOR_GROUPS.get(frozenset(ends[root(name)]), "rest")

    missing = [group for group in CORE_GROUPS if group not in groups.values()]
    if missing:
        raise NoiseShareError(f"no core device found for the groups {', '.join(missing)} (nets renamed?)")
    unnamed = [net for net in NAMED_NETS if net not in fixed]
    if unnamed:
        raise NoiseShareError(f"no net {', '.join(unnamed)} in the core (label lost?)")
    return groups


def group_shares(devices, total, core, instance):
    """Share in percent of the output noise power carried by each group."""
    prefix = instance + "."
    channel = instance.rsplit(".", 1)[0] + "." if "." in instance else ""
    powers = dict.fromkeys(GROUPS, 0.0)
    for (_, name), density in devices.items():
        if name.startswith(prefix):
            element = name[len(prefix):].split(".")[0]
            if element not in core:
                raise NoiseShareError(f"{name} is in the log but not in the netlist of the core")
            group = core[element]
        elif name.startswith(channel):
            group = BLOCK_GROUPS.get(name[len(channel):].split(".")[0], "rest")
        else:
            group = "rest"
        powers[group] += density ** 2

    shares = {group: 100 * power / total ** 2 for group, power in powers.items()}
    covered = sum(shares.values())
    if abs(covered - 100) > 100 * SUM_TOLERANCE:
        raise NoiseShareError(f"device contributions add up to {covered:.2f} % of the total (truncated log?)")
    return shares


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
            netlist = stream.read()
        resistors = cell_resistors(netlist, arguments.cell)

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

        grouped = group_shares(devices, total, core_groups(*cell_devices(netlist, arguments.cell)),
                               arguments.instance)
    except (OSError, NoiseShareError) as error:
        print(f"noiseshares: {error}", file=sys.stderr)
        return 1

    print(f"# output noise {total * 1e9:.2f} nV/rtHz, shares of its power")
    for share, name, _ in shares(devices, total)[:arguments.top]:
        print(f"#   {name:<40} {share:6.2f} %")

    print("# shares by device group, fingers and segments together")
    for group in GROUPS:
        print(f"share_{group}_pct = {grouped[group]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
