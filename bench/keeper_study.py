#!/usr/bin/env python3
import argparse
import hashlib
import math
import os
import re
import subprocess
import sys
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "keeper_study")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")

WRITE_LIMIT_NS = 5.0
HOLD_LIMIT_PCT = 10.0
DIP_LIMIT_PCT = 40.0
SAMPLES = 30

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
HOLDS = ("low_a", "low_b", "high_a", "high_b")


class StudyError(Exception):
    pass


# CELLS
@dataclass
class Rail:
    output: str
    state: str
    prefix: str


@dataclass
class Cell:
    name: str
    deck: str
    ports: dict
    rails: list


CELLS = {
    "chime_c2_1": Cell(
        "chime_c2_1", "keeper_study_c2_1.sp",
        {"A": "a", "B": "b", "Y": "y", "VGND": "vgnd", "VPWR": "vpwr", "VPB": "vpwr", "VNB": "vgnd"},
        [Rail("Y", "state", "")]),
    "chime_drreg_1": Cell(
        "chime_drreg_1", "keeper_study_drreg_1.sp",
        {"D1": "d1", "D0": "d0", "EN": "en", "Q1": "q1", "Q0": "q0", "V": "v",
         "VGND": "vgnd", "VPWR": "vpwr", "VPB": "vpwr", "VNB": "vgnd"},
        [Rail("Q1", "state1", "q1_"), Rail("Q0", "state0", "q0_")]),
}


# POINTS
@dataclass(frozen=True)
class Point:
    process: str
    vdd: float
    temp: float

    def __str__(self):
        return "%s %.2f V %g C" % (self.process, self.vdd, self.temp)

    def tag(self):
        return "%s_%sV_%gC" % (self.process, ("%.2f" % self.vdd).replace(".", "p"), self.temp)


def all_points():
    points = []
    for process in ("tt", "ss", "ff", "sf", "fs"):
        for vdd in (1.60, 1.95):
            for temp in (-40, 100):
                points.append(Point(process, vdd, temp))
        points.append(Point(process, 1.80, 25))
    return points


def parse_point(text):
    try:
        process, vdd, temp = text.split(":")
        return Point(process, float(vdd), float(temp))
    except ValueError:
        raise StudyError("a point is PROCESS:VDD:TEMP, not %r" % text)


def seed(cell, point):
    key = "%s:%s:%.2f:%g" % (cell, point.process, point.vdd, point.temp)
    return zlib.crc32(key.encode()) % 2147483646 + 1


# NETLISTS
def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_ports(text, cell):
    for line in logical_lines(text):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == cell.lower():
            return [t for t in tokens[2:] if "=" not in t]
    raise StudyError("no .subckt %s in the netlist" % cell)


def find_keepers(lines, cell, rail):
    """Indices of the lines holding a keeper PMOS of one rail inside the cell's subcircuit."""
    found = []
    inside = False
    for index, line in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            inside = len(tokens) > 1 and tokens[1].lower() == cell.lower()
            continue
        if word == ".ends":
            inside = False
            continue
        if not inside or word[0] not in "xm" or len(tokens) < 6:
            continue
        model = tokens[5].lower()
        if "pfet" not in model:
            continue
        drain, gate, source = (t.lower() for t in tokens[1:4])
        if gate == rail.output.lower() and {drain, source} == {rail.state.lower(), "vpwr"}:
            found.append(index)
    return found


def keeper_lengths(text, cell):
    """Drawn keeper length of each rail; fails unless each rail has exactly one keeper."""
    lines = logical_lines(text)
    lengths = {}
    for rail in cell.rails:
        found = find_keepers(lines, cell.name, rail)
        if len(found) != 1:
            raise StudyError("%s rail %s: %d keeper PMOS (gate %s, terminals %s and VPWR), expected 1"
                             % (cell.name, rail.output, len(found), rail.output, rail.state))
        match = re.search(r"(?i)(?<![\w.])l\s*=\s*(\S+)", lines[found[0]])
        if not match:
            raise StudyError("%s rail %s: keeper has no l=" % (cell.name, rail.output))
        try:
            lengths[rail.output] = float(match.group(1))
        except ValueError:
            raise StudyError("%s rail %s: keeper length %r is not a number in um"
                             % (cell.name, rail.output, match.group(1)))
    return lengths


def with_keeper_length(text, cell, length):
    """The netlist with l= of every rail's keeper PMOS set to length (um)."""
    lines = logical_lines(text)
    keeper_lengths(text, cell)
    for rail in cell.rails:
        index = find_keepers(lines, cell.name, rail)[0]
        lines[index], count = re.subn(r"(?i)(?<![\w.])l\s*=\s*\S+", "l=%g" % length, lines[index])
        if count != 1:
            raise StudyError("%s rail %s: keeper has %d l= values" % (cell.name, rail.output, count))
    return "\n".join(lines) + "\n"


# DECKS
def instance_line(cell, ports):
    expected = {p.upper() for p in cell.ports}
    if {p.upper() for p in ports} != expected or len(ports) != len(expected):
        raise StudyError("%s ports %s, expected %s" % (cell.name, " ".join(ports), " ".join(sorted(expected))))
    nets = {p.upper(): n for p, n in cell.ports.items()}
    return "XC %s %s" % (" ".join(nets[p.upper()] for p in ports), cell.name)


def deck_text(template, cell, ports, point, job_seed, max_step):
    """The deck of one job; a job_seed of None selects the section without mismatch."""
    section = point.process if job_seed is None else point.process + "_mm"
    substitutions = [
        (r"(?m)^\.lib\s+\S+\s+\w+\s*$", ".lib %s %s" % (LIBRARY, section)),
        (r"(?m)^\.param vdd=\S+\s*$", ".param vdd=%g" % point.vdd),
        (r"(?m)^\.temp\s+\S+\s*$", ".temp %g" % point.temp),
        (r"(?m)^XC\s.*\s%s\s*$" % cell.name, instance_line(cell, ports)),
    ]
    if job_seed is not None:
        substitutions.append((r"(?m)^\.option seed=\S+\s*$", ".option seed=%d" % job_seed))
    if max_step:
        substitutions.append((r"(?m)^tran (\S+) (\S+) 0 \S+\s*$", r"tran \1 \2 0 %s" % max_step))
    text = template
    for pattern, replacement in substitutions:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise StudyError("%s: deck line %r matched %d times" % (cell.deck, pattern, count))
    return text


# RESULTS
def measure_names(cell):
    names = ["supply", "finish"]
    for rail in cell.rails:
        names += [rail.prefix + "up_in", rail.prefix + "down_in"]
    for k in range(1, SAMPLES + 1):
        for rail in cell.rails:
            names += ["%s%s_%d" % (rail.prefix, w, k) for w in ("up", "down")]
            for hold in HOLDS:
                names += ["%s%s_%s_%d" % (rail.prefix, hold, m, k) for m in ("y", "dip", "end")]
    return names


FAILED = "failed"


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.match(r"^([-+0-9.eE]+)([fpnum]?)$", text)
    if not match:
        raise StudyError("not a number: %r" % text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def stop_time(deck):
    match = re.search(r"(?m)^tran \S+ (\S+)", deck)
    if not match:
        raise StudyError("no tran line in the deck")
    return spice_number(match.group(1))


def parse_log(text, names, stop, errors=""):
    """Values by name, FAILED for a measurement ngspice reports as failed."""
    for line in errors.splitlines():
        if re.search(r"(?i)aborted|too small", line) or (
                line.startswith("Error") and not line.startswith("Error: measure ")):
            raise StudyError("ngspice reported: %s" % line.strip())
    begin = text.find("KS_BEGIN")
    end = text.find("KS_END", begin + 1)
    if begin < 0 or end < 0:
        raise StudyError("ngspice output has no complete result block")
    values = {}
    for line in text[begin:end].splitlines()[1:]:
        match = re.match(r"^(\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            number = float(match.group(2))
        except ValueError:
            raise StudyError("garbled value %r for %s" % (match.group(2), match.group(1)))
        if not math.isfinite(number):
            raise StudyError("value %s for %s" % (match.group(2), match.group(1)))
        values[match.group(1)] = number
    failed = set(re.findall(r"(?m)^\s*meas\s+\w+\s+(\w+)\s.*failed!\s*$", text))
    result = {}
    for name in names:
        if name in values:
            result[name] = values[name]
        elif name in failed:
            result[name] = FAILED
        else:
            raise StudyError("no value for %s" % name)
    if result["supply"] == FAILED or result["supply"] <= 0:
        raise StudyError("no supply value")
    if result["finish"] == FAILED or result["finish"] < stop * (1 - 1e-6):
        raise StudyError("the transient stopped at %s s of %g s" % (result["finish"], stop))
    return result


@dataclass
class Sample:
    rail: str
    index: int
    up_ns: object = None
    down_ns: object = None
    holds: dict = field(default_factory=dict)
    dips: dict = field(default_factory=dict)
    crossed: dict = field(default_factory=dict)
    failed: list = field(default_factory=list)


def samples_of(values, cell):
    supply = values["supply"]
    samples = []
    for k in range(1, SAMPLES + 1):
        for rail in cell.rails:
            sample = Sample(rail.output, k)
            for direction in ("up", "down"):
                out = values["%s%s_%d" % (rail.prefix, direction, k)]
                edge = values[rail.prefix + direction + "_in"]
                if FAILED in (out, edge):
                    sample.failed.append("%s write" % direction)
                    continue
                setattr(sample, direction + "_ns", (out - edge) * 1e9)
            for hold in HOLDS:
                y, dip, end = (values["%s%s_%s_%d" % (rail.prefix, hold, m, k)] for m in ("y", "dip", "end"))
                if FAILED in (y, dip, end):
                    sample.failed.append("%s hold" % hold)
                    continue
                if hold.startswith("low"):
                    output_off, state_off, dip_off = y, supply - end, supply - dip
                else:
                    output_off, state_off, dip_off = supply - y, end, dip
                sample.holds[hold] = 100.0 * max(output_off, state_off) / supply
                sample.dips[hold] = 100.0 * dip_off / supply
                sample.crossed[hold] = output_off >= supply / 2
            samples.append(sample)
    return samples


# JUDGEMENT
def judge(sample):
    """Reasons the sample fails, empty when it passes."""
    reasons = ["%s measurement failed" % what for what in sample.failed]
    for direction in ("up", "down"):
        delay = getattr(sample, direction + "_ns")
        if delay is not None and delay > WRITE_LIMIT_NS:
            reasons.append("write %s %.3f ns" % (direction, delay))
        elif delay is None and "%s write" % direction not in sample.failed:
            reasons.append("write %s missing" % direction)
    for hold in HOLDS:
        if hold not in sample.holds:
            if "%s hold" % hold not in sample.failed:
                reasons.append("hold %s missing" % hold)
            continue
        if sample.holds[hold] > HOLD_LIMIT_PCT:
            reasons.append("hold %s %.2f%%" % (hold, sample.holds[hold]))
        if sample.crossed[hold]:
            reasons.append("hold %s output crossed VDD/2" % hold)
        if sample.dips[hold] > DIP_LIMIT_PCT:
            reasons.append("hold %s dip %.1f%%" % (hold, sample.dips[hold]))
    return reasons


def worst(items):
    """(value, where) with the largest value; items are (value, where) and None values are skipped."""
    best = None
    for value, where in items:
        if value is None:
            continue
        if best is None or value > best[0]:
            best = (value, where)
    return best


# JOBS
@dataclass
class Job:
    cell: Cell
    netlist: str
    point: Point
    length: object
    max_step: object
    samples: list = None
    error: str = None
    keepers: dict = None

    def folder(self):
        name = self.point.tag() + ("_L%g" % self.length if self.length is not None else "_drawn")
        if self.max_step:
            name += "_step" + self.max_step
        return os.path.join(BUILD, self.cell.name, name)


def run_ngspice(folder, log):
    # The streams go to separate files, because a warning written between the
    # halves of a result line would garble it.
    with open(log, "w") as out, open(log + ".err", "w") as err:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out, stderr=err).returncode
    if status != 0:
        raise StudyError("ngspice exited with %d, see %s" % (status, log))


def read_log(log):
    """ngspice's output and its error stream."""
    errors = log + ".err"
    return (open(log, errors="replace").read(),
            open(errors, errors="replace").read() if os.path.exists(errors) else "")


def run_job(job, reuse):
    try:
        source = open(job.netlist).read()
        netlist = source if job.length is None else with_keeper_length(source, job.cell, job.length)
        job.keepers = keeper_lengths(netlist, job.cell)
        template = open(os.path.join(ROOT, "bench", job.cell.deck)).read()
        deck = deck_text(template, job.cell, subckt_ports(source, job.cell.name), job.point,
                         seed(job.cell.name, job.point), job.max_step)
        folder = job.folder()
        os.makedirs(folder, exist_ok=True)
        digest = hashlib.sha256((deck + netlist + SPICEINIT).encode()).hexdigest()
        log = os.path.join(folder, "ngspice.log")
        stamp = os.path.join(folder, "inputs.sha256")
        fresh = reuse and os.path.exists(log) and os.path.exists(stamp) and open(stamp).read() == digest
        if not fresh:
            for name in (log, log + ".err", stamp):
                if os.path.exists(name):
                    os.remove(name)
            with open(os.path.join(folder, ".spiceinit"), "w") as f:
                f.write(SPICEINIT)
            with open(os.path.join(folder, job.cell.name + ".spice"), "w") as f:
                f.write(netlist)
            with open(os.path.join(folder, "deck.sp"), "w") as f:
                f.write(deck)
            run_ngspice(folder, log)
            with open(stamp, "w") as f:
                f.write(digest)
        text, errors = read_log(log)
        job.samples = samples_of(parse_log(text, measure_names(job.cell), stop_time(deck), errors), job.cell)
    except (StudyError, OSError) as error:
        job.error = str(error)
    return job


def run_jobs(jobs, parallel, reuse):
    # The larger cell's jobs start first, so that none of them is left running
    # alone at the end.
    order = sorted(range(len(jobs)), key=lambda i: -len(jobs[i].cell.ports))
    with ThreadPoolExecutor(max_workers=max(1, parallel)) as pool:
        done = dict(zip(order, pool.map(lambda i: run_job(jobs[i], reuse), order)))
    return [done[i] for i in range(len(jobs))]


# REPORTS
def job_figures(job):
    where = lambda s: (job.point, s.rail, s.index)
    return {
        "up": worst((s.up_ns, where(s)) for s in job.samples),
        "down": worst((s.down_ns, where(s)) for s in job.samples),
        "hold": worst((max(s.holds.values(), default=None), where(s)) for s in job.samples),
        "dip": worst((max(s.dips.values(), default=None), where(s)) for s in job.samples),
        "fails": [(s, judge(s)) for s in job.samples if judge(s)],
    }


def describe(figure, unit):
    if figure is None:
        return "none"
    value, (point, rail, index) = figure
    return "%.3f %s at %s, %s sample %d" % (value, unit, point, rail, index)


def check(jobs):
    """Summary of the drawn-length run, and its exit status."""
    status = 0
    for cell in dict.fromkeys(job.cell.name for job in jobs):
        mine = [job for job in jobs if job.cell.name == cell]
        broken = [job for job in mine if job.error]
        for job in broken:
            print("%s %s: error: %s" % (cell, job.point, job.error))
        good = [job_figures(job) for job in mine if not job.error]
        keepers = next((job.keepers for job in mine if job.keepers), {})
        print("%s, keeper L %s um, %d points, %d samples each" % (
            cell, ", ".join("%s %g" % item for item in keepers.items()) or "unknown", len(mine), SAMPLES))
        print("  worst write up:   %s" % describe(worst(f["up"] for f in good if f["up"]), "ns"))
        print("  worst write down: %s" % describe(worst(f["down"] for f in good if f["down"]), "ns"))
        print("  worst hold:       %s" % describe(worst(f["hold"] for f in good if f["hold"]), "% VDD"))
        print("  worst dip:        %s" % describe(worst(f["dip"] for f in good if f["dip"]), "% VDD"))
        failing = [(job, sample, reasons) for job in mine if not job.error
                   for sample, reasons in job_figures(job)["fails"]]
        for job, sample, reasons in failing:
            print("  FAIL %s, %s sample %d: %s" % (job.point, sample.rail, sample.index, "; ".join(reasons)))
        print("  %d failing samples, %d jobs in error" % (len(failing), len(broken)))
        if failing or broken:
            status = 1
    print("keeper study: %s" % ("FAIL" if status else "PASS"))
    return status


def window(passing, lengths):
    """Text for the lengths that pass at one point, in sweep order."""
    if any(value is None for value in passing.values()):
        return "undecided"
    good = [length for length in lengths if passing[length]]
    if not good:
        return "none"
    first, last = lengths.index(good[0]), lengths.index(good[-1])
    if len(good) != last - first + 1:
        return "split: " + " ".join("%g" % length for length in good)
    text = "%g" % good[0] if len(good) == 1 else "%g to %g" % (good[0], good[-1])
    if good[0] == lengths[0]:
        text += ", lowest run"
    if good[-1] == lengths[-1]:
        text += ", highest run"
    return text


def sweep_report(jobs, lengths):
    status = 0
    for cell in dict.fromkeys(job.cell.name for job in jobs):
        mine = [job for job in jobs if job.cell.name == cell]
        points = list(dict.fromkeys(job.point for job in mine))
        print("%s sweep" % cell)
        print("| L (um) | point | result | write up (ns) | write down (ns) | hold (% VDD) | dip (% VDD) |")
        print("|---|---|---|---|---|---|---|")
        passing = {point: {} for point in points}
        for length in lengths:
            for point in points:
                job = next((j for j in mine if j.point == point and j.length == length), None)
                if job is None:
                    continue
                if job.error:
                    passing[point][length] = None
                    status = 1
                    print("| %g | %s | error: %s | | | | |" % (length, point, job.error))
                    continue
                figures = job_figures(job)
                passing[point][length] = not figures["fails"]
                cells = [("%.3f" % figures[key][0]) if figures[key] else "none"
                         for key in ("up", "down")]
                cells += [("%.2f" % figures[key][0]) if figures[key] else "none" for key in ("hold", "dip")]
                result = "pass" if not figures["fails"] else "fail %d" % len(figures["fails"])
                print("| %g | %s | %s | %s |" % (length, point, result, " | ".join(cells)))
        print()
        print("| point | window of L (um) |")
        print("|---|---|")
        for point in points:
            print("| %s | %s |" % (point, window(passing[point], [l for l in lengths if l in passing[point]])))
        print()
    return status


def cycle(netlist, point):
    """Rise and fall delay and energy per cycle of chime_c2_1 into 4 fF, without mismatch."""
    cell = CELLS["chime_c2_1"]
    source = open(netlist).read()
    template = open(os.path.join(ROOT, "bench", "c2_cycle.sp")).read()
    deck = deck_text(template, cell, subckt_ports(source, cell.name), point, None, None)
    folder = os.path.join(BUILD, "cycle", point.tag())
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    with open(os.path.join(folder, cell.name + ".spice"), "w") as f:
        f.write(source)
    with open(os.path.join(folder, "deck.sp"), "w") as f:
        f.write(deck)
    log = os.path.join(folder, "ngspice.log")
    run_ngspice(folder, log)
    names = ["supply", "finish", "rise_ps", "fall_ps", "energy_fj"]
    text, errors = read_log(log)
    values = parse_log(text, names, stop_time(deck), errors)
    if FAILED in values.values():
        raise StudyError("a cycle measurement failed, see %s" % log)
    print("chime_c2_1 at %s into 4 fF: fall %.0f ps, rise %.0f ps, %.1f fJ per cycle"
          % (point, values["fall_ps"], values["rise_ps"], values["energy_fj"]))
    return 0


def length_range(text):
    try:
        start, stop, step = (float(x) for x in text.split(":"))
    except ValueError:
        raise StudyError("lengths are START:STOP:STEP, not %r" % text)
    count = int(round((stop - start) / step))
    return [round(start + i * step, 4) for i in range(count + 1)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Keeper write and hold study over corners and mismatch.")
    parser.add_argument("cells", nargs="*", default=list(CELLS), help="cells to run (default: all)")
    parser.add_argument("--netlist", action="append", default=[],
                        help="netlist to use for the cell whose .subckt it holds (default: build/extracted/CELL.spice)")
    parser.add_argument("--keeper-length", type=float, help="keeper PMOS length in um (default: as drawn)")
    parser.add_argument("--sweep", action="store_true", help="sweep the keeper length and print the windows")
    parser.add_argument("--lengths", default="0.15:0.5:0.05", help="sweep START:STOP:STEP in um")
    parser.add_argument("--extend-to", type=float, default=1.0,
                        help="longest length the sweep adds at a point that still passes at its top")
    parser.add_argument("--point", action="append", type=parse_point, help="PROCESS:VDD:TEMP (default: all 25)")
    parser.add_argument("--max-step", help="transient step cap, such as 1p (default: the deck's)")
    parser.add_argument("--cycle", action="store_true",
                        help="delays and energy per cycle of chime_c2_1 into 4 fF at each point, without mismatch")
    parser.add_argument("-j", type=int, default=os.cpu_count() or 1, help="parallel ngspice runs")
    parser.add_argument("--reuse", action="store_true", help="reuse a job's log when its inputs are unchanged")
    try:
        args = parser.parse_args(argv)
        unknown = [cell for cell in args.cells if cell not in CELLS]
        if unknown:
            raise StudyError("unknown cells: %s" % " ".join(unknown))
        netlists = {cell: os.path.join(ROOT, "build", "extracted", cell + ".spice") for cell in args.cells}
        for path in args.netlist:
            text = open(path).read()
            owners = [cell for cell in args.cells if re.search(r"(?mi)^\.subckt\s+%s\s" % cell, text)]
            if len(owners) != 1:
                raise StudyError("%s defines %d of the cells run" % (path, len(owners)))
            netlists[owners[0]] = os.path.abspath(path)
        for cell, path in netlists.items():
            if not os.path.exists(path):
                raise StudyError("no netlist %s for %s" % (path, cell))
        if args.cycle:
            return max(cycle(netlists["chime_c2_1"], point) for point in args.point or [Point("tt", 1.80, 25)])
        points = args.point or all_points()

        if not args.sweep:
            jobs = [Job(CELLS[cell], netlists[cell], point, args.keeper_length, args.max_step)
                    for cell in args.cells for point in points]
            return check(run_jobs(jobs, args.j, args.reuse))

        lengths = length_range(args.lengths)
        step = lengths[1] - lengths[0] if len(lengths) > 1 else 0.05
        jobs = [Job(CELLS[cell], netlists[cell], point, length, args.max_step)
                for cell in args.cells for length in lengths for point in points]
        jobs = run_jobs(jobs, args.j, args.reuse)
        # Only a point that still passes at its longest length is taken further.
        top = {(cell, point): lengths[-1] for cell in args.cells for point in points}
        while True:
            more = []
            for (cell, point), length in top.items():
                last = next(job for job in jobs
                            if job.cell.name == cell and job.point == point and job.length == length)
                if length + step <= args.extend_to + 1e-9 and not last.error and not job_figures(last)["fails"]:
                    top[cell, point] = round(length + step, 4)
                    more.append(Job(CELLS[cell], netlists[cell], point, top[cell, point], args.max_step))
            if not more:
                break
            jobs += run_jobs(more, args.j, args.reuse)
        lengths = sorted({job.length for job in jobs})
        return sweep_report(jobs, lengths)
    except (StudyError, OSError) as error:
        print("keeper study: error: %s" % error, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
