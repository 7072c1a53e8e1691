import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "outside"))
import derive
import record

POST = "python3 bench/top_figures.py --window 370n 390n --wake-window 460n 480n --read-at 368n"
DECK = ("title\n.param vdd=1.2\n.options method=gear reltol=2e-3\n.tran 1p 10n\n"
        ".control\nset num_threads=1\noption numdgt=8\nrun\n.endc\n.end\n")
TABLE_HEAD = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
              "|---|---|---|---|---|---|---|---|\n")


# shifted windows of the late start

def test_post_moves_every_time_by_the_delay():
    shifted = derive.shift_post(POST, 1e-6)
    assert shifted.split()[2:] == ["--window", "1370n", "1390n", "--wake-window", "1460n",
                                   "1480n", "--read-at", "1368n"]


def test_post_unchanged_without_delay():
    assert derive.shift_post(POST, 0) == POST


@pytest.mark.parametrize("post", [
    POST.replace("--read-at 368n", ""),
    POST + " --window 1n 2n",
    POST.replace("390n", "late"),
    "python3 bench/top_figures.py --window 370n 390n --wake-window 460n 480n --read-at",
])
def test_garbled_post_fails(post):
    with pytest.raises(derive.DeriveError):
        derive.shift_post(post, 1e-6)


def test_seconds():
    assert derive.seconds("1u") == pytest.approx(1e-6)
    assert derive.seconds("368n") == pytest.approx(368e-9)
    assert derive.seconds("2e-9") == pytest.approx(2e-9)
    with pytest.raises(derive.DeriveError):
        derive.seconds("soon")


# finer reltol

def test_finer_deck_changes_the_option_alone():
    fine = derive.finer_deck(DECK, "2e-3", "1e-4")
    assert ".options method=gear reltol=1e-4\n" in fine
    assert fine.replace("reltol=1e-4", "reltol=2e-3") == DECK


@pytest.mark.parametrize("deck", [
    DECK.replace("reltol=2e-3", "reltol=1e-3"),
    DECK.replace("reltol=2e-3", "reltol=2e-30"),
    DECK + ".options reltol=2e-3\n",
    "* .options reltol=2e-3\n",
])
def test_deck_without_exactly_one_option_fails(deck):
    with pytest.raises(derive.DeriveError):
        derive.finer_deck(deck, "2e-3", "1e-4")


def project(tmp_path, monkeypatch, post=POST):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "renvar.toml").write_text(
        f'[library]\ncells = ["dig_if", "bias"]\nschematic = "build/netlist/{{cell}}.spice"\n\n'
        f'[[bench]]\nname = "top"\ndeck = "bench/top.sp"\npost = "{post}"\nminutes = 20\n\n'
        f'[[bench]]\nname = "core"\ndeck = "bench/core.sp"\n\n'
        f'[[spec]]\nname = "pout"\nfigure = "top.pout_dbm"\nmin = 8\n')
    (tmp_path / "signoff" / "corners.toml").write_text(
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n\n'
        '[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 1.08\ntemp = -40\nres = "wcs"\n')
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "top.sp").write_text(DECK)
    monkeypatch.chdir(tmp_path)


def test_late_configuration(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch)
    out = tmp_path / "late.toml"
    deck = tmp_path / "build" / "late.sp"
    assert derive.main(["late", "--corner", "ss_cold", "--delay", "1u", "--deck", str(deck),
                        "--out", str(out)]) == 0
    assert "option numdgt=12\n" in deck.read_text()
    config = tomllib.loads(out.read_text())
    corner, = config["corner"]
    assert corner["name"] == "ss_cold_late"
    assert (corner["process"], corner["vdd"], corner["temp"], corner["res"]) == ("ss", 1.08, -40, "wcs")
    assert corner["params"]["start_delay"] == pytest.approx(1e-6)
    top, late = config["bench"]
    assert top["post"] == POST
    assert top["deck"] == late["deck"] == str(deck)
    assert "--window 1370n 1390n" in late["post"] and "--read-at 1368n" in late["post"]
    assert config["library"]["cells"] == ["dig_if", "bias"]
    assert config["include"] == "signoff/corners.toml"
    rows = {row["name"]: row for row in config["spec"]}
    assert "pout" not in rows
    assert rows["prompt_code"]["figure"] == "top.cal_code"
    assert rows["prompt_code"]["corners"] == ["ss_cold"]
    assert rows["late_code"]["figure"] == "top_late.cal_code"
    assert rows["late_code"]["corners"] == ["ss_cold_late"]


def test_late_configuration_without_a_top_bench_fails(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch)
    (tmp_path / "signoff" / "renvar.toml").write_text("[library]\ncells = []\n")
    assert derive.main(["late", "--corner", "ss_cold", "--delay", "1u", "--deck",
                        str(tmp_path / "late.sp"), "--out", str(tmp_path / "late.toml")]) == 1


def test_late_configuration_of_a_missing_corner_fails(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch)
    out = tmp_path / "late.toml"
    assert derive.main(["late", "--corner", "ff_hot", "--delay", "1u", "--deck",
                        str(tmp_path / "late.sp"), "--out", str(out)]) == 1
    assert not out.exists()


def test_reltol_configuration(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch)
    out = tmp_path / "fine.toml"
    deck = tmp_path / "build" / "fine.sp"
    assert derive.main(["reltol", "--old", "2e-3", "--new", "1e-4", "--deck", str(deck),
                        "--out", str(out)]) == 0
    assert "reltol=1e-4" in deck.read_text() and "numdgt=12" in deck.read_text()
    config = tomllib.loads(out.read_text())
    assert [bench["name"] for bench in config["bench"]] == ["top", "top_fine"]
    assert config["bench"][1]["post"] == POST
    rows = {row["name"]: row for row in config["spec"]}
    assert rows["fine_code"]["corners"] == ["tt", "ss_cold"]
    assert rows["coarse_code"]["figure"] == "top.cal_code"


def test_print_precision_is_raised_and_never_lowered():
    assert "option numdgt=12\n" in derive.precise_deck(DECK)
    assert "option numdgt=15\n" in derive.precise_deck(DECK.replace("numdgt=8", "numdgt=15"))
    with pytest.raises(derive.DeriveError):
        derive.precise_deck(DECK.replace("option numdgt=8\n", ""))
    with pytest.raises(derive.DeriveError):
        derive.precise_deck(DECK + "option numdgt=6\n")


# tables of the records

def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_sweep_table_gives_the_peak_over_vdd(tmp_path):
    values = record.read_values(write_values(tmp_path / "values.csv", [
        "sweep_peak,ss_cold code=1.0,2.376,V,schematic",
        "sweep_pout,ss_cold code=1.0,8.5,dBm,schematic",
        "sweep_peak,ss_cold code=0.0,2.5,V,schematic",
    ]))
    text = record.sweep_section(values, {"ss_cold": 1.08}, ["ss_cold"], [0, 1, 2])
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith('"')]
    assert lines[0] == '"0", "2.5", "2.315", "no figure", "no figure", "no figure"'
    assert lines[1] == '"1", "2.376", "2.2", "8.5", "no figure", "no figure"'
    assert lines[2] == '"2", "no figure", "no figure", "no figure", "no figure", "no figure"'


def test_sweep_of_an_unknown_corner_fails(tmp_path):
    values = record.read_values(write_values(tmp_path / "values.csv", [
        "sweep_peak,nokit code=1.0,2.376,V,schematic"]))
    with pytest.raises(record.RecordError):
        record.sweep_section(values, {"ss_cold": 1.08}, ["ss_cold"], [1])
    with pytest.raises(record.RecordError):
        record.sweep_section(values, {"ss_cold": 1.08}, ["nokit"], [1])


def test_sweep_records_a_failed_run_and_fails(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "corners.toml").write_text(
        '[[corner]]\nname = "ss_hot"\nprocess = "ss"\nvdd = 1.08\ntemp = 85\n')
    monkeypatch.chdir(tmp_path)
    good = write_values(tmp_path / "good.csv", [f"{row},ss_hot code=0.0,2.0,,schematic"
                                                 for row, _ in record.SWEEP_ROWS])
    run_cells(tmp_path, "core", "ss_hot_code_0.0", "* pa_core, extracted by the project\n")
    failed = write_values(tmp_path / "failed.csv", [])
    doc = tmp_path / "runs.rst"
    doc.write_text(".. sweep begin\n.. sweep end\n")
    arguments = ["--doc", str(doc), "--section", "sweep", "--target", "outside-sweep", "sweep",
                 "--corners", "ss_hot"]
    assert record.main(arguments + ["--codes", "0", str(good)]) == 0
    assert record.main(arguments + ["--codes", "0,1", str(good), str(failed)]) == 1
    assert '"1", "no figure"' in doc.read_text()
    assert "from the schematic, with pa_core extracted." in doc.read_text()
    assert record.main(arguments + ["--codes", "0,2", str(good), str(tmp_path / "none.csv")]) == 1
    assert '"2", "no figure"' in doc.read_text()
    assert record.main(arguments + ["--codes", "1", str(failed)]) == 1
    assert "left no record" in doc.read_text()


@pytest.mark.parametrize("left, right, verdict", [(5, 5, "equal"), (5, 7, "differ by +2"),
                                                   (7, 5, "differ by -2")])
def test_compare_pairs_by_corner(tmp_path, left, right, verdict):
    values = record.read_values(write_values(tmp_path / "values.csv", [
        f"coarse_code,tt,{left},,schematic", f"fine_code,tt,{right},,schematic",
        "coarse_code,ss_cold,3,,schematic", "fine_code,ss_cold,3,,schematic"]))
    text, missing = record.compare_section(values, "coarse_code", "fine_code")
    assert not missing
    assert f'"tt", "{left}", "{right}", "{verdict}"' in text
    assert '"ss_cold", "3", "3", "equal"' in text


def test_compare_shows_done_and_error_of_both_runs(tmp_path):
    values = record.read_values(write_values(tmp_path / "values.csv", [
        "coarse_code,tt,15,,schematic", "fine_code,tt,15,,schematic",
        "coarse_done,tt,0,,schematic", "fine_done,tt,1,,schematic",
        "coarse_error,tt,1,,schematic", "fine_error,tt,0,,schematic"]))
    text, missing = record.compare_section(values, "coarse_code", "fine_code")
    assert '"Corner", "coarse_code", "fine_code", "Codes", "Done (both runs)", "cal_err (both runs)"' in text
    assert '"tt", "15", "15", "equal", "0, 1", "1, 0"' in text


def test_compare_of_two_single_runs(tmp_path):
    values = record.read_values(write_values(tmp_path / "values.csv", [
        "prompt_code,ss_cold,4,,schematic", "late_code,ss_cold_late,6,,schematic"]))
    text, missing = record.compare_section(values, "prompt_code", "late_code", single=True)
    assert '"ss_cold and ss_cold_late", "4", "6", "differ by +2"' in text
    assert not missing
    text, missing = record.compare_section(values[:1], "prompt_code", "late_code", single=True)
    assert missing


def test_compare_with_a_missing_code(tmp_path):
    values = record.read_values(write_values(tmp_path / "values.csv", [
        "coarse_code,tt,5,,schematic", "fine_code,ss_cold,3,,schematic"]))
    text, missing = record.compare_section(values, "coarse_code", "fine_code")
    assert missing
    assert '"tt", "5", "no figure", "no figure"' in text


@pytest.mark.parametrize("lines", [["coarse_code,tt,five,,schematic"],
                                   ["coarse_code,tt,nan,,schematic"], []])
def test_garbled_values_fail(tmp_path, lines):
    with pytest.raises(record.RecordError):
        record.read_values(write_values(tmp_path / "values.csv", lines))


def test_values_without_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ncoarse_code,5\n")
    with pytest.raises(record.RecordError):
        record.read_values(path)


def test_corner_table_keeps_each_status(tmp_path):
    first = tmp_path / "a.md"
    first.write_text(TABLE_HEAD + "| gate rise | at most 40 | 27.3 | ps | hot | 27.3 | 27.3 | met on the schematic |\n")
    second = tmp_path / "b.md"
    second.write_text(TABLE_HEAD + "| gate rise | at most 40 | 44.1 | ps | cold | 44.1 | 44.1 | missed on the schematic |\n")
    text = record.corners_section([("hot", first), ("cold", second)])
    assert '"gate rise", "at most 40", "ps", "27.3", "44.1, missed"' in text
    text = record.corners_section([("cold", second), ("hot", first)])
    assert '"gate rise", "at most 40", "ps", "44.1, missed", "27.3"' in text
    third = tmp_path / "c.md"
    third.write_text(TABLE_HEAD + "| gate rise | at most 40 |  | ps |  |  |  | not measured |\n")
    text = record.corners_section([("hot", first), ("fast", third)])
    assert '"gate rise", "at most 40", "ps", "27.3", "not measured"' in text


def test_status_words():
    assert record.brief_status("met on the schematic") == "met"
    assert record.brief_status("missed on the schematic (stretch)") == "missed (stretch)"
    assert record.brief_status("missed on the extracted netlist") == "missed on the extracted netlist"


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE_HEAD + "| gate rise | at most 40 | 27.3 |\n")
    with pytest.raises(record.RecordError):
        record.read_table(path)
    with pytest.raises(record.RecordError):
        record.read_table(tmp_path / "none.md")


def test_samples_table(tmp_path):
    values = record.read_values(write_values(tmp_path / "values.csv", [
        "top_code,ff_cold sample 2,12,,schematic", "top_code,ff_cold sample 1,13,,schematic",
        "top_pout,ff_cold sample 1,10.9,dBm,schematic", "vds_peak,ff_cold,2.95,V,schematic"]))
    table = tmp_path / "table.md"
    table.write_text(TABLE_HEAD + "| code | at least 0 | 12 |  | ff_cold sample 2 | 12 | 13 | met on the schematic |\n")
    text = record.samples_section(values, record.read_table(table))
    rows = [line.strip() for line in text.splitlines() if line.strip().startswith('"')]
    assert rows[0] == '"1", "13", "10.9"'
    assert rows[1] == '"2", "12", "no figure"'


def test_section_is_replaced_between_its_markers(tmp_path):
    doc = tmp_path / "runs.rst"
    doc.write_text("Title\n\n.. sweep begin\nold\n.. sweep end\n\ntail\n")
    record.write_section(doc, "sweep", "new table\n")
    assert doc.read_text() == "Title\n\n.. sweep begin\n\nnew table\n\n.. sweep end\n\ntail\n"
    with pytest.raises(record.RecordError):
        record.write_section(doc, "late", "text\n")


def test_missing_run_is_recorded_and_fails(tmp_path):
    doc = tmp_path / "runs.rst"
    doc.write_text(".. late begin\n.. late end\n")
    status = record.main(["--doc", str(doc), "--section", "late", "--target", "outside-late",
                          "compare", "--values", str(tmp_path / "none.csv"), "a", "b"])
    assert status == 1
    assert "left no record" in doc.read_text()


def run_cells(folder, bench, corner, text):
    run = folder / bench / corner
    run.mkdir(parents=True, exist_ok=True)
    (run / "cells.spice").write_text(text)


def test_view_names_the_extracted_cells(tmp_path):
    values = tmp_path / "values.csv"
    run_cells(tmp_path, "top", "tt", "* pa_core, extracted by the project\n.subckt pa_core\n")
    assert record.view([values]) == "schematic, with pa_core extracted"
    run_cells(tmp_path, "top", "ff_cold", "* pa_bank, extracted by the project\n"
                                         "* drv_last, extracted by the project\n")
    assert record.view([values]) == ("schematic, with drv_last and pa_bank extracted and "
                                      "schematic, with pa_core extracted")


def test_view_of_runs_without_extracted_cells_is_the_schematic(tmp_path):
    run_cells(tmp_path, "core", "ss_hot", "* pa_core, from the schematic\n")
    assert record.view([tmp_path / "values.csv"]) == "schematic"


def test_view_without_a_run_fails(tmp_path):
    with pytest.raises(record.RecordError):
        record.view([tmp_path / "values.csv"])
    with pytest.raises(record.RecordError):
        record.view([])
