# ------------------------------------------------------------------------------
# __main__.py      characterise cells at every corner
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import json
import os
import pathlib
import resource
import subprocess
import sys
import time

from egret.char.cells import CELLS
from egret.char.deck import CORNERS
from egret.char.liberty import lef_area
from egret.char.ngspice import CharError

OUT = pathlib.Path("build/char")


def work(cell, corner_name):
    """Characterise one cell at one corner in this process; write its JSON."""
    corner = CORNERS[corner_name]
    folder = pathlib.Path("build/char/runs", corner.name, cell)
    result = {"cell": cell, "corner": corner.name, "process": corner.process,
              "vdd": corner.vdd, "temp": corner.temp,
              "area_um2": float(lef_area(pathlib.Path("build/lef", f"{cell}.lef"), cell))}
    result.update(CELLS[cell](cell, corner, folder))
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_seconds"] = round(own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime, 1)
    path = OUT / corner.name / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".part")
    partial.write_text(json.dumps(result, indent=1) + "\n")
    partial.replace(path)


def main():
    parser = argparse.ArgumentParser(prog="python -m egret.char")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--worker", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args()
    unknown = [cell for cell in args.cells if cell not in CELLS] + \
              [corner for corner in args.corners if corner not in CORNERS]
    if unknown:
        parser.error(f"nothing is known of {', '.join(unknown)}")

    if args.worker:
        try:
            work(args.cells[0], args.corners[0])
        except (CharError, OSError, ValueError) as error:
            print(f"egret.char: {args.cells[0]} at {args.corners[0]}: {error}", file=sys.stderr)
            return 1
        return 0

    # one process per cell and corner, in the order given
    tasks = [(cell, corner) for cell in args.cells for corner in args.corners]
    for cell, corner in tasks:
        stale = OUT / corner / f"{cell}.json"
        if stale.exists():
            stale.unlink()
    start = time.time()

    def run(task):
        cell, corner = task
        command = [sys.executable, "-m", "egret.char", "--worker", cell, "--corners", corner]
        return task, subprocess.run(command, capture_output=True, text=True)

    failed = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
        for (cell, corner), result in pool.map(run, tasks):
            if result.returncode != 0:
                failed.append(f"{cell} at {corner}: {(result.stderr or result.stdout).strip()[-2000:]}")
    print(f"{'cell':<18} {'corner':<14} {'cpu s':>8}")
    total = 0.0
    for cell, corner in tasks:
        path = OUT / corner / f"{cell}.json"
        seconds = json.loads(path.read_text())["cpu_seconds"] if path.exists() else float("nan")
        total += seconds if path.exists() else 0.0
        print(f"{cell:<18} {corner:<14} {seconds:>8.1f}")
    print(f"{'total':<33} {total:>8.1f}   ({time.time() - start:.0f} s wall)")
    for line in failed:
        print(f"egret.char: failed: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
