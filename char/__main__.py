import argparse
import os
import sys
import time

from . import cell as cells
from . import liberty, run, verilog
from .cell import ROOT, CharError


def main():
    parser = argparse.ArgumentParser(prog="python3 -m char")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--corner", action="append", help="corner name; every corner of the limits when left out")
    args = parser.parse_args()

    try:
        corners = cells.read_corners()
        if args.corner:
            unknown = set(args.corner) - {c.name for c in corners}
            if unknown:
                raise CharError("unknown corner %s" % " ".join(sorted(unknown)))
            corners = [c for c in corners if c.name in args.corner]
        described = [cells.read_cell(name) for name in args.cells]
        start = time.time()
        done = run.run_jobs([(c, k) for c in described for k in corners], max(1, args.jobs))
        print("characterised %d jobs in %.0f s" % (len(done), time.time() - start))

        os.makedirs(os.path.join(ROOT, "build", "lib"), exist_ok=True)
        os.makedirs(os.path.join(ROOT, "build", "verilog"), exist_ok=True)
        for corner in corners:
            path = os.path.join(ROOT, "build", "lib", corner.library_name() + ".lib")
            with open(path, "w") as f:
                f.write(liberty.library_text(corner, [(c, done[(c.name, corner.name)]) for c in described]))
            print("wrote %s" % os.path.relpath(path, ROOT))
        typical = next((c for c in corners if c.process == "tt"), corners[0])
        for c in described:
            path = os.path.join(ROOT, "build", "verilog", c.name + ".v")
            with open(path, "w") as f:
                f.write(verilog.verilog_text(c, done[(c.name, typical.name)], typical))
            print("wrote %s" % os.path.relpath(path, ROOT))
    except (CharError, OSError) as error:
        print("char: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
