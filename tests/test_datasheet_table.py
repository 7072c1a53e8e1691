import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet_table as dt

CONFIG = """include = "signoff/demo.limits.toml"

[[cell]]
name = "pa_switch"
layout = "build/layout/pa_switch.gds"

[[bench]]
name = "top"
deck = "bench/top.sp"

[[bench]]
name = "logic"
command = "sh tests/run_reset.sh"
no_corners = "no corner"

[[spec]]
name = "gate_rise"
figure = "top.gate_rise_ps"
max = 40
unit = "ps"
about = "gate rise"
"""

LIMITS = """[[spec]]
name = "pout"
figure = "top.pout_dbm"
min = 8
unit = "dBm"
about = "output power"

[[spec]]
name = "supply_power"
figure = "top.psupply_mw"
max = 50
unit = "mW"
corners = ["tt"]
about = "supply power"

[[spec]]
name = "vds_peak_mismatch"
figure = "top.vds_peak_v"
max = 3.3
unit = "V"
samples = 3
about = "drain peak with mismatch"

[[spec]]
name = "logic_reset"
figure = "logic.unknown_outputs"
max = 0
corners = ["tt"]
about = "unknown outputs"
"""

POUT = {"tt": 10.5, "ss_hot": 8.9, "ss_cold": 9.4, "ff_cold": 11.7}
RISE = {"tt": 36.0, "ss_hot": 51.0, "ss_cold": 48.0, "ff_cold": 25.0}
SAMPLES = [2.70, 2.68, 2.72]
CODES = [4, 5, 4]
EXTRACTED = "* The cells of bench top\n* pa_switch, extracted by the project\n* pa_switch\n"


def status_line(about, status):
    return f"| {about} | x | 1 | u | tt | 1 | 1 | {status} |\n"


def make_tree(root, order=None, statuses=None, extracted=EXTRACTED):
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "demo.toml").write_text(CONFIG)
    (root / "signoff" / "demo.limits.toml").write_text(LIMITS)
    spec = root / "build" / "signoff" / "demo" / "spec"
    spec.mkdir(parents=True)
    corners = order or list(POUT)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"pout,{corner},{POUT[corner]},dBm,schematic" for corner in corners]
    lines += [f"gate_rise,{corner},{RISE[corner]},ps,schematic" for corner in corners]
    lines.append("supply_power,tt,44.4,mW,schematic")
    lines += [f"vds_peak_mismatch,tt sample {index + 1},{value},V,schematic"
              for index, value in enumerate(SAMPLES)]
    lines.append("logic_reset,tt,0.0,,configured")
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    statuses = statuses or {"output power": "met on the schematic", "gate rise": "missed on the schematic",
                            "supply power": "met on the schematic",
                            "drain peak with mismatch": "met on the schematic", "unknown outputs": "met"}
    table = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
    table += "".join(status_line(about, status) for about, status in statuses.items())
    (spec / "table.md").write_text(table)
    for corner in POUT:
        folder = spec / "top" / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(extracted)
        (folder / "post.log").write_text(f"cal_code = {4 + list(POUT).index(corner)}\n"
                                         f"pdrv_mw = 19.9\nppa_mw = 23.5\npaux_mw = 0.97\n"
                                         f"psupply_mw = 44.4\npin_mw = 0.11\n"
                                         f"pout_dbm = {POUT[corner]}\nde_pct = 48\npae_pct = 25\n")
    for index, code in enumerate(CODES):
        folder = spec / "top" / f"tt_sample_{index + 1}"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(extracted)
        (folder / "post.log").write_text(f"cal_code = {code}\npout_dbm = 10.5\npae_pct = 25\n"
                                         f"psupply_mw = 44\n")
    (spec / "logic" / "tt").mkdir(parents=True)
    return spec / "values.csv"


def rows_of(text):
    """Rows of a printed list-table, each a list of its cells."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * -"):
            rows.append([line[7:]])
        elif line.startswith("     -"):
            rows[-1].append(line[7:])
    return rows


def table(values, name="electrical"):
    return rows_of(dt.TABLES[name]([dt.Runs(values, "abc1234")], "comment"))


@pytest.mark.parametrize("order", [["tt", "ss_hot", "ss_cold", "ff_cold"],
                                   ["ff_cold", "ss_cold", "ss_hot", "tt"]])
def test_least_typical_and_greatest_in_both_orders(tmp_path, order):
    rows = table(make_tree(tmp_path, order))
    pout = next(row for row in rows if row[0] == "pout")
    assert pout[2:9] == ["8.9 (ss_hot)", "10.5", "11.7 (ff_cold)", "dBm", "at least 8", "met",
                         "top, extracted core"]
    rise = next(row for row in rows if row[0] == "gate_rise")
    assert rise[2:5] == ["25 (ff_cold)", "36", "51 (ss_hot)"]
    assert rise[7] == "missed"


def test_typical_only_row_and_command_view(tmp_path):
    rows = table(make_tree(tmp_path))
    supply = next(row for row in rows if row[0] == "supply_power")
    assert supply[1].endswith("(tt only)")
    assert supply[2:5] == ["", "44.4", ""]
    logic = next(row for row in rows if row[0] == "logic_reset")
    assert not logic[1].endswith("(tt only)")
    assert logic[8] == "logic, command sh tests/run_reset.sh"


def test_printed_code_over_corners(tmp_path):
    rows = table(make_tree(tmp_path))
    code = next(row for row in rows if row[0] == "top.cal_code")
    assert code[2:5] == ["4 (tt)", "4", "7 (ff_cold)"]


def test_mismatch_statistics(tmp_path):
    rows = table(make_tree(tmp_path), "mismatch")
    assert rows[1][:4] == ["Switch drain peak over the whole run", "2.68", "2.7", "2.72"]
    assert rows[1][7] == "3"
    code = next(row for row in rows if row[0] == "Calibrated code")
    assert code[1:4] == ["4", "4.333", "5"]


def test_power_by_corner(tmp_path):
    rows = table(make_tree(tmp_path), "power")
    assert rows[0] == ["Figure", "Unit", "tt", "ss_hot", "ss_cold", "ff_cold", "Bench, view"]
    pout = next(row for row in rows if row[0] == "Output power")
    assert pout[2:6] == ["10.5", "8.9", "9.4", "11.7"]


def test_schematic_view_without_extracted_cells(tmp_path):
    rows = table(make_tree(tmp_path, extracted="* The cells of bench top\n"))
    pout = next(row for row in rows if row[0] == "pout")
    assert pout[8] == "top, schematic"


def test_missing_values_file_fails(tmp_path):
    values = make_tree(tmp_path)
    values.unlink()
    with pytest.raises(dt.TableError):
        dt.Runs(values, "abc1234")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("10.5,dBm", "ten,dBm"),
    lambda text: text.replace("10.5,dBm", "nan,dBm"),
    lambda text: text.replace("row,where,value,unit,netlist", "row,where,value"),
    lambda text: text.splitlines()[0] + "\n",
])
def test_garbled_values_fail(tmp_path, garble):
    values = make_tree(tmp_path)
    values.write_text(garble(values.read_text()))
    with pytest.raises(dt.TableError):
        dt.electrical([dt.Runs(values, "abc1234")], "comment")


def test_row_missing_from_table_fails(tmp_path):
    values = make_tree(tmp_path, statuses={"output power": "met on the schematic"})
    with pytest.raises(dt.TableError):
        dt.electrical([dt.Runs(values, "abc1234")], "comment")


def test_unknown_status_fails(tmp_path):
    statuses = {"output power": "not measured", "gate rise": "met", "supply power": "met",
                "drain peak with mismatch": "met", "unknown outputs": "met"}
    values = make_tree(tmp_path, statuses=statuses)
    with pytest.raises(dt.TableError):
        dt.electrical([dt.Runs(values, "abc1234")], "comment")


def test_missing_run_folder_fails(tmp_path):
    values = make_tree(tmp_path)
    (values.parent / "top" / "ss_hot" / "cells.spice").unlink()
    with pytest.raises(dt.TableError):
        dt.electrical([dt.Runs(values, "abc1234")], "comment")


def test_main_prints_the_table_and_fails_on_a_missing_file(tmp_path, capsys):
    values = make_tree(tmp_path)
    assert dt.main([str(values), "--revision", "abc1234"]) == 0
    assert ".. list-table:: Electrical characteristics, runs of abc1234" in capsys.readouterr().out
    assert dt.main([str(tmp_path / "none.csv"), "--revision", "abc1234"]) == 1


def test_folder_of_a_bench_run_names_its_configuration(tmp_path):
    values = make_tree(tmp_path)
    renamed = values.parents[1].with_name("demo.sim.top+logic")
    values.parents[1].rename(renamed)
    runs = dt.Runs(renamed / "spec" / "values.csv", "abc1234")
    assert runs.name == "demo"


def test_command_bench_on_extracted_cells(tmp_path):
    bench = {"command": "python3 bench/model_bench.py"}
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert dt.view_of(tmp_path, "schematic", bench, {"pa_switch"}) == \
        "command python3 bench/model_bench.py on the extracted core"
    assert dt.view_of(tmp_path, "layout", bench, {"pa_switch"}) == "extracted"
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(dt.TableError):
        dt.view_of(tmp_path, "schematic", bench, {"pa_switch"})
