# Cn of a pair over the sign-off corners

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from pelvane import neutralize
from pelvane.post import BOTTOM_FRACTION, BOTTOM_SIDE

CONFIG = "signoff/pelvane.toml"
BOTTOM = ["--bottom-fraction", str(BOTTOM_FRACTION), "--bottom-side", BOTTOM_SIDE]


def corners(config=CONFIG):
    """Corner names of a configuration and the files it includes, typical first."""
    names = []
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    includes = settings.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        names += corners(included)
    names += [corner["name"] for corner in settings.get("corner", [])]
    return names


def simulate(bench, corner, store):
    """Run the pair bench at one corner and keep its Touchstone file and plate value."""
    print(f"simulating {bench} at {corner}", flush=True)
    result = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner],
                            capture_output=True, text=True)
    print(result.stdout.splitlines()[0] if result.stdout else result.stderr, flush=True)
    folder = Path("build/signoff") / f"pelvane.sim.{bench}" / "spec" / bench / corner
    touchstone = folder / "pair.s4p"
    found = re.search(r"cn_plate_ff=([-\d.e+]+)", result.stdout)
    if result.returncode != 0 or not touchstone.is_file() or not found:
        sys.exit(f"cncorners: {bench} gave no S-parameters or plate value at {corner}")
    kept = store / f"{bench}_{corner}.s4p"
    shutil.copy(touchstone, kept)
    return kept, float(found.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pelvane.cncorners")
    parser.add_argument("bench", choices=["pair1", "pair2"])
    parser.add_argument("--plot", required=True)
    args = parser.parse_args(argv)

    store = Path("build/cn")
    store.mkdir(parents=True, exist_ok=True)
    names = corners()
    if not names or not names[0].startswith("tt"):
        sys.exit(f"cncorners: {CONFIG} should list the typical corner first, got {names}")
    runs = {corner: simulate(args.bench, corner, store) for corner in names}

    # the design plate at tt, spread at each corner as the kit's MIM model gives it
    plate_tt = runs[names[0]][1]
    command = [f"{corner}={path}" for corner, (path, _) in runs.items()]
    command += ["--cn", f"{plate_tt}f", "--plot", args.plot] + BOTTOM
    for corner, (_, plate) in runs.items():
        command += ["--cap-factor", f"{corner}={plate / plate_tt:.5f}"]
    print("python3 -m pelvane.neutralize " + " ".join(command), flush=True)
    return neutralize.run(command)


if __name__ == "__main__":
    sys.exit(main())
