# Model record over the corners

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
    results = {"model_linearity": {"tt_027C_1v80": modelsweep.bench_figures(
        tmp_path, "model_linearity", "tt_027C_1v80")}}
    with pytest.raises(MeasurementError):
        modelsweep.agreement_table(results, ["tt_027C_1v80"])
