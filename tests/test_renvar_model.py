import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "model_params.txt"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model") / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(ROOT / "model" / "renvar_model.sv"),
                    str(ROOT / "tests" / "model_probe.sv")], check=True)
    return binary


def run(probe, params, vdd=1.2, code=8):
    result = subprocess.run(["vvp", "-n", str(probe), f"+params={params}", f"+vdd={vdd}", f"+code={code}"],
                            capture_output=True, text=True, timeout=60)
    values = {}
    for line in result.stdout.splitlines():
        words = line.split(" = ")
        if len(words) == 2:
            values[words[0]] = float(words[1])
    return result, values


def test_settled_figures_at_a_point(probe):
    result, values = run(probe, CASE, code=8)
    assert result.returncode == 0
    assert values["peak_v"] == pytest.approx(2.48, abs=1e-5)
    assert values["pout_mw"] == pytest.approx(10 ** 1.03, rel=1e-5)
    assert values["p_pa_mw"] == pytest.approx(25.8)
    assert values["p_drv_mw"] == pytest.approx(20.1)


def test_interpolation_between_points(probe):
    _, values = run(probe, CASE, code=6)
    assert values["peak_v"] == pytest.approx(2.56, abs=1e-5)
    assert values["pout_mw"] == pytest.approx(10 ** 1.045, rel=1e-5)


def test_supply_scaling(probe):
    _, values = run(probe, CASE, vdd=1.08, code=8)
    assert values["peak_v"] == pytest.approx(2.48 * 0.9, abs=1e-5)
    assert values["pout_mw"] == pytest.approx(10 ** 1.03 * 0.81, rel=1e-5)
    assert values["p_pa_mw"] == pytest.approx(25.8 * 0.81)
    assert values["p_aux_mw"] == pytest.approx(0.9)


def test_decisions_on_either_side_of_the_trip(probe):
    _, over = run(probe, CASE, code=2)
    _, under = run(probe, CASE, code=8)
    assert over["cmp_high_ref"] == 1
    assert under["cmp_high_ref"] == 0
    assert over["cmp_low_ref"] == 1 and under["cmp_low_ref"] == 1
    # the decision before cmp_delay_ns is still the one of the previous strobe, ref_sel high
    assert under["cmp_early"] == 1


def test_timing_of_wake_and_code_change(probe):
    _, values = run(probe, CASE, code=8)
    assert values["first_rf_ns"] == pytest.approx(8.0, abs=0.1)
    assert values["code_step_share"] == pytest.approx(1 - math.exp(-1), abs=0.02)


def test_power_down(probe):
    _, values = run(probe, CASE, code=8)
    assert values["pd_peak_v"] == pytest.approx(1.2)
    assert values["pd_cmp"] == 0
    assert values["pd_pout_mw"] == 0


def edited(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "params.txt"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new", [
    ("trip_vdd 2.2\n", ""),
    ("lsb_vdd 0.031\n", "lsb_vdd 0.031\nlsb 0.031\n"),
    ("trip_vdd 2.2", "trip_vdd 2.2x"),
    ("trip_vdd 2.2", "trip_vdd"),
    ("trip_vdd 2.2", "trip_vdd 2.2 2.3"),
    ("point 4 2.64 10.6 25.4 20.0 1.0\npoint 8 2.48 10.3 25.8 20.1 1.0\n", ""),
    ("point 4 2.64", "point 9 2.64"),
    ("point 15 2.28", "point 14 2.28"),
    ("point 8 2.48 10.3 25.8 20.1 1.0", "point 8 2.48 10.3 25.8 20.1"),
    ("wake_tau_ns 25.0", "wake_tau_ns 25.0\nwake_tau_ns 20.0"),
    ("code_tau_ns 0.8", "code_tau_ns -0.8"),
])
def test_bad_parameter_file_stops(probe, tmp_path, old, new):
    result, values = run(probe, edited(tmp_path, old, new))
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
    assert "FATAL" in result.stdout + result.stderr
    assert "peak_v" not in values


def test_missing_parameter_file_stops(probe, tmp_path):
    result, values = run(probe, tmp_path / "none.txt")
    assert "FATAL" in result.stdout + result.stderr
    assert not values


def test_calibration_on_the_model(tmp_path):
    binary = tmp_path / "cal.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "renvar_cal.sv"),
                    str(ROOT / "model" / "renvar_model.sv"), str(ROOT / "bench" / "model_cal.sv")], check=True)

    def calibrate(params):
        result = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", "+vdd=1.2"],
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
        return {line.split(" = ")[0]: float(line.split(" = ")[1])
                for line in result.stdout.splitlines() if " = " in line}

    # the peak crosses 2.2 VDD between codes 2 and 4, and between 8 and 15 with a trip of 2.05
    values = calibrate(edited(tmp_path, "trip_vdd 2.2", "trip_vdd 2.26"))
    assert values["calibrated_code"] == 3 and values["crossing_code"] == pytest.approx(4, abs=0.01)
    assert values["cal_done"] == 1 and values["cal_err"] == 0 and values["crossing_inside"] == 1
    values = calibrate(edited(tmp_path, "trip_vdd 2.2", "trip_vdd 2.05"))
    assert values["calibrated_code"] == 9 and values["crossing_code"] == pytest.approx(4, abs=0.01)

    # 2.64 V lies a quarter of the way from code 8 (2.48 V at 1.2 V is below it) back to code 4
    values = calibrate(edited(tmp_path, "point 4 2.64", "point 4 2.80"))
    assert values["crossing_code"] == pytest.approx(4 + 4 * (2.80 - 2.64) / (2.80 - 2.48), abs=0.05)

    # every peak below 2.2 vdd, or every peak above it: no crossing between two codes
    values = calibrate(edited(tmp_path, "point 0 2.9", "point 0 2.63"))
    assert values["crossing_inside"] == 0
    above = edited(tmp_path, "point 4 2.64", "point 4 2.70")
    for old, new in [("point 8 2.48", "point 8 2.67"), ("point 15 2.28", "point 15 2.65")]:
        above.write_text(above.read_text().replace(old, new))
    values = calibrate(above)
    assert values["crossing_inside"] == 0
    # a trip below every peak ends at code 15 with cal_err
    values = calibrate(edited(tmp_path, "trip_vdd 2.2", "trip_vdd 1.8"))
    assert values["calibrated_code"] == 15 and values["cal_err"] == 1 and values["cal_done"] == 0
