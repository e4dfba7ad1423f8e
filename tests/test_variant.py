# Variant circuits

import io
import re

import pytest

from pelvane import post, variant
from pelvane.measure import MeasurementError

COILS = variant.schematic("pelvane_coils")


def parameter_line(text):
    return next(line for line in text.splitlines() if "q_gate=" in line)


def test_coil_parameters_of_the_cell():
    print("the cell's own Q values")
    assert variant.coil_parameters(COILS) == {"q_gate": 20.0, "q_coil": 12.0}


def test_q_values_replaced():
    print("q_gate and q_coil set apart, each leaving the other")
    gate = variant.coils_variant(COILS, q_gate=14)
    assert re.search(r"\bq_gate=14\s+q_coil=12\b", parameter_line(gate))
    coil = variant.coils_variant(COILS, q_coil=15.6)
    assert re.search(r"\bq_gate=20\s+q_coil=15.6\b", parameter_line(coil))
    assert "Ccda" not in gate and "Ccda" not in coil
    assert variant.coil_parameters(coil) == {"q_gate": 20.0, "q_coil": 15.6}


def test_coil_capacitance_across_each_ld():
    print("a capacitor from each Ld's drain end to VDD, inside the cell")
    text = variant.coils_variant(COILS, c_coil=40e-15)
    lines = text.splitlines()
    assert "Ccda D2P VDD 4e-14" in lines and "Ccdb D2N VDD 4e-14" in lines
    assert lines.index("Ccdb D2N VDD 4e-14") < next(
        index for index, line in enumerate(lines) if line.startswith(".ends"))
    assert [line for line in lines if line.startswith(("Lda", "Rlda"))] == [
        line for line in COILS.splitlines() if line.startswith(("Lda", "Rlda"))]


@pytest.mark.parametrize("text, arguments, message", [
    (COILS, {"c_coil": -1e-15}, "not be negative"),
    (COILS, {"q_gate": 0}, "positive"),
    (COILS.replace("q_gate=20", "q_g=20"), {}, "q_gate 0 times"),
    (COILS.replace("Rldb LDXN VDD", "Rldb LDXN VSS"), {"c_coil": 1e-15}, "RLDB on VDD"),
    (COILS.replace(".ends pelvane_coils", ""), {"c_coil": 1e-15}, "0 .ends"),
])
def test_bad_coil_cells_fail(text, arguments, message):
    with pytest.raises(MeasurementError, match=message):
        variant.coils_variant(text, **arguments)


def test_coil_conditions():
    print("nominal first, each Q 30% low and high, three capacitances, then all low")
    conditions = variant.coil_conditions(COILS)
    table = {condition.name: (condition.q_gate, condition.q_coil, condition.c_coil)
             for condition in conditions}
    assert conditions[0].name == "nominal"
    assert table["nominal"] == (20, 12, 0)
    assert table["q_gate_low"] == pytest.approx((14, 12, 0))
    assert table["q_gate_high"] == pytest.approx((26, 12, 0))
    assert table["q_coil_low"] == pytest.approx((20, 8.4, 0))
    assert table["q_coil_high"] == pytest.approx((20, 15.6, 0))
    assert table["c_coil_120f"] == pytest.approx((20, 12, 120e-15))
    assert table["all_low"] == pytest.approx((14, 8.4, 120e-15))
    assert len(conditions) == 9


def test_bench_laid_out_as_signoff_does(tmp_path):
    print("run.sp with the header, cells.spice with the top level and the cells")
    deck = variant.prepare(tmp_path, "noise", ["* core\n", "* coils\n"], "/corner/header.spice")
    lines = deck.read_text().splitlines()
    assert lines[0] == "Pelvane noise figure"
    assert lines[1] == ".include /corner/header.spice"
    assert ".include cells.spice" in lines and ".include cells/pelvane.spice" not in lines
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    cells = (tmp_path / "cells.spice").read_text()
    assert cells.index(".subckt pelvane ") < cells.index("* core") < cells.index("* coils")


def test_every_bench_runs_on_one_thread(tmp_path):
    print("each deck in benches/ sets one thread, so prepare takes them all")
    for deck in sorted((variant.ROOT / "benches").glob("*.sp")):
        if ".include cells/pelvane.spice" in deck.read_text():
            variant.prepare(tmp_path / deck.stem, deck.stem, [], "header.spice")


def test_bench_on_more_threads_fails(monkeypatch, tmp_path):
    print("a deck without the one-thread setting")
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "loose.sp").write_text("Loose\n.include cells/pelvane.spice\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(variant, "ROOT", tmp_path)
    with pytest.raises(MeasurementError, match="num_threads"):
        variant.prepare(tmp_path / "run", "loose", [], "header.spice")


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such bench"):
        variant.prepare(tmp_path, "absent", [], "header.spice")


def test_bench_without_post_fails(tmp_path):
    print("figures come from a bench's post, so a bench without one fails")
    with pytest.raises(MeasurementError, match="has no post"):
        variant.run_variant(tmp_path, ["startup"], [], "header.spice")


def test_printed_figures():
    print("name = number lines, other lines ignored")
    found = post.figures("gain_min_db = 23.34\nsimulating\nnf_db = 2.9\n")
    assert found == {"gain_min_db": 23.34, "nf_db": 2.9}
    with pytest.raises(MeasurementError, match="twice"):
        post.figures("nf_db = 2.9\nnf_db = 3.0\n")
    with pytest.raises(MeasurementError, match="not a number"):
        post.figures("nf_db = 2.9?\n")
    with pytest.raises(MeasurementError, match="nf_db is nan"):
        post.figures("nf_db = nan\n")


def test_command_without_signoff_fails(monkeypatch):
    print("the command outside a signoff run")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert variant.main(["coils"], io.StringIO()) == 1


# package conditions

PACKAGE = variant.schematic("pelvane_package")


@pytest.mark.parametrize("text, value", [
    ("1n", 1e-9), ("0.5e-9", 0.5e-9), ("1.5nH", 1.5e-9), ("2meg", 2e6), ("2m", 2e-3),
    ("-3p", -3e-12), ("0.1", 0.1), ("0", 0.0),
])
def test_spice_values(text, value):
    print(f"{text} reads as {value:g}")
    assert variant.spice_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["n1", "1..5n", "{l_vdd}", ""])
def test_garbled_spice_value_fails(text):
    with pytest.raises(MeasurementError, match="not a SPICE number"):
        variant.spice_value(text)


def test_package_parameters_of_the_cell():
    print("the cell's own bond wires")
    assert variant.cell_parameters(PACKAGE, "pelvane_package", variant.PACKAGE_WIRES + ("r_wire",)) == {
        "l_vdd": pytest.approx(1e-9), "l_vss": pytest.approx(1e-9), "l_vss1": pytest.approx(1e-9),
        "r_wire": 0.1}


def test_package_variant_sets_one_wire():
    print("l_vss at 2 nH, the others and r_wire as they were")
    text = variant.package_variant(PACKAGE, {"l_vss": 2e-9})
    assert ".param l_vdd=1n l_vss=2e-09 l_vss1=1n r_wire=0.1" in text.splitlines()
    assert variant.cell_parameters(text, "pelvane_package", ("l_vss", "l_vss1")) == {
        "l_vss": pytest.approx(2e-9), "l_vss1": pytest.approx(1e-9)}
    zero = variant.package_variant(PACKAGE, {"l_vss1": 0.0})
    assert ".param l_vdd=1n l_vss=1n l_vss1=0 r_wire=0.1" in zero.splitlines()


@pytest.mark.parametrize("text, inductances, message", [
    (PACKAGE, {"l_vdd": -1e-9}, "not be negative"),
    (PACKAGE, {"r_wire": 1.0}, "no bond wire r_wire"),
    (PACKAGE.replace("l_vss=1n", "l_vss=1n l_vss=2n"), {"l_vss": 0.0}, "l_vss 2 times"),
    (PACKAGE.replace("l_vss1=1n", "l_vss1=one"), {"l_vss1": 0.0}, "not a SPICE number"),
])
def test_bad_package_cells_fail(text, inductances, message):
    with pytest.raises(MeasurementError, match=message):
        variant.package_variant(text, inductances)


def test_package_conditions():
    print("nominal first, then each wire at 0, 0.5, 1.5 and 2 nH with the others at 1 nH")
    conditions = variant.package_conditions(PACKAGE)
    table = {condition.name: condition for condition in conditions}
    assert conditions[0].name == "nominal" and conditions[0].wire == ""
    assert len(conditions) == 13
    assert table["l_vss1_0p"].inductances == {"l_vdd": pytest.approx(1e-9),
                                              "l_vss": pytest.approx(1e-9), "l_vss1": 0.0}
    assert table["l_vdd_2000p"].inductances["l_vdd"] == pytest.approx(2e-9)
    assert table["l_vss_500p"].wire == "l_vss"
    assert not any(name.endswith("_1000p") for name in table)


def test_package_variants_replace_the_cell():
    print("each variant carries its own package and no other copy")
    others = {name: variant.schematic(name) for name in variant.SCHEMATICS}
    benches, variants = variant.package_variants("* core\n", others)
    assert benches == variant.PACKAGE_BENCHES
    table = {name: (cells, wires) for name, cells, wires in variants}
    cells, wires = table["l_vdd_500p"]
    packages = [text for text in cells if ".subckt pelvane_package" in text]
    assert len(packages) == 1 and "l_vdd=5e-10 l_vss=1e-09 l_vss1=1e-09 r_wire=0.1" in packages[0]
    assert cells[0] == "* core\n"
    assert wires == {"l_vdd": pytest.approx(5e-10), "l_vss": pytest.approx(1e-9),
                     "l_vss1": pytest.approx(1e-9)}


def package_line(deck):
    return next(line for line in deck.read_text().splitlines() if line.startswith("Xpackage"))


@pytest.mark.parametrize("bench", variant.PACKAGE_BENCHES)
def test_package_wires_reach_every_bench_of_the_sweep(tmp_path, bench):
    print(f"{bench}: the variant's wires on the package instance, whatever the deck passes")
    wires = {"l_vdd": 1e-9, "l_vss": 2e-9, "l_vss1": 0.0}
    line = package_line(variant.prepare(tmp_path, bench, [], "header.spice", wires))
    for name, value in (("l_vdd", "1e-09"), ("l_vss", "2e-09"), ("l_vss1", "0")):
        assert re.findall(rf"\b{name}=\S+", line) == [f"{name}={value}"]
    assert "{wire}" not in line


def test_sp_bench_passes_its_wire_parameter():
    print("the sp bench sets all three wires from its wire parameter")
    text = (variant.ROOT / "benches" / "sp.sp").read_text()
    assert ".param wire=1n" in text.splitlines()
    line = next(line for line in text.splitlines() if line.startswith("Xpackage"))
    assert line.endswith("pelvane_package l_vdd={wire} l_vss={wire} l_vss1={wire}")


def test_variant_without_wires_keeps_the_deck(tmp_path):
    print("a coil variant leaves the sp bench's package instance as written")
    line = package_line(variant.prepare(tmp_path, "sp", [], "header.spice"))
    assert line.endswith("l_vdd={wire} l_vss={wire} l_vss1={wire}")


@pytest.mark.parametrize("deck, wires, message", [
    ("Loose\n.include cells/pelvane.spice\n.control\nset num_threads=1\n.endc\n", {"l_vss": 2e-9},
     "0 package instances"),
    ("Twice\n.include cells/pelvane.spice\nXpackage A 0 B C D pelvane_package\n"
     "Xpackage E 0 F G H pelvane_package\n.control\nset num_threads=1\n.endc\n", {"l_vss": 2e-9},
     "2 package instances"),
    ("Odd\n.include cells/pelvane.spice\nXpackage A 0 B C D pelvane_package\n"
     ".control\nset num_threads=1\n.endc\n", {"r_wire": 1.0}, "no bond wire r_wire"),
])
def test_package_instance_missing_or_twice_fails(monkeypatch, tmp_path, deck, wires, message):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "odd.sp").write_text(deck)
    monkeypatch.setattr(variant, "ROOT", tmp_path)
    with pytest.raises(MeasurementError, match=message):
        variant.prepare(tmp_path / "run", "odd", [], "header.spice", wires)
