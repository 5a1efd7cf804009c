import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.special import lambertw

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sizing import ekv, sweep, tables  # noqa: E402

N = 1.3
KP = 300e-6
VT0 = 0.4
TT = ekv.SweepHeader("sg13_lv_nmos", "mos_tt", 27.0, 1.2, 1.0)


def synthetic_sweep(n=N, kp=KP, w_um=1.0, l_um=1.0, temp_c=27.0, vdd=1.2, step=0.005):
    """Vgs, ID and gm of an ideal EKV device in saturation.

    The charge model has (Vgs - VT0)/(n UT) = 2 q + ln q, IC = q^2 + q and
    gm n UT = Ispec q, so q follows from the Lambert W function.
    """
    ut = ekv.thermal_voltage(temp_c)
    ispec = ekv.specific_current(n, kp, w_um, l_um, ut)
    vgs = np.arange(0.0, vdd + step / 2, step)
    v = (vgs - VT0) / (n * ut)
    q = np.real(lambertw(2 * np.exp(v))) / 2
    return vgs, ispec * (q**2 + q), ispec * q / (n * ut)


def far_from_truth(fit, n=N, kp=KP):
    return abs(math.log(fit.n / n)) > math.log(1.5) or abs(math.log(fit.kp / kp)) > math.log(1.5)


# model identities

def test_inversion_coefficient_inverts_gm_over_id():
    ic = np.logspace(-3, 3, 25)
    assert np.allclose(ekv.inversion_coefficient(ekv.normalized_gm_over_id(ic)), ic, rtol=1e-9)


def test_asymptotes_of_the_ekv_curve():
    assert ekv.normalized_gm_over_id(1e-6) == pytest.approx(1, rel=1e-5)
    assert ekv.normalized_gm_over_id(1e4) == pytest.approx(1 / math.sqrt(1e4), rel=0.01)


def test_thermal_voltage_at_the_corners():
    assert ekv.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)
    assert ekv.thermal_voltage(0) == pytest.approx(23.539e-3, rel=1e-4)
    assert ekv.thermal_voltage(100) == pytest.approx(32.156e-3, rel=1e-4)


# synthetic curve with known n and Kp

def test_weak_inversion_plateau_is_one_over_n_ut():
    fit = ekv.extract(*synthetic_sweep(), 1.0, 1.0, 27.0)
    assert fit.gm_id_max == pytest.approx(1 / (N * ekv.thermal_voltage(27.0)), rel=0.01)


@pytest.mark.parametrize("n, kp, w_um, l_um, temp_c, vdd", [
    (1.3, 300e-6, 1.0, 1.0, 27.0, 1.2),
    (1.5, 80e-6, 10.0, 0.5, 100.0, 1.32),
    (1.15, 500e-6, 0.5, 10.0, 0.0, 1.08),
])
def test_n_and_kp_come_back(n, kp, w_um, l_um, temp_c, vdd):
    fit = ekv.extract(*synthetic_sweep(n, kp, w_um, l_um, temp_c, vdd), w_um, l_um, temp_c)
    assert fit.n == pytest.approx(n, rel=0.01)
    assert fit.kp == pytest.approx(kp, rel=0.02)
    assert fit.ispec == pytest.approx(ekv.specific_current(n, kp, w_um, l_um, ekv.thermal_voltage(temp_c)),
                                      rel=0.02)


def test_wrong_temperature_moves_n():
    fit = ekv.extract(*synthetic_sweep(temp_c=27.0), 1.0, 1.0, 100.0)
    assert fit.n < 0.85 * N


# corruptions that must fail or land far from the truth

def vgs_read_as_id():
    vgs, id_a, _ = synthetic_sweep()
    return vgs[1:], vgs[1:], np.gradient(vgs, id_a)[1:]


CORRUPTIONS = {
    "id doubled": lambda v, i, g: (v, 2 * i, g),
    "id halved": lambda v, i, g: (v, i / 2, g),
    "gm doubled": lambda v, i, g: (v, i, 2 * g),
    "gm halved": lambda v, i, g: (v, i, g / 2),
    "gm and id exchanged": lambda v, i, g: (v, g, i),
    "vgs read as id": lambda v, i, g: vgs_read_as_id(),
    "gm taken as dVgs/dID": lambda v, i, g: (v, i, np.gradient(v, i)),
    "gm one row later than id": lambda v, i, g: (v[1:], i[1:], g[:-1]),
    "gm one row earlier than id": lambda v, i, g: (v[:-1], i[:-1], g[1:]),
    "vgs in mV": lambda v, i, g: (1000 * v, i, g),
}


@pytest.mark.parametrize("name", CORRUPTIONS)
def test_corruption_fails_or_moves_far(name):
    vgs_bad, id_bad, gm_bad = CORRUPTIONS[name](*synthetic_sweep())
    try:
        fit = ekv.extract(vgs_bad, id_bad, gm_bad, 1.0, 1.0, 27.0)
    except ekv.SweepError:
        return
    assert far_from_truth(fit), f"{name} gave n = {fit.n:.3f}, Kp = {fit.kp:.3g}"


# garbled sweeps must raise, never return a number

def garbled():
    vgs, id_a, gm_s = synthetic_sweep()
    rng = np.random.default_rng(7)
    order = rng.permutation(len(id_a))
    with_nan = id_a.copy()
    with_nan[100] = np.nan
    vgs_nan = vgs.copy()
    vgs_nan[100] = np.nan
    vgs_repeated = vgs.copy()
    vgs_repeated[100] = vgs_repeated[99]
    weak, strong, moderate = vgs < 0.45, vgs > 0.6, vgs > 0.3
    return {
        "empty": (np.array([]), np.array([]), np.array([])),
        "few points": (vgs[::60], id_a[::60], gm_s[::60]),
        "first rows only": (vgs[:8], id_a[:8], gm_s[:8]),
        "weak inversion only": (vgs[weak], id_a[weak], gm_s[weak]),
        "strong inversion only": (vgs[strong], id_a[strong], gm_s[strong]),
        "starts in moderate inversion": (vgs[moderate], id_a[moderate], gm_s[moderate]),
        "nan": (vgs, with_nan, gm_s),
        "nan in vgs": (vgs_nan, id_a, gm_s),
        "vgs repeated": (vgs_repeated, id_a, gm_s),
        "vgs reversed": (vgs[::-1], id_a, gm_s),
        "shuffled": (vgs, id_a[order], gm_s[order]),
        "reversed": (vgs, id_a[::-1], gm_s[::-1]),
        "id in uA read as A": (vgs, id_a * 1e6, gm_s * 1e6),
        "gm in uS over id in A": (vgs, id_a, gm_s * 1e6),
        "lengths differ": (vgs, id_a, gm_s[:-1]),
        "vgs one row short": (vgs[:-1], id_a, gm_s),
        "negative gm": (vgs, id_a, -gm_s),
        "text": ([str(v) for v in vgs[:30]], ["1e-9"] * 30, ["a"] * 30),
    }


@pytest.mark.parametrize("name", garbled())
def test_garbled_sweep_raises(name):
    with pytest.raises(ekv.SweepError):
        ekv.extract(*garbled()[name], 1.0, 1.0, 27.0)


def test_sweep_error_is_a_value_error():
    assert issubclass(ekv.SweepError, ValueError)


# gm against dID/dVgs

def test_gm_check_gives_the_shift_error():
    # In weak inversion a gm one row late is exp(-x) times its own value, and
    # the central difference is sinh(x)/x times the true slope, x = 5 mV/(n UT).
    x = 0.005 / (N * ekv.thermal_voltage(27.0))
    expected = 100 * (math.exp(-x) * x / math.sinh(x) - 1)
    assert expected == pytest.approx(-14.1, abs=0.05)
    vgs, id_a, gm_s = synthetic_sweep()
    with pytest.raises(ekv.SweepError, match=r"dID/dVgs by -14\.1% at Vgs = 0\.\d{3} V"):
        ekv.extract(vgs[1:], id_a[1:], gm_s[:-1], 1.0, 1.0, 27.0)


@pytest.mark.parametrize("where", [0.1, 0.9])
@pytest.mark.parametrize("error", [0.08, -0.08])
def test_one_bad_gm_row_raises(where, error):
    vgs, id_a, gm_s = synthetic_sweep()
    row = int(np.argmin(np.abs(vgs - where)))
    gm_s[row] *= 1 + error
    with pytest.raises(ekv.SweepError, match="dID/dVgs"):
        ekv.extract(vgs, id_a, gm_s, 1.0, 1.0, 27.0)


@pytest.mark.parametrize("error", [0.03, -0.03])
def test_gm_within_tolerance_passes(error):
    vgs, id_a, gm_s = synthetic_sweep()
    gm_s[int(np.argmin(np.abs(vgs - 0.7)))] *= 1 + error
    fit = ekv.extract(vgs, id_a, gm_s, 1.0, 1.0, 27.0)
    assert fit.n == pytest.approx(N, rel=0.01)


SS_COLD_NMOS = sweep.header("ss_cold", "nmos")


def committed_ss_cold_nmos_1um():
    columns = ekv.read_sweep(sweep.data_path("ss_cold", "nmos"), SS_COLD_NMOS)[1.0]
    return columns["vgs_v"], columns["id_a"], columns["gm_s"]


def test_committed_sweep_aligned():
    fit = ekv.extract(*committed_ss_cold_nmos_1um(), 1.0, 1.0, 0.0)
    assert fit.n == pytest.approx(1.216, abs=0.001)
    assert fit.kp == pytest.approx(512e-6, rel=0.002)


@pytest.mark.parametrize("shift", ["later", "earlier"])
def test_committed_sweep_with_gm_shifted_raises(shift):
    vgs, id_a, gm_s = committed_ss_cold_nmos_1um()
    if shift == "later":
        vgs, id_a, gm_s = vgs[1:], id_a[1:], gm_s[:-1]
    else:
        vgs, id_a, gm_s = vgs[:-1], id_a[:-1], gm_s[1:]
    with pytest.raises(ekv.SweepError, match="dID/dVgs"):
        ekv.extract(vgs, id_a, gm_s, 1.0, 1.0, 0.0)


# sweep files

def write_sweep(path, vgs, id_a, gm_s, header=TT):
    lines = [header.line()] if header else []
    lines.append("l_um,vgs_v,id_a,gm_s,gds_s,cgg_f")
    lines += [f"1,{v:.3f},{i:.6e},{g:.6e},{i / 5:.6e},1e-15" for v, i, g in zip(vgs, id_a, gm_s)]
    path.write_text("\n".join(lines) + "\n")


def test_sweep_file_round_trip(tmp_path):
    path = tmp_path / "tt_nmos.csv"
    write_sweep(path, *synthetic_sweep())
    fits = ekv.extract_file(path, TT)
    assert list(fits) == [1.0]
    assert fits[1.0].n == pytest.approx(N, rel=0.01)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ekv.SweepError, match="cannot read"):
        ekv.extract_file(tmp_path / "nokit_nmos.csv", TT)


def test_header_written_by_the_sweep_reads_back(tmp_path):
    path = tmp_path / "ss_cold_pmos.csv"
    sweep.write_csv(path, "ss_cold", "pmos", np.array([[1.0, 0.5, 1e-6, 2e-5, 1e-7, 1e-15]]))
    found = ekv.parse_header(path.read_text().splitlines()[0])
    assert found == ekv.SweepHeader("sg13_lv_pmos", "mos_ss", 0.0, 1.08, 1.0)


def header_for(corner, mos_type="nmos"):
    return sweep.header(corner, mos_type)


@pytest.mark.parametrize("written, asked", [
    (header_for("ff_hot"), header_for("ss_cold")),
    (header_for("ss_cold"), header_for("ff_hot")),
    (header_for("tt"), header_for("ss_cold")),
    (header_for("tt", "pmos"), header_for("tt")),
    (header_for("tt"), header_for("tt", "pmos")),
    (ekv.SweepHeader("sg13_lv_nmos", "mos_ss", 27.0, 1.2, 1.0), header_for("tt")),
    (ekv.SweepHeader("sg13_lv_nmos", "mos_tt", 0.0, 1.2, 1.0), header_for("tt")),
    (ekv.SweepHeader("sg13_lv_nmos", "mos_tt", 27.0, 1.08, 1.0), header_for("tt")),
    (ekv.SweepHeader("sg13_lv_nmos", "mos_tt", 27.0, 1.2, 2.0), header_for("tt")),
])
def test_sweep_of_another_corner_raises(tmp_path, written, asked):
    path = tmp_path / "sweep.csv"
    write_sweep(path, *synthetic_sweep(temp_c=written.temp_c, vdd=written.vdd), header=written)
    with pytest.raises(ekv.SweepError, match="was asked for"):
        ekv.extract_file(path, asked)


@pytest.mark.parametrize("first", [
    None,
    "# synthetic sweep",
    "# written by sizing/sweep.py: sg13_lv_nmos, mos_tt, hot C, VDD 1.2 V, W 1 um, ng 1, ",
    "# written by sizing/sweep.py: sg13_lv_nmos, mos_tt, 27 C, W 1 um, ng 1, |Vds| 0.6 V",
])
def test_sweep_without_a_readable_header_raises(tmp_path, first):
    path = tmp_path / "sweep.csv"
    write_sweep(path, *synthetic_sweep(), header=None)
    if first:
        path.write_text(first + "\n" + path.read_text())
    with pytest.raises(ekv.SweepError, match="corner is unknown"):
        ekv.extract_file(path, TT)


@pytest.mark.parametrize("text", [
    "",
    "# header only\n",
    "# no data\nl_um,vgs_v,id_a,gm_s,gds_s,cgg_f\n",
    "l_um,vgs_v,id_a\n1,0.1,1e-9\n1,0.2,1e-8\n",
])
def test_empty_or_headless_file_raises(tmp_path, text):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    with pytest.raises(ekv.SweepError):
        ekv.extract_file(path, TT)


def test_shuffled_file_raises(tmp_path):
    vgs, id_a, gm_s = synthetic_sweep()
    order = np.random.default_rng(3).permutation(len(vgs))
    path = tmp_path / "shuffled.csv"
    write_sweep(path, vgs[order], id_a[order], gm_s[order])
    with pytest.raises(ekv.SweepError):
        ekv.extract_file(path, TT)


def test_nan_in_gds_column_raises(tmp_path):
    path = tmp_path / "nan.csv"
    write_sweep(path, *synthetic_sweep())
    lines = path.read_text().splitlines()
    fields = lines[50].split(",")
    fields[4] = "nan"
    lines[50] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ekv.SweepError, match="NaN"):
        ekv.read_sweep(path, TT)


def test_truncated_file_raises(tmp_path):
    path = tmp_path / "truncated.csv"
    vgs, id_a, gm_s = synthetic_sweep()
    write_sweep(path, vgs[:150], id_a[:150], gm_s[:150])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n" + lines[-1][:9])
    with pytest.raises(ekv.SweepError):
        ekv.extract_file(path, TT)


# committed data

def signoff_corners():
    limits = tomllib.loads((ROOT / "signoff" / "sense.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def test_sweep_corners_are_the_signoff_corners():
    corners = signoff_corners()
    assert sorted(sweep.CORNERS) == sorted(corners)
    for name, corner in sweep.CORNERS.items():
        assert corner.section == "mos_" + corners[name]["process"]
        assert corner.temp_c == corners[name]["temp"]
        assert corner.vdd == corners[name]["vdd"]


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("mos_type", sweep.TYPES)
def test_committed_sweep_was_run_at_its_signoff_corner(corner, mos_type):
    expected = signoff_corners()[corner]
    first = sweep.data_path(corner, mos_type).read_text().splitlines()[0]
    found = ekv.parse_header(first)
    assert found == ekv.SweepHeader(f"sg13_lv_{mos_type}", "mos_" + expected["process"],
                                    expected["temp"], expected["vdd"], 1.0)


@pytest.mark.parametrize("corner", sweep.CORNERS)
@pytest.mark.parametrize("mos_type", sweep.TYPES)
def test_committed_sweeps_give_physical_parameters(corner, mos_type):
    fits = tables.fits_for(corner, mos_type)
    assert sorted(fits) == sorted(sweep.LENGTHS_UM)
    kp_range = (1.5e-4, 8e-4) if mos_type == "nmos" else (8e-5, 3e-4)
    for fit in fits.values():
        assert 1.1 < fit.n < 1.7
        assert kp_range[0] < fit.kp < kp_range[1]


def test_committed_tables_match_the_sweeps(tmp_path):
    tables.write_ekv(tmp_path / "ekv.csv")
    tables.write_lookup(tmp_path / "lookup.csv")
    assert (tmp_path / "ekv.csv").read_text() == tables.EKV_PATH.read_text()
    assert (tmp_path / "lookup.csv").read_text() == tables.LOOKUP_PATH.read_text()
