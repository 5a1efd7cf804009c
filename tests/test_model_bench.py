"""Model bench: parsing, parameter extraction and the comparison, without the kit."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import dc_bench  # noqa: E402
from dc_bench import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


# comparison

def test_largest_error_known_answer():
    table = dc_bench.read_table(CASES / "transfer_known")
    transistors = table["v(out)"]
    model = dc_bench.parse_model_output((CASES / "model_known.txt").read_text(), len(transistors))
    error, worst = dc_bench.largest_error(model, transistors)
    assert error == pytest.approx(1.3e-3, abs=1e-9)
    assert worst == 1


def test_largest_error_in_either_order():
    table = dc_bench.read_table(CASES / "transfer_known")
    transistors = table["v(out)"]
    model = dc_bench.parse_model_output((CASES / "model_known.txt").read_text(), len(transistors))
    error, worst = dc_bench.largest_error(model[::-1], transistors[::-1])
    assert error == pytest.approx(1.3e-3, abs=1e-9)
    assert worst == len(transistors) - 2
    assert dc_bench.largest_error([0.5, 0.3], [0.4, 0.3])[0] == pytest.approx(0.1)
    assert dc_bench.largest_error([0.3, 0.5], [0.3, 0.4])[0] == pytest.approx(0.1)
    assert dc_bench.largest_error([0.3, 0.4], [0.3, 0.5]) == (pytest.approx(0.1), 1)


def test_largest_error_needs_equal_tables():
    with pytest.raises(BenchError):
        dc_bench.largest_error([0.3, 0.4], [0.3])
    with pytest.raises(BenchError):
        dc_bench.largest_error([], [])


def test_model_output_with_a_missing_point_fails():
    with pytest.raises(BenchError):
        dc_bench.parse_model_output((CASES / "model_missing_point.txt").read_text(), 5)


def test_model_output_with_a_fatal_fails():
    with pytest.raises(BenchError, match="unknown parameter"):
        dc_bench.parse_model_output((CASES / "model_fatal.txt").read_text(), 5)


def test_transfer_points_known_answer():
    table = dc_bench.read_table(CASES / "transfer_known")
    points, outs = dc_bench.transfer_points({31: table, 32: table})
    assert len(points) == 10
    assert points[8] == (pytest.approx(0.015), 0.0, pytest.approx(0.3), 32)
    assert outs[2] == pytest.approx(0.51)


# ngspice output

def test_log_known_answer():
    text = (CASES / "log_good.txt").read_text()
    dc_bench.check_log(text)
    steps = dc_bench.parse_steps(text)
    assert steps["cal_1"]["v(out)"] == pytest.approx(0.476760267937)
    assert dc_bench.vector(steps, "cal_0", "v(xdut.inn)") == pytest.approx(0.02328611925239)


@pytest.mark.parametrize("name", ["log_truncated.txt", "log_garbled.txt"])
def test_broken_log_fails(name):
    with pytest.raises(BenchError):
        dc_bench.parse_steps((CASES / name).read_text())


def test_log_with_an_error_fails():
    with pytest.raises(BenchError, match="operating point"):
        dc_bench.check_log((CASES / "log_error.txt").read_text())


def test_missing_vector_fails():
    steps = dc_bench.parse_steps((CASES / "log_good.txt").read_text())
    with pytest.raises(BenchError):
        dc_bench.vector(steps, "cal_0", "v(xdut.tapp)")
    with pytest.raises(BenchError):
        dc_bench.vector(steps, "cal_32", "v(out)")


@pytest.mark.parametrize("name", ["table_short_row", "table_garbled", "no_such_table"])
def test_broken_table_fails(name):
    with pytest.raises(BenchError):
        dc_bench.read_table(CASES / name)


def test_transfer_with_a_missing_row_fails(tmp_path):
    lines = (CASES / "transfer_known").read_text().splitlines()
    (tmp_path / "transfer").write_text("\n".join(lines[:-1]) + "\n")
    table = dc_bench.read_table(tmp_path / "transfer")
    with pytest.raises(BenchError):
        dc_bench.transfer_points({31: table, 32: table})


# parameters from known circuits

def closed_loop_rows(ratio_p, ratio_n, gain, residual, offset_p, offset_n, inputs):
    """Node voltages of an ideal difference amplifier with an offset at each tap."""
    table = {name: [] for name in ("v(vref)", "v(sensep)", "v(sensen)", "v(out)", "v(xdut.inp)", "v(xdut.inn)")}
    for p, n, vref in inputs:
        plus = (ratio_p * p + vref) / (1 + ratio_p) + offset_p
        # OUT = VREF + A (V+ - V- + Vres), V- = (beta Vn + OUT) / (1 + beta) + offset_n
        out = (vref + gain * (plus + residual - ratio_n * n / (1 + ratio_n) - offset_n)) / (1 + gain / (1 + ratio_n))
        minus = (ratio_n * n + out) / (1 + ratio_n) + offset_n
        for name, value in zip(table, (vref, p, n, out, plus, minus)):
            table[name].append(value)
    return table


def test_normal_network_known_answer():
    table = closed_loop_rows(19.9, 20.1, 5000.0, 0.4e-3, 3e-6, -2e-6,
                             [(0.0, 0.0, 0.3), (0.02, 1e-6, 0.3000001)])
    network = dc_bench.normal_network(table)
    assert network["gain_ota"] == pytest.approx(5000.0, rel=1e-6)
    assert network["ratio_p"] == pytest.approx(19.9, rel=1e-6)
    assert network["ratio_n"] == pytest.approx(20.1, rel=1e-6)
    assert network["tap_offset_v"] == pytest.approx(5e-6, abs=1e-9)


def test_normal_network_without_a_step_fails():
    table = closed_loop_rows(20.0, 20.0, 5000.0, 0.0, 0.0, 0.0, [(0.0, 0.0, 0.3), (0.0, 0.0, 0.3)])
    with pytest.raises(BenchError):
        dc_bench.normal_network(table)


def test_residual_known_answer():
    values = {"v(out)": 0.342, "v(vref)": 0.3, "v(xdut.inp)": 0.0143, "v(xdut.inn)": 0.0163}
    assert dc_bench.residual(values, 6000.0) == pytest.approx(0.042 / 6000.0 + 0.002)


def test_open_loop_gain_known_answer_and_sign():
    ac = {"frequency": [10.0], "v(out)": [complex(20.0, 0.0)],
          "v(xdut.inp)": [complex(0.9564, 0.0)], "v(xdut.inn)": [complex(0.9524, 0.0)]}
    assert dc_bench.open_loop_gain(ac) == pytest.approx(5000.0)
    ac["v(out)"] = [complex(-20.0, 0.0)]
    with pytest.raises(BenchError):
        dc_bench.open_loop_gain(ac)


def test_bandwidth_of_a_single_pole():
    frequency = [10 ** (1 + index / 20) for index in range(141)]
    response = [20.0 / (1 + 1j * f / 2e6) for f in frequency]
    assert dc_bench.bandwidth(frequency, response) == pytest.approx(2e6, rel=0.02)


def test_bandwidth_beyond_the_sweep_fails():
    frequency = [10 ** (1 + index / 20) for index in range(41)]
    with pytest.raises(BenchError):
        dc_bench.bandwidth(frequency, [20.0 / (1 + 1j * f / 2e6) for f in frequency])


def wake_waveform(delay, tau, final, end=6e-6):
    time = [index * 1e-9 for index in range(int(end / 1e-9) + 1)]
    pd = [1.2 if t <= 0.999e-6 else 0.0 if t >= 1.001e-6 else 1.2 * (1.001e-6 - t) / 2e-9 for t in time]
    start = 1e-6 + delay
    out = [0.0 if t <= start else final * (1 - math.exp(-(t - start) / tau)) for t in time]
    return time, out, pd


def test_wake_fit_known_answer():
    time, out, pd = wake_waveform(0.3e-6, 0.2e-6, 0.5)
    fit = dc_bench.wake_fit(time, out, pd, 0.6)
    assert fit["wake_delay_s"] == pytest.approx(0.3e-6, abs=5e-9)
    assert fit["wake_tau_s"] == pytest.approx(0.2e-6, abs=2e-9)
    assert fit["slew_v_per_s"] == pytest.approx(0.5 / 0.2e-6, rel=0.01)
    assert fit["wake_s"] == pytest.approx(0.3e-6 + 0.2e-6 * math.log(100), abs=2e-9)


def test_wake_fit_falling_output():
    time, out, pd = wake_waveform(0.1e-6, 0.4e-6, -0.2)
    fit = dc_bench.wake_fit(time, [0.3 + value for value in out], pd, 0.6)
    assert fit["wake_tau_s"] == pytest.approx(0.4e-6, abs=4e-9)
    assert fit["wake_delay_s"] == pytest.approx(0.1e-6, abs=5e-9)


def test_wake_fit_that_never_settles_fails():
    time, out, pd = wake_waveform(0.3e-6, 1e-6, 0.5, end=3e-6)
    with pytest.raises(BenchError):
        dc_bench.wake_fit(time, out, pd, 0.6)


def test_wake_fit_without_a_pd_edge_fails():
    time, out, pd = wake_waveform(0.3e-6, 0.2e-6, 0.5)
    with pytest.raises(BenchError):
        dc_bench.wake_fit(time, out, [1.2] * len(time), 0.6)


def test_same_sample_guard_in_both_directions():
    dc_bench.check_same_sample(8.8e-3, 8.8e-3 + 1e-6)
    with pytest.raises(BenchError):
        dc_bench.check_same_sample(8.8e-3, 8.8e-3 + 3e-6)
    with pytest.raises(BenchError):
        dc_bench.check_same_sample(8.8e-3 + 3e-6, 8.8e-3)


def test_deck_includes_are_filled(tmp_path):
    values = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice",
              "PDK_ROOT": "/kit", "ROOT": "/project"}
    dc_bench.write_deck(dc_bench.DECK.read_text(), tmp_path / "deck.sp", values)
    lines = (tmp_path / "deck.sp").read_text().splitlines()
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert includes[:2] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include /project/circuits/sense_afe.spice" in includes
    assert not lines[0].startswith((".", "*"))


def test_unresolved_include_fails(tmp_path):
    with pytest.raises(BenchError):
        dc_bench.write_deck("Title\n.include $SIGNOFF_HEADER\n.end\n", tmp_path / "deck.sp", {"ROOT": "/project"})
    dc_bench.write_deck("Title\n.include $SIGNOFF_HEADER\n.end\n", tmp_path / "deck.sp",
                        {"SIGNOFF_HEADER": "/run/header.spice"})
    assert ".include /run/header.spice" in (tmp_path / "deck.sp").read_text()


# the model in Icarus

def expected_out(params, p, n, vref, code):
    linear = params["offset_v"] - sum(params[f"weight{bit}_v"] for bit in range(6) if code >> bit & 1)
    residual = linear + params["tap_offset_v"]
    alpha, beta, gain = params["ratio_p"], params["ratio_n"], params["gain_ota"]
    plus = (alpha * p + vref) / (1 + alpha)
    # OUT - VREF = A (V+ + Vres - (beta Vn + OUT) / (1 + beta))
    return (vref + gain * (plus + residual - beta * n / (1 + beta))) / (1 + gain / (1 + beta))


def test_model_known_answer(tmp_path):
    params = {}
    for line in (CASES / "params_known.txt").read_text().splitlines():
        name, value = line.split("=")
        params[name.strip()] = float(value)
    points = []
    for line in (CASES / "points_known.txt").read_text().splitlines():
        p, n, vref, code = line.split()
        points.append((float(p), float(n), float(vref), int(code)))
    outs = dc_bench.run_model(CASES / "params_known.txt", CASES / "points_known.txt", tmp_path, len(points))
    for out, point in zip(outs, points):
        assert out == pytest.approx(expected_out(params, *point), abs=1e-6)


def test_unknown_parameter_stops_the_model(tmp_path):
    with pytest.raises(BenchError, match="unknown parameter"):
        dc_bench.run_model(CASES / "params_unknown.txt", CASES / "points_known.txt", tmp_path, 3)


def test_unreadable_parameter_line_stops_the_model(tmp_path):
    (tmp_path / "model.params").write_text("gain_ota 5000\n")
    with pytest.raises(BenchError):
        dc_bench.run_model(tmp_path / "model.params", CASES / "points_known.txt", tmp_path, 3)


def test_parameter_file_round_trip(tmp_path):
    params = {"gain_ota": 6519.023060471, "offset_v": 8.810247003881e-03, "tap_offset_v": -4.75e-07}
    dc_bench.write_params(tmp_path / "model.params", params)
    read = {}
    for line in (tmp_path / "model.params").read_text().splitlines():
        name, value = line.split(" = ")
        read[name] = float(value)
    assert read == pytest.approx(params, rel=1e-11)
