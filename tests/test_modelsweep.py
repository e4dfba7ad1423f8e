# Model record over the corners

import shutil

import pytest

from pelvane import modelsweep
from pelvane.measure import MeasurementError


def write_log(out, bench, corner, error, **more):
    folder = out / "spec" / bench / corner
    folder.mkdir(parents=True)
    lines = [f"gain_model_db = {23.0 + error}", "gain_transistors_db = 23.0",
             f"gain_err_db = {error}"] + [f"{key} = {value}" for key, value in more.items()]
    (folder / "command.log").write_text("simulating small_signal.sp\n" + "\n".join(lines) + "\n")


def test_terms_table_marks_the_errors_over_the_limit(tmp_path):
    print("one corner, errors on both sides of 1 dB")
    errors = dict(zip(modelsweep.TERMS, [0.09, 0.45, 1.2, 1.8, 0.99]))
    for bench, error in errors.items():
        write_log(tmp_path, bench, "tt_027C_1v80", error)
    results = {bench: {"tt_027C_1v80": modelsweep.bench_figures(tmp_path, bench, "tt_027C_1v80")}
               for bench in modelsweep.TERMS}
    row = modelsweep.terms_table(results, ["tt_027C_1v80"]).splitlines()[2]
    assert row == "| tt_027C_1v80 | 0.09 | 0.45 | 1.20 (fails) | 1.80 (fails) | 0.99 |"


def test_missing_run_or_figure_fails(tmp_path):
    with pytest.raises(MeasurementError):
        modelsweep.bench_figures(tmp_path, "model_no_cn2", "tt_027C_1v80")
    folder = tmp_path / "spec" / "model_no_cn2" / "tt_027C_1v80"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("gain_err_db = 0.4\n")
    with pytest.raises(MeasurementError):
        modelsweep.bench_figures(tmp_path, "model_no_cn2", "tt_027C_1v80")


def test_agreement_table_needs_the_linearity_figures(tmp_path):
    write_log(tmp_path, "model_linearity", "tt_027C_1v80", 0.1, nf_model_db=2.86,
              nf_transistors_db=2.90, ip1db_model_dbm=-17.5, ip1db_transistors_dbm=-18.0)
    results = {"tt_027C_1v80": modelsweep.bench_figures(tmp_path, "model_linearity", "tt_027C_1v80")}
    with pytest.raises(MeasurementError):
        modelsweep.agreement_table(results, ["tt_027C_1v80"])


def test_agreement_table_gives_the_p1db_error_in_both_directions(tmp_path):
    print("model P1dB above the transistors' at one corner, below at the other")
    for corner, model_dbm in (("tt_027C_1v80", -19.0), ("ss_n40C_1v71", -21.7)):
        write_log(tmp_path, "model", corner, 0.1, nf_model_db=2.86, nf_transistors_db=2.90,
                  ip1db_model_dbm=model_dbm, ip1db_transistors_dbm=-19.3)
    names = ["tt_027C_1v80", "ss_n40C_1v71"]
    results = {corner: modelsweep.bench_figures(tmp_path, "model", corner) for corner in names}
    rows = modelsweep.agreement_table(results, names, intercept=False).splitlines()[2:]
    assert rows[0].endswith("| -19.0 dBm | -19.3 dBm | +0.3 dB |")
    assert rows[1].endswith("| -21.7 dBm | -19.3 dBm | -2.4 dB |")


def test_fit_table_needs_every_device(tmp_path):
    figures = {}
    for name in ("m1", "m2", "m3"):
        figures.update({f"fit_{name}_alpha": 1.3, f"fit_{name}_x": -0.29, f"fit_{name}_rms_pct": 0.65,
                        f"fit_{name}_worst_pct": 2.0, f"fit_{name}_drain_low_pct": 26,
                        f"fit_{name}_drain_high_pct": 17, f"fit_{name}_body_low_pct": 12,
                        f"fit_{name}_body_high_pct": 33})
    write_log(tmp_path, "model", "tt_027C_1v80", 0.1, **figures)
    results = {"tt_027C_1v80": modelsweep.bench_figures(tmp_path, "model", "tt_027C_1v80")}
    table = modelsweep.fit_table(results, ["tt_027C_1v80"]).splitlines()
    assert table[2] == "| tt_027C_1v80 | M1 | 1.300 | -0.29 | 0.65% | 2.00% | 26%, 17% | 12%, 33% |"
    del results["tt_027C_1v80"]["fit_m3_x"]
    with pytest.raises(MeasurementError):
        modelsweep.fit_table(results, ["tt_027C_1v80"])


def test_fault_is_planted_in_a_copy_only(tmp_path):
    print("the IB1 fault applied to a copy of the tree, which the tree never sees")
    bias = modelsweep.ROOT / "cells" / "pelvane_bias.spice"
    before = bias.read_text()
    copy = modelsweep.faulted_tree(f"tests/faults/{modelsweep.FAULT}.patch")
    try:
        assert "w=13.6 l=0.8" in (copy / "cells" / "pelvane_bias.spice").read_text()
        assert bias.read_text() == before and "w=13.6 l=0.8" not in before
    finally:
        shutil.rmtree(copy)
    garbled = tmp_path / "garbled.patch"
    garbled.write_text("--- a/cells/pelvane_bias.spice\n+++ b/cells/pelvane_bias.spice\n"
                       "@@ -1,1 +1,1 @@\n-no such line\n+another\n")
    with pytest.raises(MeasurementError, match="does not apply"):
        modelsweep.faulted_tree(garbled)
