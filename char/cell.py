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
class Cell:
    name: str
    sites: int
    inputs: list
    output: str
    next_state: str
    state_node: str
    ports: list

    def area(self):
        return round(self.sites * SITE_AREA_UM2, 4)

    def arcs(self):
        """A to Y rises when the other input is high and falls when it is low."""
        arcs = []
        for pin in self.inputs:
            others = [p for p in self.inputs if p != pin]
            high = "&".join(others)
            low = "&".join("!" + p for p in others)
            arcs.append(Arc(pin, self.output, "rise", high, [{p: 1 for p in others}]))
            arcs.append(Arc(pin, self.output, "fall", low, [{p: 0 for p in others}]))
        return arcs


def read_cell(name):
    path = os.path.join(ROOT, "cells", name, name + ".toml")
    with open(path, "rb") as f:
        data = tomllib.load(f)
    pins = data.get("pins", {})
    inputs = [p for p, kind in pins.items() if kind == "input"]
    outputs = [p for p, kind in pins.items() if kind == "output"]
    if len(outputs) != 1 or len(inputs) != 2 or "next_state" not in data:
        raise CharError("%s: char/ handles two-input C-elements with one output so far" % name)
    return Cell(name, int(data["sites"]), inputs, outputs[0], data["next_state"],
                data.get("state_node", "state"), list(pins))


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
