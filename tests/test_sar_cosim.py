"""sar_cal in ngspice: Verilator through d_cosim, and the gate netlist as kit transistors."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "sar"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
SIGNALS = ["clk", "rstn", "pd", "cmp", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0",
           "half", "cal", "open", "cmpclk", "done"]
VDD = 1.2

# Clock edges: rising at 0.5 us + k us, RSTN high from 1.3 us, so the first edge that
# sees it is at 1.5 us and the search starts one edge later.
SEARCH_START_US = 2.5
SEARCH_US = 12.0


def simulate(tmp_path, deck, target, pd_on=100.0, pd_off=101.0, tstop=15.5):
    for name in (deck, "sar_stimulus.inc", "sar_measure.inc"):
        shutil.copy(CASES / name, tmp_path / name)
    stimulus = tmp_path / "sar_stimulus.inc"
    text, count = re.subn(r"(?m)^\.param .*$",
                          f".param vdd={VDD} target={target} pd_on={pd_on}u pd_off={pd_off}u tstop={tstop}u",
                          stimulus.read_text())
    assert count == 1
    stimulus.write_text(text)
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "sar").symlink_to(BUILD)
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")

    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True,
                            env=environment, timeout=900)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-3000:]
    assert "Timestep too small" not in log, log[-3000:]
    figures = dict(re.findall(r"(?m)^(code|done_us) = (\S+)$", log))
    data = np.loadtxt(tmp_path / "sar_check.data", skiprows=1)
    assert data.shape[1] == len(SIGNALS) + 1
    waves = {name: data[:, index + 1] > VDD / 2 for index, name in enumerate(SIGNALS)}
    waves["time_us"] = data[:, 0] * 1e6
    return figures, waves


def rises(waves, name):
    level = waves[name].astype(int)
    return waves["time_us"][1:][np.diff(level) == 1]


def falls(waves, name):
    level = waves[name].astype(int)
    return waves["time_us"][1:][np.diff(level) == -1]


def final_code(waves):
    return sum(int(waves[f"trim{bit}"][-1]) << bit for bit in range(6))


def check_search(waves, start_us):
    """One whole search from start_us, checked edge by edge."""
    def since(edges):
        return edges[edges > start_us - 0.05]

    assert since(rises(waves, "cal")) == pytest.approx([start_us], abs=0.02)
    assert since(falls(waves, "cal")) == pytest.approx([start_us + SEARCH_US], abs=0.02)
    assert since(rises(waves, "half")) == pytest.approx([start_us], abs=0.02)
    assert since(falls(waves, "half")) == pytest.approx([start_us + SEARCH_US], abs=0.02)

    integrate = start_us + 1.0 + 2.0 * np.arange(6)
    assert since(rises(waves, "open")) == pytest.approx(integrate, abs=0.02)
    assert since(falls(waves, "open")) == pytest.approx(integrate + 1.0, abs=0.02)
    assert since(rises(waves, "cmpclk")) == pytest.approx(integrate + 0.5, abs=0.02)
    assert since(falls(waves, "cmpclk")) == pytest.approx(integrate + 1.0, abs=0.02)
    assert since(rises(waves, "done")) == pytest.approx([start_us + SEARCH_US], abs=0.02)

    end = waves["time_us"] > start_us + SEARCH_US + 0.1
    for name in ("cal", "half", "open", "cmpclk"):
        assert not np.any(waves[name][end]), name
    assert np.all(waves["done"][end])


def check_quiet_in_power_down(waves):
    """CAL, HALF, OPEN and CMPCLK low from 10 ns after PD rises until it falls."""
    time = waves["time_us"]
    for start, stop in zip(rises(waves, "pd"), falls(waves, "pd")):
        down = (time > start + 0.01) & (time < stop)
        assert np.any(down)
        for name in ("cal", "half", "open", "cmpclk"):
            assert not np.any(waves[name][down]), name


@pytest.fixture(scope="module")
def library():
    path = BUILD / "sar_cosim.so"
    assert path.exists(), "build/sar/sar_cosim.so is missing: build it with rtl/build_sar.sh cosim"
    return path


@pytest.mark.parametrize("target", [45, 0, 63, 32, 31, 22])
def test_search_finds_target(tmp_path, library, target):
    figures, waves = simulate(tmp_path, "sar_cosim_check.sp", target)
    assert int(float(figures["code"])) == target
    assert float(figures["done_us"]) == pytest.approx(SEARCH_START_US + SEARCH_US, abs=0.02)
    assert final_code(waves) == target
    check_search(waves, SEARCH_START_US)


def test_reset_holds_mid_scale(tmp_path, library):
    _, waves = simulate(tmp_path, "sar_cosim_check.sp", 45)
    held = (waves["time_us"] > 0.01) & (waves["time_us"] < 1.3)
    assert np.all(waves["trim5"][held])
    for name in ("trim4", "trim3", "trim2", "trim1", "trim0", "cal", "half", "open", "cmpclk", "done"):
        assert not np.any(waves[name][held]), name


@pytest.mark.parametrize("pd_on, pd_off, restart_us", [
    (5.60, 5.75, 7.5),    # clock high, bit 4 reset cycle
    (8.10, 8.20, 9.5),    # clock low, strobe of bit 3
    (2.45, 4.00, 5.5),    # across the first edge of the search
])
def test_short_power_down_restarts(tmp_path, library, pd_on, pd_off, restart_us):
    figures, waves = simulate(tmp_path, "sar_cosim_check.sp", 45, pd_on, pd_off, tstop=restart_us + 13.5)
    assert final_code(waves) == 45
    assert float(figures["done_us"]) == pytest.approx(restart_us + SEARCH_US, abs=0.02)
    check_quiet_in_power_down(waves)
    if pd_on > SEARCH_START_US:
        assert falls(waves, "cal")[0] == pytest.approx(pd_on, abs=0.01)
    assert rises(waves, "cal")[-1] == pytest.approx(restart_us, abs=0.02)
    check_search(waves, restart_us)


def test_power_down_after_done_keeps_code(tmp_path, library):
    figures, waves = simulate(tmp_path, "sar_cosim_check.sp", 22, 16.0, 17.0, tstop=19.5)
    assert final_code(waves) == 22
    assert rises(waves, "done") == pytest.approx([SEARCH_START_US + SEARCH_US], abs=0.02)
    assert len(falls(waves, "done")) == 0
    check_quiet_in_power_down(waves)
    check_search(waves, SEARCH_START_US)


def test_gate_netlist_finds_target(tmp_path):
    assert (BUILD / "sar_cal_gates.spice").exists(), "run rtl/build_sar.sh gates first"
    figures, waves = simulate(tmp_path, "sar_gates_check.sp", 45)
    assert int(float(figures["code"])) == 45
    assert final_code(waves) == 45
    check_search(waves, SEARCH_START_US)
