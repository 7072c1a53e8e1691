import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import plot_datasheet as plots

CASES = ROOT / "tests" / "cases"
RECORD_HEAD = "revision,corner,vdd_v,temp_c,cal_code,cal_done,cal_error,pout_dbm,pae_pct,view\n"
RECORD = RECORD_HEAD + "".join([
    "abc1234,tt,1.2,-40,6,1,0,10.70,25.66,extracted core\n",
    "abc1234,tt,1.08,27,3,1,0,9.45,25.29,extracted core\n",
    "abc1234,tt,1.2,27,4,1,0,10.55,25.31,extracted core\n",
    "abc1234,tt,1.32,27,6,1,0,11.44,24.67,extracted core\n",
    "abc1234,tt,1.2,85,2,1,0,10.39,24.60,extracted core\n",
])


def test_sweep_sorted_by_code():
    rows = [{"corner": "tt", "code": "5", "peak_v": "2.6", "pout_dbm": "10", "pae_pct": "25"},
            {"corner": "tt", "code": "2", "peak_v": "2.7", "pout_dbm": "11", "pae_pct": "26"}]
    series = plots.sweep_series(rows, "test")
    assert [point[:2] for point in series["tt"]] == [[2.0, 2.7], [5.0, 2.6]]


@pytest.mark.parametrize("change", [{"corner": "nocorner"}, {"code": "16"}, {"code": "2.5"},
                                    {"peak_v": "high"}, {"pout_dbm": "inf"}])
def test_garbled_sweep_row_fails(change):
    row = {"corner": "tt", "code": "5", "peak_v": "2.6", "pout_dbm": "10", "pae_pct": "25", **change}
    with pytest.raises(plots.PlotError):
        plots.sweep_series([row], "test")


def test_code_twice_fails():
    row = {"corner": "tt", "code": "5", "peak_v": "2.6", "pout_dbm": "10", "pae_pct": "25"}
    with pytest.raises(plots.PlotError):
        plots.sweep_series([row, dict(row)], "test")


def test_model_sweep_needs_every_code(tmp_path):
    lines = (CASES / "model_sweep.csv").read_text().splitlines()
    short = tmp_path / "short.csv"
    short.write_text("\n".join(line for line in lines if ",15," not in line) + "\n")
    with pytest.raises(plots.PlotError):
        plots.plot_sweep(short, CASES / "transistor_sweep.csv", tmp_path / "sweep.png")


def test_sweep_plot_from_the_test_records(tmp_path):
    output = tmp_path / "sweep.png"
    plots.plot_sweep(CASES / "model_sweep.csv", CASES / "transistor_sweep.csv", output)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_last_periods():
    time = np.linspace(0, 10e-9, 10001)
    cut, waves = plots.last_periods(time, {"drain": time * 1e9}, 3)
    assert cut[0] == pytest.approx(0, abs=1.0) and cut[-1] == pytest.approx(1250, abs=1e-6)
    assert waves["drain"][0] == pytest.approx(10 - 1.25, abs=1e-3)


def test_too_short_a_run_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(plots.PlotError):
        plots.last_periods(time, {"drain": time}, 3)


def test_waveform_plot_and_missing_file(tmp_path):
    time = np.linspace(150e-9, 170e-9, 20001)
    phase = 2 * np.pi * 2.4e9 * time
    path = tmp_path / "core_window.txt"
    with open(path, "w") as handle:
        handle.write("time drain gate\n")
        np.savetxt(handle, np.column_stack([time, 1.2 + 1.2 * np.sin(phase),
                                            1.0 + 0.5 * np.sign(np.sin(phase))]), fmt="%.9e")
    plots.plot_waveform(tmp_path, 1.2, 4, "abc1234", tmp_path / "wave.png")
    assert (tmp_path / "wave.png").stat().st_size > 0
    with pytest.raises(plots.PlotError):
        plots.plot_waveform(tmp_path / "none", 1.2, 4, "abc1234", tmp_path / "none.png")


def test_supply_plot(tmp_path):
    record = tmp_path / "vdd_temp.csv"
    record.write_text("# test\n" + RECORD)
    points, revisions, views = plots.record_points(plots.read_csv(record, plots.RECORD_COLUMNS), record)
    assert len(points) == 5 and revisions == {"abc1234"} and views == {"extracted core"}
    plots.plot_supply(record, tmp_path / "supply.png")
    assert (tmp_path / "supply.png").stat().st_size > 0


def test_failed_calibration_in_record_fails(tmp_path):
    record = tmp_path / "vdd_temp.csv"
    record.write_text(RECORD.replace("abc1234,tt,1.2,85,2,1,0", "abc1234,tt,1.2,85,15,0,1"))
    with pytest.raises(plots.PlotError):
        plots.plot_supply(record, tmp_path / "supply.png")


def test_record_without_a_sweep_fails(tmp_path):
    record = tmp_path / "vdd_temp.csv"
    record.write_text(RECORD_HEAD + "abc1234,tt,1.2,27,4,1,0,10.55,25.31,extracted core\n")
    with pytest.raises(plots.PlotError):
        plots.plot_supply(record, tmp_path / "supply.png")


def test_missing_column_and_file_fail(tmp_path):
    record = tmp_path / "vdd_temp.csv"
    record.write_text(RECORD.replace(",pae_pct", ",pae"))
    assert plots.main(["supply", str(record), "--output", str(tmp_path / "a.png")]) == 1
    assert plots.main(["supply", str(tmp_path / "none.csv"), "--output", str(tmp_path / "b.png")]) == 1


def test_diagram(tmp_path):
    assert plots.main(["diagram", "--output", str(tmp_path / "diagram.png")]) == 0
    assert (tmp_path / "diagram.png").stat().st_size < 100_000


def test_record_origin(tmp_path):
    assert plots.record_origin(CASES / "model_sweep.csv") == \
        "made-up code sweep for the tests of doc/plot_datasheet.py"
    bare = tmp_path / "bare.csv"
    bare.write_text("corner,code,peak_v,pout_dbm,pae_pct,psupply_mw\n")
    with pytest.raises(plots.PlotError):
        plots.record_origin(bare)
