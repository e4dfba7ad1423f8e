# Sections of the sweep record

import re
import subprocess
import sys
import time
from pathlib import Path

from pelvane.measure import MeasurementError

RECORD = Path(__file__).resolve().parent.parent / "doc" / "sweeps.md"
NETLISTS = ("The core is drawn and extracted (capacitance only), the other four blocks are "
            "schematics with their wire estimates, and the amplifier sits in its package.")
TITLE = """# Pelvane sweeps

The sections below are written by the make targets named in each, from the runs they
name. Each target rewrites its own section and leaves the others as they are.
"""


def commit():
    """Short hash of the commit a sweep ran on, marked where files outside doc/ differ. The
    records and plots under doc/ are left out, since a sweep writes them and they feed no run."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=RECORD.parent.parent, capture_output=True,
                              text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)doc")
    return head + (" with uncommitted changes" if changed else "")


def simulate(benches, corners, out, config):
    """Run benches of a sweep configuration, two simulations at a time; the command line,
    the commit it ran at, its exit status and the minutes it took."""
    command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners), "-j", "2",
               "--out", str(out)]
    print("running " + " ".join(command), flush=True)
    revision = commit()
    start = time.monotonic()
    result = subprocess.run(command, capture_output=True, text=True)
    minutes = (time.monotonic() - start) / 60
    print(result.stdout, result.stderr, flush=True)
    return " ".join(command), revision, result.returncode, minutes


def bench_folder(out, bench, corner):
    folder = Path(out) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no run folder; the {bench} bench did not run at {corner}")
    return folder


def section_pattern(name):
    return re.compile(rf"<!-- begin {re.escape(name)} -->\n.*?<!-- end {re.escape(name)} -->\n",
                      re.S)


def record(name, text, path=RECORD):
    """Put text into the record as section name, in place of an older copy of it."""
    if not re.fullmatch(r"[a-z0-9_]+", name):
        raise MeasurementError(f"section name {name!r}: use lower case, digits and _")
    path = Path(path)
    body = path.read_text() if path.is_file() else TITLE
    block = f"<!-- begin {name} -->\n{text.rstrip()}\n<!-- end {name} -->\n"
    pattern = section_pattern(name)
    if pattern.search(body):
        body = pattern.sub(lambda match: block, body, count=1)
    else:
        body = body.rstrip("\n") + "\n\n" + block
    path.write_text(body)
    print(f"recorded section {name} in {path}")
    return path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m pelvane.record SECTION FILE", file=sys.stderr)
        return 2
    try:
        record(argv[0], Path(argv[1]).read_text())
    except (MeasurementError, OSError) as error:
        print(f"record: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
