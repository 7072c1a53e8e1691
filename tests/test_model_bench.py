import os
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import model_bench as mb
from top_figures import MeasureError

F0 = 2.4e9
VDD = 1.2
STEP = 1e-12


def grid(start, stop):
    return np.arange(start, stop, STEP)


def stage(time, peak, ipa=-20e-3, idrv=-15e-3, iaux=-1e-3, amplitude=1.0):
    """Waveforms of a stage whose drain peaks at peak and whose output has the given amplitude."""
    phase = 2 * np.pi * F0 * time
    return {
        "time": time,
        "drain": VDD + (peak - VDD) * np.cos(phase),
        "rf_out": amplitude * np.cos(phase) + 0.2 * np.cos(3 * phase),
        "rf_src": VDD * (np.cos(phase) > 0),
        "i(vpa)": np.full_like(time, ipa),
        "i(vdrv)": np.full_like(time, idrv),
        "i(vaux)": np.full_like(time, iaux),
        "i(vrf)": np.full_like(time, -0.1e-3),
    }


def test_period_peaks_of_a_cosine():
    time = grid(0, 10e-9)
    _, peaks = mb.period_peaks(time, VDD + 1.3 * np.cos(2 * np.pi * F0 * time + 0.4), 1e-9, 6e-9)
    assert len(peaks) == 12
    assert peaks == pytest.approx(2.5, abs=1e-5)


def test_period_peaks_outside_the_run_fails():
    time = grid(0, 5e-9)
    with pytest.raises(MeasureError):
        mb.period_peaks(time, np.cos(2 * np.pi * F0 * time), 1e-9, 8e-9)


def test_point_reads_power_and_peak():
    time = grid(0, 25e-9)
    wave = stage(time, 2.7, amplitude=0.9)
    values = mb.point(wave, (5e-9, 25e-9), VDD)
    assert values["peak_v"] == pytest.approx(2.7, abs=1e-4)
    assert values["pout_dbm"] == pytest.approx(10 * math.log10(0.81 / 100 * 1e3), abs=1e-3)
    assert values["p_pa_mw"] == pytest.approx(24.0, rel=1e-6)
    assert values["p_drv_mw"] == pytest.approx(18.0, rel=1e-6)
    assert values["p_aux_mw"] == pytest.approx(1.2, rel=1e-6)


def test_point_with_a_supply_that_takes_power_fails():
    time = grid(0, 25e-9)
    with pytest.raises(MeasureError):
        mb.point(stage(time, 2.7, idrv=15e-3), (5e-9, 25e-9), VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_trip_between_codes_in_either_order(order):
    drain = np.array([2.50, 2.56, 2.62, 2.70, 2.80])
    difference = 0.3 * (drain - 2.645)
    value, beyond = mb.trip(drain[::order], difference[::order])
    assert value == pytest.approx(2.645, abs=1e-9)
    assert beyond == 0


def test_trip_extrapolated_below_and_above():
    drain = np.array([2.50, 2.56, 2.62])
    value, beyond = mb.trip(drain, 0.3 * (drain - 2.40))
    assert value == pytest.approx(2.40)
    assert beyond == pytest.approx(0.10)
    value, beyond = mb.trip(drain, 0.3 * (drain - 2.70))
    assert value == pytest.approx(2.70)
    assert beyond == pytest.approx(0.08)


def test_trip_with_hold_and_reference_swapped_fails():
    drain = np.array([2.50, 2.56, 2.62])
    with pytest.raises(MeasureError):
        mb.trip(drain, -0.3 * (drain - 2.55))


def test_lsb_on_the_crossing_segment():
    codes = [15, 12, 8, 4, 2, 0]
    peaks = [2.30, 2.40, 2.50, 2.70, 2.80, 2.92]
    assert mb.lsb_at(codes, peaks, 2.64) == pytest.approx(0.05)
    assert mb.lsb_at(codes[::-1], peaks[::-1], 2.64) == pytest.approx(0.05)
    assert mb.lsb_at(codes, peaks, 2.2) == pytest.approx(0.1 / 3)
    assert mb.lsb_at(codes, peaks, 3.0) == pytest.approx(0.06)
    with pytest.raises(MeasureError):
        mb.lsb_at(codes, peaks[::-1], 2.64)


def test_interpolate_in_code():
    assert mb.interpolate([15, 8, 0], [1.0, 2.0, 3.0], 4) == pytest.approx(2.5)


def envelope_wave(delay, tau, settled=2.6, stop=140e-9):
    time = grid(0, stop)
    start = mb.RELEASE + mb.EDGE / 2 + delay
    rise = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    wave = {"time": time, "drain": VDD + rise * (settled - VDD) * np.cos(2 * np.pi * F0 * time)}
    return wave


def test_wake_delay_and_time_constant():
    schedule = mb.Schedule([15, 0])
    delay, tau = mb.wake(envelope_wave(6e-9, 12e-9), schedule, 2.6, VDD, 0.036)
    assert delay == pytest.approx(6e-9 + 0.05 * 12e-9, abs=0.5e-9)
    assert tau == pytest.approx(12e-9, rel=0.05)
    delay, tau = mb.wake(envelope_wave(12e-9, 6e-9), schedule, 2.6, VDD, 0.036)
    assert delay == pytest.approx(12e-9 + 0.05 * 6e-9, abs=0.5e-9)
    assert tau == pytest.approx(6e-9, rel=0.05)


def test_settled_after_and_time_constant():
    time = np.linspace(0, 10e-9, 1001)
    value = 1 - np.exp(-time / 1e-9)
    settled = mb.settled_after(time, value, 0.0, 1.0, 0.01)
    assert settled == pytest.approx(1e-9 * math.log(100), abs=2e-11)
    assert mb.time_constant(settled, 1.0, 0.01) == pytest.approx(1e-9, rel=0.01)
    assert mb.time_constant(settled, -1.0, 0.01) == pytest.approx(1e-9, rel=0.01)
    with pytest.raises(MeasureError):
        mb.settled_after(time, value, 0.0, 1.5, 0.01)


def test_wake_ignores_a_kick_at_the_fall_of_pd():
    schedule = mb.Schedule([15, 0])
    wave = envelope_wave(10e-9, 8e-9)
    kick = (wave["time"] > 3e-9) & (wave["time"] < 4e-9)
    wave["drain"][kick] += 0.2
    delay, tau = mb.wake(wave, schedule, 2.6, VDD, 0.036)
    assert delay == pytest.approx(10e-9 + 0.05 * 8e-9, abs=0.5e-9)


def test_wake_that_never_rises_fails():
    schedule = mb.Schedule([15, 0])
    wave = envelope_wave(6e-9, 12e-9)
    wave["drain"][:] = VDD
    with pytest.raises(MeasureError):
        mb.wake(wave, schedule, 2.6, VDD, 0.036)


def code_wave(schedule, peaks, tau):
    time = grid(0, schedule.stop)
    envelope = np.full_like(time, peaks[0])
    for index in range(1, len(peaks)):
        edge = schedule.starts[index] + mb.EDGE / 2
        after = time > edge
        envelope[after] = peaks[index] + (peaks[index - 1] - peaks[index]) * np.exp(
            -(time[after] - edge) / tau)
    return {"time": time, "drain": VDD + (envelope - VDD) * np.cos(2 * np.pi * F0 * time)}


def test_code_settling_is_the_slowest_large_step():
    schedule = mb.Schedule([15, 8, 0], settle=10e-9)
    peaks = [2.3, 2.6, 2.9]
    points = [{"peak_v": value} for value in peaks]
    value = mb.code_settling(code_wave(schedule, peaks, 2e-9), schedule, points, 0.03)
    assert value == pytest.approx(2e-9, rel=0.1)
    falling = [{"peak_v": value} for value in peaks[::-1]]
    value = mb.code_settling(code_wave(schedule, peaks[::-1], 1e-9), schedule, falling, 0.03)
    assert value == pytest.approx(1e-9, rel=0.1)


def test_code_settling_with_no_large_step_fails():
    schedule = mb.Schedule([15, 8, 0], settle=10e-9)
    peaks = [2.60, 2.61, 2.62]
    with pytest.raises(MeasureError):
        mb.code_settling(code_wave(schedule, peaks, 1e-9), schedule,
                         [{"peak_v": value} for value in peaks], 0.03)


def strobed(schedule, delay, decisions, tau=1.5e-9):
    """Strobe, hold and cmp_out of every detector step, the first two in the settle."""
    time = grid(0, schedule.stop)
    strobe = np.zeros_like(time)
    hold = np.zeros_like(time)
    ref = np.zeros_like(time)
    cmp_out = np.zeros_like(time)
    regen_n = np.zeros_like(time)
    regen_p = np.zeros_like(time)
    starts = [schedule.cleared, schedule.presence] + schedule.starts
    lengths = [mb.SETTLE_STEP] * 2 + [mb.STEP] * len(schedule.starts)
    for start, length, decision in zip(starts, lengths, decisions):
        edge = start + 2 * mb.CYCLE
        strobe[(time >= edge) & (time < start + length)] = VDD
        release = start + mb.CYCLE + mb.EDGE / 2
        acquiring = (time > release) & (time < start + length)
        hold[acquiring] = 0.5 * (1 - np.exp(-(time[acquiring] - release) / tau))
        cmp_out[time >= edge + delay] = VDD * decision
        regen = regen_p if decision else regen_n
        regen[(time >= edge + delay - 0.1e-9) & (time < start + length)] = VDD
    return {"time": time, "strobe": strobe, "hold": hold, "ref": ref, "cmp_out": cmp_out,
            "regen_n": regen_n, "regen_p": regen_p}


def test_comparator_delay_from_the_clock_edge():
    schedule = mb.Schedule([15, 0], settle=70e-9)
    wave = strobed(schedule, 0.4e-9, [0, 1, 0, 1])
    edges = [start + 2 * mb.CYCLE + mb.EDGE / 2
             for start in [schedule.cleared, schedule.presence] + schedule.starts]
    strobes = [start + 2 * mb.CYCLE for start in [schedule.cleared, schedule.presence] + schedule.starts]
    delay, from_latch = mb.comparator_delay(wave, strobes, edges, VDD)
    assert delay == pytest.approx(0.4e-9 - mb.EDGE / 2, abs=2e-12)
    assert not from_latch


def test_comparator_that_never_changes_falls_back_on_the_latch():
    schedule = mb.Schedule([15, 0], settle=70e-9)
    wave = strobed(schedule, 0.4e-9, [1, 1, 1, 1])
    wave["cmp_out"][:] = VDD
    strobes = [start + 2 * mb.CYCLE for start in [schedule.cleared, schedule.presence] + schedule.starts]
    delay, from_latch = mb.comparator_delay(wave, strobes, strobes, VDD)
    assert delay == pytest.approx(0.3e-9, abs=2e-12)
    assert from_latch
    wave["regen_p"][:] = 0
    with pytest.raises(MeasureError):
        mb.comparator_delay(wave, strobes, strobes, VDD)


def test_hold_settling():
    """A hold that comes within 0.1 LSB of its strobe value 5 time constants after det_rst
    falls maps on the model's hold from zero at the drain's scale."""
    schedule = mb.Schedule([15, 0], settle=70e-9)
    peaks = [2.4, 2.8]
    lsb, gain = 0.036, 0.5 / 0.1 / 0.036 * math.exp(-5)
    for tau in (0.5e-9, 1e-9):
        wave = strobed(schedule, 0.4e-9, [0, 1, 0, 1], tau=tau)
        wave["ref"] = np.zeros_like(wave["time"])
        value = mb.hold_settling(wave, schedule, VDD, gain, lsb, peaks)
        expected = 5 * tau / math.log(2.4 / (0.1 * lsb))
        assert value == pytest.approx(expected, rel=0.02)


PARAMS = {
    "vdd": 1.2, "temp": 27, "pin_mw": 0.108, "trip_vdd": 2.21, "trip_low_vdd": 1.52,
    "lsb_vdd": 0.031, "cmp_delay_ns": 0.3, "hold_tau_ns": 1.0, "wake_delay_ns": 8.0,
    "wake_tau_ns": 20.0, "code_tau_ns": 0.8,
    "points": [(code, {"peak_v": 2.9 - 0.04 * code, "pout_dbm": 10.9 - 0.07 * code,
                       "p_pa_mw": 25.0, "p_drv_mw": 20.0, "p_aux_mw": 1.0}) for code in (0, 4, 8, 15)],
}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    mb.write_params(path, PARAMS, ["test"])
    points, scalars = mb.read_params(path)
    assert points[:, 0].tolist() == [0, 4, 8, 15]
    assert points[1, 1] == pytest.approx(2.74)
    assert scalars["trip_vdd"] == pytest.approx(2.21)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.txt"
    mb.write_params(path, PARAMS, ["test"])
    path.write_text(path.read_text().replace("trip_vdd 2.21", "trip_vdd 2,21"))
    with pytest.raises(MeasureError):
        mb.read_params(path)


def test_named_values_missing_or_garbled_fail():
    assert mb.named_values(["a = 1", "b = 2.5"], ["a", "b"]) == {"a": 1.0, "b": 2.5}
    with pytest.raises(MeasureError):
        mb.named_values(["a = 1"], ["a", "b"])
    with pytest.raises(MeasureError):
        mb.named_values(["a = x1", "b = 2"], ["a", "b"])


def test_schedule_needs_codes():
    with pytest.raises(MeasureError):
        mb.Schedule([])


def test_codes_option():
    assert mb.codes_list("15,8,0") == [15, 8, 0]
    for text in ("15,8", "15,8,8,0", "16,8,0"):
        with pytest.raises(Exception):
            mb.codes_list(text)


def calibration(**changes):
    values = {"calibrated_code": 7.0, "cal_done": 1.0, "cal_err": 0.0, "crossing_code": 6.4,
              "crossing_inside": 1.0}
    values.update(changes)
    return values


def test_code_error_from_the_fractional_crossing():
    assert mb.checked_calibration(calibration()) == pytest.approx(0.6)
    assert mb.checked_calibration(calibration(calibrated_code=6.0)) == pytest.approx(-0.4)


@pytest.mark.parametrize("changes", [{"crossing_inside": 0.0},
                                     {"crossing_inside": 0.0, "cal_err": 1.0}])
def test_calibration_that_cannot_be_scored_fails(changes):
    with pytest.raises(MeasureError):
        mb.checked_calibration(calibration(**changes))


@pytest.mark.parametrize("changes", [{"cal_done": 0.0}, {"cal_err": 1.0},
                                     {"cal_done": 0.0, "cal_err": 1.0, "calibrated_code": 15.0}])
def test_failed_calibration_is_scored_at_the_farthest_code(changes):
    # crossing at 6.4: code 15 lies 8.6 LSB above it and code 0 6.4 below, so 15 is farther
    assert mb.checked_calibration(calibration(**changes)) == pytest.approx(8.6)


def test_failed_calibration_near_the_top_is_scored_below():
    # crossing at 14.6, where the code 15 that a failed calibration holds would score 0.4
    failed = calibration(crossing_code=14.6, calibrated_code=15.0, cal_done=0.0, cal_err=1.0)
    assert mb.checked_calibration(failed) == pytest.approx(-14.6)


@pytest.mark.parametrize("crossing", [0.3, 7.5, 14.9])
def test_failed_calibration_always_misses_one_lsb(crossing):
    failed = calibration(crossing_code=crossing, cal_err=1.0)
    assert abs(mb.checked_calibration(failed)) >= 7.5


def test_generated_headers_name_paths_relative_to_the_project():
    assert mb.project_path(os.path.join(str(mb.ROOT), "build", "model", "tt")) == os.path.join("build", "model", "tt")
