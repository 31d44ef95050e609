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


def parse_log(text, errors, blocks):
    """Values by (run key, slew index, load index), or CharError; blocks lists (key, i, j, names) in deck order."""
    check_finished(text, errors, "ngspice")
    parts = re.split(r"(?m)^(CHAR_POINT .*)$", text)
    grid = {}
    for k in range(1, len(parts), 2):
        header, body = parts[k], parts[k + 1]
        if "CHAR_DONE" not in body:
            raise CharError("%s: block has no end" % header)
        lines = body[:body.index("CHAR_DONE")].splitlines()
        if len(grid) >= len(blocks):
            raise CharError("more grid points than %d" % len(blocks))
        key, i, j, names = blocks[len(grid)]
        fields = header.split()
        if len(fields) != 4 or fields[1] != key:
            raise CharError("%s: expected run %s" % (header, key))
        try:
            load = float(fields[3].rstrip("p"))
        except ValueError:
            raise CharError("%s: garbled load" % header)
        if not math.isclose(load, LOADS_PF[j], rel_tol=1e-4):
            raise CharError("%s: expected run %s load %g pF" % (header, key, LOADS_PF[j]))
        grid[(key, i, j)] = read_block(lines, names, header)
    if len(grid) != len(blocks):
        raise CharError("%d of %d grid points in the output" % (len(grid), len(blocks)))
    return grid


def parse_leakage(text, errors, states, vdd):
    """Leakage power in W by state name; states are (name, inputs, outputs, listed) as Cell.leakage_states gives."""
    check_finished(text, errors, "leakage")
    parts = re.split(r"(?m)^CHAR_LEAKAGE$", text)
    if len(parts) != 2 or "CHAR_DONE" not in parts[1]:
        raise CharError("leakage output has no complete block")
    body = parts[1][:parts[1].index("CHAR_DONE")]
    names = [n for name, _, held, _ in states for n in ["leak_" + name] + ["out_%s_%s" % (name, o.lower()) for o in held]]
    values = read_block(body.splitlines(), names, "leakage")

    # An operating point that fell into the other stored state measures the wrong state
    power = {}
    for name, _, held, _ in states:
        for output, level in held.items():
            measured = values["out_%s_%s" % (name, output.lower())]
            if abs(measured - level * vdd) > 0.1 * vdd:
                raise CharError("leakage state %s: %s at %g V, expected %g V" % (name, output, measured, level * vdd))
        if values["leak_" + name] <= 0:
            raise CharError("leakage state %s: power %g W" % (name, values["leak_" + name]))
        power[name] = values["leak_" + name]
    return power
