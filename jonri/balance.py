"""Wiring capacitance of matched nets in an extracted cell, and the couplings between them."""

import argparse
import os
import pathlib
import re
import sys

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)


class BalanceError(RuntimeError):
    pass


def value(text):
    match = NUMBER.match(text)
    if match is None:
        raise BalanceError(f"not a capacitance: {text!r}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def lines(path):
    """The netlist's lines with continuations joined."""
    joined = []
    for line in pathlib.Path(path).read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def net(name):
    # with resistance extracted, a net's other pieces are NET__1, NET__2 and so on
    return name.split("__")[0].lower()


def capacitors(path, cell):
    """Every capacitor of subcircuit CELL as (net, net, farad)."""
    if not pathlib.Path(path).is_file():
        raise BalanceError(f"{path} is missing")
    inside = found = closed = False
    out = []
    for line in lines(path):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell.lower()
            found = found or inside
            continue
        if keyword == ".ends":
            closed = closed or inside
            inside = False
            continue
        if inside and keyword.startswith("c"):
            if len(fields) < 4:
                raise BalanceError(f"{path}: capacitor line too short: {line!r}")
            out.append((net(fields[1]), net(fields[2]), value(fields[3])))
    if not found:
        raise BalanceError(f"{path} has no subcircuit {cell}")
    if not closed:
        raise BalanceError(f"{path}: subcircuit {cell} has no .ends")
    return out


def wiring(caps, name):
    """Every capacitance on NAME, to any other net."""
    touching = [farad for a, b, farad in caps if (a == name) != (b == name)]
    if not touching:
        raise BalanceError(f"net {name} carries no extracted capacitance (not in the cell, or not drawn)")
    return sum(touching)


def coupling(caps, first, second):
    return sum(farad for a, b, farad in caps if {a, b} == {first, second})


def parse_group(text, separator):
    name, _, members = text.partition("=")
    items = [item.split(separator) if separator else item for item in members.split(",")]
    if not name or len(items) != 2 or any(separator and len(item) != 2 for item in items):
        raise argparse.ArgumentTypeError(f"expected NAME=a{separator or ''}... with two members: {text!r}")
    return name, [[net(n) for n in item] if separator else net(item) for item in items]


def pair(text):
    return parse_group(text, "")


def couple(text):
    return parse_group(text, ":")


def report(caps, pairs, couplings):
    """Figures as 'name = value', in fF and percent."""
    out = []
    for name, (first, second) in pairs:
        a, b = wiring(caps, first), wiring(caps, second)
        out.append((f"{first}_ff", a * 1e15))
        out.append((f"{second}_ff", b * 1e15))
        out.append((f"{name}_diff_ff", abs(a - b) * 1e15))
        out.append((f"{name}_pct", 100 * abs(a - b) / ((a + b) / 2)))
    for name, (first, second) in couplings:
        a, b = coupling(caps, *first), coupling(caps, *second)
        out.append((f"{first[0]}_{first[1]}_ff", a * 1e15))
        out.append((f"{second[0]}_{second[1]}_ff", b * 1e15))
        out.append((f"{name}_diff_ff", abs(a - b) * 1e15))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=pathlib.Path, help="extracted netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--cell", required=True, help="subcircuit to read")
    parser.add_argument("--pair", type=pair, action="append", default=[], metavar="NAME=A,B",
                        help="two nets whose wiring capacitance must match")
    parser.add_argument("--coupling", type=couple, action="append", default=[], metavar="NAME=A:B,C:D",
                        help="two couplings that must match")
    args = parser.parse_args(argv)
    if not args.pair and not args.coupling:
        parser.error("give at least one --pair or --coupling")
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("balance: no --netlist and SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        figures = report(capacitors(netlist, args.cell), args.pair, args.coupling)
    except BalanceError as error:
        print(f"balance: {error}", file=sys.stderr)
        return 1
    for name, figure in figures:
        print(f"{name} = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
