import json
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import design
import fit_device
import sizing
import stage
import variant

F0 = 2.4e9
OMEGA = 2 * np.pi * F0
ROOT = Path(__file__).resolve().parents[1]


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


@pytest.mark.parametrize("text,value", [("3.7n", 3.7e-9), ("57.2e-6", 57.2e-6), ("20f", 20e-15),
                                        ("6.93u", 6.93e-6), ("2meg", 2e6), ("1.5", 1.5)])
def test_spice_numbers(text, value):
    assert design.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "3.7x", ""])
def test_garbled_spice_number_fails(text):
    with pytest.raises(design.DesignError):
        design.number(text)


def test_cmim_of_the_pdk_density():
    # 100 um square: 15 pF of area and 16 fF of edge
    assert design.cmim(100e-6, 100e-6) == pytest.approx(15.016e-12, rel=1e-6)
    assert design.cmim(100e-6, 100e-6, 1.1) == pytest.approx(1.1 * 15.016e-12, rel=1e-6)


def test_committed_design_reads():
    network = design.read_network()
    assert 1e-9 < network.l_feed < 10e-9 and 1e-9 < network.l_series < 10e-9
    assert design.switch_width_um() >= 850
    bank = design.read_bank()
    assert bank.unit() > 10e-15 and bank.switch_um > 0


def test_uneven_bank_fails(tmp_path):
    text = (ROOT / "xschem" / "pa_bank.sch").read_text()
    first = text.index("name=C2 ")
    end = text.index("}", first)
    changed = text[:first] + text[first:end].replace("w=", "w=1", 1) + text[end:]
    path = tmp_path / "pa_bank.sch"
    path.write_text(changed)
    with pytest.raises(design.DesignError):
        design.read_bank(path)


def test_corner_capacitor_scales():
    corners = design.read_corners()
    assert corners["tt"].cap_scale == pytest.approx(1.0)
    assert corners["ss_hot"].cap_scale == pytest.approx(1.1)
    assert corners["ff_cold"].cap_scale == pytest.approx(0.9)


def runs(peaks, codes=None):
    codes = range(len(peaks)) if codes is None else codes
    return [{"code": code, "vds_peak_v": peak} for code, peak in zip(codes, peaks)]


def test_crossing_between_codes():
    # 2.2 vdd is 2.64 V: between codes 2 and 3, a third of the way
    code, where = fit_device.crossing(runs([2.80, 2.73, 2.67, 2.58, 2.52]), 1.2)
    assert code == 3
    assert where == pytest.approx(2 + 0.03 / 0.09, abs=1e-6)


def test_crossing_below_code_zero_extrapolates():
    code, where = fit_device.crossing(runs([2.60, 2.55, 2.50]), 1.2)
    assert code == 0
    assert where == pytest.approx(-0.8, abs=1e-6)


def test_crossing_past_the_last_code():
    code, where = fit_device.crossing(runs([2.90, 2.85, 2.80]), 1.2)
    assert code == 16
    assert where == pytest.approx(2 + 0.16 / 0.05, abs=1e-6)


def test_rising_peak_fails():
    with pytest.raises(fit_device.FitError):
        fit_device.crossing(runs([2.60, 2.70, 2.80]), 1.0)


def test_measured_step():
    assert fit_device.measured_step(runs([2.8, 2.77, 2.74, 2.71]), 1.2) == pytest.approx(0.025)


def write_sweep(path, rows, header="# test\n"):
    names = list(rows[0])
    path.write_text(header + ",".join(names) + "\n" +
                    "\n".join(",".join(str(row[name]) for name in names) for row in rows) + "\n")


def sweep_rows(corner="tt", codes=range(6)):
    return [{"corner": corner, "code": code, "vds_peak_v": 2.8 - 0.03 * code, "pout_mw": 10.0,
             "ppa_mw": 20.0, "pdrv_mw": 15.0, "paux_mw": 0.5, "pin_mw": 0.1,
             "bank_loss_mw": 0.2} for code in codes]


def test_sweep_reads(tmp_path):
    path = tmp_path / "sweep.csv"
    write_sweep(path, sweep_rows() + sweep_rows("ss_hot"))
    sweep = fit_device.read_sweep(path)
    assert sorted(sweep) == ["ss_hot", "tt"] and len(sweep["tt"]) == 6


def test_sweep_with_a_missing_figure_fails(tmp_path):
    rows = sweep_rows()
    rows[2]["pout_mw"] = ""
    write_sweep(tmp_path / "sweep.csv", rows)
    with pytest.raises(fit_device.FitError):
        fit_device.read_sweep(tmp_path / "sweep.csv")


def test_sweep_with_a_repeated_code_fails(tmp_path):
    write_sweep(tmp_path / "sweep.csv", sweep_rows(codes=[0, 1, 1, 2, 3]))
    with pytest.raises(fit_device.FitError):
        fit_device.read_sweep(tmp_path / "sweep.csv")


def test_missing_sweep_or_design_fails(tmp_path):
    design_path = tmp_path / "design.json"
    design_path.write_text(json.dumps(design.snapshot()))
    assert fit_device.main(["--sweep", str(tmp_path / "none.csv"), "--design", str(design_path),
                            "--out", str(tmp_path / "fit.json")]) == 1
    write_sweep(tmp_path / "sweep.csv", sweep_rows())
    assert fit_device.main(["--sweep", str(tmp_path / "sweep.csv"),
                            "--design", str(tmp_path / "none.json"),
                            "--out", str(tmp_path / "fit.json")]) == 1


def test_design_snapshot_round_trip():
    bank, network, width = design.from_snapshot(json.loads(json.dumps(design.snapshot())))
    assert bank == design.read_bank() and network == design.read_network()
    assert width == pytest.approx(design.switch_width_um())
    with pytest.raises(design.DesignError):
        design.from_snapshot({"bank": {}})


def device_figures(**changes):
    figures = {"vdd": 1.2, "cap_scale": 1.0, "ron_um": 9000.0, "c_fixed_pf": 0.5,
               "off_share": 0.5, "duty": 0.5, "bank_ron_um": 6000.0, "pdrv_mw": 15.0,
               "paux_mw": 0.5, "pin_mw": 0.1}
    figures.update(changes)
    return figures


@pytest.mark.parametrize("name,value", [("ron_um", -1.0), ("off_share", 1.2),
                                        ("duty", 0.0), ("vdd", float("nan"))])
def test_garbled_device_fails(name, value):
    with pytest.raises(sizing.SizingError):
        sizing.Device(**device_figures(**{name: value}))


BANK = {"unit_w": 7e-6, "unit_l": 7e-6, "switch_um": 144.0}


def test_fit_without_typical_fails(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text(json.dumps({"switch_um": 1000, "bank": BANK,
                                "corners": {"ss_hot": device_figures()}}))
    with pytest.raises(sizing.SizingError):
        sizing.load_fit(path)


def test_sizing_rejects_garbled_arguments(tmp_path):
    path = tmp_path / "fit.json"
    path.write_text(json.dumps({"switch_um": 1000, "bank": BANK, "corners": {"tt": device_figures()}}))
    with pytest.raises(SystemExit):
        sizing.main(["--fit", str(path), "--values", "3.7", "0.58", "-4.3", "4.9", "73", "144"])
    with pytest.raises(SystemExit):
        sizing.main(["--fit", str(path), "--pae-min-pct", "150"])
    assert sizing.main(["--fit", str(tmp_path / "none.json"), "--committed"]) == 1


def test_peak_code_is_the_first_at_or_under_the_target():
    rows = [{"code": code, "peak_v": 2.8 - 0.03 * code} for code in range(16)]
    assert sizing.peak_code(rows, 1.2) == 6
    assert sizing.peak_code(rows, 1.0) == 16


def test_off_share_follows_the_switch():
    device = sizing.Device(**device_figures(off_share=0.5))
    reference = design.Bank(7e-6, 7e-6, 100.0)
    per_um = sizing.junction_per_um(device, reference)
    assert per_um * 100.0 == pytest.approx(reference.unit())
    bank = sizing.Bank(reference.unit(), 50.0)
    # half the switch leaves a third of the unit in circuit when off
    code0 = sizing.shunt(device, bank, 0, per_um) - 0.5e-12
    assert code0 == pytest.approx(15 * reference.unit() / 3, rel=1e-9)


def test_bank_variant_edits_every_unit_and_switch():
    text = (design.ROOT / "xschem" / "pa_bank.sch").read_text()
    # the two end dummies follow the units
    counts = [len(re.findall(pattern, text)) for _, pattern, _ in variant.bank(156, 640)]
    assert counts == [design.UNITS + 2, design.UNITS + 2]


def test_bank_variant_values(tmp_path):
    path = tmp_path / "pa_bank.sch"
    text = (design.ROOT / "xschem" / "pa_bank.sch").read_text()
    for _, pattern, replacement in variant.bank(156, 640):
        text = re.sub(pattern, replacement, text)
    path.write_text(text)
    bank = design.read_bank(path)
    assert bank.switch_um == pytest.approx(640)
    assert bank.unit() == pytest.approx(156e-15, rel=0.01)


def test_switch_variant_scales_every_coupling_unit():
    edits = [edit for edit in variant.switch_width(850) if edit[0] == "xschem/drv_last.sch"]
    text = (design.ROOT / "xschem" / "drv_last.sch").read_text()
    assert all(len(re.findall(pattern, text)) == 1 for _, pattern, _ in edits)
    assert len(edits) == 4 + 2 * 18
