import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
# SPICE reads a scale letter and then ignores a unit, so 1.5fF is 1.5f and 1.5F is femto too.
# Only F is accepted as the unit, so that 1.5x or 1.5mil cannot pass as a number.
VALUE = re.compile(r"(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<scale>meg|[tgkmunpfa])?f?", re.IGNORECASE)

# with parasitics = "rc", Magic splits a net into nodes such as inn__label41xn0
SUBNODE = re.compile(r"(?P<net>.+)__label\d+x[nt]\d+")

# sky130A.tech, extract style ngspice, nominal variant, to substrate
AREA_CAP_AF = {"met2": 17.5, "met3": 12.37, "met4": 8.42}
FRINGE_CAP_AF = {"met2": 37.76, "met3": 40.99, "met4": 36.68}

NAME = "input-cap"


class CannotCheck(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class Total:
    net: str
    farads: float = 0.0
    capacitors: int = 0


# READING

def value(text, where):
    match = VALUE.fullmatch(text)
    if not match:
        raise CannotCheck(f"{where}: cannot read the value '{text}'")
    scale = match["scale"]
    return float(match["number"]) * (SCALES[scale.lower()] if scale else 1.0)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CannotCheck(f"line {number}: a continuation with no line before it")
            lines[-1][1] += " " + line[1:]
            continue
        lines.append([number, line])
    return lines


def subcircuits(lines):
    found = []
    current = None
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()

        if keyword == ".subckt":
            if current:
                raise CannotCheck(f"line {number}: .subckt inside {current.name}")
            if len(words) < 2:
                raise CannotCheck(f"line {number}: .subckt without a name")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Subcircuit(words[1].lower(), ports)

        elif keyword == ".ends":
            if not current:
                raise CannotCheck(f"line {number}: .ends outside a subcircuit")
            if len(words) > 1 and words[1].lower() != current.name:
                raise CannotCheck(f"line {number}: .ends {words[1]} closes {current.name}")
            found.append(current)
            current = None

        elif current:
            current.lines.append((number, line))

    if current:
        raise CannotCheck(f"{current.name} has no .ends")
    return found


def pick(found, name):
    if name:
        named = [subcircuit for subcircuit in found if subcircuit.name == name.lower()]
        if len(named) != 1:
            raise CannotCheck(f"{len(named)} subcircuits named {name}")
        return named[0]
    if len(found) != 1:
        listed = ", ".join(subcircuit.name for subcircuit in found) or "none"
        raise CannotCheck(f"{len(found)} subcircuits ({listed}), name one with --subckt")
    return found[0]


def capacitor(number, line):
    words = line.split()
    if len(words) < 4:
        raise CannotCheck(f"line {number}: a capacitor needs two nodes and a value: {line}")
    where = f"line {number}"
    first, second, text, *rest = words[1:]

    farads = value(text, where)
    for word in rest:
        key, _, setting = word.partition("=")
        if key.lower() != "m" or not setting:
            raise CannotCheck(f"{where}: cannot read '{word}' after the value")
        farads *= value(setting, where)
    return first.lower(), second.lower(), farads


def net_of(node):
    match = SUBNODE.fullmatch(node)
    return match["net"] if match else node


# CHECK

def totals(subcircuit, nets):
    found = {net: Total(net) for net in nets}
    skipped = 0
    for number, line in subcircuit.lines:
        kind = line[0].lower()
        if kind == ".":
            raise CannotCheck(f"line {number}: {line.split()[0]} inside {subcircuit.name}")
        if not kind.isalpha():
            raise CannotCheck(f"line {number}: cannot read '{line}'")
        if kind == "x":
            skipped += 1
        if kind != "c":
            continue

        first, second, farads = capacitor(number, line)
        for total in found.values():
            if total.net in (net_of(first), net_of(second)):
                total.farads += farads
                total.capacitors += 1

    for total in found.values():
        if not total.capacitors and total.net not in subcircuit.ports:
            raise CannotCheck(f"{total.net} is on no capacitor and is not a port of {subcircuit.name}")
    return [found[net] for net in nets], skipped


def check(path, net_a, net_b, limit=5.0, name=None):
    """Returns the exit status, 0 within the limit, 1 past it, and prints the report."""
    net_a, net_b = net_a.lower(), net_b.lower()
    if net_a == net_b:
        raise CannotCheck(f"both nets are {net_a}")
    if not math.isfinite(limit) or limit < 0:
        raise CannotCheck(f"the limit {limit} % is not a percentage")

    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CannotCheck(f"cannot read {path}: {error}") from error

    subcircuit = pick(subcircuits(logical_lines(text)), name)
    (first, second), skipped = totals(subcircuit, (net_a, net_b))
    larger = max(first.farads, second.farads)
    if larger == 0:
        raise CannotCheck(f"no parasitic capacitance on either {net_a} or {net_b}")

    difference = abs(first.farads - second.farads)
    percent = 100 * difference / larger
    print(f"{NAME}: {subcircuit.name} in {path}, extracted capacitors only, {skipped} drawn instances left out")
    for total in (first, second):
        note = ", a port with no parasitic capacitor" if not total.capacitors else ""
        print(f"  {total.net} {total.farads * 1e15:.3f} fF on {total.capacitors} capacitors{note}")
    print(f"  difference {difference * 1e15:.3f} fF, {percent:.2f} % "
          f"(|{net_a} - {net_b}| over the larger total, limit {limit:g} %)")

    if percent > limit:
        print(f"{NAME} FAIL: {net_a} and {net_b} differ by {percent:.2f} %, past {limit:g} %")
        return 1
    print(f"{NAME} ok")
    return 0


# HAND ESTIMATE

def wiring_estimate(areas, perimeters=None):
    """Capacitance to substrate in fF of metal with the given um^2 and um per layer, with nothing below it."""
    perimeters = perimeters or {}
    unknown = (set(areas) | set(perimeters)) - set(AREA_CAP_AF)
    if unknown:
        raise ValueError(f"no kit figure for {', '.join(sorted(unknown))}")
    attofarads = sum(AREA_CAP_AF[layer] * area for layer, area in areas.items())
    attofarads += sum(FRINGE_CAP_AF[layer] * length for layer, length in perimeters.items())
    return attofarads / 1000


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m eurymatch.input_cap",
        description="Compare the extracted capacitance on two nets, drawn devices left out.")
    parser.add_argument("netlist")
    parser.add_argument("net_a")
    parser.add_argument("net_b")
    parser.add_argument("--limit", type=float, default=5.0, help="largest difference in %% of the larger total")
    parser.add_argument("--subckt", help="the subcircuit to read, when the file has several")
    arguments = parser.parse_args(argv)

    try:
        return check(arguments.netlist, arguments.net_a, arguments.net_b, arguments.limit, arguments.subckt)
    except CannotCheck as error:
        print(f"{NAME} FAIL: cannot check: {error}")
        return 2
    except Exception as error:
        print(f"{NAME} FAIL: cannot check: {type(error).__name__}: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
