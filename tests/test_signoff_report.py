"""LNA sign-off report"""

import pytest

from vilmar.lna.signoff_report import ReportError, read_limits, read_values, write

HEADER = "row,where,value,unit,netlist\n"
SCHEMATIC = HEADER + "s21,slow ibias=90u,13.3973,dB,schematic\ns21,tt ibias=90u,14.8,dB,schematic\n"
EXTRACTED = (HEADER + "s21,slow ibias=90u,9.6156,dB,layout\ns21,tt ibias=90u,11.2,dB,layout\n"
             "area,the bounding box of lna,453123.3,um2,layout\n")


def files(tmp_path, schematic=SCHEMATIC, extracted=EXTRACTED):
    (tmp_path / "schematic.csv").write_text(schematic)
    (tmp_path / "extracted.csv").write_text(extracted)
    return tmp_path / "schematic.csv", tmp_path / "extracted.csv"


def test_side_by_side(tmp_path):
    print("two points of s21 and the layout's area, each with its change")
    schematic, extracted = files(tmp_path)
    assert write(schematic, extracted, tmp_path / "report.md", "test run") == 3
    text = (tmp_path / "report.md").read_text()
    assert "## s21 (at least 12 dB)" in text
    assert "| slow ibias=90u | 13.4 | 9.616 | -3.78 |" in text
    assert "| tt ibias=90u | 14.8 | 11.2 | -3.6 |" in text
    assert "| the bounding box of lna | layout only | 4.531e+05 | |" in text
    assert "## area (at most 600000 um2, stretch)" in text
    assert "Run: test run." in text


def test_limits_are_the_locked_rows():
    print("the bounds printed beside each row are the locked file's")
    bounds = read_limits()
    assert bounds["s11"] == "at most -10 dB"
    assert bounds["mu"] == "at least 1.001"
    assert bounds["nf_ripple"] == "at most 0.7 dB, stretch"


@pytest.mark.parametrize("case, schematic, extracted, message", [
    ("point on one side", SCHEMATIC.replace("s21,tt ibias=90u,14.8,dB,schematic\n", ""), EXTRACTED,
     "in one values file only"),
    ("garbled value", SCHEMATIC.replace("14.8", "14.8x"), EXTRACTED, "is not a number"),
    ("wrong header", SCHEMATIC.replace("netlist", "source"), EXTRACTED, "the header is not"),
    ("short line", SCHEMATIC.replace(",dB,schematic\ns21", ",dB\ns21"), EXTRACTED, "fields, not 5"),
    ("swapped files", EXTRACTED, SCHEMATIC, "from the layout netlist, not the schematic"),
    ("unit changed", SCHEMATIC.replace("14.8,dB", "14.8,mB"), EXTRACTED, "in mB on the schematic"),
    ("point twice", SCHEMATIC + "s21,tt ibias=90u,14.9,dB,schematic\n", EXTRACTED, "given twice"),
    ("empty", HEADER, EXTRACTED, "holds no value"),
    ("one run twice", EXTRACTED.replace("layout", "schematic"), EXTRACTED, "copied over the other's"),
])
def test_bad_values_fail(tmp_path, case, schematic, extracted, message):
    print(f"{case}: no report")
    paths = files(tmp_path, schematic, extracted)
    with pytest.raises(ReportError, match=message):
        write(*paths, tmp_path / "report.md", "test run")
    assert not (tmp_path / "report.md").exists()


def test_missing_file_fails(tmp_path):
    print("a values file that is not there: no report")
    with pytest.raises(ReportError, match="cannot read"):
        read_values(tmp_path / "nothing.csv", "schematic")


def test_garbled_limits_fail(tmp_path):
    print("a limits file with a row that has no bound: no report")
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "s21"\nunit = "dB"\n')
    with pytest.raises(ReportError, match="without a name or a bound"):
        read_limits(tmp_path / "limits.toml")
