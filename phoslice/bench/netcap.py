# ==============================================================================
# netcap.py
# Wiring capacitance of nets in one extracted cell
# ==============================================================================
from __future__ import annotations

import argparse
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

SCALES = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
    "a":   1e-18,
}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?(f)?", re.I)
NAME = re.compile(r"[^\s=(){}'\",;$*+][^\s=(){}'\",;$]*")
MODEL = re.compile(r"[A-Za-z_][\w.]*")
PARAMETER = re.compile(r"[A-Za-z_]\w*=\S+")
GROUND = "0"
SHOWN = 4


class NetlistError(ValueError):
    pass


@dataclass
class Netlist:
    cell: str
    ports: list[str]
    nets: set[str] = field(default_factory=set)
    couplings: dict[str, dict[str, float]] = field(default_factory=lambda: defaultdict(dict))
    devices: list[tuple[str, list[str], str, dict[str, str]]] = field(default_factory=list)
    aliases: dict[str, str] = field(default_factory=dict)   # member -> net, after joining

    def resolve(self, net: str) -> str:
        return self.aliases.get(net, net)

    def total(self, net: str, others=None) -> float:
        found = self.couplings.get(net, {})
        return math.fsum(farads for other, farads in found.items() if others is None or other in others)

    def largest(self, net: str, others=None) -> list[tuple[str, float]]:
        found = [(other, farads) for other, farads in self.couplings.get(net, {}).items()
                 if others is None or other in others]
        return sorted(found, key=lambda item: (-item[1], item[0]))[:SHOWN]


def number(text: str) -> float:
    """A SPICE number such as 1.2e-16, 0.5f or 3pF, in base units."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    result = float(match.group(1)) * scale
    if not math.isfinite(result):
        raise ValueError(f"not a finite number: {text!r}")
    return result


# ---- Reader ------------------------------------------------------------------

def logical_lines(text: str, path):
    """(line number, text) of each card, with '+' continuation lines joined."""
    cards: list[list] = []
    joinable = False
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not joinable:
                raise NetlistError(f"{path}:{n}: continuation line follows no card: {raw!r}")
            cards[-1][1] += " " + line[1:].strip()
            continue
        joinable = bool(line) and not line.startswith("*")
        if joinable:
            cards.append([n, line])
    return [(n, line) for n, line in cards]


def read(path, join_resistors: bool = False) -> Netlist:
    """Every card of one flat extracted cell, or NetlistError on the first it can't read.

    With join_resistors, nets joined by resistors (an extraction with resistance) are
    read as one net, named by its port or else by its shortest name."""
    path = Path(path)
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise NetlistError(f"{path}: not a text file ({error.reason})") from None

    netlist, ended = None, False
    names: dict[str, int] = {}
    joins: list[tuple[str, str, str]] = []
    for n, line in logical_lines(text, path):
        where = f"{path}:{n}"
        words = line.split()
        card = words[0].lower()

        # Dot cards
        if card in (".include", ".inc", ".lib"):
            raise NetlistError(f"{where}: {words[0]} is refused, the cell must be read from this one file")
        if card == ".subckt":
            if netlist is not None:
                raise NetlistError(f"{where}: a second .subckt is refused, the cell must be flat")
            if len(words) < 2 or not MODEL.fullmatch(words[1]):
                raise NetlistError(f"{where}: .subckt without a cell name: {line!r}")
            ports = words[2:]
            bad = [port for port in ports if not NAME.fullmatch(port)]
            if bad:
                raise NetlistError(f"{where}: unreadable port {bad[0]!r} in {line[:80]!r}")
            if len(set(ports)) != len(ports):
                raise NetlistError(f"{where}: a port is named twice in {line[:80]!r}")
            netlist = Netlist(words[1], ports, set(ports))
            continue
        if card == ".ends":
            if netlist is None or ended:
                raise NetlistError(f"{where}: .ends without its .subckt")
            if len(words) > 2 or len(words) == 2 and words[1].lower() != netlist.cell.lower():
                raise NetlistError(f"{where}: {line!r} does not end .subckt {netlist.cell}")
            ended = True
            continue
        if netlist is None or ended:
            raise NetlistError(f"{where}: card outside the .subckt: {line[:80]!r}")

        # Element cards
        if card[0] in "xcr":
            if names.setdefault(card, n) != n:
                raise NetlistError(f"{where}: element {words[0]} is also on line {names[card]}")
        if card[0] == "x":
            nodes, model = device(words, where)
            if model.lower() == netlist.cell.lower():
                raise NetlistError(f"{where}: {words[0]} is an instance of {model} itself, the cell must be flat")
            netlist.nets.update(nodes)
            parameters = dict(word.split("=", 1) for word in words[len(nodes) + 2:])
            netlist.devices.append((words[0], nodes, model, parameters))
        elif card[0] == "c":
            first, second, farads = element(words, where)
            if first == second:
                raise NetlistError(f"{where}: capacitor from {first} to itself: {line!r}")
            for a, b in ((first, second), (second, first)):
                netlist.couplings[a][b] = netlist.couplings[a].get(b, 0.0) + farads
            netlist.nets.update((first, second))
        elif card[0] == "r":
            # A resistor to node 0 is the DC path that ngspice needs from floating metal or an
            # untied substrate, so it is read past. One between two nets makes them one net
            # (a resistive extraction or a tie of two ports), and the figure of either name
            # alone would then be short, so that is refused.
            first, second, _ = element(words, where)
            if first == second or (GROUND not in (first, second) and not join_resistors):
                raise NetlistError(f"{where}: resistor between nets {first} and {second} is refused, "
                                   "it splits one net into two names")
            if GROUND not in (first, second):
                joins.append((first, second, where))
            netlist.nets.update((first, second))
        else:
            raise NetlistError(f"{where}: unreadable card: {line[:80]!r}")

    # Whole file
    if netlist is None:
        raise NetlistError(f"{path}: no .subckt")
    if not ended:
        raise NetlistError(f"{path}: .subckt {netlist.cell} has no .ends")
    if not netlist.couplings:
        raise NetlistError(f"{path}: no capacitor line")
    if joins:
        _join(netlist, joins)
    folded: dict[str, str] = {}
    for net in sorted(netlist.nets):
        if folded.setdefault(net.lower(), net) != net:
            raise NetlistError(f"{path}: nets {folded[net.lower()]} and {net} differ only in case, "
                               "SPICE reads them as one")
    return netlist


def device(words: list[str], where: str) -> tuple[list[str], str]:
    """Nodes and model of an X card of a kit device (name, nodes, model, key=value ...)."""
    count = len(words)
    while count > 1 and "=" in words[count - 1]:
        count -= 1
    nodes, model = words[1:count - 1], words[count - 1] if count > 1 else ""
    parameters = words[count:]
    if not nodes or not MODEL.fullmatch(model) or not all(NAME.fullmatch(node) for node in nodes) \
            or not all(PARAMETER.fullmatch(parameter) for parameter in parameters):
        raise NetlistError(f"{where}: unreadable device card: {' '.join(words)[:80]!r}")
    return nodes, model


def element(words: list[str], where: str) -> tuple[str, str, float]:
    """Two nodes and one positive value, and nothing else, of a C or R card."""
    line = " ".join(words)
    if len(words) != 4 or not NAME.fullmatch(words[1]) or not NAME.fullmatch(words[2]):
        raise NetlistError(f"{where}: a {words[0][0].upper()} card must be name, two nets and a value: {line[:80]!r}")
    try:
        amount = number(words[3])
    except ValueError as error:
        raise NetlistError(f"{where}: {error} in {line[:80]!r}") from None
    if amount <= 0:
        raise NetlistError(f"{where}: value is not positive: {line[:80]!r}")
    return words[1], words[2], amount


# ---- Command -----------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="netcap", description="Wiring capacitance of nets in one extracted cell")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--to", metavar="NET,NET,...",
                        help="also print each net's capacitance to these nets together")
    parser.add_argument("--join-resistors", action="store_true",
                        help="read an extraction with resistance: nets joined by resistors "
                             "are one net, named by its port or its shortest name")
    args = parser.parse_args(argv)

    try:
        netlist = read(args.netlist, join_resistors=args.join_resistors)
        args.nets = [netlist.resolve(net) for net in args.nets]
        targets = [netlist.resolve(net) for net in args.to.split(",")] if args.to is not None else []
        if args.to is not None and (not all(targets) or len(set(targets)) != len(targets)):
            raise NetlistError(f"--to {args.to}: an empty or repeated name")
        for net in [*args.nets, *targets]:
            if net not in netlist.nets:
                raise NetlistError(f"{net} is not a net of {netlist.cell} in {args.netlist}")
        for net in args.nets:
            if net in targets:
                raise NetlistError(f"{net} is in its own --to set")
    except (OSError, ValueError) as error:
        print(f"netcap: {error}", file=sys.stderr)
        return 1

    for net in args.nets:
        print(figure(f"{net}_wiring_fF", netlist.total(net), netlist.largest(net), "on this net"))
        if targets:
            print(figure(f"{net}_to_fF", netlist.total(net, targets), netlist.largest(net, targets),
                         "to the --to nets"))
    return 0


def _join(netlist: Netlist, joins: list[tuple[str, str, str]]) -> None:
    """Fold every group of nets joined by resistors into one net."""
    parent: dict[str, str] = {}

    def root(net: str) -> str:
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for first, second, _ in joins:
        a, b = root(first), root(second)
        if a != b:
            parent[max(a, b)] = min(a, b)
    members: dict[str, list[str]] = defaultdict(list)
    for net in netlist.nets:
        members[root(net)].append(net)
    ports = set(netlist.ports)
    name: dict[str, str] = {}
    for group in members.values():
        held = sorted(net for net in group if net in ports)
        if len(held) > 1:
            where = next(w for a, b, w in joins if root(a) == root(group[0]))
            raise NetlistError(f"{where}: resistors join the ports {held[0]} and {held[1]}, "
                               "which would read as one net")
        chosen = held[0] if held else min(group, key=lambda net: (len(net), net))
        for net in group:
            name[net] = chosen

    couplings: dict[str, dict[str, float]] = defaultdict(dict)
    for a, found in netlist.couplings.items():
        for b, farads in found.items():
            if name.get(a, a) != name.get(b, b):
                couplings[name.get(a, a)][name.get(b, b)] = (
                    couplings[name.get(a, a)].get(name.get(b, b), 0.0) + farads)
    netlist.couplings = couplings
    netlist.aliases = name
    netlist.nets = set(name.values()) | {net for net in netlist.nets if net not in name}


def figure(label: str, farads: float, largest: list[tuple[str, float]], scope: str) -> str:
    listed = ", ".join(f"{other} {amount * 1e15:.3f}" for other, amount in largest)
    return f"{label} = {farads * 1e15:.3f}   ({listed or 'no extracted capacitance ' + scope})"


if __name__ == "__main__":
    sys.exit(main())
