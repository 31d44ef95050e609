import os
import re
import tomllib
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
SITE_AREA_UM2 = 0.46 * 2.04


class CharError(Exception):
    pass


# GRID
# The kit's sky130_fd_sc_hd index for maj3_1, the closest state-free cell to a C-element:
# input slew (20% to 80%) in ns and output load in pF.
SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
LOADS_PF = (0.0005, 0.0013017, 0.0033887, 0.0088218, 0.0229662, 0.0597886, 0.1556496)
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
DELAY_THRESHOLD = 0.5


def ramp_ns(slew_ns):
    """Full 0 to 100% time of the straight ramp whose 20% to 80% time is slew_ns."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


# CORNERS
@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    def library_name(self):
        volts = "%.2f" % self.vdd
        return "chime_%s_%03dC_%sv%s" % (self.process, round(self.temp), volts[0], volts[2:])


def read_corners(limits=os.path.join(ROOT, "signoff", "chime.limits.toml")):
    with open(limits, "rb") as f:
        data = tomllib.load(f)
    corners = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in data.get("corner", [])]
    if not corners:
        raise CharError("no [[corner]] in %s" % limits)
    return corners


# CELLS
@dataclass
class Arc:
    """One input to output arc in one output direction, with the side states its when allows."""
    pin: str
    output: str
    direction: str
    when: str
    side_states: list = field(default_factory=list)


@dataclass
class Run:
    """One transient per grid point: related pin edges at phases rise and fall, other inputs held
    at levels or stepped by sequence, and optionally the charge of a pin over its own edges."""
    key: str
    pin: str
    output: str
    levels: dict
    sequence: dict
    rise: int
    fall: int
    charge: tuple = None
    side_state: dict = field(default_factory=dict)
    whens: dict = field(default_factory=lambda: {"rise": "", "fall": ""})

    def phases(self):
        return max([self.fall] + [f for _, f in self.sequence.values()]) + 1

    def measures(self):
        names = []
        if self.output:
            names += ["delay_rise", "slew_rise", "delay_fall", "slew_fall", "supply_rise", "supply_fall"]
        if self.charge:
            names += ["side_pin_rise", "side_pin_fall", "side_supply_rise", "side_supply_fall"]
        return tuple(names)


def truth(expression, levels):
    """Value of a Liberty style expression (! & | ^ and parentheses) at levels, a map of pin to 0 or 1."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z_0-9]*|[!&|^()01]|\S", expression)
    words = {"!": " not ", "&": " and ", "|": " or ", "^": " != ", "(": "(", ")": ")", "0": " False ", "1": " True "}
    text = []
    for token in tokens:
        if token in words:
            text.append(words[token])
        elif token in levels:
            text.append(" %s " % bool(levels[token]))
        else:
            raise CharError("unknown name %r in %r" % (token, expression))
    try:
        return bool(eval("".join(text), {"__builtins__": {}}))
    except SyntaxError:
        raise CharError("cannot read %r" % expression)


def level_text(levels):
    return "&".join(p if v else "!" + p for p, v in levels.items())


@dataclass
class Cell:
    name: str
    sites: int
    inputs: list
    outputs: list
    ports: list
    kind: str
    logic: dict = field(default_factory=dict)
    next_state: str = ""
    state_node: str = "state"
    legal: str = "1"
    description: str = ""
    rails: dict = field(default_factory=dict)

    @property
    def output(self):
        return self.outputs[0]

    def area(self):
        return round(self.sites * SITE_AREA_UM2, 4)

    def is_legal(self, levels):
        return truth(self.legal, levels)

    def arcs(self):
        if self.kind == "c_element":
            return self.c_element_arcs()
        return [Arc(r.pin, r.output, d, "", [r.side_state]) for r in self.runs() if r.output for d in ("rise", "fall")]

    def c_element_arcs(self):
        """A to Y rises when the other input is high and falls when it is low."""
        arcs = []
        for pin in self.inputs:
            others = [p for p in self.inputs if p != pin]
            high = "&".join(others)
            low = "&".join("!" + p for p in others)
            arcs.append(Arc(pin, self.output, "rise", high, [{p: 1 for p in others}]))
            arcs.append(Arc(pin, self.output, "fall", low, [{p: 0 for p in others}]))
        return arcs

    def side_states(self, pin, output):
        """Legal levels of the other inputs at which pin moves output, in a fixed order."""
        others = [p for p in self.inputs if p != pin]
        states = []
        for code in range(2 ** len(others)):
            side = {p: (code >> (len(others) - 1 - k)) & 1 for k, p in enumerate(others)}
            low, high = dict(side, **{pin: 0}), dict(side, **{pin: 1})
            if not (self.is_legal(low) and self.is_legal(high)):
                continue
            before, after = truth(self.logic[output], low), truth(self.logic[output], high)
            if before == after:
                continue
            if before:
                raise CharError("%s: %s to %s is negative unate, which char/ does not handle" % (self.name, pin, output))
            states.append(side)
        return states

    def runs(self):
        if self.kind == "c_element":
            runs = []
            for pin in self.inputs:
                side = [p for p in self.inputs if p != pin][0]
                runs.append(Run(pin, pin, self.output, {}, {side: (1, 3)}, 2, 4, (side, 1, 3)))
            return runs

        if self.kind == "register":
            return self.register_runs()

        # One run per arc and side state, then one per input with the others low
        runs = []
        for output in self.outputs:
            for pin in self.inputs:
                for k, side in enumerate(self.side_states(pin, output)):
                    runs.append(Run("%s_%s_%d" % (pin, output, k), pin, output, side, {}, 1, 3, None, side))
        for pin in self.inputs:
            quiet = {p: 0 for p in self.inputs if p != pin}
            if not (self.is_legal(dict(quiet, **{pin: 0})) and self.is_legal(dict(quiet, **{pin: 1}))):
                raise CharError("%s: %s cannot move with the other inputs low" % (self.name, pin))
            runs.append(Run("%s_quiet" % pin, pin, None, quiet, {}, 1, 3, (pin, 1, 3)))
        return runs

    def register_runs(self):
        """Each rail as a C-element of its data pin and the enable, with the other data pins low,
        once loading the rail and once loading each output that is not a rail."""
        runs = []
        for loaded in [None] + [o for o in self.outputs if o not in self.rails]:
            for rail, (data, enable) in self.rails.items():
                output = loaded or rail
                quiet = {p: 0 for p in self.inputs if p not in (data, enable)}
                charge = not loaded
                runs.append(Run("%s_%s" % (data, output), data, output, quiet, {enable: (1, 3)}, 2, 4,
                                (enable, 1, 3) if charge else None, whens={"rise": enable, "fall": "!" + enable}))
                fall = "&".join("!" + p for p in self.inputs if p != enable) if loaded else "!" + data
                runs.append(Run("%s_%s_%s" % (enable, rail, output), enable, output, quiet, {data: (1, 3)}, 2, 4,
                                (data, 1, 3) if charge else None, whens={"rise": data, "fall": fall}))
        return runs

    def output_levels(self, levels):
        if self.kind == "combinational":
            return {o: int(truth(self.logic[o], levels)) for o in self.outputs}
        rails = {}
        for rail, (data, enable) in self.rails.items():
            # A rail whose inputs differ holds, and is taken low as after a spacer
            rails[rail] = levels[data] if levels[data] == levels[enable] else 0
        return {o: rails.get(o, int(any(rails.values()))) for o in self.outputs}

    def leakage_states(self):
        """(name, input levels, output levels) of each leakage state; Liberty lists those with a when."""
        if self.kind == "c_element":
            first, second = self.inputs
            return [(name, {first: a, second: b}, {self.output: y}, name != "pin")
                    for name, a, b, y in (("none", 0, 0, 0), ("side", 0, 1, 0), ("both", 1, 1, 1), ("pin", 1, 0, 1))]
        return [(name, levels, self.output_levels(levels), True) for name, levels in self.leakage_levels()]

    def leakage_levels(self):
        """Spacer, then one data state per rail, each the lowest legal input code that raises it alone."""
        spacer = {p: 0 for p in self.inputs}
        chosen = [("spacer", spacer)]
        rails = list(self.rails) or self.outputs
        for output in rails:
            for code in range(1, 2 ** len(self.inputs)):
                levels = {p: (code >> k) & 1 for k, p in enumerate(self.inputs)}
                if not self.is_legal(levels):
                    continue
                outputs = self.output_levels(levels)
                if outputs[output] and sum(outputs[o] for o in rails) == 1:
                    chosen.append(("high_" + output.lower(), levels))
                    break
        return chosen[:3]


def read_cell(name):
    path = os.path.join(ROOT, "cells", name, name + ".toml")
    with open(path, "rb") as f:
        data = tomllib.load(f)
    pins = data.get("pins", {})
    inputs = [p for p, kind in pins.items() if kind == "input"]
    outputs = [p for p, kind in pins.items() if kind == "output"]
    legal = data.get("legal", "1")
    if isinstance(data.get("next_state"), str) and len(outputs) == 1 and len(inputs) == 2:
        return Cell(name, int(data["sites"]), inputs, outputs, list(pins), "c_element",
                    next_state=data["next_state"], state_node=data.get("state_node", "state"), legal=legal,
                    description=data.get("function", ""))
    if isinstance(data.get("logic"), dict) and set(data["logic"]) == set(outputs):
        return Cell(name, int(data["sites"]), inputs, outputs, list(pins), "combinational",
                    logic=dict(data["logic"]), legal=legal, description=data.get("function", ""))
    if isinstance(data.get("next_state"), dict) and set(data["next_state"]) < set(outputs):
        return Cell(name, int(data["sites"]), inputs, outputs, list(pins), "register", legal=legal,
                    description=data.get("function", ""), rails=register_rails(name, data["next_state"], inputs))
    raise CharError("%s: char/ handles C-elements, registers of them and combinational cells so far" % name)


def register_rails(name, next_state, inputs):
    """Data and enable pin of each rail; the enable is the input every rail's next state reads."""
    reads = {rail: [p for p in inputs if re.search(r"\b%s\b" % p, text)] for rail, text in next_state.items()}
    shared = set(inputs)
    for pins in reads.values():
        shared &= set(pins)
    if len(shared) != 1 or any(len(pins) != 2 for pins in reads.values()):
        raise CharError("%s: each rail must read its own data pin and one shared enable" % name)
    enable = shared.pop()
    return {rail: ([p for p in pins if p != enable][0], enable) for rail, pins in reads.items()}


def subckt_ports(text, name):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        tokens = line.split()
        if len(tokens) > 2 and tokens[0].lower() == ".subckt" and tokens[1] == name:
            return [t for t in tokens[2:] if "=" not in t]
    raise CharError("no .subckt %s in the netlist" % name)


def netlist_path(name):
    return os.path.join(ROOT, "build", "extracted", name + ".spice")
