import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers as mf

SCHEMATIC = """.subckt cell d g s vss
XM1 d g s vss sg13_hv_nmos w=20u l=0.45u ng=2 m=1
XM2 d g s vss sg13_hv_nmos w=20u l=0.45u ng=2 m=1
XM3 d g s vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC1 d s cparasitic C=5f
.ends
"""

EXTRACTED = """* cell, extracted
.subckt cell d g s vss
X0 d g s vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.45u pre_layout=0
X1 s g d vss sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=10u l=0.45u pre_layout=0
X2 d g s vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.45u pre_layout=0
X3 d g s vss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.45u pre_layout=0
X4 d g s vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
Cw0 d vss 2.5e-15
.ends cell
"""


def run(tmp_path, extracted=EXTRACTED, schematic=SCHEMATIC):
    (tmp_path / "ext.spice").write_text(extracted)
    (tmp_path / "sch.spice").write_text(schematic)
    out = tmp_path / "out.spice"
    status = mf.main([str(tmp_path / "ext.spice"), str(tmp_path / "sch.spice"), str(out)])
    return status, (out.read_text() if out.exists() else "")


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            found[words[0]] = dict(word.split("=") for word in words[6:])
            found[words[0]]["nodes"] = words[1:5]
    return found


def test_fingers_become_the_schematic_devices(tmp_path):
    status, text = run(tmp_path)
    assert status == 0
    merged = devices(text)
    assert set(merged) == {"XM1", "XM2", "XM3"}
    assert float(merged["XM1"]["w"]) == pytest.approx(20e-6)
    assert merged["XM1"]["ng"] == "2" and merged["XM3"]["ng"] == "1"
    assert merged["XM1"]["nodes"] == ["d", "g", "s", "vss"]


def test_reversed_finger_gives_its_areas_to_the_right_side(tmp_path):
    merged = devices(run(tmp_path)[1])
    # XM1 takes X0 (drain on d) and X1 (drain on s): ad = 1p + 7p, as = 3p + 5p
    assert float(merged["XM1"]["ad"]) == pytest.approx(8e-12)
    assert float(merged["XM1"]["as"]) == pytest.approx(8e-12)
    assert float(merged["XM1"]["pd"]) == pytest.approx(10e-6)
    assert float(merged["XM1"]["ps"]) == pytest.approx(10e-6)
    assert float(merged["XM2"]["ad"]) == pytest.approx(2e-12)
    assert float(merged["XM2"]["as"]) == pytest.approx(6e-12)


def test_parasitics_kept(tmp_path):
    assert "Cw0 d vss 2.5e-15" in run(tmp_path)[1]


def test_missing_finger_fails(tmp_path):
    extracted = EXTRACTED.replace("X3 d g s vss sg13_hv_nmos", "* X3")
    assert run(tmp_path, extracted=extracted)[0] == 1


def test_finger_on_other_nets_fails(tmp_path):
    extracted = EXTRACTED.replace("X4 d g s vss sg13_lv_nmos", "X4 d g open vss sg13_lv_nmos")
    assert run(tmp_path, extracted=extracted)[0] == 1


def test_finger_count_against_ng_fails(tmp_path):
    schematic = SCHEMATIC.replace("w=20u l=0.45u ng=2", "w=20u l=0.45u ng=4")
    assert run(tmp_path, schematic=schematic)[0] == 1


@pytest.mark.parametrize("text", ["", "garbage\n", ".subckt cell d\nX0 d g s b sg13_hv_nmos w=oops l=1u\n.ends\n"])
def test_garbled_or_empty_extraction_fails(tmp_path, text):
    assert run(tmp_path, extracted=text)[0] == 1


def test_missing_file_fails(tmp_path):
    assert mf.main([str(tmp_path / "none.spice"), str(tmp_path / "none2.spice"),
                    str(tmp_path / "out.spice")]) == 1
