# Layout notes generator

import importlib.util
from pathlib import Path

import pytest

from pelvane.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "notes.py"

spec = importlib.util.spec_from_file_location("layout_notes", SCRIPT)
notes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(notes)

DOC = """# Drawn core

Text kept.

<!-- resistance begin -->
old table
<!-- resistance end -->

Between.

<!-- capacitance begin -->
<!-- capacitance end -->
"""


def core_netlist(path, d1n_to_vss):
    """Every twin net to VSS, P at 10 fF and N at 12 fF but D1N at its own value, and the Cn
    MIMs with Magic's coupling between their plates."""
    lines = [".subckt pelvane_core GP GN S1P S1N D2P D2N IB1 IB2 VDD VSS"]
    for number, (p, n) in enumerate(notes.TWINS):
        lines.append(f"Cw{2 * number} {p} VSS 10f")
        lines.append(f"Cw{2 * number + 1} {n.lower()} VSS {d1n_to_vss if n == 'D1N' else '12f'}")
    lines += ["Cw20 GP VDD 1f", "Cw21 GN VDD 1f",
              "X0 gn d1p sky130_fd_pr__cap_mim_m3_1 l=4.4 w=4", "X1 gp d1n sky130_fd_pr__cap_mim_m3_1 l=4.4 w=4",
              "X2 d1n D2P sky130_fd_pr__cap_mim_m3_1 l=4 w=4", "X3 d1p D2N sky130_fd_pr__cap_mim_m3_1 l=4 w=4",
              "Cw30 GN d1p 3f", "Cw31 GP d1n 2f", "Cw32 d1n D2P 1f", "Cw33 d1p D2N 4f", ".ends pelvane_core"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_capacitance_table_marks_each_side(tmp_path):
    print("twin table with N above P on most nets and D1N below D1P")
    lines = notes.capacitance_table(core_netlist(tmp_path / "core.spice", "8f"))
    rows = {line.split(" | ")[0].strip("| "): line for line in lines}
    assert rows["GP"] == "| GP | 10.00 | 1.00 | 0.00 | 2.00 | 0.00 | 13.00 |"
    assert rows["GN"] == "| GN | 12.00 (+18.2%) | 1.00 (+0.0%) | 0.00 | 3.00 (+40.0%) | 0.00 | 16.00 (+20.7%) |"
    assert rows["D2P"] == "| D2P | 10.00 | 0.00 | 0.00 | 1.00 | 0.00 | 11.00 |"
    assert rows["D2N"] == "| D2N | 12.00 (+18.2%) | 0.00 | 0.00 | 4.00 (+120.0%) | 0.00 | 16.00 (+37.0%) |"
    assert rows["D1N"].startswith("| D1N | 8.00 (-22.2%) |")
    assert rows["Cn1, GN-D1P and GP-D1N"] == "| Cn1, GN-D1P and GP-D1N | 3.00 | 2.00 | -40.0% |"
    assert rows["Cn2, D1N-D2P and D1P-D2N"] == "| Cn2, D1N-D2P and D1P-D2N | 1.00 | 4.00 | +120.0% |"


def test_missing_net_or_path_fails(tmp_path):
    print("a core netlist without D2P's twins, and a wiring netlist without the N side")
    with pytest.raises(MeasurementError, match="no capacitor on d2"):
        notes.capacitance_table(CASES / "twins.spice")
    with pytest.raises(MeasurementError):
        notes.resistance_table(CASES / "wiring_ladder.spice")
    broken = core_netlist(tmp_path / "core.spice", "eight")
    with pytest.raises(MeasurementError, match="no number"):
        notes.capacitance_table(broken)


def test_sections_replaced_between_markers():
    print("both sections replaced, the text around them kept, a missing marker refused")
    text = notes.replace_section(DOC, "resistance", ["new", "table"])
    text = notes.replace_section(text, "capacitance", ["twins"])
    assert "old table" not in text
    assert "<!-- resistance begin -->\nnew\ntable\n<!-- resistance end -->\n\nBetween." in text
    assert "<!-- capacitance begin -->\ntwins\n<!-- capacitance end -->" in text
    assert text.startswith("# Drawn core\n\nText kept.\n")
    with pytest.raises(MeasurementError, match="resistance begin"):
        notes.replace_section(DOC.replace("<!-- resistance end -->", ""), "resistance", [])
    with pytest.raises(MeasurementError, match="capacitance begin"):
        notes.replace_section(DOC + DOC, "capacitance", [])


def test_generator_leaves_the_document_when_a_netlist_is_missing(tmp_path):
    print("no resistance netlist: exit status 1, document untouched")
    doc = tmp_path / "layout.md"
    doc.write_text(DOC)
    status = notes.main(["--resistance", str(tmp_path / "absent.spice"),
                         "--extracted", str(CASES / "twins.spice"), "--doc", str(doc)])
    assert status == 1
    assert doc.read_text() == DOC
