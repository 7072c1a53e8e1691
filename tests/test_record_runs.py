import csv
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import record_runs as rr
from datasheet_table import TableError

DRAWN = {"pa_core"}
CELLS = "".join(f"* {cell}, extracted by the project\n" for cell in sorted(DRAWN))
FIGURES = {"cal_code": 3, "cal_done": 1, "cal_error": 0, "pout_dbm": 9.45, "pae_pct": 25.3,
           "de_pct": 48.8, "psupply_mw": 34.5, "ppa_mw": 18.1, "pdrv_mw": 15.8, "paux_mw": 0.65,
           "vds_peak_v": 2.43}


def make_run(out, name, title, figures=FIGURES, cells=CELLS):
    folder = out / "spec" / "top" / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(title + "\n.lib x\n")
    (folder / "cells.spice").write_text("* The cells of bench top\n" + cells)
    (folder / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    return folder


def test_supply_and_temperature_from_the_deck(tmp_path):
    make_run(tmp_path, "tt_vdd_1.32", "* run at tt, 1.32 V, 27 C", {**FIGURES, "cal_code": 6})
    make_run(tmp_path, "tt_vdd_1.08", "* run at tt, 1.08 V, 27 C")
    make_run(tmp_path, "tt_temp_-40.0", "* run at tt, 1.2 V, -40 C", {**FIGURES, "cal_code": 5})
    rows = rr.collect([tmp_path], [(1.08, 27.0), (1.32, 27.0), (1.2, -40.0)], DRAWN)
    assert [(row["vdd_v"], row["temp_c"], row["cal_code"]) for row in rows] == \
        [(1.2, -40.0, 5), (1.08, 27.0, 3), (1.32, 27.0, 6)]
    assert {row["view"] for row in rows} == {"extracted core"}


def test_written_record(tmp_path):
    make_run(tmp_path / "out", "tt_vdd_1.08", "* run at tt, 1.08 V, 27 C")
    output = tmp_path / "record.csv"
    assert rr.main(["write", str(tmp_path / "out"), "--expect", "1.08,27", "--revision", "abc1234",
                    "--comment", "test record", "--output", str(output),
                    "--config", str(Path(__file__).resolve().parents[1] / "signoff" / "renvar.toml")]) == 0
    lines = output.read_text().splitlines()
    assert lines[0] == "# test record"
    row = next(csv.DictReader(lines[1:]))
    assert row["revision"] == "abc1234" and row["vdd_v"] == "1.08" and row["cal_code"] == "3"
    assert row["view"] == "extracted core"


def test_schematic_view(tmp_path):
    make_run(tmp_path, "tt", "* run at tt, 1.2 V, 27 C", cells="")
    assert rr.collect([tmp_path], [], DRAWN)[0]["view"] == "schematic"


def test_failed_run_fails(tmp_path):
    figures = dict(FIGURES)
    del figures["pout_dbm"]
    make_run(tmp_path, "tt_vdd_1.08", "* run at tt, 1.08 V, 27 C", figures)
    with pytest.raises(TableError):
        rr.collect([tmp_path], [], DRAWN)


def test_garbled_title_fails(tmp_path):
    make_run(tmp_path, "tt_vdd_1.08", "* run at tt, low V, 27 C")
    with pytest.raises(TableError):
        rr.collect([tmp_path], [], DRAWN)


def test_missing_point_fails(tmp_path):
    make_run(tmp_path, "tt_vdd_1.08", "* run at tt, 1.08 V, 27 C")
    with pytest.raises(TableError):
        rr.collect([tmp_path], [(1.08, 27.0), (1.2, 85.0)], DRAWN)


def test_two_runs_at_one_point_fail(tmp_path):
    make_run(tmp_path / "a", "tt_vdd_1.2", "* run at tt, 1.2 V, 27 C")
    make_run(tmp_path / "b", "tt", "* run at tt, 1.2 V, 27 C")
    with pytest.raises(TableError):
        rr.collect([tmp_path / "a", tmp_path / "b"], [], DRAWN)


def test_empty_out_folder_fails(tmp_path):
    with pytest.raises(TableError):
        rr.collect([tmp_path], [], DRAWN)


def test_table_of_the_record(tmp_path, capsys):
    make_run(tmp_path / "out", "tt_vdd_1.08", "* run at tt, 1.08 V, 27 C")
    output = tmp_path / "record.csv"
    with open(output, "w") as handle:
        rr.write(rr.collect([tmp_path / "out"], [], DRAWN), handle, "test", "abc1234")
    text = rr.table(output)
    assert ".. list-table:: Top bench at tt, revision abc1234, extracted core" in text
    assert "     - 9.45\n" in text and "   * - 1.08\n" in text


def test_garbled_record_fails(tmp_path):
    output = tmp_path / "record.csv"
    output.write_text("# test\nrevision,corner,vdd_v\nabc,tt,1.2\n")
    with pytest.raises(TableError):
        rr.table(output)
    assert rr.main(["table", str(tmp_path / "none.csv")]) == 1
