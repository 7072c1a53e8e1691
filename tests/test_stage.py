import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import stage
import sizing

F0 = 2.4e9
OMEGA = 2 * np.pi * F0


def ideal_class_e(r=50.0, loaded_q=300.0, vdd=1.0):
    values = stage.class_e_values(F0, r)
    l_series = loaded_q * r / OMEGA
    c_series = 1.0 / (OMEGA * (OMEGA * l_series - OMEGA * values["l_excess"]))
    return stage.Stage(vdd=vdd, f0=F0, ron=1e-3, c_shunt=values["c_shunt"], l_feed=1e-5,
                       r_feed=0.0, l_series=l_series, r_series=0.0, c_series=c_series,
                       c_out=0.0, r_load=r)


def test_textbook_values():
    values = stage.class_e_values(F0, 50.0)
    assert values["l_excess"] == pytest.approx(1.15 * 50 / OMEGA)
    assert values["c_shunt"] == pytest.approx(0.1836 / (OMEGA * 50))


@pytest.mark.parametrize("vdd", [1.0, 1.2])
def test_ideal_class_e_peak_and_power(vdd):
    result = stage.solve(ideal_class_e(vdd=vdd), 2000)
    # lossless class E: peak 3.56 vdd, pout 0.577 vdd^2 / r
    assert result.drain_peak / vdd == pytest.approx(3.56, rel=0.01)
    assert result.pout * 50 / vdd ** 2 == pytest.approx(0.577, rel=0.01)
    assert result.drain_efficiency == pytest.approx(1.0, abs=0.005)


def test_losses_lower_efficiency():
    lossy = ideal_class_e().with_values(ron=2.0, r_feed=1.0)
    assert stage.solve(lossy, 800).drain_efficiency < 0.95


def test_more_shunt_lowers_the_peak():
    base = ideal_class_e()
    low = stage.solve(base, 800).drain_peak
    high = stage.solve(base.with_values(c_shunt=3 * base.c_shunt), 800).drain_peak
    assert high < low


@pytest.mark.parametrize("name,value", [("ron", 0.0), ("c_shunt", -1e-12),
                                        ("l_feed", float("nan")), ("duty", 1.5),
                                        ("r_feed", -1.0)])
def test_garbled_stage_fails(name, value):
    with pytest.raises(ValueError):
        ideal_class_e().with_values(**{name: value})


def test_garbled_device_fails():
    with pytest.raises(ValueError):
        sizing.Device(ron_um=-1, coss_per_um=1e-15, isat_per_um=1e-4, drive_per_um=1e-5,
                      drain_wiring=1e-14, detector_load=1e-14, bank_ron_um=1e3,
                      bank_coff_per_um=1e-15)


def test_sizing_rejects_garbled_arguments():
    with pytest.raises(SystemExit):
        sizing.main(["--vdd", "-1"])
    with pytest.raises(SystemExit):
        sizing.main(["--width-um", "abc"])


def test_prediction_rejects_a_code_out_of_range():
    assert sizing.main(["--values", "3.7", "0.58", "4.3", "4.9", "73", "144", "--code", "16"]) == 1
    assert sizing.main(["--values", "3.7", "0.58", "-4.3", "4.9", "73", "144"]) == 1
