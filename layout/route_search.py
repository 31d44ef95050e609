import argparse
import math
import pathlib
import random
import re
import sys

import rules

RAILS = {"VGND", "VPWR"}
SITE, MARGIN = rules.read(("site_width", "diff_margin"))
PITCH = 0.44
DEVICE = 0.73
BREAK = 2 * MARGIN


def fail(message):
    sys.exit(f"route_search.py: error: {message}")


# NETLIST
# A gate column is one NMOS and one PMOS of a section (a comment line opens
# a section) that share their gate net.
def read_columns(path):
    if not path.is_file():
        raise ValueError(f"{path} does not exist")
    sections = []
    devices = 0
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("*"):
            sections.append({"nfet": {}, "pfet": {}})
        elif words[0].upper().startswith("XM"):
            if len(words) < 6 or not sections:
                raise ValueError(f"unreadable device line: {line.strip()}")
            drain, gate, source, model = words[1], words[2], words[3], words[5]
            kind = "nfet" if "nfet" in model else "pfet" if "pfet" in model else None
            if kind is None:
                raise ValueError(f"unknown device model in: {line.strip()}")
            if gate in sections[-1][kind]:
                raise ValueError(f"two {kind} devices on gate {gate} in one section")
            sections[-1][kind][gate] = (drain, source)
            devices += 1
    columns = []
    for section in sections:
        if set(section["nfet"]) != set(section["pfet"]):
            raise ValueError(f"unpaired gates in a section: {sorted(set(section['nfet']) ^ set(section['pfet']))}")
        for gate in section["nfet"]:
            columns.append((gate, section["nfet"][gate], section["pfet"][gate]))
    if not columns:
        raise ValueError(f"{path} holds no devices")
    return columns, devices


# ARRANGEMENT
# An arrangement is a list of (column index, N flipped, P flipped). Nodes are
# the contact positions between and beside gates, so a shared contact is one
# position and a break gives two.
def layout_of(columns, arrangement):
    positions = []
    gates = []
    breaks = 0
    previous = None
    for index, flip_n, flip_p in arrangement:
        gate, n_pair, p_pair = columns[index]
        n_left, n_right = n_pair[::-1] if flip_n else n_pair
        p_left, p_right = p_pair[::-1] if flip_p else p_pair
        if previous is None or previous != (n_left, p_left):
            if previous is not None:
                breaks += 1
            positions.append({n_left, p_left})
        gates.append((len(positions) - 0.5, gate))
        positions.append({n_right, p_right})
        previous = (n_right, p_right)
    return positions, gates, breaks


def width_sites(arrangement, breaks):
    chains = breaks + 1
    width = 2 * MARGIN + DEVICE * chains + PITCH * (len(arrangement) - chains) + BREAK * breaks
    return math.ceil(width / SITE - 1e-9)


def spans(positions, gates):
    extent = {}
    for place, nets in enumerate(positions):
        for net in nets - RAILS:
            low, high = extent.get(net, (place, place))
            extent[net] = (min(low, place), max(high, place))
    for place, net in gates:
        low, high = extent.get(net, (place, place))
        extent[net] = (min(low, place), max(high, place))
    return extent


# A net crosses a gate when it has terminals on both sides. The gate's own
# net takes the band track for its pad whether it crosses or not.
def density(columns, arrangement):
    positions, gates, breaks = layout_of(columns, arrangement)
    extent = spans(positions, gates)
    profile = []
    for place, net in gates:
        crossing = sorted(name for name, (low, high) in extent.items() if low < place < high)
        profile.append((net, crossing if net in crossing else crossing + [net]))
    return profile, breaks


def cost(columns, arrangement, tracks):
    profile, breaks = density(columns, arrangement)
    over = sum(max(0, len(nets) - tracks) for _, nets in profile)
    worst = max(len(nets) for _, nets in profile)
    return 100 * over + 30 * worst + width_sites(arrangement, breaks), profile, breaks


# SEARCH
# For a given order the flips that give the fewest breaks come from a pass
# over the four flips of each column, so the annealing moves only the order.
def best_flips(columns, order):
    flips = [(False, False), (False, True), (True, False), (True, True)]

    def ends(index, flip):
        _, n_pair, p_pair = columns[index]
        n_pair = n_pair[::-1] if flip[0] else n_pair
        p_pair = p_pair[::-1] if flip[1] else p_pair
        return (n_pair[0], p_pair[0]), (n_pair[1], p_pair[1])

    table = [{flip: (0, [flip]) for flip in flips}]
    for previous, index in zip(order, order[1:]):
        row = {}
        for flip in flips:
            left, _ = ends(index, flip)
            choices = []
            for before, (count, path) in table[-1].items():
                _, right = ends(previous, before)
                choices.append((count + (right != left), path))
            count, path = min(choices, key=lambda choice: choice[0])
            row[flip] = (count, path + [flip])
        table.append(row)
    _, path = min(table[-1].values(), key=lambda entry: entry[0])
    return [(index, flip[0], flip[1]) for index, flip in zip(order, path)]


def anneal(columns, tracks, steps, seed):
    generator = random.Random(seed)
    current = list(range(len(columns)))
    generator.shuffle(current)
    current_cost = cost(columns, best_flips(columns, current), tracks)[0]
    best, best_cost = list(current), current_cost
    for step in range(steps):
        temperature = 300.0 * (1.0 - step / steps) + 0.5
        trial = list(current)
        move = generator.random()
        i, j = sorted(generator.sample(range(len(trial)), 2))
        if move < 0.35:
            trial[i], trial[j] = trial[j], trial[i]
        elif move < 0.6:
            trial[i:j + 1] = reversed(trial[i:j + 1])
        else:
            item = trial.pop(i)
            trial.insert(j, item)
        trial_cost = cost(columns, best_flips(columns, trial), tracks)[0]
        if trial_cost <= current_cost or generator.random() < math.exp((current_cost - trial_cost) / temperature):
            current, current_cost = trial, trial_cost
            if current_cost < best_cost:
                best, best_cost = list(current), current_cost
    return best_flips(columns, best)


# MET2 SPANS
# Over-full gates are covered greedily by the inner net that crosses the most
# of those still uncovered, and its span runs between its nearest terminals
# either side of them. Pin nets never go on met2.
def met2_spans(columns, arrangement, tracks, pins):
    positions, gates, _ = layout_of(columns, arrangement)
    profile, _ = density(columns, arrangement)
    terminals = {}
    for place, nets in enumerate(positions):
        for net in nets - RAILS:
            terminals.setdefault(net, []).append(place)
    for place, net in gates:
        terminals.setdefault(net, []).append(place)
    over = {place for (place, _), (_, nets) in zip(gates, profile) if len(nets) > tracks}
    crossing = {place: set(nets) for (place, _), (_, nets) in zip(gates, profile)}
    spans = []
    while over:
        candidates = {}
        for place in over:
            for net in crossing[place] - set(pins):
                candidates.setdefault(net, set()).add(place)
        if not candidates:
            break
        net = max(sorted(candidates), key=lambda name: len(candidates[name]))
        covered = candidates[net]
        low = max(t for t in terminals[net] if t < min(covered))
        high = min(t for t in terminals[net] if t > max(covered))
        spans.append((net, low, high))
        over -= {place for place in over if low < place < high and net in crossing[place]}
    return spans


def report(columns, arrangement, tracks):
    total, profile, breaks = cost(columns, arrangement, tracks)
    positions, gates, _ = layout_of(columns, arrangement)
    lines = [f"width {width_sites(arrangement, breaks)} sites, {breaks} breaks, "
             f"worst {max(len(nets) for _, nets in profile)} nets across a gate"]
    for (index, flip_n, flip_p), (place, _), (net, nets) in zip(arrangement, gates, profile):
        gate, n_pair, p_pair = columns[index]
        n_pair = n_pair[::-1] if flip_n else n_pair
        p_pair = p_pair[::-1] if flip_p else p_pair
        mark = " over" if len(nets) > tracks else ""
        lines.append(f"{place:5.1f} {gate:6} N {n_pair[0]}|{n_pair[1]:6} P {p_pair[0]}|{p_pair[1]:6} "
                     f"{len(nets)} {' '.join(nets)}{mark}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Search gate orders of a cell for nets across each gate.")
    parser.add_argument("netlist", type=pathlib.Path)
    parser.add_argument("--tracks", type=int, default=5)
    parser.add_argument("--steps", type=int, default=20000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--pins", default="A1 A0 B1 B0 CI1 CI0 S1 S0 CO1 CO0",
                        help="nets that never go on met2")
    args = parser.parse_args(argv)
    try:
        columns, devices = read_columns(args.netlist)
    except ValueError as error:
        fail(str(error))
    print(f"{devices} devices in {len(columns)} gate columns")
    arrangement = anneal(columns, args.tracks, args.steps, args.seed)
    print(report(columns, arrangement, args.tracks))
    for net, low, high in met2_spans(columns, arrangement, args.tracks, args.pins.split()):
        print(f"met2 span: {net} from position {low} to {high}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
