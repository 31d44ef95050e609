import argparse
import os
import re
import sys

from .cell import LOADS_PF, PDK_ROOT, ROOT, SLEWS_NS, CharError

KIT_LIB = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
CORNERS = (("tt", "chime_tt_025C_1v80", "sky130_fd_sc_hd__tt_025C_1v80"),
           ("ss", "chime_ss_100C_1v60", "sky130_fd_sc_hd__ss_100C_1v60"))
POINTS = ((1, 1), (3, 3), (5, 5), (1, 5), (5, 1))
AREA_A222OI_INV = 13.76


# LIBERTY READER
class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def children(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]

    def child(self, kind, name=None):
        found = self.children(kind, name)
        if len(found) != 1:
            raise CharError("%s %s: %d groups %s %s" % (self.kind, self.args, len(found), kind, name or ""))
        return found[0]

    def number(self, name):
        if name not in self.attributes:
            raise CharError("%s %s: no attribute %s" % (self.kind, self.args, name))
        return float(self.attributes[name])


TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([A-Za-z0-9_.+\-!&|\[\]]+)|([(){};:,]))')


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    position = 0
    while True:
        match = TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                line = text.count("\n", 0, position) + 1
                raise CharError("Liberty: unreadable text at line %d: %r" % (line, text[position:position + 30]))
            return
        position = match.end()
        quoted, word, mark = match.groups()
        yield quoted[1:-1] if quoted is not None else word if word is not None else mark


def parse(text):
    stream = list(tokens(text))
    k = 0

    def expect(mark):
        nonlocal k
        if k >= len(stream) or stream[k] != mark:
            raise CharError("Liberty: expected %r, found %r" % (mark, stream[k] if k < len(stream) else "end"))
        k += 1

    def body(group):
        nonlocal k
        while True:
            if k >= len(stream):
                raise CharError("Liberty: group %s %s has no end" % (group.kind, group.args))
            if stream[k] == "}":
                k += 1
                return group
            name = stream[k]
            k += 1
            if stream[k] == ":":
                k += 1
                group.attributes[name] = stream[k]
                k += 1
                expect(";")
                continue
            expect("(")
            args = []
            while stream[k] != ")":
                if stream[k] != ",":
                    args.append(stream[k])
                k += 1
            k += 1
            if k < len(stream) and stream[k] == "{":
                k += 1
                group.groups.append(body(Group(name, args)))
            else:
                group.complex[name] = args
                if k < len(stream) and stream[k] == ";":
                    k += 1

    try:
        expect("library")
        expect("(")
        name = stream[k]
        k += 1
        expect(")")
        expect("{")
        library = body(Group("library", [name]))
    except IndexError:
        raise CharError("Liberty: the text ends inside a statement")
    if k != len(stream):
        raise CharError("Liberty: text after the library group")
    return library


def read_library(path):
    with open(path) as f:
        return parse(f.read())


def floats(values):
    return [float(v) for v in ",".join(values).split(",")]


def bracket(index, value, what):
    if not index[0] * (1 - 1e-6) <= value <= index[-1] * (1 + 1e-6):
        raise CharError("%s %g lies outside %g to %g" % (what, value, index[0], index[-1]))
    for i in range(len(index) - 1):
        if value <= index[i + 1]:
            return i, (value - index[i]) / (index[i + 1] - index[i])
    return len(index) - 2, 1.0


class Table:
    def __init__(self, group):
        if "index_1" not in group.complex or "index_2" not in group.complex:
            raise CharError("table %s %s has no index" % (group.kind, group.args))
        self.slews = floats(group.complex["index_1"])
        self.loads = floats(group.complex["index_2"])
        rows = [floats([row]) for row in group.complex["values"]]
        if len(rows) != len(self.slews) or any(len(r) != len(self.loads) for r in rows):
            raise CharError("table %s %s is not %d x %d" % (group.kind, group.args, len(self.slews), len(self.loads)))
        self.rows = rows

    def __call__(self, slew, load):
        i, u = bracket(self.slews, slew, "slew")
        j, v = bracket(self.loads, load, "load")
        r = self.rows
        return ((1 - u) * (1 - v) * r[i][j] + u * (1 - v) * r[i + 1][j]
                + (1 - u) * v * r[i][j + 1] + u * v * r[i + 1][j + 1])


def pin_energy(cell, name, edge, slew):
    """Input pin energy of one edge; a pin with no internal_power group draws none."""
    groups = cell.child("pin", name).children("internal_power")
    if not groups:
        return 0.0
    if len(groups) != 1:
        raise CharError("%s pin %s: %d internal_power groups" % (cell.args[0], name, len(groups)))
    table = groups[0].child(edge + "_power")
    slews = floats(table.complex["index_1"])
    values = floats(table.complex["values"])
    if len(values) != len(slews):
        raise CharError("%s pin %s: %s_power is not %d long" % (cell.args[0], name, edge, len(slews)))
    i, u = bracket(slews, slew, "slew")
    return (1 - u) * values[i] + u * values[i + 1]


# CELL VIEWS
class Arcs:
    """Delay, transition and output energy of one related pin, picked by when where the cell has several."""

    def __init__(self, cell, output, pin, when=None):
        out = cell.child("pin", output)
        def pick(kind):
            found = [g for g in out.children(kind) if g.attributes.get("related_pin") == pin
                     and (when is None or g.attributes.get("when") == when)]
            if len(found) != 1:
                raise CharError("%s: %d %s groups for pin %s when %s" % (cell.args[0], len(found), kind, pin, when))
            return found[0]
        self.timing = pick("timing")
        self.power = pick("internal_power")

    def table(self, name):
        return Table(self.timing.child(name))

    def energy(self, name):
        return Table(self.power.child(name))


class View:
    """One output edge of a cell as seen from outside: delay, slew and internal energy at (slew, load)."""

    def __init__(self, delay, slew, energy):
        self.delay, self.slew, self.energy = delay, slew, energy


def ours(library):
    cell = library.child("cell", "chime_c2_1")
    rise, fall = Arcs(cell, "Y", "A", "B"), Arcs(cell, "Y", "A", "!B")
    return {
        "area": cell.number("area"),
        "capacitance": cell.child("pin", "A").number("capacitance"),
        "leakage": cell.number("cell_leakage_power"),
        "rise": View(rise.table("cell_rise"), rise.table("rise_transition"), rise.energy("rise_power")),
        "fall": View(fall.table("cell_fall"), fall.table("fall_transition"), fall.energy("fall_power")),
    }


def maj3(library):
    """maj3_1 with X fed back to C, so that X also carries C's pin capacitance."""
    cell = library.child("cell", "sky130_fd_sc_hd__maj3_1")
    feedback = cell.child("pin", "C").number("capacitance")
    vdd = library.number("nom_voltage")
    arcs = Arcs(cell, "X", "A")

    # The kit leaves the load's charge out of its output energy, so the fed-back
    # pin's charge (on the rising edge) and its input energy are added here.
    def view(edge, delay, slew, energy):
        charge = feedback * vdd * vdd if edge == "rise" else 0.0
        return View(lambda s, c: delay(s, c + feedback), lambda s, c: slew(s, c + feedback),
                    lambda s, c: energy(s, c + feedback) + charge
                    + pin_energy(cell, "C", edge, slew(s, c + feedback)))
    return {
        "area": cell.number("area"),
        "capacitance": cell.child("pin", "A").number("capacitance"),
        "leakage": cell.number("cell_leakage_power"),
        "rise": view("rise", arcs.table("cell_rise"), arcs.table("rise_transition"), arcs.energy("rise_power")),
        "fall": view("fall", arcs.table("cell_fall"), arcs.table("fall_transition"), arcs.energy("fall_power")),
    }


def a222oi_inv(library):
    """a222oi_1 driving inv_1, the inverter's output Y fed back to B2 and C2.

    Our A goes to A1 and B1 and our B to A2 and C1. Y rises through A1 (A1 and A2
    open the first branch) and falls through B1 (B1 closes the last branch).
    """
    gate = library.child("cell", "sky130_fd_sc_hd__a222oi_1")
    inverter = library.child("cell", "sky130_fd_sc_hd__inv_1")
    pin = lambda name: gate.child("pin", name).number("capacitance")
    feedback = pin("B2") + pin("C2")
    inner = inverter.child("pin", "A").number("capacitance")
    up, down = Arcs(gate, "Y", "A1"), Arcs(gate, "Y", "B1")
    inv = Arcs(inverter, "Y", "A")
    vdd = library.number("nom_voltage")

    # Both inner nets are charged once a cycle: the fed-back Y as Y rises and the
    # a222oi_1 output as Y falls.
    def view(first, first_edge, second_edge):
        gate_delay, gate_slew = first.table("cell_" + first_edge), first.table(first_edge + "_transition")
        gate_energy = first.energy(first_edge + "_power")
        inv_delay, inv_slew = inv.table("cell_" + second_edge), inv.table(second_edge + "_transition")
        inv_energy = inv.energy(second_edge + "_power")
        charge = (feedback if second_edge == "rise" else inner) * vdd * vdd

        def energy(s, c):
            middle = gate_slew(s, inner)
            end = inv_slew(middle, c + feedback)
            return (gate_energy(s, inner) + inv_energy(middle, c + feedback) + charge
                    + pin_energy(inverter, "A", first_edge, middle)
                    + pin_energy(gate, "B2", second_edge, end) + pin_energy(gate, "C2", second_edge, end))

        return View(lambda s, c: gate_delay(s, inner) + inv_delay(gate_slew(s, inner), c + feedback),
                    lambda s, c: inv_slew(gate_slew(s, inner), c + feedback), energy)

    leakage = gate.number("cell_leakage_power") + inverter.number("cell_leakage_power")
    return {
        "area": gate.number("area") + inverter.number("area"),
        "capacitance": pin("A1") + pin("B1"),
        "leakage": leakage,
        "rise": view(up, "fall", "rise"),
        "fall": view(down, "rise", "fall"),
    }


# COMPARISON
def figures(cell, slew, load):
    rise, fall = cell["rise"], cell["fall"]
    return {
        "delay_rise": rise.delay(slew, load),
        "delay_fall": fall.delay(slew, load),
        "slew_rise": rise.slew(slew, load),
        "slew_fall": fall.slew(slew, load),
        "energy": rise.energy(slew, load) + fall.energy(slew, load),
    }


def compare(corner, ours_path, kit_path):
    mine = ours(read_library(ours_path))
    kit = read_library(kit_path)
    others = (("maj3_1", maj3(kit)), ("a222oi_1+inv_1", a222oi_inv(kit)))
    lines = ["corner %s: %s against %s" % (corner, os.path.relpath(ours_path, ROOT), kit_path)]
    for name in ("area", "capacitance", "leakage"):
        lines.append("  %-11s ours %10.6g  %s" % (name, mine[name], "  ".join(
            "%s %10.6g ratio %.3g" % (other, cell[name], mine[name] / cell[name]) for other, cell in others)))
    for i, j in POINTS:
        slew, load = SLEWS_NS[i], LOADS_PF[j]
        values = figures(mine, slew, load)
        kit_values = [(other, figures(cell, slew, load)) for other, cell in others]
        lines.append("  point slew %.6g ns load %.6g pF (index %d, %d)" % (slew, load, i, j))
        for name, value in values.items():
            lines.append("    %-10s ours %9.5f  %s" % (name, value, "  ".join(
                "%s %9.5f ratio %.3f" % (other, v[name], value / v[name]) for other, v in kit_values)))
    return lines


def main():
    parser = argparse.ArgumentParser(prog="python3 -m char.kit_compare")
    parser.add_argument("--lib", default=os.path.join(ROOT, "lib"), help="folder of our Liberty files")
    args = parser.parse_args()
    try:
        for corner, ours_name, kit_name in CORNERS:
            kit_path = os.path.join(KIT_LIB, kit_name + ".lib")
            if not os.path.exists(kit_path):
                print("corner %s: the kit has no %s" % (corner, kit_name))
                continue
            print("\n".join(compare(corner, os.path.join(args.lib, ours_name + ".lib"), kit_path)))
    except (CharError, OSError) as error:
        print("kit_compare: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
