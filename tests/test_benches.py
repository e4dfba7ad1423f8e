# Pair benches against the core

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def instances(path, ground):
    """Instance lines of a netlist by name, with the ground spelled as VSS."""
    lines = {}
    for line in (ROOT / path).read_text().splitlines():
        if re.match(r"^[XCR]\w+\s", line):
            fields = line.split("$")[0].split()
            fields = ["VSS" if field == ground else field for field in fields]
            lines[fields[0]] = " ".join(fields)
    return lines


@pytest.mark.parametrize("bench, names", [
    ("benches/pair1.sp", ["XM1a", "XM1b", "XR1a1", "XR1a2", "XR1b1", "XR1b2", "XM1r", "XM1f", "XM1s", "XRba", "XRbb", "XCb1"]),
    ("benches/pair2.sp", ["XM1a", "XM1b", "XR1a1", "XR1a2", "XR1b1", "XR1b2", "XM1r", "XM1f", "XM1s", "XRba", "XRbb",
                          "XCb1", "XM2a", "XM2b", "XRdeg", "XM2ta", "XM2tb", "XRtsa", "XRtsb", "XM2r",
                          "XRtr", "XRt", "XCt", "XRqa", "XRqb"]),
])
def test_pair_devices_are_the_cores(bench, names):
    print(f"{bench} holds the core's own device lines")
    core = instances("cells/pelvane_core.spice", "VSS")
    pair = instances(bench, "0")
    for name in names:
        assert pair[name] == core[name], name


@pytest.mark.parametrize("bench, cn", [("benches/pair1.sp", "XCn1a"), ("benches/pair2.sp", "XCn2a")])
def test_plate_reference_is_the_cores(bench, cn):
    print(f"{bench} measures the plate of {cn}")
    size = lambda line: re.findall(r"\b[wl]=\S+", line)
    core = instances("cells/pelvane_core.spice", "VSS")
    pair = instances(bench, "0")
    assert size(pair["XCnref"]) == size(core[cn])
