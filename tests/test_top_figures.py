import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import top_figures as tf

F0 = 2.4e9
WINDOW = (100e-9, 120e-9)
WAKE = (150e-9, 170e-9)
READ_AT = 98e-9
PEAK = 2.75


def waves(amplitude=1.0, wake_amplitude=None, code=9, done=1, error=0, ipa=-10e-3,
          idrv=-5e-3, iaux=-1e-3, vdd=1.2):
    time = np.linspace(0, 200e-9, 200001)
    wake_amplitude = amplitude if wake_amplitude is None else wake_amplitude
    scale = np.where(time > 140e-9, wake_amplitude, amplitude)
    data = {
        "time": time,
        "rf_out": scale * np.sin(2 * np.pi * F0 * time) + 0.3 * np.sin(6 * np.pi * F0 * time),
        "drain": 1.2 + 0.8 * np.sin(2 * np.pi * F0 * time),
        "vdd_pa": np.full_like(time, vdd),
        "i(vpa)": np.full_like(time, ipa),
        "vdd_drv": np.full_like(time, vdd),
        "i(vdrv)": np.full_like(time, idrv),
        "vdd_aux": np.full_like(time, vdd),
        "i(vaux)": np.full_like(time, iaux),
        "rf_src": np.full_like(time, vdd),
        "i(vrf)": np.full_like(time, -0.1e-3),
        "done": np.full_like(time, vdd * done),
        "cal_err": np.full_like(time, vdd * error),
    }
    for bit in range(4):
        data[f"code{bit}"] = np.full_like(time, vdd * ((code >> bit) & 1))
    return data


def cut(data, start, stop):
    keep = (data["time"] >= start) & (data["time"] <= stop)
    return {name: value[keep] for name, value in data.items()}


def segments(data):
    return [cut(data, READ_AT - 1e-9, READ_AT + 1e-9), cut(data, 99e-9, 121e-9),
            cut(data, 149e-9, 171e-9)]


def write(path, data, names=None):
    names = names or tf.COLUMNS
    header = [n if not n.startswith("i(") else n[2:-1] + "#branch" for n in names]
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        np.savetxt(handle, np.column_stack([data[n] for n in names]), fmt="%.9e")


def write_run(folder, data, peak="vds_max 2.75\nvds_max_at 1.5e-07\nvrail_max 1.31\n"):
    for part, name in zip(segments(data), tf.FILES.values()):
        write(folder / name, part)
    (folder / tf.PEAK_FILE).write_text(peak)


def run_args(folder, read_at="98n"):
    return ["--dir", str(folder), "--window", "100n", "120n", "--wake-window", "150n", "170n",
            "--read-at", read_at]


def test_fundamental_of_known_sine():
    values = tf.figures(segments(waves(amplitude=1.0)), WINDOW, WAKE, READ_AT, PEAK)
    # 1 V peak into 50 ohm is 10 mW, the third harmonic left out
    assert values["pout_dbm"] == pytest.approx(10.0, abs=0.01)


def test_wake_power_from_its_own_window():
    values = tf.figures(segments(waves(amplitude=1.0, wake_amplitude=0.5)), WINDOW, WAKE,
                        READ_AT, PEAK)
    assert values["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert values["pout_wake_dbm"] == pytest.approx(10 * math.log10(2.5), abs=0.01)


def test_supply_power_and_efficiencies():
    values = tf.figures(segments(waves(amplitude=1.0)), WINDOW, WAKE, READ_AT, PEAK)
    assert values["ppa_mw"] == pytest.approx(12.0, rel=1e-3)
    assert values["psupply_mw"] == pytest.approx(19.2, rel=1e-3)
    assert values["de_pct"] == pytest.approx(100 * 10 / 12, rel=1e-3)
    assert values["pae_pct"] == pytest.approx(100 * (10 - 0.12) / 19.2, rel=1e-3)


def test_each_supply_kept_apart():
    values = tf.figures(segments(waves(ipa=-10e-3, idrv=-4e-3, iaux=-0.5e-3)), WINDOW, WAKE,
                        READ_AT, PEAK)
    assert values["ppa_mw"] == pytest.approx(12.0, rel=1e-3)
    assert values["pdrv_mw"] == pytest.approx(4.8, rel=1e-3)
    assert values["paux_mw"] == pytest.approx(0.6, rel=1e-3)
    assert values["pin_mw"] == pytest.approx(0.12, rel=1e-3)
    values = tf.figures(segments(waves(ipa=-10e-3, idrv=-0.5e-3, iaux=-4e-3)), WINDOW, WAKE,
                        READ_AT, PEAK)
    assert values["pdrv_mw"] == pytest.approx(0.6, rel=1e-3)
    assert values["paux_mw"] == pytest.approx(4.8, rel=1e-3)


def test_reversed_supply_current_fails():
    with pytest.raises(tf.MeasureError):
        tf.figures(segments(waves(ipa=10e-3)), WINDOW, WAKE, READ_AT, PEAK)


@pytest.mark.parametrize("code", [1, 8, 9, 14])
def test_code_bits_in_order(code):
    assert tf.figures(segments(waves(code=code)), WINDOW, WAKE, READ_AT, PEAK)["cal_code"] == code


@pytest.mark.parametrize("done,error", [(0, 0), (0, 1), (1, 1)])
def test_no_transmit_figure_without_clean_calibration(done, error):
    values = tf.figures(segments(waves(done=done, error=error)), WINDOW, WAKE, READ_AT, PEAK)
    assert "pout_dbm" not in values and "vds_peak_v" not in values
    assert values["cal_done"] == done and values["cal_error"] == error


def test_window_of_partial_periods_fails():
    with pytest.raises(tf.MeasureError):
        tf.figures(segments(waves()), (100e-9, 120.1e-9), WAKE, READ_AT, PEAK)


def test_mid_level_logic_fails():
    data = waves()
    data["done"][:] = 0.6
    with pytest.raises(tf.MeasureError):
        tf.figures(segments(data), WINDOW, WAKE, READ_AT, PEAK)


@pytest.mark.parametrize("read_at", [50e-9, 130e-9, 250e-9])
def test_read_time_outside_the_written_windows_fails(read_at):
    with pytest.raises(tf.MeasureError):
        tf.figures(segments(waves()), WINDOW, WAKE, read_at, PEAK)


def test_window_across_a_gap_fails():
    data = waves()
    parts = [cut(data, 97e-9, 110e-9), cut(data, 111e-9, 171e-9)]
    joined = {name: np.concatenate([part[name] for part in parts]) for name in data}
    with pytest.raises(tf.MeasureError):
        tf.figures([joined], WINDOW, WAKE, READ_AT, PEAK)


def test_run_round_trip(tmp_path, capsys):
    write_run(tmp_path, waves(amplitude=0.5))
    assert tf.main(run_args(tmp_path)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pout_dbm"]) == pytest.approx(10 * math.log10(2.5), abs=0.01)
    assert float(printed["vds_peak_v"]) == pytest.approx(2.75)
    assert float(printed["vrail_max_v"]) == pytest.approx(1.31)
    assert float(printed["vds_peak_at_ns"]) == pytest.approx(150)
    assert int(printed["cal_code"]) == 9


def test_rail_peak_printed_without_calibration(tmp_path, capsys):
    write_run(tmp_path, waves(done=0), peak="vrail_max 1.352\nvds_max_at 2.1e-07\nvds_max 2.75\n")
    assert tf.main(run_args(tmp_path)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert "pout_dbm" not in printed
    assert float(printed["vrail_max_v"]) == pytest.approx(1.352)
    assert float(printed["vds_peak_at_ns"]) == pytest.approx(210)


def test_read_time_past_the_run_fails_from_the_command(tmp_path):
    write_run(tmp_path, waves())
    assert tf.main(run_args(tmp_path, read_at="300n")) == 1


@pytest.mark.parametrize("peak", ["", "vds_max nan\nvds_max_at 1e-7\nvrail_max 1.3\n",
                                  "vds_max high\nvds_max_at 1e-7\nvrail_max 1.3\n",
                                  "other 2.7\nvds_max_at 1e-7\nvrail_max 1.3\n",
                                  "vds_max 2.7\nvds_max_at 1e-7\n",
                                  "vds_max 2.7\nvds_max_at 1e-7\nvrail_max\n",
                                  "vds_max 2.7\nvrail_max 1.3\n"])
def test_missing_or_garbled_peak_fails(tmp_path, peak):
    write_run(tmp_path, waves(), peak=peak)
    assert tf.main(run_args(tmp_path)) == 1


def test_missing_file_fails(tmp_path):
    write_run(tmp_path, waves())
    (tmp_path / tf.FILES["wake"]).unlink()
    assert tf.main(run_args(tmp_path)) == 1


def test_missing_column_fails(tmp_path):
    path = tmp_path / "top.txt"
    write(path, waves(), names=[n for n in tf.COLUMNS if n != "i(vaux)"])
    with pytest.raises(tf.MeasureError):
        tf.read_waveforms(str(path))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "top.txt"
    write(path, waves())
    text = path.read_text().splitlines()
    text[500] = "1.0e-9 garbage"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(tf.MeasureError):
        tf.read_waveforms(str(path))


def test_window_may_end_on_the_last_point():
    data = waves()
    stop = data["time"][-1] * (1 + 1e-15)
    assert tf.fundamental_power(data["time"], data["rf_out"], stop - 20e-9, stop) > 0


def test_window_past_the_run_fails():
    with pytest.raises(tf.MeasureError):
        tf.figures(segments(waves()), WINDOW, (190e-9, 210e-9), READ_AT, PEAK)


def test_average_of_a_ramp():
    time = np.linspace(0, 10e-9, 1001)
    assert tf.average(time, time / 10e-9, 2e-9, 6e-9) == pytest.approx(0.4, rel=1e-6)


def test_window_drain_peak_is_read_inside_the_window_only():
    data = waves()
    # a higher drain before the window, as a trial code of the search gives
    data["drain"] = np.where(data["time"] < 99e-9, data["drain"] + 0.7, data["drain"])
    values = tf.figures(segments(data), WINDOW, WAKE, READ_AT, PEAK)
    assert values["vds_window_v"] == pytest.approx(2.0, abs=1e-3)
    assert values["vds_peak_v"] == PEAK


def test_window_drain_peak_above_the_run_peak_fails():
    with pytest.raises(tf.MeasureError):
        tf.figures(segments(waves()), WINDOW, WAKE, READ_AT, 1.9)


def test_window_drain_peak_needs_a_clean_calibration():
    values = tf.figures(segments(waves(done=0)), WINDOW, WAKE, READ_AT, PEAK)
    assert "vds_window_v" not in values
