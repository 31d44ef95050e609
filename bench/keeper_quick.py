#!/usr/bin/env python3
import argparse
import hashlib
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = os.path.join(ROOT, "cells", "chime_c2_1", "chime_c2_1.spice")
BENCH = os.path.join(ROOT, "bench", "keeper_quick.sp")
BUILD = os.path.join(ROOT, "build", "keeper_quick")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

LKN_SWEEP = [0.5, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0]   # keeper NMOS, keeper PMOS at 0.5
LKP_SWEEP = [0.15, 0.3, 0.5, 0.8, 1.0]                  # keeper PMOS, keeper NMOS at 1.5
LKN_FIX, LKP_FIX = 1.5, 0.5

# CORNERS
POINTS = [
    ("tt", 1.80, 25), ("tt", 1.60, 100),
    ("sf", 1.80, 25), ("sf", 1.60, 100),
    ("fs", 1.80, 25), ("fs", 1.60, 100),
    ("ss", 1.60, 100),
]

EDGE50 = 1.05e-9          # 50 % of the first input edge (1 ns + half of 100 ps)
EDGE50B = 11.05e-9        # 50 % of the second input edge


def lengths():
    pairs = [(n, LKP_FIX) for n in LKN_SWEEP] + [(LKN_FIX, p) for p in LKP_SWEEP]
    seen, out = set(), []
    for p in pairs:
        if p not in seen:
            seen.add(p)
            out.append(p)
    return out


def fmt(x):
    return ("%g" % x).replace(".", "p")


CELL_TEXT = None        # snapshot of the committed cell, read once per sweep
PORT_MAP = {"A": "a", "B": "b", "Y": "y", "VGND": "vgnd", "VNB": "vgnd",
            "VPB": "vpwr", "VPWR": "vpwr"}


def cell_ports(text):
    m = re.search(r"(?mi)^\.subckt\s+chime_c2_1\s+(.*)$", text)
    if not m:
        raise SystemExit("no .subckt chime_c2_1 line in %s" % CELL)
    ports = [p for p in m.group(1).split() if "=" not in p]
    if sorted(p.upper() for p in ports) != sorted(PORT_MAP):
        raise SystemExit("unexpected ports %r in %s" % (ports, CELL))
    return ports


def cell_copy(lkn, lkp):
    out, hits = [], {"XMNK": 0, "XMPK": 0}
    for line in CELL_TEXT.splitlines():
        for dev, val in (("XMNK", lkn), ("XMPK", lkp)):
            if re.match(r"\s*%s\s" % dev, line, re.I):
                line, n = re.subn(r"\bl=[0-9.eE+-]+", "l=%g" % val, line)
                hits[dev] += n
        out.append(line)
    if hits != {"XMNK": 1, "XMPK": 1}:
        raise SystemExit("keeper devices not found once each in %s: %r" % (CELL, hits))
    return "\n".join(out) + "\n"


def bench_copy(corner, vdd, temp, glitch):
    text = open(BENCH).read()
    lib = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    subs = [
        (r"(?m)^\.lib\s+\S+\s+\w+\s*$", ".lib %s %s" % (lib, corner)),
        (r"(?m)^\.param vdd=\S+\s*$", ".param vdd=%g" % vdd),
        (r"(?m)^\.temp\s+\S+\s*$", ".temp %g" % temp),
        (r"(?m)^\.param glitch=\S+\s*$", ".param glitch=%g" % glitch),
        (r"(?m)^XC\s.*\schime_c2_1\s*$", "XC %s chime_c2_1" % " ".join(
            PORT_MAP[p.upper()] for p in cell_ports(CELL_TEXT))),
    ]
    for pat, rep in subs:
        text, n = re.subn(pat, rep, text)
        if n != 1:
            raise SystemExit("bench line %r matched %d times" % (pat, n))
    return text


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run_one(job):
    corner, vdd, temp, lkn, lkp = job
    name = "%s_%sV_%sC_n%s_p%s" % (corner, fmt(vdd), fmt(temp), fmt(lkn), fmt(lkp))
    if ARGS.glitch != 0.4:
        name += "_g%s" % fmt(ARGS.glitch)
    d = os.path.join(BUILD, name)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    with open(os.path.join(d, "chime_c2_1.spice"), "w") as f:
        f.write(cell_copy(lkn, lkp))
    with open(os.path.join(d, "keeper_quick.sp"), "w") as f:
        f.write(bench_copy(corner, vdd, temp, ARGS.glitch))
    log = os.path.join(d, "ngspice.log")
    if not (ARGS.only_table and os.path.exists(log)):
        with open(log, "w") as f:
            subprocess.run(["ngspice", "-b", "keeper_quick.sp"], cwd=d, stdout=f,
                           stderr=subprocess.STDOUT, check=False)
    vals = {}
    inside = False
    for line in open(log, errors="replace"):
        if "KQ_BEGIN" in line:
            inside = True
        elif "KQ_END" in line:
            inside = False
        elif inside:
            m = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
            if m:
                try:
                    vals[m.group(1)] = float(m.group(2))
                except ValueError:
                    pass
    return job, name, vals


def analyse(vals):
    """Derive the figures of one run; None where a measure is missing."""
    v = vals.get("vdd")
    r = {}
    if v is None:
        return None

    def g(k):
        return vals.get(k)

    # a nonsense DC point (mA through forward-biased junctions) invalidates the run
    r["iq_ok"] = g("iq") is not None and abs(g("iq")) < 1e-6
    # write 0: state falls, Y rises; write 1: state rises, Y falls. Y within 10 %
    # of its rail 5 ns after the edge; state likewise.
    for w, yrail, srail, t50, tedge in (
        ("w0", v, 0.0, "w0_ty50", EDGE50), ("w1", 0.0, v, "w1_ty50", EDGE50),
        ("w1b", 0.0, None, "w1b_ty50", EDGE50B), ("w0b", v, None, "w0b_ty50", EDGE50B),
    ):
        y5 = g(w + "_y5")
        ok = y5 is not None and abs(y5 - yrail) <= 0.1 * v
        s5 = g(w + "_s5")
        if srail is not None:
            ok = ok and s5 is not None and abs(s5 - srail) <= 0.1 * v
        r[w + "_ok"] = ok
        r[w + "_y5pct"] = None if y5 is None else 100.0 * abs(y5 - yrail) / v
        t = g(t50)
        r[w + "_delay_ps"] = (t - tedge) * 1e12 if (ok and t is not None) else None
    # a second write is only a write if the first one switched the cell
    for w, first in (("w1b", "w0"), ("w0b", "w1")):
        if not r[first + "_ok"]:
            r[w + "_ok"] = None
            r[w + "_delay_ps"] = None
    # holds: h1/h2 state high (Y=0), h3/h4 state low (Y=1)
    for h, high in (("h1", True), ("h2", True), ("h3", False), ("h4", False)):
        if high:
            yex = g(h + "_ymax")
            sex = None if g(h + "_smin") is None else v - g(h + "_smin")
            s5 = None if g(h + "_s5") is None else v - g(h + "_s5")
        else:
            yex = None if g(h + "_ymin") is None else v - g(h + "_ymin")
            sex = g(h + "_smax")
            s5 = g(h + "_s5")
        r[h + "_y_exc_pct"] = None if yex is None else 100.0 * yex / v
        r[h + "_s_exc_pct"] = None if sex is None else 100.0 * sex / v
        r[h + "_s5_pct"] = None if s5 is None else 100.0 * s5 / v
    return r


def num(x, f="%.1f"):
    return "nan" if x is None else f % x


def main():
    global ARGS
    ap = argparse.ArgumentParser(description="Keeper write and hold check of chime_c2_1.")
    ap.add_argument("-j", type=int, default=2, help="parallel ngspice runs (max 2)")
    ap.add_argument("--only-table", action="store_true",
                    help="reuse existing ngspice.log files where present")
    ap.add_argument("--point", action="append", metavar="CORNER:VDD:TEMP",
                    help="run only these points (repeatable), e.g. sf:1.8:25")
    ap.add_argument("--lkn", help="comma list of keeper NMOS L (with --lkp: full grid)")
    ap.add_argument("--lkp", help="comma list of keeper PMOS L")
    ap.add_argument("--glitch", type=float, default=0.4,
                    help="hold glitch as a fraction of VDD (default 0.4)")
    ARGS = ap.parse_args()
    global CELL_TEXT
    CELL_TEXT = open(CELL).read()
    print("# cell sha256: %s" % hashlib.sha256(CELL_TEXT.encode()).hexdigest())
    print("# cell ports: %s" % " ".join(cell_ports(CELL_TEXT)))
    points = POINTS
    if ARGS.point:
        points = [(c, float(v), float(t)) for c, v, t in (x.split(":") for x in ARGS.point)]
    pairs = lengths()
    if ARGS.lkn or ARGS.lkp:
        ns = [float(x) for x in (ARGS.lkn or str(LKN_FIX)).split(",")]
        ps = [float(x) for x in (ARGS.lkp or str(LKP_FIX)).split(",")]
        pairs = [(n, p) for n in ns for p in ps]
    jobs = [(c, v, t, n, p) for (c, v, t) in points for (n, p) in pairs]
    os.makedirs(BUILD, exist_ok=True)
    with ThreadPoolExecutor(max_workers=max(1, min(2, ARGS.j))) as ex:
        results = list(ex.map(run_one, jobs))

    rows = []
    for job, name, vals in results:
        r = analyse(vals)
        if r is None:
            print("%s_error = 1  # no results, see %s/ngspice.log" % (name, name))
            continue
        for k in sorted(r):
            x = r[k]
            if x is None and k.endswith("_ok"):
                continue      # second write not applicable
            if isinstance(x, bool):
                x = 1 if x else 0
            print("%s_%s = %s" % (name, k, num(x, "%.4g") if not isinstance(x, int) else x))
        rows.append((job, r))

    print()
    hdr = ("corner", "VDD/T", "Lkn", "Lkp", "write 1", "d1 ps", "write 0", "d0 ps",
           "hold state=1: Y exc / state peak / state +5 ns (% VDD)",
           "hold state=0: Y exc / state peak / state +5 ns (% VDD)")
    print("| " + " | ".join(hdr) + " |")
    print("|" + "---|" * len(hdr))

    def worst(r, hs, key):
        xs = [r[h + key] for h in hs if r[h + key] is not None]
        return max(xs) if xs else None

    for (c, v, t, n, p), r in rows:
        if not r["iq_ok"]:
            print("| %s | %.2f V %g C | %g | %g | BAD DC POINT | | | | | |" % (c, v, t, n, p))
            continue
        hold = []
        for hs in (("h1", "h2"), ("h3", "h4")):
            hold.append("%s / %s / %s" % (
                num(worst(r, hs, "_y_exc_pct")), num(worst(r, hs, "_s_exc_pct")),
                num(worst(r, hs, "_s5_pct"), "%.2f")))
        print("| %s | %.2f V %g C | %g | %g | %s | %s | %s | %s | %s | %s |" % (
            c, v, t, n, p,
            "yes" if r["w1_ok"] else "no", num(r["w1_delay_ps"], "%.0f"),
            "yes" if r["w0_ok"] else "no", num(r["w0_delay_ps"], "%.0f"),
            hold[0], hold[1]))
    return 0


ARGS = None

if __name__ == "__main__":
    sys.exit(main())
