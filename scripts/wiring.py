#!/usr/bin/env python3
"""Wiring of an extracted netlist"""

import argparse
import math
import os
import re
import sys

RING_NETS = ("n1", "n2", "mon")
SHORT_OHMS = "1e-3"

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?([a-z]*)", re.I)
UNITS = {"c": ("", "f"), "r": ("", "ohm")}
WIRING_NAME = re.compile(r"([cr])w\d+", re.I)
FLOAT_NAME = re.compile(r"rfloat\d+", re.I)


class WiringError(Exception):
    pass


class Card:
    """One SPICE card: its words and the indices of the physical lines it spans."""

    def __init__(self, number, index, words):
        self.number = number
        self.lines = [index]
        self.words = words
        self.kind = None
        self.nodes = ()
        self.value = None

    @property
    def name(self):
        return self.words[0]


class Netlist:
    def __init__(self, path, lines, cards, subckt, ports):
        self.path = path
        self.lines = lines
        self.cards = cards
        self.subckt = subckt
        self.ports = ports

    def wiring(self, kind):
        return [card for card in self.cards if card.kind == kind]

    def nets(self):
        found = {net_of(port) for port in self.ports}
        for card in self.cards:
            found.update(net_of(node) for node in card.nodes)
        return found


def net_of(node):
    return node.split("__", 1)[0].lower()


def parse_value(text, kind):
    """Value of a Cw or Rw card in farads or ohms, with SPICE scale suffixes."""
    match = NUMBER.fullmatch(text)
    if not match or match.group(3).lower() not in UNITS[kind]:
        raise ValueError(f"value '{text}' is not a number")
    value = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"value '{text}' is not a number")
    if value < 0:
        raise ValueError(f"value '{text}' is negative")
    return value


def element_nodes(words):
    """Nodes of a device card: every word after the name up to the model, before any parameter."""
    plain = [word for word in words[1:] if "=" not in word]
    return tuple(plain[:-1])


def join_cards(path, lines):
    cards = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue

        # Attach a continuation to the last card, even past comment lines
        if stripped.startswith("+"):
            if not cards:
                raise WiringError(f"{path}:{index + 1}: continuation line with no card before it")
            cards[-1].lines.append(index)
            cards[-1].words += stripped[1:].split()
            continue
        cards.append(Card(index + 1, index, stripped.split()))
    return cards


def classify(path, card):
    """Set the kind, nodes and value of a card, refusing anything that would be miscounted."""
    name = card.name.lower()
    where = f"{path}:{card.number}"
    element = WIRING_NAME.fullmatch(name)

    if element:
        kind = element.group(1)
        if len(card.words) != 4:
            raise WiringError(f"{where}: unparsed {card.name} line, expected NAME NODE NODE VALUE")
        try:
            card.value = parse_value(card.words[3], kind)
        except ValueError as error:
            raise WiringError(f"{where}: {card.name} {error}") from None
        card.kind = "cw" if kind == "c" else "rw"
        card.nodes = tuple(card.words[1:3])
    elif FLOAT_NAME.fullmatch(name):
        if len(card.words) != 4:
            raise WiringError(f"{where}: unparsed {card.name} line, expected NAME NET 0 VALUE")
        card.nodes = tuple(card.words[1:3])
    elif name[0] in "cr":
        raise WiringError(f"{where}: {card.name} is neither a wiring element (Cw, Rw)"
                          " nor a floating-net tie")
    elif name[0] != ".":
        card.nodes = element_nodes(card.words)


def read_netlist(path):
    """Parse an extracted netlist. Raises WiringError on anything it can't account for."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WiringError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise WiringError(f"{path}: not a text file") from None

    cards = join_cards(path, lines)
    subckts = [card for card in cards if card.name.lower() == ".subckt"]
    if not subckts:
        raise WiringError(f"{path}: no .subckt line")
    if len(subckts) > 1:
        raise WiringError(f"{path}:{subckts[1].number}: a second .subckt, expected one flat cell")
    if len(subckts[0].words) < 2:
        raise WiringError(f"{path}:{subckts[0].number}: .subckt has no name")
    if not any(card.name.lower() == ".ends" for card in cards):
        raise WiringError(f"{path}: no .ends line, the netlist may be cut short")

    for card in cards:
        classify(path, card)
    subckt = subckts[0]
    ports = [word for word in subckt.words[2:] if "=" not in word]
    return Netlist(path, lines, cards, subckt.words[1], ports)


def net_wiring(netlist, nets=RING_NETS):
    """Wiring capacitance in farads of each net, from every Cw that joins it to another net."""
    wanted = [net.lower() for net in nets]
    present = netlist.nets()
    missing = [net for net in wanted if net not in present]
    if missing:
        raise WiringError(f"{netlist.path}: no net {', '.join(missing)}")

    totals = dict.fromkeys(wanted, 0.0)
    for card in netlist.wiring("cw"):
        first, second = (net_of(node) for node in card.nodes)
        if first == second:
            continue
        for net in (first, second):
            if net in totals:
                totals[net] += card.value
    return totals


def total_wiring(netlist):
    return sum(card.value for card in netlist.wiring("cw"))


def rewritten(netlist, note, kind=None, replace=None):
    """Text of the netlist with every card of kind replaced (None drops it), other lines as they are."""
    changed = {}
    for card in netlist.wiring(kind) if kind else []:
        text = replace(card)
        for index in card.lines:
            changed[index] = None
        changed[card.lines[0]] = text

    out = [f"* generated by scripts/wiring.py from {netlist.path}, {note}"]
    for index, line in enumerate(netlist.lines):
        if index not in changed:
            out.append(line)
        elif changed[index] is not None:
            out.append(changed[index])
    return "\n".join(out) + "\n"


def copied_text(netlist):
    return rewritten(netlist, "unchanged")


def shorted_text(netlist):
    return rewritten(netlist, f"every Rw set to {SHORT_OHMS} ohm", "rw",
                     lambda card: f"{card.name} {card.nodes[0]} {card.nodes[1]} {SHORT_OHMS}")


def uncapped_text(netlist):
    return rewritten(netlist, "every Cw removed", "cw", lambda card: None)


def write_text(netlist, path, text):
    if os.path.exists(path) and os.path.samefile(path, netlist.path):
        raise WiringError(f"{path}: would overwrite the netlist it is made from")
    try:
        with open(path, "w") as handle:
            handle.write(text)
    except OSError as error:
        raise WiringError(f"{path}: {error.strerror}") from None


def write_shorted(netlist, path):
    write_text(netlist, path, shorted_text(netlist))


def write_uncapped(netlist, path):
    write_text(netlist, path, uncapped_text(netlist))


def femtofarads(name, farads):
    return f"{name} = {farads * 1e15:.3f}"


def main(arguments):
    parser = argparse.ArgumentParser(description="Wiring capacitance of nets in an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("--nets", default=",".join(RING_NETS),
                        help="comma-separated nets (default n1,n2,mon)")
    parser.add_argument("--short-resistors", metavar="OUT", help="write a copy with every Rw set to 1e-3")
    parser.add_argument("--drop-capacitors", metavar="OUT", help="write a copy without any Cw")
    options = parser.parse_args(arguments)

    nets = [net.strip() for net in options.nets.split(",")]
    if not all(nets):
        print(f"wiring: empty net name in --nets '{options.nets}'", file=sys.stderr)
        return 1

    try:
        netlist = read_netlist(options.netlist)
        figures = net_wiring(netlist, nets)

        # Write the copies only once the figures stand
        if options.short_resistors:
            write_shorted(netlist, options.short_resistors)
            print(f"wiring: wrote {options.short_resistors}", file=sys.stderr)
        if options.drop_capacitors:
            write_uncapped(netlist, options.drop_capacitors)
            print(f"wiring: wrote {options.drop_capacitors}", file=sys.stderr)
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1

    for net, farads in figures.items():
        print(femtofarads(f"wiring_{net}_ff", farads))
    print(femtofarads("wiring_total_ff", total_wiring(netlist)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
