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


def waves(amplitude=1.0, peak_at=None, code=9, done=1, error=0, ipa=-10e-3, vdd=1.2):
    time = np.linspace(0, 200e-9, 200001)
    drain = 1.2 + 0.8 * np.sin(2 * np.pi * F0 * time)
    if peak_at is not None:
        drain = np.where(abs(time - peak_at) < 5e-12, 3.0, drain)
    data = {
        "time": time,
        "v(rf_out)": amplitude * np.sin(2 * np.pi * F0 * time) + 0.3 * np.sin(6 * np.pi * F0 * time),
        "v(xdut.drain)": drain,
        "v(vdd_pa)": np.full_like(time, vdd),
        "i(vpa)": np.full_like(time, ipa),
        "v(vdd_drv)": np.full_like(time, vdd),
        "i(vdrv)": np.full_like(time, -5e-3),
        "v(vdd_aux)": np.full_like(time, vdd),
        "i(vaux)": np.full_like(time, -1e-3),
        "v(rf_src)": np.full_like(time, vdd),
        "i(vrf)": np.full_like(time, -0.1e-3),
        "v(done)": np.full_like(time, vdd * done),
        "v(cal_err)": np.full_like(time, vdd * error),
    }
    for bit in range(4):
        data[f"v(code{bit})"] = np.full_like(time, vdd * ((code >> bit) & 1))
    return data


def write(path, data, names=None):
    names = names or tf.COLUMNS
    header = [n if not n.startswith("i(") else n[2:-1] + "#branch" for n in names]
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        np.savetxt(handle, np.column_stack([data[n] for n in names]), fmt="%.9e")


def test_fundamental_of_known_sine():
    data = waves(amplitude=1.0)
    values = tf.figures(data, WINDOW, WAKE, READ_AT)
    # 1 V peak into 50 ohm is 10 mW, the third harmonic left out
    assert values["pout_dbm"] == pytest.approx(10.0, abs=0.01)


def test_supply_power_and_efficiencies():
    values = tf.figures(waves(amplitude=1.0), WINDOW, WAKE, READ_AT)
    assert values["ppa_mw"] == pytest.approx(12.0, rel=1e-3)
    assert values["psupply_mw"] == pytest.approx(19.2, rel=1e-3)
    assert values["de_pct"] == pytest.approx(100 * 10 / 12, rel=1e-3)
    assert values["pae_pct"] == pytest.approx(100 * (10 - 0.12) / 19.2, rel=1e-3)


def test_reversed_supply_current_fails():
    with pytest.raises(tf.MeasureError):
        tf.figures(waves(ipa=10e-3), WINDOW, WAKE, READ_AT)


@pytest.mark.parametrize("peak_at", [20e-9, 180e-9])
def test_drain_peak_found_early_or_late(peak_at):
    values = tf.figures(waves(peak_at=peak_at), WINDOW, WAKE, READ_AT)
    assert values["vds_peak_v"] == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("code", [1, 8, 9, 14])
def test_code_bits_in_order(code):
    assert tf.figures(waves(code=code), WINDOW, WAKE, READ_AT)["cal_code"] == code


@pytest.mark.parametrize("done,error", [(0, 0), (0, 1), (1, 1)])
def test_no_transmit_figure_without_clean_calibration(done, error):
    values = tf.figures(waves(done=done, error=error), WINDOW, WAKE, READ_AT)
    assert "pout_dbm" not in values and "vds_peak_v" not in values
    assert values["cal_done"] == done and values["cal_error"] == error


def test_window_of_partial_periods_fails():
    with pytest.raises(tf.MeasureError):
        tf.figures(waves(), (100e-9, 120.1e-9), WAKE, READ_AT)


def test_mid_level_logic_fails():
    data = waves()
    data["v(done)"][:] = 0.6
    with pytest.raises(tf.MeasureError):
        tf.figures(data, WINDOW, WAKE, READ_AT)


def test_file_round_trip(tmp_path):
    path = tmp_path / "top.txt"
    write(path, waves(amplitude=0.5))
    values = tf.figures(tf.read_waveforms(str(path)), WINDOW, WAKE, READ_AT)
    assert values["pout_dbm"] == pytest.approx(10 * math.log10(2.5), abs=0.01)


def test_missing_file_fails(tmp_path):
    assert tf.main(["--file", str(tmp_path / "none.txt"), "--window", "100n", "120n",
                    "--wake-window", "150n", "170n", "--read-at", "98n"]) == 1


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
    assert tf.fundamental_power(data["time"], data["v(rf_out)"], stop - 20e-9, stop) > 0


def test_window_past_the_run_fails():
    data = waves()
    with pytest.raises(tf.MeasureError):
        tf.figures(data, WINDOW, (190e-9, 210e-9), READ_AT)
