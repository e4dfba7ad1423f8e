# Bench post-processing

import io
import math

import numpy as np
import pytest

from pelvane import measure, post
from pelvane.measure import MeasurementError

K_T0 = measure.BOLTZMANN * measure.T0


def write_wrdata(path, columns):
    """Write name -> vector as ngspice's wrdata does, a complex vector as two columns."""
    names, table = [], []
    for name, vector in columns.items():
        vector = np.asarray(vector)
        if np.iscomplexobj(vector):
            names += [name, name]
            table += [vector.real, vector.imag]
        else:
            names.append(name)
            table.append(vector)
    rows = np.array(table).T
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def figures(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines()}


def run_post(function, folder):
    out = io.StringIO()
    function(folder, out)
    return figures(out.getvalue())


# S-parameters

def single_ended(sdd, scc):
    """4-port S (P1, N1, P2, N2) with the given mode matrices and no mode conversion."""
    smm = np.zeros((4, 4), dtype=complex)
    smm[:2, :2], smm[2:, 2:] = sdd, scc
    return measure.MODES.T @ smm @ measure.MODES


def sp_columns(freq, s):
    columns = {"frequency": freq}
    for i in range(4):
        for j in range(4):
            columns[f"S_{i + 1}_{j + 1}"] = s[:, i, j]
    return columns


def test_sp_figures_of_known_modes(tmp_path):
    print("S11, S12 and K of a known mixed-mode amplifier")
    sdd = np.array([[0.1, 0.01], [5.0, 0.2]])
    scc = np.array([[0.3, 0.002], [0.5, 0.3]])
    s = single_ended(sdd, scc)
    band = np.linspace(2.39e9, 2.4935e9, 11)
    wide = np.geomspace(0.1e9, 10e9, 21)
    write_wrdata(tmp_path / "sp_band.txt", sp_columns(band, np.repeat(s[None], len(band), 0)))
    write_wrdata(tmp_path / "sp_wide.txt", sp_columns(wide, np.repeat(s[None], len(wide), 0)))
    result = run_post(post.post_sp, tmp_path)
    assert result["s11_max_db"] == pytest.approx(-20.0, abs=1e-4)
    assert result["s12_max_db"] == pytest.approx(-40.0, abs=1e-4)
    assert result["s21_min_db"] == pytest.approx(20 * math.log10(5.0), abs=1e-4)
    # delta = 0.1*0.2 - 0.01*5 = -0.03, K = (1 - 0.01 - 0.04 + 0.0009) / (2 * 0.05)
    assert result["k_min_dm"] == pytest.approx(9.509, rel=1e-5)
    assert result["delta_max_dm"] == pytest.approx(0.03, rel=1e-5)
    # delta = 0.09 - 0.001, K = (1 - 0.09 - 0.09 + 0.089**2) / (2 * 0.001)
    assert result["k_min_cm"] == pytest.approx((0.82 + 0.089 ** 2) / 0.002, rel=1e-5)


def test_sp_worst_point_is_taken(tmp_path):
    print("the worst S11 in the band, wherever it lies")
    band = np.linspace(2.39e9, 2.4935e9, 11)
    for worst in (2, 8):
        amplifier = np.array([[0.1, 0.01], [5.0, 0.1]])
        s = np.repeat(single_ended(amplifier, np.diag([0.1, 0.1]))[None], len(band), 0)
        s[worst] = single_ended(amplifier + np.diag([0.4, 0.0]), np.diag([0.1, 0.1]))
        write_wrdata(tmp_path / "sp_band.txt", sp_columns(band, s))
        write_wrdata(tmp_path / "sp_wide.txt", sp_columns(np.geomspace(0.1e9, 10e9, 5), s[:5]))
        result = run_post(post.post_sp, tmp_path)
        assert result["s11_max_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-4)


def test_sp_missing_file_fails(tmp_path):
    print("a missing S-parameter file")
    with pytest.raises(MeasurementError, match="no such wrdata file"):
        post.post_sp(tmp_path, io.StringIO())


# noise

def noise_columns(inoise, devices):
    total = math.sqrt(sum(devices.values()))
    columns = {"frequency": np.array([2.44e9]), "inoise_spectrum": np.array([inoise]),
               "onoise_spectrum": np.array([total])}
    for name, power in devices.items():
        columns[f"onoise.{name}"] = np.array([math.sqrt(power)])
        columns[f"onoise.{name}.id"] = np.array([math.sqrt(power)])
    return columns


def test_noise_figure_and_shares(tmp_path):
    print("amplifier noise equal to the source's gives 3.01 dB, shared 3:1")
    transfer = 40.0
    source = 4 * K_T0 * 100 * transfer
    devices = {"m.xdut.xcore.xm1a.msky130_fd_pr__nfet_01v8": 0.75 * source,
               "r.xdut.xcore.xr1a1.rbody": 0.25 * source}
    inoise = math.sqrt(sum(devices.values()) / transfer)
    write_wrdata(tmp_path / "noise.txt", noise_columns(inoise, devices))
    result = run_post(post.post_noise, tmp_path)
    assert result["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert result["f1_m1"] == pytest.approx(0.75, rel=1e-5)
    assert result["f1_r1"] == pytest.approx(0.25, rel=1e-5)
    assert result["f1_other"] == 0


def test_noise_unknown_device_goes_to_other(tmp_path):
    print("a device outside every group is counted as other")
    source = 4 * K_T0 * 100
    devices = {"r.xdut.xnew.rx": 0.5 * source, "r.xdut.xcoils.rlga": 0.1 * source}
    write_wrdata(tmp_path / "noise.txt",
                 noise_columns(math.sqrt(sum(devices.values())), devices))
    result = run_post(post.post_noise, tmp_path)
    assert result["f1_other"] == pytest.approx(0.5, rel=1e-5)
    assert result["f1_lg"] == pytest.approx(0.1, rel=1e-5)


def test_noise_that_does_not_add_up_fails(tmp_path):
    print("device noise that misses the total")
    columns = noise_columns(1e-9, {"r.xdut.xcore.xr1a1.rbody": 1e-18})
    columns["onoise_spectrum"] = columns["onoise_spectrum"] * 2
    write_wrdata(tmp_path / "noise.txt", columns)
    with pytest.raises(MeasurementError, match="adds to"):
        post.post_noise(tmp_path, io.StringIO())


# transient

def tone_columns(t, vout, vsrc, power):
    return {"time": t, "vout": vout, "vsrc": vsrc, "psupply": np.full_like(t, power)}


def test_tran_gain_and_power(tmp_path):
    print("a 10x output over half the source is 20 dB, 12 mW of supply")
    t = np.linspace(0, 18e-9, 9001)
    vsrc = 0.01 * np.sin(2 * np.pi * post.F0 * t)
    vout = 0.05 * np.sin(2 * np.pi * post.F0 * t + 0.3) + 0.02 * np.sin(4 * np.pi * post.F0 * t)
    write_wrdata(tmp_path / "tran.txt", tone_columns(t, vout, vsrc, 12e-3))
    result = run_post(post.post_tran, tmp_path)
    assert result["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert result["pdc_mw"] == pytest.approx(12.0, rel=1e-5)
    assert result["pin_dbm"] == pytest.approx(
        10 * math.log10(0.01 ** 2 / 800 / 1e-3), abs=0.01)


def test_p1db_of_a_tanh_stage(tmp_path):
    print("1 dB point of a tanh stage against its describing function")
    t = np.linspace(0, 10e-9, 5001)
    gain, vsat = 10.0, 0.2
    powers = np.concatenate(([-60.0], np.arange(-40, -5, 2.0)))
    for index, p_dbm in enumerate(powers):
        vs = measure.source_voltage_peak(p_dbm)
        vin = vs / 2 * np.sin(2 * np.pi * post.F0 * t)
        vout = vsat * np.tanh(gain * vin / vsat)
        write_wrdata(tmp_path / f"p1db_{index}.txt",
                     tone_columns(t, vout, vs * np.sin(2 * np.pi * post.F0 * t), 1e-3))
    result = run_post(post.post_p1db, tmp_path)

    # reference: the tanh describing function falls to -1 dB at x = a*gain/vsat of 0.5985
    x = np.linspace(0.3, 1.0, 7001)
    phase = np.linspace(0, 2 * np.pi, 4001)[:-1]
    describing = np.array([2 * np.mean(np.tanh(a * np.sin(phase)) * np.sin(phase)) / a for a in x])
    a_1db = np.interp(-1.0, 20 * np.log10(describing[::-1]), x[::-1])
    vin_peak = a_1db * vsat / gain
    reference = float(measure.available_power_dbm(2 * vin_peak))
    assert result["ip1db_dbm"] == pytest.approx(reference, abs=0.3)


def test_p1db_needs_a_sweep(tmp_path):
    print("a sweep of one point")
    t = np.linspace(0, 10e-9, 2001)
    write_wrdata(tmp_path / "p1db_0.txt",
                 tone_columns(t, np.sin(2 * np.pi * post.F0 * t), np.sin(2 * np.pi * post.F0 * t), 0))
    with pytest.raises(MeasurementError, match="sweep files"):
        post.post_p1db(tmp_path, io.StringIO())


def test_missing_run_folder_fails(monkeypatch):
    print("no run folder")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["tran"]) == 1
