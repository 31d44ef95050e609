from .cell import DELAY_THRESHOLD, LOADS_PF, MODELS, SLEW_HIGH, SLEW_LOW, SLEWS_NS, CharError, ramp_ns

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
PHASE_NS = 20.0
MAX_STEP_PS = 20
# A gate output at the lightest load falls in under 20 ps, which a 20 ps step
# reads up to 40% slow, so combinational cells take a finer step over shorter phases.
GATE_PHASE_NS = 10.0
GATE_MAX_STEP_PS = 4


def timing(cell):
    """Phase length in ns and largest time step in ps of the cell's transients."""
    if cell.kind == "c_element":
        return PHASE_NS, MAX_STEP_PS
    return GATE_PHASE_NS, GATE_MAX_STEP_PS
SIDE_RAMP_NS = 0.05
# The falling edge of the related pin is set a little off 4 phases, because with a
# 2.5 ns ramp ngspice stopped on a too small time step exactly there.
OFFSET_NS = 0.013

GRID_MEASURES = (
    "delay_rise", "slew_rise", "delay_fall", "slew_fall",
    "supply_rise", "supply_fall", "side_pin_rise", "side_pin_fall", "side_supply_rise", "side_supply_fall",
)
SUPPLY_LEVELS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}


def sources(cell, run, vdd, ramp, phase):
    """Pulse sources of one run: the related pin and each stepped input rise and fall once, the rest hold."""
    lines = []
    for name in cell.inputs:
        if name == run.pin:
            rise, fall, edge, offset = run.rise, run.fall, ramp, OFFSET_NS
        elif name in run.sequence:
            (rise, fall), edge, offset = run.sequence[name], SIDE_RAMP_NS, 0.0
        else:
            level = run.levels[name] * vdd
            lines.append("alter @v%s[pulse] = [ %g %g 0n %gn %gn %gn %gn ]"
                         % (name.lower(), level, level, SIDE_RAMP_NS, SIDE_RAMP_NS, phase, 10 * phase))
            continue
        lines.append("alter @v%s[pulse] = [ 0 %g %gn %gn %gn %gn %gn ]"
                     % (name.lower(), vdd, rise * phase, edge, edge, (fall - rise) * phase - edge + offset, 10 * phase))
    return lines


def measures(run, vdd, phase):
    pin = run.pin.lower()
    t = phase
    half, low, high = DELAY_THRESHOLD * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    every = []
    if run.output:
        out = run.output.lower()
        every += [
            "meas tran delay_rise trig v(%s) val=%g rise=1 targ v(%s) val=%g rise=1" % (pin, half, out, half),
            "meas tran slew_rise trig v(%s) val=%g rise=1 targ v(%s) val=%g rise=1" % (out, low, out, high),
            "meas tran delay_fall trig v(%s) val=%g fall=1 targ v(%s) val=%g fall=1" % (pin, half, out, half),
            "meas tran slew_fall trig v(%s) val=%g fall=1 targ v(%s) val=%g fall=1" % (out, high, out, low),
            "meas tran supply_rise integ i(vpwr) from=%gn to=%gn" % (run.rise * t, (run.rise + 1) * t),
            "meas tran supply_fall integ i(vpwr) from=%gn to=%gn" % (run.fall * t, (run.fall + 1) * t),
        ]
    if run.charge:
        side, rise, fall = run.charge
        side = side.lower()
        every += [
            "meas tran side_pin_rise integ i(v%s) from=%gn to=%gn" % (side, rise * t, (rise + 1) * t),
            "meas tran side_pin_fall integ i(v%s) from=%gn to=%gn" % (side, fall * t, (fall + 1) * t),
            "meas tran side_supply_rise integ i(vpwr) from=%gn to=%gn" % (rise * t, (rise + 1) * t),
            "meas tran side_supply_fall integ i(vpwr) from=%gn to=%gn" % (fall * t, (fall + 1) * t),
        ]
    return every + ["print %s" % name for name in run.measures()]


def points(cell):
    """Every block the deck prints, in order, as (run key, slew index, load index, measure names)."""
    blocks = []
    for run in cell.runs():
        if run.output:
            blocks += [(run.key, i, j, run.measures()) for i in range(len(SLEWS_NS)) for j in range(len(LOADS_PF))]
        else:
            blocks.append((run.key, 0, 0, run.measures()))
    return blocks


def check_ports(cell, ports):
    if set(ports) != set(cell.ports):
        raise CharError("%s: netlist ports %s, cell ports %s" % (cell.name, " ".join(ports), " ".join(cell.ports)))
    unknown = [p for p in ports if p not in SUPPLY_LEVELS and p not in cell.inputs and p not in cell.outputs]
    if unknown:
        raise CharError("%s: no net for ports %s" % (cell.name, " ".join(unknown)))


def deck_text(cell, corner, ports, netlist_name):
    check_ports(cell, ports)
    nets = {p: p.lower() for p in cell.inputs + cell.outputs}
    nets.update({"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr"})

    loads = " ".join("%.6gp" % c for c in LOADS_PF)
    lines = [
        "* %s characterisation at %s" % (cell.name, corner.name),
        ".lib %s %s" % (MODELS, corner.process),
        ".include %s" % netlist_name,
        ".temp %g" % corner.temp,
        "vpwr vpwr 0 %g" % corner.vdd,
    ]
    lines += ["v%s %s 0 pulse(0 %g 1n 0.1n 0.1n 1n 100n)" % (p.lower(), p.lower(), corner.vdd) for p in cell.inputs]
    lines += ["xcell %s %s" % (" ".join(nets[p] for p in ports), cell.name)]
    lines += ["c%s %s 0 1f" % (p.lower(), p.lower()) for p in cell.outputs]
    lines += [".control"]

    # Grid walk, one block per run and slew
    phase, step = timing(cell)
    for run in cell.runs():
        stop = "tran 1p %gn 0 %gp" % (run.phases() * phase, step)
        if not run.output:
            lines += sources(cell, run, corner.vdd, SIDE_RAMP_NS, phase)
            lines += ["alter c%s = 1f" % p.lower() for p in cell.outputs]
            lines += [stop, "echo CHAR_POINT %s %.6gn %.6gp" % (run.key, SIDE_RAMP_NS, LOADS_PF[0])]
            lines += measures(run, corner.vdd, phase)
            lines += ["echo CHAR_DONE", "destroy all"]
            continue
        for slew in SLEWS_NS:
            ramp = ramp_ns(slew)
            lines += ["foreach load %s" % loads]
            lines += sources(cell, run, corner.vdd, ramp, phase)
            lines += ["alter c%s = 1f" % p.lower() for p in cell.outputs if p != run.output]
            lines += ["alter c%s = $load" % run.output.lower(), stop,
                      "echo CHAR_POINT %s %.6gn $load" % (run.key, ramp)]
            lines += measures(run, corner.vdd, phase)
            lines += ["echo CHAR_DONE", "destroy all", "end"]

    lines += ["echo CHAR_FINISHED", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_measures(cell):
    return tuple(name for state, *_ in cell.leakage_states()
                 for name in ["leak_" + state] + ["out_%s_%s" % (state, o.lower()) for o in cell.outputs])


def leakage_text(cell, corner, ports, netlist_name):
    """One operating point over a copy of the cell per state, each with a source on every port but the outputs."""
    check_ports(cell, ports)
    outputs = [o.lower() for o in cell.outputs]

    lines = [
        "* %s leakage at %s" % (cell.name, corner.name),
        ".lib %s %s" % (MODELS, corner.process),
        ".include %s" % netlist_name,
        ".temp %g" % corner.temp,
    ]
    control = []
    for k, (name, inputs, held, _) in enumerate(cell.leakage_states()):
        levels = dict(SUPPLY_LEVELS)
        levels.update(inputs)
        driven = [p for p in ports if p not in cell.outputs]
        lines += [".subckt leak_%s %s" % (name, " ".join(outputs)),
                  "xcell %s %s" % (" ".join(p.lower() for p in ports), cell.name)]
        lines += ["v%s %s 0 %g" % (p.lower(), p.lower(), levels[p] * corner.vdd) for p in driven]
        lines += [".ends", "x%d %s leak_%s" % (k, " ".join("%s_%d" % (o, k) for o in outputs), name)]
        lines += [".nodeset v(%s_%d)=%g" % (o.lower(), k, held[o] * corner.vdd) for o in cell.outputs]

        # Power delivered by every source, as signoff sums it
        terms = " ".join("- %g * i(v.x%d.v%s)" % (levels[p] * corner.vdd, k, p.lower()) for p in driven)
        control += ["let leak_%s = %s" % (name, terms)]
        control += ["let out_%s_%s = v(%s_%d)" % (name, o, o, k) for o in outputs]

    lines += [".control", "op", "echo CHAR_LEAKAGE"]
    lines += control
    lines += ["print %s" % name for name in leakage_measures(cell)]
    lines += ["echo CHAR_DONE", "echo CHAR_FINISHED", ".endc", ".end"]
    return "\n".join(lines) + "\n"
