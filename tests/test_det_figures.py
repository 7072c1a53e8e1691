import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import det_figures as df

F0 = 2.4e9
CYCLE = 10e-9
VDD = 1.2
STROBE = 10.3e-9
NAMES = ["drain", "tap", "hold", "ref", "strobe", "vdd_aux", "code0", "code1", "code2", "code3"]


def step(code, peak, difference, hold=0.5, droop=0.0, supply=VDD, offset_elsewhere=0.0,
         strobe_starts_high=False):
    time = np.arange(0, 2 * CYCLE, 5e-12)
    drain = supply + (peak - supply) * np.cos(2 * np.pi * F0 * time)
    strobe = np.clip((time - STROBE) / 50e-12 + 0.5, 0, 1) * supply
    if strobe_starts_high:
        strobe = np.where(time < 2e-9, supply, strobe)
    after = np.clip((time - STROBE) / (CYCLE - 1e-9), 0, 1)
    held = hold + droop * after
    near = np.abs(time - STROBE) < 0.2e-9
    data = {
        "time": time,
        "drain": drain,
        "tap": 0.4 * drain,
        "hold": held,
        "ref": held - difference - np.where(near, 0.0, offset_elsewhere),
        "strobe": strobe,
        "vdd_aux": np.full_like(time, supply),
    }
    for bit in range(4):
        data[f"code{bit}"] = np.full_like(time, supply * ((code >> bit) & 1))
    return data


def sweep(trip, lsb=0.03, top=2.75, codes=range(16), gain=0.27, slope=0.8, droops=None):
    """Steps whose drain peak falls by lsb a code and whose difference is zero at trip."""
    steps = []
    for code in codes:
        peak = top - lsb * code
        hold = slope * 0.4 * peak - 0.3
        droop = (droops or {}).get(code, 0.0)
        steps.append(step(code, peak, gain * (peak - trip), hold=hold, droop=droop))
    return steps


def measure(steps):
    return df.figures([df.step_figures(wave, CYCLE) for wave in steps])


def write(folder, index, data, names=NAMES):
    path = folder / f"det_step{index}.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        np.savetxt(handle, np.column_stack([data["time"]] + [data[n] for n in names]), fmt="%.9e")
    return path


def printed(capsys):
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_known_trip_and_lsb():
    values = measure(sweep(trip=2.2 * VDD + 0.3 * 0.03))
    assert values["trip_v"] == pytest.approx(2.649, abs=2e-4)
    assert values["lsb_mv"] == pytest.approx(30.0, rel=2e-3)
    assert values["trip_error_lsb"] == pytest.approx(0.3, abs=0.01)
    assert values["hold_slope"] == pytest.approx(0.8, abs=0.005)
    assert values["hold_droop_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert values["peak_crossing_code"] == pytest.approx((2.75 - 2.64) / 0.03, abs=0.01)


def test_trip_below_the_target_is_negative():
    values = measure(sweep(trip=2.2 * VDD - 0.4 * 0.03))
    assert values["trip_error_lsb"] == pytest.approx(-0.4, abs=0.01)


def test_error_is_in_the_measured_step():
    values = measure(sweep(trip=2.2 * VDD + 0.3 * 0.03, lsb=0.06, top=3.1))
    assert values["lsb_mv"] == pytest.approx(60.0, rel=2e-3)
    assert values["trip_error_lsb"] == pytest.approx(0.15, abs=0.01)


def test_crossing_code_and_drain_peak():
    values = measure(sweep(trip=2.75 - 0.03 * 5.25))
    assert values["crossing_code"] == pytest.approx(5.25, abs=0.01)
    wave = step(3, 2.61, 0.01)
    assert df.step_figures(wave, CYCLE)["drain"] == pytest.approx(2.61, abs=2e-4)


@pytest.mark.parametrize("first,second", [(4, 6), (6, 4)])
def test_worst_droop_is_picked_in_either_order(first, second):
    # 2 mV and -6 mV of droop near the crossing, hold step 0.8*0.4*30 mV = 9.6 mV a code
    values = measure(sweep(trip=2.75 - 0.03 * 5.5, droops={first: 0.002, second: -0.006}))
    assert values["hold_droop_lsb"] == pytest.approx(0.006 / 0.0096, rel=0.02)


def test_droop_far_from_the_crossing_is_left_out():
    values = measure(sweep(trip=2.75 - 0.03 * 5.5, droops={14: -0.006}))
    assert values["hold_droop_lsb"] == pytest.approx(0.0, abs=1e-3)


def test_difference_is_read_at_the_rising_strobe():
    steps = []
    for code in range(8):
        peak = 2.75 - 0.03 * code
        steps.append(step(code, peak, 0.27 * (peak - 2.66), offset_elsewhere=0.05,
                          strobe_starts_high=True))
    values = measure(steps)
    assert values["trip_v"] == pytest.approx(2.66, abs=2e-4)


def test_trip_is_interpolated_between_its_two_codes():
    # a bowed characteristic, where a line through the codes around it would miss the trip
    steps = []
    for code in range(16):
        peak = 2.75 - 0.02 * code - 0.002 * code ** 2
        steps.append(step(code, peak, 0.27 * (peak - 2.62)))
    values = measure(steps)
    assert values["trip_v"] == pytest.approx(2.62, abs=2e-4)
    lower, upper = 2.75 - 0.02 * 4 - 0.002 * 16, 2.75 - 0.02 * 5 - 0.002 * 25
    assert values["crossing_code"] == pytest.approx(4 + (lower - 2.62) / (lower - upper), abs=0.01)


def test_trip_below_code_zero_fails():
    with pytest.raises(df.MeasureError, match="below code 0"):
        measure(sweep(trip=2.75 + 2 * 0.03))


def test_trip_above_code_fifteen_fails():
    with pytest.raises(df.MeasureError, match="above code 15"):
        measure(sweep(trip=2.75 - 0.03 * 16))


def test_drain_crossing_below_code_zero_fails():
    # the detector trips at code 1.67 while every drain peak is already under 2.2 vdd
    with pytest.raises(df.MeasureError, match="drain peak crosses"):
        measure(sweep(trip=2.55, top=2.60))


def test_drain_crossing_above_code_fifteen_fails():
    with pytest.raises(df.MeasureError, match="drain peak crosses"):
        measure(sweep(trip=3.0, top=3.2))


def test_two_crossings_fail():
    steps = sweep(trip=2.75 - 0.03 * 5.5)
    steps[10]["ref"] = steps[10]["hold"] - 0.02
    with pytest.raises(df.MeasureError):
        measure(steps)


def test_swapped_hold_and_reference_fail():
    steps = sweep(trip=2.75 - 0.03 * 5.5)
    for wave in steps:
        wave["hold"], wave["ref"] = wave["ref"].copy(), wave["hold"].copy()
    with pytest.raises(df.MeasureError):
        measure(steps)


def test_repeated_code_fails():
    steps = sweep(trip=2.7, codes=[0, 1, 2, 3, 3])
    with pytest.raises(df.MeasureError):
        measure(steps)


def test_gap_in_the_codes_fails():
    with pytest.raises(df.MeasureError):
        measure(sweep(trip=2.7, codes=[0, 1, 2, 4, 5]))


def test_mid_level_code_fails():
    wave = step(3, 2.6, 0.0)
    wave["code1"][:] = 0.6
    with pytest.raises(df.MeasureError):
        df.step_figures(wave, CYCLE)


def test_strobe_that_never_rises_fails():
    wave = step(3, 2.6, 0.0)
    wave["strobe"][:] = 0.0
    with pytest.raises(df.MeasureError):
        df.step_figures(wave, CYCLE)


def test_short_acquisition_window_fails():
    wave = step(3, 2.6, 0.0)
    keep = wave["time"] > 2e-9
    with pytest.raises(df.MeasureError):
        df.step_figures({name: value[keep] for name, value in wave.items()}, CYCLE)


def test_run_round_trip(tmp_path, capsys):
    for index, wave in enumerate(reversed(sweep(trip=2.2 * VDD + 0.3 * 0.03))):
        write(tmp_path, index, wave)
    assert df.main(["--dir", str(tmp_path), "--cycle", "10n"]) == 0
    values = printed(capsys)
    assert values["trip_error_lsb"] == pytest.approx(0.3, abs=0.01)
    assert values["lsb_mv"] == pytest.approx(30.0, rel=2e-3)


def test_crossing_outside_the_codes_prints_nothing(tmp_path, capsys):
    for index, wave in enumerate(sweep(trip=2.81)):
        write(tmp_path, index, wave)
    assert df.main(["--dir", str(tmp_path), "--cycle", "10n"]) == 1
    assert " = " not in capsys.readouterr().out


def test_no_files_fail(tmp_path):
    assert df.main(["--dir", str(tmp_path), "--cycle", "10n"]) == 1


def test_missing_column_fails(tmp_path):
    for index, wave in enumerate(sweep(trip=2.7)):
        write(tmp_path, index, wave, names=[n for n in NAMES if n != "ref"])
    assert df.main(["--dir", str(tmp_path), "--cycle", "10n"]) == 1


def test_garbled_file_fails(tmp_path):
    for index, wave in enumerate(sweep(trip=2.7)):
        write(tmp_path, index, wave)
    path = tmp_path / "det_step3.txt"
    text = path.read_text().splitlines()
    text[200] = "1.0e-9 garbage"
    path.write_text("\n".join(text) + "\n")
    assert df.main(["--dir", str(tmp_path), "--cycle", "10n"]) == 1


def test_non_finite_value_fails(tmp_path):
    for index, wave in enumerate(sweep(trip=2.7)):
        wave["hold"][100] = np.nan
        write(tmp_path, index, wave)
    assert df.main(["--dir", str(tmp_path), "--cycle", "10n"]) == 1


@pytest.mark.parametrize("first,second", [(3, 5), (5, 3)])
def test_worst_drain_spread_is_picked_in_either_order(first, second):
    steps = sweep(trip=2.75 - 0.03 * 4.5)
    for code, ripple in ((first, 0.003), (second, 0.009)):
        wave = steps[code]
        wave["drain"] = wave["drain"] + ripple * np.sin(2 * np.pi * F0 * wave["time"] / 8)
    values = measure(steps)
    assert values["drain_spread_lsb"] == pytest.approx(2 * 0.009 / 0.03, rel=0.15)
