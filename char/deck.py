from .cell import DELAY_THRESHOLD, LOADS_PF, MODELS, SLEW_HIGH, SLEW_LOW, SLEWS_NS, CharError, ramp_ns

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
PHASE_NS = 20.0
MAX_STEP_PS = 20
SIDE_RAMP_NS = 0.05
# The falling edge of the related pin is set a little off 4 phases, because with a
# 2.5 ns ramp ngspice stopped on a too small time step exactly there.
OFFSET_NS = 0.013

GRID_MEASURES = (
    "delay_rise", "slew_rise", "delay_fall", "slew_fall",
    "supply_rise", "supply_fall", "side_pin_rise", "side_pin_fall", "side_supply_rise", "side_supply_fall",
)

# Leakage states as (name, first input, second input, output), named from the first
# input's point of view. A state with the inputs apart holds the output of the state
# before it in the arc sequence: none, side, both, pin.
LEAK_STATES = (("none", 0, 0, 0), ("side", 0, 1, 0), ("both", 1, 1, 1), ("pin", 1, 0, 1))
LEAK_MEASURES = tuple(prefix + name for name, *_ in LEAK_STATES for prefix in ("leak_", "out_"))
SUPPLY_LEVELS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}


def sources(cell, pin, vdd, ramp, phase):
    """Pulse sources for the arcs of pin: the other input rises, pin rises, the other falls, pin falls."""
    lines = []
    for name in cell.inputs:
        if name == pin:
            lines.append("alter @v%s[pulse] = [ 0 %g %gn %gn %gn %gn %gn ]"
                         % (name.lower(), vdd, 2 * phase, ramp, ramp, 2 * phase - ramp + OFFSET_NS, 10 * phase))
        else:
            lines.append("alter @v%s[pulse] = [ 0 %g %gn %gn %gn %gn %gn ]"
                         % (name.lower(), vdd, phase, SIDE_RAMP_NS, SIDE_RAMP_NS,
                            2 * phase - SIDE_RAMP_NS, 10 * phase))
    return lines


def measures(cell, pin, vdd, phase, names):
    side = [p for p in cell.inputs if p != pin][0].lower()
    pin, out = pin.lower(), cell.output.lower()
    t = phase
    half, low, high = DELAY_THRESHOLD * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    every = [
        "meas tran delay_rise trig v(%s) val=%g rise=1 targ v(%s) val=%g rise=1" % (pin, half, out, half),
        "meas tran slew_rise trig v(%s) val=%g rise=1 targ v(%s) val=%g rise=1" % (out, low, out, high),
        "meas tran delay_fall trig v(%s) val=%g fall=1 targ v(%s) val=%g fall=1" % (pin, half, out, half),
        "meas tran slew_fall trig v(%s) val=%g fall=1 targ v(%s) val=%g fall=1" % (out, high, out, low),
        "meas tran supply_rise integ i(vpwr) from=%gn to=%gn" % (2 * t, 3 * t),
        "meas tran supply_fall integ i(vpwr) from=%gn to=%gn" % (4 * t, 5 * t),
        "meas tran side_pin_rise integ i(v%s) from=%gn to=%gn" % (side, t, 2 * t),
        "meas tran side_pin_fall integ i(v%s) from=%gn to=%gn" % (side, 3 * t, 4 * t),
        "meas tran side_supply_rise integ i(vpwr) from=%gn to=%gn" % (t, 2 * t),
        "meas tran side_supply_fall integ i(vpwr) from=%gn to=%gn" % (3 * t, 4 * t),
    ]
    lines = [line for line in every if line.split()[2] in names]
    return lines + ["print %s" % name for name in names]


def deck_text(cell, corner, ports, netlist_name):
    if set(ports) != set(cell.ports):
        raise CharError("%s: netlist ports %s, cell ports %s" % (cell.name, " ".join(ports), " ".join(cell.ports)))
    nets = {p: p.lower() for p in cell.inputs + [cell.output]}
    nets.update({"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr"})
    missing = [p for p in ports if p not in nets]
    if missing:
        raise CharError("%s: no net for ports %s" % (cell.name, " ".join(missing)))

    loads = " ".join("%.6gp" % c for c in LOADS_PF)
    lines = [
        "* %s characterisation at %s" % (cell.name, corner.name),
        ".lib %s %s" % (MODELS, corner.process),
        ".include %s" % netlist_name,
        ".temp %g" % corner.temp,
        "vpwr vpwr 0 %g" % corner.vdd,
    ]
    lines += ["v%s %s 0 pulse(0 %g 1n 0.1n 0.1n 1n 100n)" % (p.lower(), p.lower(), corner.vdd) for p in cell.inputs]
    lines += ["xcell %s %s" % (" ".join(nets[p] for p in ports), cell.name),
              "cload %s 0 1f" % cell.output.lower(),
              ".control"]

    # Grid walk, one block per related pin and slew
    for pin in cell.inputs:
        for slew in SLEWS_NS:
            ramp = ramp_ns(slew)
            lines += ["foreach load %s" % loads]
            lines += sources(cell, pin, corner.vdd, ramp, PHASE_NS)
            lines += ["alter cload = $load",
                      "tran 1p %gn 0 %gp" % (5 * PHASE_NS, MAX_STEP_PS),
                      "echo CHAR_POINT %s %.6gn $load" % (pin, ramp)]
            lines += measures(cell, pin, corner.vdd, PHASE_NS, GRID_MEASURES)
            lines += ["echo CHAR_DONE", "destroy all", "end"]

    lines += ["echo CHAR_FINISHED", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_text(cell, corner, ports, netlist_name):
    """One operating point over a copy of the cell per state, each with a source on every port but the output."""
    if set(ports) != set(cell.ports):
        raise CharError("%s: netlist ports %s, cell ports %s" % (cell.name, " ".join(ports), " ".join(cell.ports)))
    first, second = cell.inputs
    output = cell.output.lower()
    unknown = [p for p in ports if p not in SUPPLY_LEVELS and p not in cell.inputs and p != cell.output]
    if unknown:
        raise CharError("%s: no level for ports %s" % (cell.name, " ".join(unknown)))

    lines = [
        "* %s leakage at %s" % (cell.name, corner.name),
        ".lib %s %s" % (MODELS, corner.process),
        ".include %s" % netlist_name,
        ".temp %g" % corner.temp,
    ]
    control = []
    for k, (name, first_level, second_level, held) in enumerate(LEAK_STATES):
        levels = dict(SUPPLY_LEVELS)
        levels.update({first: first_level, second: second_level})
        driven = [p for p in ports if p != cell.output]
        lines += [".subckt leak_%s %s" % (name, output),
                  "xcell %s %s" % (" ".join(output if p == cell.output else p.lower() for p in ports), cell.name)]
        lines += ["v%s %s 0 %g" % (p.lower(), p.lower(), levels[p] * corner.vdd) for p in driven]
        lines += [".ends", "x%d %s leak_%s" % (k, output + str(k), name),
                  ".nodeset v(%s%d)=%g" % (output, k, held * corner.vdd)]

        # Power delivered by every source, as signoff sums it
        terms = " ".join("- %g * i(v.x%d.v%s)" % (levels[p] * corner.vdd, k, p.lower()) for p in driven)
        control += ["let leak_%s = %s" % (name, terms), "let out_%s = v(%s%d)" % (name, output, k)]

    lines += [".control", "op", "echo CHAR_LEAKAGE"]
    lines += control
    lines += ["print %s" % name for name in LEAK_MEASURES]
    lines += ["echo CHAR_DONE", "echo CHAR_FINISHED", ".endc", ".end"]
    return "\n".join(lines) + "\n"
