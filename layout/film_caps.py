# -----------------------------------------------------------------------------
# film_caps.py    rppd film capacitance onto the unit terminals
# -----------------------------------------------------------------------------
"""Rewrite the extracted res_array with the capacitance of every floating rppd film moved,
half to each terminal of its own unit, and the 1e15 Ohm holds of those films left out."""

import argparse
import collections
import pathlib
import sys

SOURCE = pathlib.Path("build/extracted/res_array.spice")
TARGET = pathlib.Path("build/netlists/res_array.spice")

HOLD = 1e15     # signoff's path to ground for a floating node
MARGIN = 2.0    # own unit against any other with as many terminals coupled


class NetlistError(Exception):
    pass


def net(node):
    """The net of an extracted node: pieces are named NET__PIECE."""
    return node.split("__", 1)[0]


def number(text, line_number):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"line {line_number}: '{text}' is not a plain number") from None


# -----------------------------------------------------------------------------
# reading
# -----------------------------------------------------------------------------


def read(path):
    """Lines of the netlist, with its rppd units, capacitors, wire resistors and held nodes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist (run signoff extract first)")
    lines = path.read_text().splitlines()

    units = {}
    capacitors = []
    wires = []
    holds = {}
    subckts = ends = 0
    for line_number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) >= 2:
            subckts += 1
        elif head == ".ends":
            ends += 1
        elif head.startswith("x"):
            if len(words) < 5 or words[4] != "rppd" or any("=" not in word for word in words[5:]):
                raise NetlistError(f"line {line_number}: not an rppd instance: {line}")
            units[words[0]] = tuple(words[1:4])
        elif head.startswith("c") and len(words) == 4:
            capacitors.append((line_number, words[1], words[2], number(words[3], line_number)))
        elif head.startswith("r") and len(words) == 4:
            value = number(words[3], line_number)
            if value != HOLD:
                wires.append((words[1], words[2]))
            elif words[2] == "0" and words[1] != "0":
                holds[line_number] = words[1]
            else:
                raise NetlistError(f"line {line_number}: a 1e15 Ohm resistor that holds no node to ground: {line}")
        else:
            raise NetlistError(f"line {line_number}: not understood: {line}")

    if subckts != 1 or ends != 1:
        raise NetlistError(f"{path}: {subckts} .subckt and {ends} .ends lines, one of each expected")
    if not units:
        raise NetlistError(f"{path}: no rppd instance")
    return lines, units, capacitors, wires, holds


# -----------------------------------------------------------------------------
# films and their units
# -----------------------------------------------------------------------------


def films_of(units, wires, holds):
    films = set(holds.values())
    if len(films) != len(holds):
        raise NetlistError("a node is held to ground twice")
    terminals = {node for nodes in units.values() for node in nodes}
    for film in sorted(films):
        if film in terminals or any(film in wire for wire in wires):
            raise NetlistError(f"held node {film} is not floating: it is a device terminal or a wire end")
    return films


def coupling(films, capacitors):
    """Capacitance from each film to each net other than a film."""
    table = collections.defaultdict(lambda: collections.defaultdict(float))
    for _, first, second, value in capacitors:
        if first in films and second not in films:
            table[first][net(second)] += value
        elif second in films and first not in films:
            table[second][net(first)] += value
    return table


def assign(units, films, table):
    """Terminals of the rppd unit of each film, found by the film's capacitance to their nets.

    A film couples to the heads at both ends of its own unit, and to other nets only where
    their tracks cross it. The net of the third terminals reaches every film through the
    substrate and tells nothing, so a head on it counts as coupled. A unit is a candidate
    when the film couples to all its terminal nets. Candidates with more terminal nets off
    that net come first, and the weaker coupling of the winner must be MARGIN times that of
    any candidate on other nets. Units on the same nets cannot be told apart, so each such
    group must take exactly as many films as it has units."""
    body = {net(nodes[2]) for nodes in units.values()}
    groups = collections.defaultdict(list)
    for name, nodes in units.items():
        groups[frozenset({net(nodes[0]), net(nodes[1])})].append(name)

    owner = {}
    for film in sorted(films):
        ranked = []
        for nets in groups:
            values = [table[film][one] for one in nets - body]
            if all(value > 0 for value in values):
                ranked.append((len(values), min(values, default=0.0), nets))
        if not ranked:
            raise NetlistError(f"film {film} couples to the terminal nets of no rppd unit")
        ranked.sort(key=lambda key: key[:2], reverse=True)
        best = ranked[0]
        for rival in ranked[1:]:
            if rival[0] == best[0] and rival[1] * MARGIN >= best[1]:
                raise NetlistError(f"film {film} fits units on {' '.join(sorted(best[2]))} and on "
                                   f"{' '.join(sorted(rival[2]))} alike")
        owner[film] = best[2]

    taken = collections.Counter(owner.values())
    wrong = [f"{len(names)} on {' '.join(sorted(nets))} ({' '.join(names)}) take {taken[nets]}"
             for nets, names in groups.items() if taken[nets] != len(names)]
    if wrong:
        raise NetlistError(f"films and rppd units do not pair up: {'; '.join(wrong)}")

    # Films of units on the same nets are dealt out in netlist order, so a dummy's
    # film may land on the pieces of another dummy.
    pending = {nets: list(names) for nets, names in groups.items()}
    return {film: units[pending[owner[film]].pop(0)][:2] for film in sorted(films)}


# -----------------------------------------------------------------------------
# moving
# -----------------------------------------------------------------------------


def move(capacitors, terminals):
    """Capacitors between node pairs after the move, with the count and sum of those dropped."""
    moved = collections.defaultdict(float)
    dropped = [0, 0.0]

    def add(first, second, value):
        if first == second:
            dropped[0] += 1
            dropped[1] += value
        else:
            moved[tuple(sorted((first, second)))] += value

    for _, first, second, value in capacitors:
        ends = [terminals.get(first, (first,)), terminals.get(second, (second,))]
        if len(ends[0]) == 1 and len(ends[1]) == 1:
            continue
        share = value / (len(ends[0]) * len(ends[1]))
        for one in ends[0]:
            for other in ends[1]:
                add(one, other, share)
    return moved, dropped


def rewrite(source, target):
    lines, units, capacitors, wires, holds = read(source)
    films = films_of(units, wires, holds)
    terminals = assign(units, films, coupling(films, capacitors))
    moved, dropped = move(capacitors, terminals)
    gone = set(holds) | {line_number for line_number, first, second, _ in capacitors
                         if first in films or second in films}

    out = [f"* Generated by layout/film_caps.py from {source}, not to be edited.",
           "* Each rppd film's capacitance is moved onto its unit's terminals, and its hold to ground left out."]
    for line_number, line in enumerate(lines, 1):
        if line.lower().startswith(".ends"):
            out += [f"Cfilm{index} {first} {second} {value:.9g}"
                    for index, ((first, second), value) in enumerate(moved.items())]
        if line_number not in gone:
            out.append(line)

    target = pathlib.Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(out) + "\n")

    total = sum(value for _, first, second, value in capacitors if first in films or second in films)
    print(f"film_caps: {len(films)} films of {len(units)} rppd units, {total * 1e15:.1f} fF moved onto "
          f"their terminals, {dropped[0]} shares of {dropped[1] * 1e15:.2f} fF from a node to itself dropped, "
          f"{len(holds)} 1e15 Ohm holds dropped, wrote {target}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", nargs="?", default=SOURCE, help="netlist of signoff extract")
    parser.add_argument("target", nargs="?", default=TARGET, help="netlist to write")
    options = parser.parse_args()
    try:
        rewrite(options.source, options.target)
    except NetlistError as error:
        sys.exit(f"film_caps: {error}")


if __name__ == "__main__":
    main()
