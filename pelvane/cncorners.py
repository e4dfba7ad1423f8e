# Cn of the drawn pairs over the corners

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from pelvane import neutralize

CONFIG = "signoff/pelvane_core.toml"
BENCH = "corecn"
OUT = Path("build/cn")

# the bench's Cn figure and pair file, the plate coupling left in the wiring or counted in Cn
VIEWS = {
    "plate coupling in the wiring": ("", ""),
    "plate coupling counted in Cn": ("_with_plate", "_without_plate"),
}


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


def simulate(names):
    """Run the core's Cn bench at every corner; the Cn figures of each pair by corner."""
    print(f"simulating {BENCH} at {', '.join(names)}", flush=True)
    result = subprocess.run(["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(names),
                             "--out", str(OUT)], capture_output=True, text=True)
    print(result.stdout, result.stderr, flush=True)
    wanted = [f"cn{pair}{figure}_ff" for pair in ("1", "2") for figure, _ in VIEWS.values()]
    plates = {}
    for corner in names:
        line = re.search(rf"^{BENCH} {re.escape(corner)}: (.*)$", result.stdout, re.M)
        found = dict(re.findall(r"(\w+)=([-\d.e+]+)", line.group(1))) if line else {}
        missing = [name for name in wanted if name not in found]
        if result.returncode != 0 or missing:
            sys.exit(f"cncorners: {BENCH} gave no {', '.join(missing) or 'Cn'} at {corner}")
        plates[corner] = {name: float(found[name]) for name in wanted}
    return plates


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pelvane.cncorners")
    parser.add_argument("--plot", nargs=2, required=True, metavar=("STAGE1_PNG", "STAGE2_PNG"))
    args = parser.parse_args(argv)

    names = corners()
    if not names or not names[0].startswith("tt"):
        sys.exit(f"cncorners: {CONFIG} should list the typical corner first, got {names}")
    plates = simulate(names)
    status = 0
    for pair, png in zip(("1", "2"), args.plot):
        for view, (figure, suffix) in VIEWS.items():

            # the drawn plate at tt, spread at each corner as the kit's MIM model gives it
            cn = {corner: plates[corner][f"cn{pair}{figure}_ff"] for corner in names}
            typical = cn[names[0]]
            command = [f"{corner}={OUT / 'spec' / BENCH / corner / f'pair{pair}{suffix}.s4p'}"
                       for corner in names]
            command += ["--cn", f"{typical}f", "--bottom-fraction", "0", "--bottom-side", "drain"]
            for corner in names:
                command += ["--cap-factor", f"{corner}={cn[corner] / typical:.5f}"]

            # plot the first view only, since moving the coupling shifts the curves but not K
            if not figure:
                command += ["--plot", png]
            print(f"stage {pair}, {view}: python3 -m pelvane.neutralize " + " ".join(command),
                  flush=True)
            status |= neutralize.run(command)
    return status


if __name__ == "__main__":
    sys.exit(main())
