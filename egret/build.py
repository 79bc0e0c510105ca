# ------------------------------------------------------------------------------
# build.py         writes the cells' GDS and device lists under build/
# ------------------------------------------------------------------------------

import argparse
import json
import pathlib
import sys

from egret.cells import GENERATORS


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw egret cells into build/gds.")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)

    names = args.cells or sorted(GENERATORS)
    unknown = [name for name in names if name not in GENERATORS]
    if unknown:
        parser.error(f"no generator for {', '.join(unknown)}")

    gds = pathlib.Path(args.out, "gds")
    gds.mkdir(parents=True, exist_ok=True)
    devices = {}
    for name in names:
        frame = GENERATORS[name](args.kit)
        frame.write(gds / f"{name}.gds")
        devices[name] = [[d.model, d.w, d.l] for d in frame.devices]
        print(f"{name}: {frame.width} um wide, {len(frame.devices)} fingers")
    listing = pathlib.Path(args.out, "devices.json")
    known = json.loads(listing.read_text()) if listing.exists() else {}
    known.update(devices)
    listing.write_text(json.dumps(known, indent=1, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
