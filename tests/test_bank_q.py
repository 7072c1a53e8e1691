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


def test_known_bank(tmp_path):
    result, printed = run(tmp_path, STANDIN.read_text())
    assert result.returncode == 0, result.stdout + result.stderr
    assert printed["unit_q"] == pytest.approx(25.0, rel=1e-3)
    # a series rc of q 25 looks like c/(1 + 1/625) from its port
    assert printed["step_ff"] == pytest.approx(100 / (1 + 1 / 625), rel=1e-3)
    assert printed["bank_ff"] == pytest.approx(1500 / (1 + 1 / 625), rel=1e-3)


def test_missing_bank_fails(tmp_path):
    result, printed = run(tmp_path, "")
    assert result.returncode != 0 or "unit_q" not in printed


def test_garbled_bank_fails(tmp_path):
    garbled = STANDIN.read_text().replace("c0 drain x0 100f", "c0 drain x0 lots")
    result, printed = run(tmp_path, garbled)
    assert result.returncode != 0 or "unit_q" not in printed
