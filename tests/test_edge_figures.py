import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import edge_figures as ef
from top_figures import MeasureError

PERIOD = 1 / 2.4e9
WINDOW = (80e-9, 100e-9)
ARGS = ["--window", "80n", "100n"]


def gate_wave(time, rise, fall, low=0.55, high=1.55):
    """Trapezoid whose rise and fall are the full 0 to 100 % ramps."""
    phase = np.mod(time, PERIOD)
    on = PERIOD / 2
    shape = np.clip(phase / rise, 0, 1)
    shape = np.where(phase > on, np.clip(1 - (phase - on) / fall, 0, 1), shape)
    return low + (high - low) * shape


def run(rise, fall, start=70e-9, stop=100e-9):
    time = np.arange(start, stop + 0.25e-12, 0.5e-12)
    return {"time": time, "gate": gate_wave(time, rise, fall)}


def write(folder, data):
    with open(folder / ef.RUN_FILE, "w") as handle:
        handle.write("time gate\n")
        np.savetxt(handle, np.column_stack([data["time"], data["gate"]]), fmt="%.9e")


@pytest.mark.parametrize("rise,fall", [(50e-12, 30e-12), (30e-12, 50e-12)])
def test_slower_edge_is_taken_whichever_it_is(rise, fall):
    values = ef.figures(run(rise, fall), WINDOW)
    # 10 to 90 % of a linear ramp is 0.8 of it
    assert values["gate_rise_ps"] == pytest.approx(0.8 * rise * 1e12, abs=1.5)
    assert values["gate_fall_ps"] == pytest.approx(0.8 * fall * 1e12, abs=1.5)
    assert values["gate_edge_ps"] == pytest.approx(40.0, abs=1.5)


def test_levels_of_a_known_gate():
    values = ef.figures(run(40e-12, 40e-12), WINDOW)
    assert values["gate_high_v"] == pytest.approx(1.55, abs=0.02)
    assert values["gate_low_v"] == pytest.approx(0.55, abs=0.02)


def test_round_trip(tmp_path, capsys):
    write(tmp_path, run(45e-12, 35e-12))
    assert ef.main(["--dir", str(tmp_path)] + ARGS) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gate_edge_ps"]) == pytest.approx(36.0, abs=1.5)


def test_flat_gate_fails():
    data = run(40e-12, 40e-12)
    data["gate"] = np.full_like(data["time"], 1.0)
    with pytest.raises(MeasureError):
        ef.figures(data, WINDOW)


def test_missing_file_fails(tmp_path):
    assert ef.main(["--dir", str(tmp_path)] + ARGS) == 1


def test_garbled_file_fails(tmp_path):
    write(tmp_path, run(40e-12, 40e-12))
    lines = (tmp_path / ef.RUN_FILE).read_text().splitlines()
    lines[100] = "8.0e-8 garbage"
    (tmp_path / ef.RUN_FILE).write_text("\n".join(lines) + "\n")
    assert ef.main(["--dir", str(tmp_path)] + ARGS) == 1


def test_window_past_the_run_fails(tmp_path):
    write(tmp_path, run(40e-12, 40e-12, stop=95e-9))
    assert ef.main(["--dir", str(tmp_path)] + ARGS) == 1
