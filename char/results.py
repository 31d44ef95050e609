import math
import re

from .cell import LOADS_PF, SLEWS_NS, CharError


def slowest(states):
    """The side state whose delay table has the largest sum; states maps a name to a 2-D table."""
    if not states:
        raise CharError("no side state to pick from")
    return max(states, key=lambda name: sum(sum(row) for row in states[name]))


def lookup(table, slew_ns, load_pf):
    """Bilinear value inside the grid; a point outside the grid is refused, never extrapolated."""
    def bracket(index, value, what):
        if not index[0] <= value <= index[-1]:
            raise CharError("%s %g lies outside the grid %g to %g" % (what, value, index[0], index[-1]))
        for k in range(len(index) - 1):
            if value <= index[k + 1]:
                return k, (value - index[k]) / (index[k + 1] - index[k])
        return len(index) - 2, 1.0

    i, u = bracket(SLEWS_NS, slew_ns, "slew")
    j, v = bracket(LOADS_PF, load_pf, "load")
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def check_errors(errors):
    for line in errors.splitlines():
        if re.search(r"(?i)aborted|too small|no such vector|cannot|not found", line) or (
                line.startswith("Error") and not line.startswith("Error: measure ")):
            raise CharError("ngspice reported: %s" % line.strip())


def read_block(lines, names, where):
    values = {}
    for line in lines:
        failed = re.match(r"^\s*meas\s+\w+\s+(\w+)\s.*failed!\s*$", line)
        if failed:
            raise CharError("%s: measurement %s failed" % (where, failed.group(1)))
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if not match or match.group(1) not in names:
            continue
        try:
            number = float(match.group(2))
        except ValueError:
            raise CharError("%s: garbled value %r for %s" % (where, match.group(2), match.group(1)))
        if not math.isfinite(number):
            raise CharError("%s: value %s for %s" % (where, match.group(2), match.group(1)))
        values[match.group(1)] = number
    missing = [n for n in names if n not in values]
    if missing:
        raise CharError("%s: no value for %s" % (where, " ".join(missing)))
    return values


def check_finished(text, errors, what):
    check_errors(errors)
    if "CHAR_FINISHED" not in text:
        raise CharError("%s output ends before the last block" % what)


def parse_log(text, errors, pins, grid_names):
    """Grid values by (pin, slew index, load index), or CharError."""
    check_finished(text, errors, "ngspice")
    blocks = re.split(r"(?m)^(CHAR_POINT .*)$", text)
    expected = [(pin, i, j) for pin in pins for i in range(len(SLEWS_NS)) for j in range(len(LOADS_PF))]
    grid = {}
    for k in range(1, len(blocks), 2):
        header, body = blocks[k], blocks[k + 1]
        if "CHAR_DONE" not in body:
            raise CharError("%s: block has no end" % header)
        lines = body[:body.index("CHAR_DONE")].splitlines()
        if len(grid) >= len(expected):
            raise CharError("more grid points than %d" % len(expected))
        key = expected[len(grid)]
        _, pin, ramp, load = header.split()
        if pin != key[0] or not math.isclose(float(load.rstrip("p")), LOADS_PF[key[2]], rel_tol=1e-4):
            raise CharError("%s: expected pin %s load %g pF" % (header, key[0], LOADS_PF[key[2]]))
        grid[key] = read_block(lines, grid_names, header)
    if len(grid) != len(expected):
        raise CharError("%d of %d grid points in the output" % (len(grid), len(expected)))
    return grid


def parse_leakage(text, errors, states, vdd):
    """Leakage power in W by state name; states are (name, first, second, output) as in deck.LEAK_STATES."""
    check_finished(text, errors, "leakage")
    blocks = re.split(r"(?m)^CHAR_LEAKAGE$", text)
    if len(blocks) != 2 or "CHAR_DONE" not in blocks[1]:
        raise CharError("leakage output has no complete block")
    body = blocks[1][:blocks[1].index("CHAR_DONE")]
    names = [prefix + state[0] for state in states for prefix in ("leak_", "out_")]
    values = read_block(body.splitlines(), names, "leakage")

    # An operating point that fell into the other stored state measures the wrong state
    power = {}
    for name, _, _, held in states:
        level = values["out_" + name]
        if abs(level - held * vdd) > 0.1 * vdd:
            raise CharError("leakage state %s: output at %g V, expected %g V" % (name, level, held * vdd))
        if values["leak_" + name] <= 0:
            raise CharError("leakage state %s: power %g W" % (name, values["leak_" + name]))
        power[name] = values["leak_" + name]
    return power
