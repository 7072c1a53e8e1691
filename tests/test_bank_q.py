import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "bank_q.sp"
STANDIN = ROOT / "tests" / "cases" / "bank_standin.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run(folder, cells):
    title, *body = DECK.read_text().splitlines()
    deck = folder / "bank_q.sp"
    deck.write_text("\n".join([title, cells] + body) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    printed = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            try:
                printed[name.strip()] = float(value.split(",")[0])
            except ValueError:
                continue
    return result, printed


def deck_param(name):
    for line in DECK.read_text().splitlines():
        if line.startswith(".param") and f" {name}=" in line:
            return float(line.split(f" {name}=")[1].split()[0])
    raise AssertionError(f"no .param {name} in {DECK}")


def series_rc(capacitance, resistance):
    """Capacitance and q that a series rc shows at its port at 2.4 GHz."""
    omega = 2 * math.pi * 2.4e9
    admittance = 1 / (resistance + 1 / (1j * omega * capacitance))
    return admittance.imag / omega, admittance.imag / admittance.real


def test_known_bank(tmp_path):
    result, printed = run(tmp_path, STANDIN.read_text())
    assert result.returncode == 0, result.stdout + result.stderr
    unit = 26.5258
    bank_c, bank_q = series_rc(1500e-15, unit / 15 + deck_param("rall"))
    one_c, _ = series_rc(100e-15, unit + deck_param("rone"))
    assert printed["unit_q"] == pytest.approx(bank_q, rel=1e-3)
    assert printed["bank_ff"] == pytest.approx(bank_c * 1e15, rel=1e-3)
    assert printed["step_ff"] == pytest.approx(one_c * 1e15, rel=1e-3)


def test_return_is_in_the_measurement(tmp_path):
    # the stand-in alone has a q of exactly 25, and the computed return must lower it
    result, printed = run(tmp_path, STANDIN.read_text())
    assert deck_param("rall") > 0
    assert printed["unit_q"] < 25 * (1 - 1e-3)


def test_missing_bank_fails(tmp_path):
    result, printed = run(tmp_path, "")
    assert result.returncode != 0 or "unit_q" not in printed


def test_garbled_bank_fails(tmp_path):
    garbled = STANDIN.read_text().replace("c0 drain x0 100f", "c0 drain x0 lots")
    result, printed = run(tmp_path, garbled)
    assert result.returncode != 0 or "unit_q" not in printed
