import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import core_figures as cf
import drive_figures as df
from top_figures import MeasureError

F0 = 2.4e9
PERIOD = 1 / F0
WINDOW = (150e-9, 170e-9)
WIDTH_UM = 1000.0


def trapezoid(time, low, high, rise, fall, duty=0.5, spike=0.0, spike_width=15e-12):
    """Gate-like pulse train: rise and fall are the full 0 to 100 % ramps, and an optional
    triangular spike sits at the start of each high plateau."""
    phase = np.mod(time, PERIOD)
    on = duty * PERIOD
    shape = np.clip(phase / rise, 0, 1)
    shape = np.where(phase > on, np.clip(1 - (phase - on) / fall, 0, 1), shape)
    value = low + (high - low) * shape
    bump = np.clip(1 - np.abs(phase - rise - spike_width / 2) / (spike_width / 2), 0, None)
    return value + spike * bump


def square_law(gate, threshold=0.6, scale=0.1):
    return np.where(gate > threshold, scale * (gate - threshold) ** 2, 0.0)


def sweep(gate, current):
    return {"v-sweep": gate, "i(vcopy_drain)": -current}


def threshold_sweep(vth=0.6, width_um=WIDTH_UM, slope=0.09):
    gate = np.arange(0.2, 1.2, 0.002)
    current = 100e-9 * width_um * np.exp((gate - vth) / slope * math.log(10))
    return sweep(gate, current)


def isat_sweep():
    gate = np.arange(0.2, 2.0, 0.005)
    return sweep(gate, 1e-9 + square_law(gate))


def stage(time, gate_low=0.5, gate_high=1.4, rise=40e-12, fall=30e-12, spike=0.0,
          plateau_current=0.05, off_spike=0.0, late_current=0.0):
    """Window of the stage with every figure known: each supply and element carries a
    constant or a sine whose mean product is easy to write down."""
    gate = trapezoid(time, gate_low, gate_high, rise, fall, spike=spike)
    phase = np.mod(time, PERIOD)
    on = (phase >= rise) & (phase <= PERIOD / 2)
    # switch current ramps over the plateau to plateau_current, with a spike while off
    switch = np.where(on, plateau_current * (phase - rise) / (PERIOD / 2 - rise), 0.0)
    switch += off_spike * np.exp(-((phase - 0.75 * PERIOD) / 10e-12) ** 2)
    switch += late_current * ((phase > PERIOD / 2) & (phase < PERIOD / 2 + fall + 20e-12))
    sine = np.sin(2 * np.pi * F0 * time)
    ones = np.ones_like(time)
    return {
        "time": time, "gate": gate,
        "rf_out": 1.0 * sine,
        "drain": 1.0 * ones,
        "vdd_pa": 1.2 * ones, "i(vpa)": -0.03 * ones,
        "vdd_drv": 1.2 * ones, "i(vdrv)": -0.01 * ones,
        "vdd_aux": 1.2 * ones, "i(vaux)": -0.5e-3 * ones,
        "rf_src": 1.2 * ones, "i(vrf)": -0.1e-3 * ones,
        "i(vswitch)": switch,
        "feed_mid": 1.1 * ones, "feed_current": 0.02 * ones,
        "series_top": 0.9 * ones, "series_mid": 0.95 * ones, "series_current": 0.02 * sine,
    }


def run_time(start=149e-9, stop=170e-9, step=0.5e-12):
    return np.arange(start, stop + step / 2, step)


def test_plateau_of_a_pulse_with_a_coupling_spike():
    time = run_time()
    gate = trapezoid(time, 0.5, 1.4, 40e-12, 30e-12, spike=0.15)
    high, low, _ = cf.plateau_levels(time, gate, *WINDOW)
    assert gate.max() == pytest.approx(1.55, abs=0.01)
    # the edges inside each quarter pull the means in by about 10 mV
    assert high == pytest.approx(1.4, abs=0.02)
    assert low == pytest.approx(0.5, abs=0.02)


def test_flat_gate_fails():
    time = run_time()
    with pytest.raises(MeasureError):
        cf.plateau_levels(time, np.full_like(time, 1.0), *WINDOW)


@pytest.mark.parametrize("rise,fall", [(40e-12, 30e-12), (30e-12, 40e-12)])
def test_edges_between_plateaus_keep_their_sides(rise, fall):
    time = run_time()
    gate = trapezoid(time, 0.5, 1.4, rise, fall, spike=0.1)
    high, low, _ = cf.plateau_levels(time, gate, *WINDOW)
    measured_rise, measured_fall = cf.edge_times(time, gate, *WINDOW, high, low)
    # 10 to 90 % of a linear ramp is 0.8 of it, a little more between the measured levels
    assert measured_rise == pytest.approx(0.8 * rise, abs=1.5e-12)
    assert measured_fall == pytest.approx(0.8 * fall, abs=1.5e-12)


def test_duty_of_a_known_pulse():
    time = run_time()
    for duty in (0.4, 0.6):
        gate = trapezoid(time, 0.5, 1.4, 20e-12, 20e-12, duty=duty)
        high, low, _ = cf.plateau_levels(time, gate, *WINDOW)
        assert cf.duty(time, gate, *WINDOW, high, low) == pytest.approx(duty, abs=0.005)


def test_saturation_current_is_interpolated_at_the_level():
    assert cf.saturation_current(isat_sweep(), 1.4) == pytest.approx(0.1 * 0.8 ** 2, rel=1e-3)
    assert cf.saturation_current(isat_sweep(), 1.3) == pytest.approx(0.1 * 0.7 ** 2, rel=1e-3)


def test_saturation_current_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        cf.saturation_current(isat_sweep(), 2.3)


def test_falling_sweep_fails():
    gate = np.arange(0.2, 2.0, 0.005)
    with pytest.raises(MeasureError):
        cf.saturation_current(sweep(gate, 0.2 - 0.1 * gate), 1.0)


@pytest.mark.parametrize("width_um", [850.0, 1000.0])
def test_threshold_at_100_na_per_um(width_um):
    assert cf.threshold_voltage(threshold_sweep(0.62, width_um), width_um) == pytest.approx(
        0.62, abs=1e-4)
    # the same curve read as twice the width sits a log step of 2 higher
    doubled = cf.threshold_voltage(threshold_sweep(0.62, width_um), 2 * width_um)
    assert doubled == pytest.approx(0.62 + 0.09 * math.log10(2), abs=1e-4)


def test_threshold_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        cf.threshold_voltage(threshold_sweep(1.5), WIDTH_UM)


@pytest.mark.parametrize("plateau,off_spike,expected", [(0.05, 0.08, 0.05),
                                                         (0.06, 0.03, 0.06)])
def test_peak_current_is_taken_on_the_plateau_only(plateau, off_spike, expected):
    time = run_time()
    waves = stage(time, plateau_current=plateau, off_spike=off_spike)
    high, low, threshold = cf.plateau_levels(time, waves["gate"], *WINDOW)
    peak = cf.plateau_peak(time, waves["gate"], waves["i(vswitch)"], *WINDOW, threshold)
    assert peak == pytest.approx(expected, rel=0.01)


def test_loss_budget_adds_each_element():
    time = run_time()
    budget = cf.loss_budget(stage(time), *WINDOW)
    assert budget["ppa_mw"] == pytest.approx(36.0, rel=1e-4)
    assert budget["pdrv_mw"] == pytest.approx(12.0, rel=1e-4)
    assert budget["paux_mw"] == pytest.approx(0.6, rel=1e-4)
    assert budget["pout_mw"] == pytest.approx(10.0, rel=1e-3)
    assert budget["feed_loss_mw"] == pytest.approx(2.0, rel=1e-4)
    assert budget["series_cap_loss_mw"] == pytest.approx(0.0, abs=1e-3)
    assert "bank_loss_mw" not in budget
    parts = [name for name in budget if name not in
             ("ppa_mw", "pdrv_mw", "paux_mw", "pin_mw", "psupply_mw", "unaccounted_mw")]
    assert sum(budget[name] for name in parts) + budget["unaccounted_mw"] == pytest.approx(
        budget["psupply_mw"], rel=1e-9)


def test_reversed_supply_fails():
    time = run_time()
    waves = stage(time)
    waves["i(vpa)"] = -waves["i(vpa)"]
    with pytest.raises(MeasureError):
        cf.loss_budget(waves, *WINDOW)


@pytest.mark.parametrize("capacitance", [0.0, 1e-12])
def test_late_conduction_counts_the_channel_below_vth(capacitance):
    time = run_time()
    names = ("gate", "drain", "i(vswitch)")
    waves = stage(time, late_current=0.01)
    # the source strap also carries the gate-source displacement current
    displacement = capacitance * np.gradient(waves["gate"], time)
    late = cf.late_conduction(time, waves["gate"], waves["drain"],
                              waves["i(vswitch)"] + displacement, 0.6, *WINDOW)
    quiet = stage(time)
    none = cf.late_conduction(time, quiet["gate"], quiet["drain"],
                              quiet["i(vswitch)"] + displacement, 0.6, *WINDOW)
    # 10 mA at 1 V for the last 11 % of the 30 ps fall and the 20 ps after it
    expected = 0.01 * (0.111 * 30e-12 + 20e-12) / PERIOD
    assert late[0] == pytest.approx(expected, rel=0.1)
    assert late[1] == pytest.approx(expected / F0, rel=0.1)
    assert late[2] == pytest.approx(capacitance, abs=1e-13)
    assert none[0] == pytest.approx(0.0, abs=0.05 * expected)


def test_window_of_partial_periods_fails():
    time = run_time()
    with pytest.raises(MeasureError):
        cf.figures(stage(time), isat_sweep(), threshold_sweep(), (150e-9, 169.9e-9), WIDTH_UM)


def test_figures_of_a_known_stage():
    time = run_time()
    values = cf.figures(stage(time), isat_sweep(), threshold_sweep(), WINDOW, WIDTH_UM)
    assert values["pout_dbm"] == pytest.approx(10.0, abs=0.01)
    assert values["de_pct"] == pytest.approx(100 * 10 / 36, rel=1e-3)
    assert values["gate_high_v"] == pytest.approx(1.4, abs=0.02)
    assert values["switch_vth_v"] == pytest.approx(0.6, abs=1e-3)
    assert values["isat_ratio"] == pytest.approx(0.1 * (values["gate_high_v"] - 0.6) ** 2 / 0.05,
                                                 rel=0.01)


def write(path, data, names):
    header = [name[2:-1] + "#branch" if name.startswith("i(") else name for name in names]
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        np.savetxt(handle, np.column_stack([data[name] for name in names]), fmt="%.9e")


def write_core(folder, time=None):
    time = run_time() if time is None else time
    write(folder / cf.WINDOW_FILE, stage(time), cf.WINDOW_COLUMNS)
    write(folder / cf.ISAT_FILE, isat_sweep(), cf.SWEEP_COLUMNS)
    write(folder / cf.VTH_FILE, threshold_sweep(), cf.SWEEP_COLUMNS)


CORE_ARGS = ["--window", "150n", "170n", "--switch-um", "1000"]


def test_core_round_trip(tmp_path, capsys):
    write_core(tmp_path)
    assert cf.main(["--dir", str(tmp_path)] + CORE_ARGS) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pout_dbm"]) == pytest.approx(10.0, abs=0.01)
    assert float(printed["ipeak_ma"]) == pytest.approx(50.0, rel=0.01)


@pytest.mark.parametrize("name", [cf.WINDOW_FILE, cf.ISAT_FILE, cf.VTH_FILE])
def test_missing_core_file_fails(tmp_path, name):
    write_core(tmp_path)
    (tmp_path / name).unlink()
    assert cf.main(["--dir", str(tmp_path)] + CORE_ARGS) == 1


@pytest.mark.parametrize("name", [cf.WINDOW_FILE, cf.ISAT_FILE])
def test_garbled_core_file_fails(tmp_path, name):
    write_core(tmp_path)
    lines = (tmp_path / name).read_text().splitlines()
    lines[60] = "1.0e-9 garbage"
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    assert cf.main(["--dir", str(tmp_path)] + CORE_ARGS) == 1


def test_core_window_past_the_run_fails(tmp_path):
    write_core(tmp_path, run_time(140e-9, 165e-9))
    assert cf.main(["--dir", str(tmp_path)] + CORE_ARGS) == 1


def drive_run(tau=10e-9, release=10e-9, offset=0.2, stop=200e-9, hold_from=150e-9):
    time = np.arange(release - 1e-9, stop, 1e-12)
    drift = offset * np.exp(-np.clip(time - release, 0, None) / tau)
    gate = trapezoid(time, 0.5, 1.4, 40e-12, 30e-12) + drift
    gate = np.where(time >= hold_from, 0.02 * np.exp(-(time - hold_from) / 5e-9), gate)
    ones = np.ones_like(time)
    return {"time": time, "gate": gate, "vgb": 0.95 * ones, "vdd_drv": 1.2 * ones,
            "i(vdrv)": -0.015 * ones, "i(vaux_gb)": -300e-6 * ones}


DRIVE = {"window": (130e-9, 150e-9), "release": 10e-9, "hold_from": 170e-9,
         "width_um": WIDTH_UM}


@pytest.mark.parametrize("tau", [5e-9, 10e-9])
def test_gate_settling_of_a_known_drift(tau):
    values = df.figures(drive_run(tau), threshold_sweep(), **DRIVE)
    # 0.2 V decays to 5 mV after tau ln 40, within a period
    assert values["gate_settle_ns"] == pytest.approx(tau * math.log(40) * 1e9, abs=0.45)
    assert values["pdrv_mw"] == pytest.approx(18.0, rel=1e-4)
    assert values["igb_ua"] == pytest.approx(300.0, rel=1e-4)
    assert values["pd_gate_max_mv"] == pytest.approx(20 * math.exp(-4), rel=0.01)
    assert values["high_over_vth_v"] == pytest.approx(0.8, abs=0.02)
    assert values["low_over_vth_v"] == pytest.approx(-0.1, abs=0.02)


def test_drive_events_out_of_order_fail():
    with pytest.raises(MeasureError):
        df.figures(drive_run(), threshold_sweep(), (130e-9, 150e-9), 140e-9, 170e-9, WIDTH_UM)


def test_missing_drive_file_fails(tmp_path):
    write(tmp_path / df.RUN_FILE, drive_run(), df.RUN_COLUMNS)
    args = ["--dir", str(tmp_path), "--window", "130n", "150n", "--release", "10n",
            "--hold-from", "170n", "--switch-um", "1000"]
    assert df.main(args) == 1
    write(tmp_path / df.VTH_FILE, threshold_sweep(), cf.SWEEP_COLUMNS)
    assert df.main(args) == 0
