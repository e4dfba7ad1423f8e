# Long sweeps

import json
import math

import numpy as np
import pytest

from pelvane import measure, sweeps, variant
from pelvane.measure import MeasurementError
from tests.test_post import single_ended, sp_columns, write_wrdata

ROOT = sweeps.ROOT
GRID = np.linspace(1e9, 4e9, 601)


def test_binding_bounds_from_the_limits():
    print("gain, NF and S11 bounds read from the locked rows")
    assert sweeps.limits() == {"gain": 16, "nf": 4.5, "s11": -7}


def test_binding_rows_judge_both_senses():
    print("K at least 1 and S11 at most -7 dB, each just inside and just outside")
    rows = sweeps.binding_rows(["k_cm", "s11"])
    assert rows["k_cm"] == sweeps.Row("k_cm", "k_min_cm", "min", 1.0, "")
    assert rows["s11"] == sweeps.Row("s11", "s11_max_db", "max", -7.0, "dB")
    assert rows["k_cm"].holds(1.01) and not rows["k_cm"].holds(0.99)
    assert rows["s11"].holds(-7.1) and not rows["s11"].holds(-6.9)
    assert rows["s11"].describe() == "at most -7 dB"


@pytest.mark.parametrize("text, message", [
    ("[[spec]]\nname = \"k_cm\"\nfigure = \"sp.k_min_cm\"\n", "no row 'k_cm' with one bound"),
    ("[[spec]]\nname = \"k_dm\"\nfigure = \"sp.k_min_dm\"\nmin = 1.0\n", "no row 'k_cm'"),
    ("[[spec]]\nname = \"k_cm\"\nmin = 1.0\n", "no row 'k_cm'"),
])
def test_binding_row_missing_or_without_bound_fails(monkeypatch, tmp_path, text, message):
    (tmp_path / "limits.toml").write_text(text)
    monkeypatch.setattr(sweeps, "LIMITS", tmp_path / "limits.toml")
    with pytest.raises(MeasurementError, match=message):
        sweeps.binding_rows(["k_cm"])


def test_garbled_or_missing_limits_fail(monkeypatch, tmp_path):
    (tmp_path / "limits.toml").write_text("[[spec]\nname = ")
    monkeypatch.setattr(sweeps, "LIMITS", tmp_path / "limits.toml")
    with pytest.raises(MeasurementError, match="not readable"):
        sweeps.binding_rows(["k_cm"])
    monkeypatch.setattr(sweeps, "LIMITS", tmp_path / "absent.toml")
    with pytest.raises(MeasurementError, match="not readable"):
        sweeps.binding_rows(["k_cm"])


def test_run_figures_from_both_logs(tmp_path):
    print("a meas line of ngspice and a post line")
    (tmp_path / "run.log").write_text(
        "Doing analysis at TEMP = 27.000000\n"
        "gain_min_db         =  2.397326e+01 at=  2.480000e+09\n")
    (tmp_path / "post.log").write_text("id_m1_ma = 1.35058\n")
    assert sweeps.run_figures(tmp_path, ["gain_min_db", "id_m1_ma"]) == {
        "gain_min_db": pytest.approx(23.97326), "id_m1_ma": 1.35058}


def test_run_figures_missing_or_twice(tmp_path):
    (tmp_path / "post.log").write_text("nf_db = 2.9\n")
    with pytest.raises(MeasurementError, match="no gain_min_db"):
        sweeps.run_figures(tmp_path, ["gain_min_db"])
    (tmp_path / "run.log").write_text("nf_db = 3.1\n")
    with pytest.raises(MeasurementError, match="printed twice"):
        sweeps.run_figures(tmp_path, ["nf_db"])


def test_run_seed(tmp_path):
    print("the seed and mismatch switch that a deck sets")
    (tmp_path / "run.sp").write_text(".param MC_MM_SWITCH=1\n.option seed=12 \n.param MC_MM_SWITCH=1\n")
    assert sweeps.run_seed(tmp_path) == (12, True)
    (tmp_path / "run.sp").write_text(".param MC_MM_SWITCH=0\n.option seed=1\n")
    assert sweeps.run_seed(tmp_path) == (1, False)
    (tmp_path / "run.sp").write_text(".param MC_MM_SWITCH=1\n")
    with pytest.raises(MeasurementError, match="no single seed"):
        sweeps.run_seed(tmp_path)


def test_variant_results_faults(tmp_path):
    run = sweeps.Run(["signoff"], tmp_path, 0, "")
    folder = run.run_folder("coils", "tt_027C_1v80")
    with pytest.raises(MeasurementError, match="no results"):
        sweeps.variant_results(run, "coils", "tt_027C_1v80")
    folder.mkdir(parents=True)
    (folder / variant.RESULTS).write_text("{\"nominal\": ")
    with pytest.raises(MeasurementError, match="not readable"):
        sweeps.variant_results(run, "coils", "tt_027C_1v80")
    (folder / variant.RESULTS).write_text("{}")
    with pytest.raises(MeasurementError, match="no variants"):
        sweeps.variant_results(run, "coils", "tt_027C_1v80")


def test_table():
    assert sweeps.table(["a", "b"], [[1, "x"]]) == "| a | b |\n|---|---|\n| 1 | x |"


# whole targets on made-up runs

@pytest.fixture
def captured(monkeypatch, tmp_path):
    """Sections recorded by a target, kept here rather than in doc/sweeps.md."""
    sections = {}
    monkeypatch.setattr(sweeps, "record", lambda name, text: sections.__setitem__(name, text))
    monkeypatch.setattr(sweeps, "DOC", tmp_path / "doc")
    (tmp_path / "doc").mkdir()
    monkeypatch.chdir(ROOT)
    return sections


def fake_simulate(tmp_path, write, status=0, output=""):
    def simulate(name, benches, corners, samples=0):
        run = sweeps.Run(["signoff", "sim", name], tmp_path / name, status, output)
        for corner in corners:
            write(run, corner)
        return run
    return simulate


def write_wide(run, corner):
    """Wide-band files of a corner, all but ss_n40C_1v71, whose sp run wrote nothing."""
    top = 2.3e9 if corner.startswith("tt") else 2.25e9
    gain = 10 ** ((23.8 - ((GRID - top) / 0.5e9) ** 2) / 20) + 0j
    for bench, name, columns in (
            ("ac_wide", "ac_wide.txt", {"frequency": GRID, "gain": gain}),
            ("noise_wide", "noise_wide.txt", {"frequency": GRID, "inoise_spectrum":
                                              np.full(601, math.sqrt(4 * measure.BOLTZMANN * 290 * 100))}),
            ("sp_wide", "sp_span.txt", sp_columns(GRID, np.repeat(single_ended(
                np.array([[0.1, 0.01], [5.0, 0.2]]), np.diag([0.1, 0.1]))[None], 601, 0)))):
        folder = run.run_folder(bench, corner)
        folder.mkdir(parents=True, exist_ok=True)
        if not (bench == "sp_wide" and corner == "ss_n40C_1v71"):
            write_wrdata(folder / name, columns)


def test_frequency_records_figures_and_a_failed_corner(monkeypatch, tmp_path, captured):
    print("five corners, one of them without its S-parameters")
    monkeypatch.setattr(sweeps, "simulate", fake_simulate(tmp_path, write_wide))
    assert sweeps.frequency() == 1
    text = captured["frequency"]
    assert "| tt_027C_1v80 | 17.04 |" in text
    assert "| tt_027C_1v80 |" in text and "2.300 | 23.80 |" in text
    assert "ss_n40C_1v71: " in text.split("### Failures")[1]
    assert "no such wrdata file" in text
    assert (tmp_path / "doc" / "gain_nf.png").stat().st_size > 1000
    assert (tmp_path / "doc" / "k.png").is_file() and (tmp_path / "doc" / "s11.png").is_file()


def test_failed_signoff_run_is_recorded(monkeypatch, tmp_path, captured):
    print("a run that signoff failed is recorded with its error lines")
    monkeypatch.setattr(sweeps, "simulate", fake_simulate(
        tmp_path, lambda run, corner: None, status=1,
        output="coils tt_027C_1v80: error: ngspice failed\nother line\n"))
    assert sweeps.coils() == 1
    text = captured["coils"]
    assert "The run failed (signoff sim exit status 1)." in text
    assert "coils tt_027C_1v80: error: ngspice failed" in text
    assert "other line" not in text
    assert "| nominal | 20 | 12 | 0 | failed | failed | failed | failed |" in text


def write_results(run, bench, corner, results):
    folder = run.run_folder(bench, corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / variant.RESULTS).write_text(json.dumps(results))


def write_coils(run, corner):
    """Coil results where 80 fF fails NF at the noise corner only."""
    results = {}
    for condition in variant.coil_conditions(variant.schematic("pelvane_coils")):
        nf = 4.0 if corner.startswith("ss") else 2.9
        if corner.startswith("ss") and condition.c_coil >= 80e-15:
            nf = 4.6
        results[condition.name] = {"figures": {"gain_min_db": 23.0, "nf_db": nf, "peak_ghz": 2.3}}
    results["q_gate_high"] = {"error": "ngspice failed"}
    write_results(run, "coils", corner, results)


def test_coils_limit_and_failed_variant(monkeypatch, tmp_path, captured):
    print("the largest capacitance stops before the first miss; a failed variant is listed")
    monkeypatch.setattr(sweeps, "simulate", fake_simulate(tmp_path, write_coils))
    assert sweeps.coils() == 1
    text = captured["coils"]
    assert "The largest coil capacitance at which the rows still hold at both corners is 40 fF across each Ld." in text
    assert "The rows hold at every Q of Lg swept, down to 14" in text
    assert "the rows do not all hold" in text
    assert "tt_027C_1v80, q_gate_high: ngspice failed" in text
    assert "The least margin is -0.10 dB of NF, at ss_085C_1v71 in the condition all low." in text


def test_neutralization_table(monkeypatch, tmp_path, captured):
    print("Cn in place and removed side by side at each corner")

    def write(run, corner):
        figures = {"gain_min_db": 23.34, "s11_max_db": -11.19, "s12_max_db": -86.55,
                   "k_min_dm": 1557.6, "k_min_dm_ghz": 2.66, "nf_db": 2.9}
        removed = {**figures, "gain_min_db": 21.06, "s12_max_db": -57.62, "k_min_dm": 70.08}
        write_results(run, "neutralization", corner,
                      {"cn_in_place": {"figures": figures}, "cn_removed": {"figures": removed}})

    monkeypatch.setattr(sweeps, "simulate", fake_simulate(tmp_path, write))
    assert sweeps.neutralization() == 0
    text = captured["neutralization"]
    assert "| tt_027C_1v80 | in place | 23.34 | -11.19 | -86.5 | 1558 | 2.66 | 2.90 |" in text
    assert "| ss_n40C_1v71 | removed | 21.06 | -11.19 | -57.6 | 70.1 | 2.66 | 2.90 |" in text
    assert ("changes the least gain by -2.28 to -2.28 dB, the NF by +0.00 to +0.00 dB and the "
            "greatest S12 by +28.9 to +28.9 dB") in text


def package_figures(k_cm=1.37, gain=21.5):
    """Figures of one variant. The 10 GHz stability figures differ from those to 20 GHz,
    which the sweep judges."""
    return {"k_min_dm": 4100.0, "delta_max_dm": 0.312, "k_min_cm": 2.24, "k_min_cm_ghz": 10.0,
            "delta_max_cm": 0.161, "k_min_dm_20g": 3034.2, "delta_max_dm_20g": 0.384,
            "k_min_cm_20g": k_cm, "k_min_cm_20g_ghz": 20.0, "delta_max_cm_20g": 0.247,
            "s11_max_db": -11.24, "gain_min_db": gain, "nf_db": 2.98}


def write_package(run, corner):
    """Package results where 2 nH of VSS takes common-mode K below 1 at ff only, 0 nH of VDD
    failed to simulate, and the typical corner's 0 nH of VSS1 costs gain."""
    results = {}
    for condition in variant.package_conditions(variant.schematic("pelvane_package")):
        results[condition.name] = {"figures": package_figures()}
    if corner.startswith("ff"):
        results["l_vss_2000p"] = {"figures": package_figures(k_cm=0.874)}
    else:
        results["l_vss1_0p"] = {"figures": package_figures(gain=15.2)}
    results["l_vdd_0p"] = {"error": "ngspice failed"}
    write_results(run, "package", corner, results)


def test_package_marks_misses_and_a_failed_variant(monkeypatch, tmp_path, captured):
    print("a K and a gain below their rows are marked, a failed variant is listed")
    monkeypatch.setattr(sweeps, "simulate", fake_simulate(tmp_path, write_package))
    assert sweeps.package() == 1
    text = captured["package"]
    typical, fast = text.split("### ff_n40C_1v89")
    assert "| none | 1 each | 3034 | 0.384 | 1.37 | 0.247 | -11.24 | 21.50 | 2.98 | 20.0 | yes |" in typical
    assert ("| VSS1 | 0 | 3034 | 0.384 | 1.37 | 0.247 | -11.24 | **15.20 misses** | 2.98 | 20.0 "
            "| no |") in typical
    assert ("| VSS | 2 | 3034 | 0.384 | **0.874 misses** | 0.247 | -11.24 | 21.50 | 2.98 | 20.0 "
            "| no |") in fast
    assert "| VSS | 2 | 3034 | 0.384 | 1.37 |" in typical
    assert ("| VDD | 0 | failed | failed | failed | failed | failed | failed | failed | failed "
            "| failed |") in fast
    assert "4100" not in text and "2.24" not in text and "from 0.1 to 20 GHz" in text
    assert "- tt_027C_1v80, VSS1 at 0 nH: gain 15.2 (row: at least 16 dB)" in text
    assert "- ff_n40C_1v89, VSS at 2 nH: k_cm 0.874 (row: at least 1)" in text
    assert "- ff_n40C_1v89, l_vdd_0p: ngspice failed" in text.split("### Failures")[1]


def test_package_with_no_results(monkeypatch, tmp_path, captured):
    print("a corner whose command wrote nothing")

    def write(run, corner):
        if corner.startswith("tt"):
            write_package(run, corner)

    monkeypatch.setattr(sweeps, "simulate", fake_simulate(tmp_path, write))
    assert sweeps.package() == 1
    text = captured["package"]
    assert "ff_n40C_1v89: " in text.split("### Failures")[1] and "no results" in text
    assert "| none | 1 each | failed |" in text.split("### ff_n40C_1v89")[1]
