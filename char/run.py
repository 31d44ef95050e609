import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from . import deck, results
from .cell import LOADS_PF, ROOT, SLEWS_NS, CharError, level_text, netlist_path, subckt_ports


@dataclass
class Arc:
    pin: str
    direction: str
    when: str
    delay: list
    slew: list
    energy: list
    output: str = ""


@dataclass
class Corner:
    """Everything the Liberty and Verilog writers need of one cell at one corner."""
    arcs: list
    capacitance: dict
    input_energy: dict
    leakage: dict


def run_ngspice(folder, name):
    # The streams go to separate files, because a warning written between the
    # halves of a result line would garble it.
    log, err_log = os.path.join(folder, name + ".log"), os.path.join(folder, name + ".err")
    for path in (log, err_log):
        if os.path.exists(path):
            os.remove(path)
    with open(log, "w") as out, open(err_log, "w") as err:
        status = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=out, stderr=err).returncode
    if status != 0:
        raise CharError("ngspice exited with %d in %s on %s.sp" % (status, folder, name))
    return open(log, errors="replace").read(), open(err_log, errors="replace").read()


def tables(grid, key, name, scale=1.0, offset=0.0):
    return [[grid[(key, i, j)][name] * scale + offset for j in range(len(LOADS_PF))] for i in range(len(SLEWS_NS))]


def reduce(cell, corner, grid, leakage):
    if cell.kind == "c_element":
        return reduce_c_element(cell, corner, grid, leakage)
    return reduce_runs(cell, corner, grid, leakage)


def reduce_runs(cell, corner, grid, leakage):
    vdd = corner.vdd
    phase = deck.timing(cell)[0] * 1e-9

    # Leakage charge over one phase, from the mean of the listed states, with the
    # sign of the VPWR current the energy integrals use
    leak = -sum(leakage.values()) / len(leakage) / vdd * phase

    def energy(key, direction):
        return [[((-grid[(key, i, j)]["supply_" + direction] + leak) * vdd
                  - (LOADS_PF[j] * 1e-12 * vdd * vdd if direction == "rise" else 0.0)) * 1e12
                 for j in range(len(LOADS_PF))] for i in range(len(SLEWS_NS))]

    # Slowest side state of each arc, direction and when
    arcs = []
    runs = [r for r in cell.runs() if r.output]
    for output in cell.outputs:
        for pin in cell.inputs:
            for direction in ("rise", "fall"):
                whens = list(dict.fromkeys(r.whens[direction] for r in runs if r.pin == pin and r.output == output))
                for when in whens:
                    keys = [r.key for r in runs if (r.pin, r.output, r.whens[direction]) == (pin, output, when)]
                    states = {key: tables(grid, key, "delay_" + direction, 1e9) for key in keys}
                    key = results.slowest(states)
                    arcs.append(Arc(pin, direction, when, states[key], tables(grid, key, "slew_" + direction, 1e9),
                                    energy(key, direction), output))

    # Charge of a pin moving while no output does, at the fastest side ramp
    capacitance, input_energy = {}, {}
    for run in cell.runs():
        if not run.charge or run.charge[0] in capacitance:
            continue
        pin = run.charge[0]
        values = grid[(run.key, 0, 0)]
        capacitance[pin] = (-values["side_pin_rise"] / vdd * 1e12, values["side_pin_fall"] / vdd * 1e12)
        input_energy[pin] = ((-values["side_supply_rise"] + leak) * vdd * 1e12,
                             (-values["side_supply_fall"] + leak) * vdd * 1e12)
        for value in capacitance[pin]:
            if value <= 0:
                raise CharError("%s: pin %s capacitance %g pF" % (cell.name, pin, value))
    missing = [p for p in cell.inputs if p not in capacitance]
    if missing:
        raise CharError("%s: no charge run for %s" % (cell.name, " ".join(missing)))

    leakage_nw = {level_text(levels): leakage[name] * 1e9 for name, levels, _, listed in cell.leakage_states() if listed}
    return Corner(arcs, capacitance, input_energy, leakage_nw)


def reduce_c_element(cell, corner, grid, leakage):
    vdd = corner.vdd
    phase = deck.PHASE_NS * 1e-9
    first, second = cell.inputs

    # Leakage charge over one phase, from the mean of the states on either side, with
    # the sign of the VPWR current the energy integrals use
    def leak(before, after):
        return -(leakage[before] + leakage[after]) / 2 / vdd * phase

    arcs = []
    capacitance, input_energy = {}, {}
    for arc in cell.arcs():
        if arc.direction == "rise":
            states = {str(arc.side_states[0]): tables(grid, arc.pin, "delay_rise", 1e9)}
            energy = [[((-grid[(arc.pin, i, j)]["supply_rise"] + leak("side", "both")) * vdd
                        - LOADS_PF[j] * 1e-12 * vdd * vdd) * 1e12 for j in range(len(LOADS_PF))]
                      for i in range(len(SLEWS_NS))]
            delay = states[results.slowest(states)]
            arcs.append(Arc(arc.pin, "rise", arc.when, delay, tables(grid, arc.pin, "slew_rise", 1e9), energy,
                            cell.output))
        else:
            states = {str(arc.side_states[0]): tables(grid, arc.pin, "delay_fall", 1e9)}
            energy = [[(-grid[(arc.pin, i, j)]["supply_fall"] + leak("pin", "none")) * vdd * 1e12
                       for j in range(len(LOADS_PF))] for i in range(len(SLEWS_NS))]
            delay = states[results.slowest(states)]
            arcs.append(Arc(arc.pin, "fall", arc.when, delay, tables(grid, arc.pin, "slew_fall", 1e9), energy,
                            cell.output))

    # Side pin charge at the fastest, lightest point
    for pin, side in ((first, second), (second, first)):
        values = grid[(pin, 0, 0)]
        capacitance[side] = (-values["side_pin_rise"] / vdd * 1e12, values["side_pin_fall"] / vdd * 1e12)
        input_energy[side] = ((-values["side_supply_rise"] + leak("none", "side")) * vdd * 1e12,
                              (-values["side_supply_fall"] + leak("both", "pin")) * vdd * 1e12)
        for value in capacitance[side]:
            if value <= 0:
                raise CharError("%s: pin %s capacitance %g pF" % (cell.name, side, value))

    # Leakage states, named from the first input's point of view
    leakage_nw = {
        "!%s&!%s" % (first, second): leakage["none"] * 1e9,
        "%s&%s" % (first, second): leakage["both"] * 1e9,
        "!%s&%s" % (first, second): leakage["side"] * 1e9,
    }
    return Corner(arcs, capacitance, input_energy, leakage_nw)


def run_job(cell, corner):
    source = netlist_path(cell.name)
    if not os.path.exists(source):
        raise CharError("no extracted netlist %s; run signoff extract first" % source)
    text = open(source).read()
    folder = os.path.join(ROOT, "build", "char", cell.name, corner.name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(deck.SPICEINIT)
    with open(os.path.join(folder, cell.name + ".spice"), "w") as f:
        f.write(text)
    ports = subckt_ports(text, cell.name)
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write(deck.deck_text(cell, corner, ports, cell.name + ".spice"))
    with open(os.path.join(folder, "leakage.sp"), "w") as f:
        f.write(deck.leakage_text(cell, corner, ports, cell.name + ".spice"))

    leakage = results.parse_leakage(*run_ngspice(folder, "leakage"), cell.leakage_states(), corner.vdd)
    grid = results.parse_log(*run_ngspice(folder, "deck"), deck.points(cell))
    return reduce(cell, corner, grid, leakage)


def run_jobs(jobs, parallel):
    """Results by (cell name, corner name); any failed job raises after all have ended."""
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = {(cell.name, corner.name): pool.submit(run_job, cell, corner) for cell, corner in jobs}
    failures = []
    done = {}
    for key, future in futures.items():
        try:
            done[key] = future.result()
        except (CharError, OSError) as error:
            failures.append("%s at %s: %s" % (key[0], key[1], error))
    if failures:
        raise CharError("\n".join(failures))
    return done
