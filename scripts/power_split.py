"""VDDA supply pins of the top level split into block groups, and the averages that ngspice measures on them."""

import math
import re

# key, label, instance names
GROUPS = [
    ("fine_slices", "fine slices", r"xslicef\d+"),
    ("coarse_slices", "coarse slices", r"xslicec\d+"),
    ("tap_followers", "tap followers", r"xtap\d+"),
    ("signal_followers", "signal followers", r"xfollow[pn]"),
    ("th", "T/H with bootstraps", r"xth"),
    ("swap", "swap", r"xswap"),
    ("swap_enable", "swap enable", r"xswen"),
    ("fine_select", "fine select driver", r"xselfine"),
    ("coarse_select", "coarse select driver", r"xselcoarse"),
    ("reference_muxes", "reference MUXes", r"xmux[cf]\d+"),
    ("bias", "bias", r"xbias"),
]
SUPPLY = "vdda"
# the total may differ from the supply's own average by this share
TOLERANCE = 0.005


def logical_lines(text):
    """(joined line, physical lines) pairs, with '+' continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined and not joined[-1][0].lstrip().startswith("*"):
            joined[-1][0] += " " + line[1:].strip()
            joined[-1][1].append(line)
        else:
            joined.append([line, [line]])
    return [(line, physical) for line, physical in joined]


def subckt_pins(text):
    """Pin names of every subcircuit defined in text, in order."""
    pins = {}
    for line, _ in logical_lines(text):
        words = line.lower().split()
        if len(words) < 2 or words[0] != ".subckt":
            continue
        names = []
        for word in words[2:]:
            if word == "params:" or "=" in word:
                break
            names.append(word)
        pins[words[1]] = names
    return pins


def source_name(key):
    return f"vsplit_{key}"


def split_supply(text, pins, top="ancsub", groups=GROUPS):
    """The top level with each group's supply pins on its own node behind a 0 V source.

    Returns the new netlist, the instances of each group and the (instance, pin)
    pairs where the supply node is only a logic level. Raises ValueError where a
    supply connection can't be placed in exactly one group."""
    members = {key: [] for key, _, _ in groups}
    ties = []
    out = []
    inside = False
    found = False
    for line, physical in logical_lines(text):
        words = line.split()
        lower = [word.lower() for word in words]
        if not lower or lower[0].startswith("*"):
            out += physical
            continue
        if lower[0] == ".subckt" and len(lower) > 1 and lower[1] == top:
            if SUPPLY not in subckt_pins(line).get(top, []):
                raise ValueError(f"{top} has no {SUPPLY} pin")
            inside = found = True
            out += physical
            out += [f"{source_name(key)} {SUPPLY} {SUPPLY}_{key} 0" for key, _, _ in groups]
            continue
        if lower[0] == ".ends":
            inside = False
        if not inside or SUPPLY not in lower[1:]:
            out += physical
            continue

        name = lower[0]
        if not name.startswith("x"):
            raise ValueError(f"{words[0]} is not a subcircuit instance and touches {SUPPLY}")
        nodes = [word for word in lower[1:] if "=" not in word]
        cell = nodes.pop() if nodes else None
        if cell not in pins:
            raise ValueError(f"{words[0]} is an instance of {cell}, whose pins are unknown, and touches {SUPPLY}")
        if len(nodes) != len(pins[cell]):
            raise ValueError(f"{words[0]} has {len(nodes)} nodes, but {cell} has {len(pins[cell])} pins")
        matches = [key for key, _, pattern in groups if re.fullmatch(pattern, name)]
        supplied = [index for index, pin in enumerate(pins[cell]) if pin == SUPPLY and nodes[index] == SUPPLY]
        ties += [(name, pin) for pin, node in zip(pins[cell], nodes) if node == SUPPLY and pin != SUPPLY]
        if not supplied:
            out += physical
            continue
        if len(matches) != 1:
            raise ValueError(f"{words[0]} draws from {SUPPLY} and falls in {len(matches)} groups")
        key = matches[0]
        members[key].append(name)
        renamed = list(words)
        position = [index for index, word in enumerate(lower) if "=" not in word][1:-1]
        for index in supplied:
            renamed[position[index]] = f"{SUPPLY}_{key}"
        out.append(" ".join(renamed))

    if not found:
        raise ValueError(f"no subcircuit {top}")
    empty = [key for key, names in members.items() if not names]
    if empty:
        raise ValueError(f"no instance in {', '.join(empty)}")
    return "\n".join(out) + "\n", members, ties


def read_measures(log, names, start, stop, slack=100e-12):
    """Values of ngspice meas lines 'name = value from= start to= stop', each exactly once.

    ngspice prints no value for a failed meas, and averages silently up to the end
    of the run when 'to' lies beyond it. Both ends must lie within slack of the
    asked ones, because avg prints the last time point it used as 'to'."""
    values = {}
    for name in names:
        if re.search(rf"(?im)^\s*(error: measure\s+{name}\b|\.?meas\w*\s+\w+\s+{name}\s.*failed)", log):
            raise ValueError(f"the measure {name} failed")
        lines = re.findall(rf"(?m)^{name}\s+=\s+(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)\s*$", log)
        if len(lines) != 1:
            raise ValueError(f"the measure {name} was printed {len(lines)} times")
        try:
            value, begin, end = (float(word) for word in lines[0])
        except ValueError:
            raise ValueError(f"the measure {name} reads {' '.join(lines[0])}") from None
        if not math.isfinite(value):
            raise ValueError(f"the measure {name} is {value}")
        if abs(begin - start) > slack or abs(end - stop) > slack:
            raise ValueError(f"the measure {name} ran from {begin:g} to {end:g}, not {start:g} to {stop:g}")
        values[name] = value
    return values


def split_error(parts, total):
    """Sum of the parts against the total, as a share of the total."""
    if not parts or not total:
        raise ValueError("nothing to compare")
    return (sum(parts) - total) / total


def changes(times, values, threshold, start, stop):
    """How often values cross threshold, either way, between start and stop."""
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("need matching time and value records of two points or more")
    if times[0] > start or times[-1] < stop:
        raise ValueError(f"the record spans {times[0]:g} to {times[-1]:g}, not {start:g} to {stop:g}")
    count = 0
    for index in range(1, len(times)):
        if start < times[index] <= stop and (values[index - 1] > threshold) != (values[index] > threshold):
            count += 1
    return count
