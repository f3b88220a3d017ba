"""Parasitic coupling of a cell's high-impedance nodes in an extracted netlist."""
import argparse
import re
import sys
from collections import defaultdict

SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}
VALUE = re.compile(r"^([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpan]?)(?:[fF])?$")


class NetlistError(ValueError):
    pass


def subcircuit(text, cell):
    """The cards of one subcircuit, continuation lines joined."""
    cards = []
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if inside and fields[0].lower() == ".subckt":
            raise NetlistError(f"subcircuit {cell} has no .ends")
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            if inside or cards:
                raise NetlistError(f"subcircuit {cell} is defined twice")
            inside = True
            cards.append(line)
        elif inside and fields[0].lower() == ".ends":
            inside = False
        elif inside and line.startswith("+"):
            cards[-1] += " " + line[1:]
        elif inside:
            cards.append(line)
    if inside:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    if not cards:
        raise NetlistError(f"the netlist holds no subcircuit {cell}")
    return cards


def capacitance(token):
    match = VALUE.match(token)
    if not match:
        raise NetlistError(f"capacitor value {token!r} is not a number")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def couplings(cards):
    """Total capacitance between each pair of nets, from the C cards; each pair is keyed both ways."""
    totals = defaultdict(float)
    for card in cards[1:]:
        fields = card.split()
        if not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise NetlistError(f"capacitor card {card!r} has no value")
        first, second, value = fields[1], fields[2], capacitance(fields[3])
        if first == second:
            continue
        totals[(first, second)] += value
        totals[(second, first)] += value
    return totals


def nets(cards):
    found = set(cards[0].split()[2:])
    for card in cards[1:]:
        fields = card.split()
        if fields[0].upper().startswith(("C", "X", "M", "R")):
            found.update(field for field in fields[1:] if "=" not in field)
    return found


def worst(totals, nodes, exempt, own):
    """The largest coupling from any of nodes to a net that is neither one of them, nor exempt, nor
    one of the node's own device terminals; returns (farads, node, net), (0, None, None) if none."""
    best = (0.0, None, None)
    for (node, net), value in totals.items():
        if node not in nodes or net in nodes or net in exempt or (node, net) in own:
            continue
        if value > best[0]:
            best = (value, node, net)
    return best


def worst_own(totals, own):
    best = (0.0, None, None)
    for pair in sorted(own):
        value = totals.get(pair, 0.0)
        if value > best[0]:
            best = (value, *pair)
    return best


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--nodes", nargs="+", required=True, help="the high-impedance nodes")
    parser.add_argument("--exempt", nargs="*", default=[], help="supplies and nets that a coupling is meant to")
    parser.add_argument("--own", nargs="*", default=[], help="NODE:NET, a device's own terminals")
    parser.add_argument("--name", required=True, help="prefix of the printed figures")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as netlist:
            cards = subcircuit(netlist.read(), args.cell)
        totals = couplings(cards)
        if not totals:
            raise NetlistError(f"subcircuit {args.cell} has no capacitor cards; is it extracted?")
        present = nets(cards)
        own = set()
        for pair in args.own:
            node, _, net = pair.partition(":")
            if not net:
                raise NetlistError(f"--own {pair!r} is not NODE:NET")
            own.add((node, net))
        for net in set(args.nodes) | {net for _, net in own} | {node for node, _ in own}:
            if net not in present:
                raise NetlistError(f"net {net} is not in subcircuit {args.cell}")
        value, node, net = worst(totals, set(args.nodes), set(args.exempt), own)
        own_value, own_node, own_net = worst_own(totals, own)
    except (OSError, NetlistError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1

    if node is not None:
        print(f"note: {args.name} worst coupling is {node} to {net}")
    if own:
        print(f"note: {args.name} device terminals {', '.join(sorted(f'{a}:{b}' for a, b in own))} are "
              f"left out of the worst and printed apart; the largest is {own_node} to {own_net}")
    print(f"{args.name}_summing_coupling_ff = {value * 1e15:.4f}")
    if own:
        print(f"{args.name}_device_coupling_ff = {own_value * 1e15:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
