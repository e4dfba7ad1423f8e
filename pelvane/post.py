# Pelvane bench post-processing

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from pelvane import measure, neutralize
from pelvane.measure import MeasurementError

F0 = 2.44e9
BAND = (2.400e9, 2.4835e9)
WIDE = (0.1e9, 10e9)
CYCLES = 20

# each Cn's bottom-plate estimate in the core, as a share of the plate
BOTTOM_FRACTION = 0.03
BOTTOM_SIDE = "drain"

# output noise of each group of devices, by instance path below the amplifier
NOISE_GROUPS = [
    ("lg", r"xcoils\.rlg"),
    ("ls", r"xcoils\.rls"),
    ("m1", r"xcore\.xm1[ab]\."),
    ("gate_bias", r"xmatch\.rg|xcore\.xrb|xcore\.xm1r\."),
    ("r1", r"xcore\.xr1"),
    ("stage2", r"xcore\.(xm2|xrdeg|xrt)"),
    ("load", r"xcore\.xrq|xcoils\.rld"),
    ("buffer", r"xbuffer\."),
    ("bias", r"xbias\."),
]
NOISE_PARTS = re.compile(
    r"(\.(1overf|id|igs|igd|igb|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|corl)|_1overf|_thermal)$")


def emit(name, value, out):
    print(f"{name} = {value:.6g}", file=out)


def run_folder(folder):
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        raise MeasurementError(f"no run folder {str(folder)!r} (set SIGNOFF_DIR or --dir)")
    return folder


def logged_figure(folder, name):
    """A figure the deck echoed to its log as 'name = value'."""
    log = folder / "run.log"
    if not log.is_file():
        raise MeasurementError(f"{log}: no deck log")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log.read_text(), re.M)
    if not found:
        raise MeasurementError(f"{log}: no line '{name} = ...'")
    try:
        return float(found[-1])
    except ValueError:
        raise MeasurementError(f"{log}: {name} is not a number: {found[-1]!r}") from None


def in_range(freq, span):
    mask = (freq >= span[0] * (1 - 1e-9)) & (freq <= span[1] * (1 + 1e-9))
    if mask.sum() < 2:
        raise MeasurementError(
            f"fewer than two points in {span[0] / 1e9:g} to {span[1] / 1e9:g} GHz")
    return mask


# neutralized pairs

def post_pair(folder, out):
    """Cgd and the cancelling Cn of a pair, and the core's plate against both."""
    freq, s = measure.s_from_wrdata(measure.read_wrdata(folder / "pair.txt"))
    touchstone = measure.write_touchstone(folder / "pair.s4p", freq, s)
    plate = logged_figure(folder, "cn_plate_ff") * 1e-15
    corner = neutralize.analyze_corner(
        os.environ.get("SIGNOFF_CORNER", "pair"), touchstone, F0, plate, 1.0,
        bottom_fraction=BOTTOM_FRACTION, bottom_side=BOTTOM_SIDE)
    emit("cgd_ff", corner.cgd * 1e15, out)
    emit("cn_cancel_ff", corner.cn_cancel * 1e15, out)
    emit("cn_over_cgd", corner.ratio, out)
    emit("cn_over_cancel", plate / corner.cn_cancel, out)
    emit("k_dm_f0", corner.k, out)
    emit("gmax_db", corner.gmax_db, out)


# S-parameters

def post_sp(folder, out):
    """Mixed-mode S11, S12 and S21 in the band; K and |delta| in both modes over 0.1 to 10 GHz."""
    freq, s = measure.s_from_wrdata(measure.read_wrdata(folder / "sp_band.txt"))
    sdd, _ = measure.mixed_mode(s)
    band = in_range(freq, BAND)
    emit("s11_max_db", 20 * np.log10(np.abs(sdd[band, 0, 0]).max()), out)
    emit("s12_max_db", 20 * np.log10(np.abs(sdd[band, 0, 1]).max()), out)
    emit("s21_min_db", 20 * np.log10(np.abs(sdd[band, 1, 0]).min()), out)
    emit("s22_max_db", 20 * np.log10(np.abs(sdd[band, 1, 1]).max()), out)

    freq, s = measure.s_from_wrdata(measure.read_wrdata(folder / "sp_wide.txt"))
    wide = in_range(freq, WIDE)
    sdd, scc = measure.mixed_mode(s[wide])
    for mode, two_port in (("dm", sdd), ("cm", scc)):
        k, delta = measure.rollett(two_port)
        worst = int(np.argmin(k))
        emit(f"k_min_{mode}", k[worst], out)
        emit(f"k_min_{mode}_ghz", freq[wide][worst] / 1e9, out)
        emit(f"delta_max_{mode}", delta.max(), out)


# noise

def noise_contributions(data):
    """Output noise power density of each device, from the vectors of one .noise point."""
    for vector in ("onoise_spectrum", "inoise_spectrum"):
        if vector not in data:
            raise MeasurementError(f"no {vector} vector")
    devices = {}
    for name, value in data.items():
        if not name.startswith("onoise") or name == "onoise_spectrum" or NOISE_PARTS.search(name):
            continue
        device = re.sub(r"^onoise[._]", "", name)
        devices[device] = float(np.real(value[0])) ** 2
    total = float(np.real(data["onoise_spectrum"][0])) ** 2
    if abs(sum(devices.values()) - total) > 0.01 * total:
        raise MeasurementError(
            f"device noise adds to {sum(devices.values()):.4g} V2/Hz, total is {total:.4g}")
    return devices, total


def group_noise(devices):
    groups = {name: 0.0 for name, _ in NOISE_GROUPS}
    groups["other"] = 0.0
    for device, power in devices.items():
        path = re.sub(r"^[a-z]\.", "", device)
        path = re.sub(r"^xdut\.", "", path)
        for name, pattern in NOISE_GROUPS:
            if re.search(pattern, path):
                groups[name] += power
                break
        else:
            groups["other"] += power
    return groups


def post_noise(folder, out):
    """Noise figure at 2.44 GHz, and F - 1 of each group of devices.

    The source resistors are noiseless in the deck, so onoise and inoise are the
    amplifier's own; the source's noise at 290 K is added here."""
    data = measure.read_wrdata(folder / "noise.txt")
    devices, total = noise_contributions(data)
    inoise = float(np.real(data["inoise_spectrum"][0]))
    if inoise <= 0:
        raise MeasurementError("the amplifier makes no noise")
    emit("nf_db", float(measure.added_noise_figure_db(inoise)), out)

    # F - 1 of a group is its output noise over that of the source at 290 K
    transfer = total / inoise ** 2
    source = 4 * measure.BOLTZMANN * measure.T0 * 100.0 * transfer
    for name, power in group_noise(devices).items():
        emit(f"f1_{name}", power / source, out)


# transient

def tone(folder, name, cycles=CYCLES):
    """Phasors of the output and the source voltage, and the mean supply power."""
    data = measure.read_wrdata(folder / name)
    for vector in ("time", "vout", "vsrc", "psupply"):
        if vector not in data:
            raise MeasurementError(f"{folder / name}: no vector {vector!r}")
    t = np.real(data["time"])
    vout = measure.fundamental(t, np.real(data["vout"]), F0, cycles)
    vsrc = measure.fundamental(t, np.real(data["vsrc"]), F0, cycles)
    window = t >= t[-1] - cycles / F0
    power = np.trapezoid(np.real(data["psupply"])[window], t[window]) / (t[window][-1] - t[window][0])
    return vout, vsrc, power


def post_tran(folder, out):
    """Gain of the tone at 2.44 GHz and the supply power, over whole cycles."""
    vout, vsrc, power = tone(folder, "tran.txt")
    emit("gain_db", float(measure.voltage_gain_db(vout, vsrc)), out)
    emit("pin_dbm", float(measure.available_power_dbm(abs(vsrc))), out)
    emit("pdc_mw", power * 1e3, out)


def post_p1db(folder, out):
    """Input 1 dB compression point from a power sweep of whole-cycle phasors."""
    files = sorted(folder.glob("p1db_*.txt"))
    if len(files) < 3:
        raise MeasurementError(f"{folder}: {len(files)} sweep files, expected at least 3")
    points = []
    for path in files:
        vout, vsrc, _ = tone(folder, path.name, cycles=10)
        points.append((float(measure.available_power_dbm(abs(vsrc))),
                       float(measure.voltage_gain_db(vout, vsrc))))
    points.sort()
    pin, gain = np.array(points).T
    emit("gain_small_db", gain[0], out)
    emit("ip1db_dbm", measure.input_p1db(pin, gain), out)


POSTS = {
    "pair1": post_pair,
    "pair2": post_pair,
    "sp": post_sp,
    "noise": post_noise,
    "tran": post_tran,
    "p1db": post_p1db,
}


def main(argv=None, out=None):
    out = out or sys.stdout
    parser = argparse.ArgumentParser(prog="python3 -m pelvane.post",
                                     description="Figures of a Pelvane bench run.")
    parser.add_argument("bench", choices=sorted(POSTS))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        POSTS[args.bench](run_folder(args.dir), out)
    except MeasurementError as error:
        print(f"post {args.bench}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
